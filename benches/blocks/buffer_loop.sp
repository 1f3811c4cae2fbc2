Konref buffer loop bench
* Prints the buffer's loop gain, crossover, phase margin and gain margin with the decoupling alone
* and with 20 pF more on VREFB, and ends with PASS or FAIL (phase margin at least 45 degrees).
* The loop is broken between the divider's tap (TAP) and the pair's gate (FB), which the top joins,
* and measured by Tian's method: one run injects a voltage in series, one a current into TAP.
* MID is driven from an ideal 0.6 V through 76 kohm, the lower half of R3 seen from its midpoint.
* PG comes from a 4/8 PMOS diode on a PTAT current of 2 uA at 27 C, as the core's master makes it.
* The run's corner is its header: the model header, the temperature in C and the supply in V.
* `make buffer` runs a copy of this deck at ss_cold and ff_hot with those three lines changed.
.include build/models/tt.spice
.param temperature=27
.param supply=3.3
.include circuit/konref_buffer.spice
.temp {temperature}
.param series_ac=1 shunt_ac=0 extra=0

* Supply through 10 ohm
Vsup supply_src 0 {supply}
Rsup supply_src vdd 10

* PTAT gate line
Ipg pg 0 {2u*(temperature+273.15)/300.15}
XPGD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R3's midpoint
Vmid mid_src 0 0.6
Rmid mid_src mid 76k

* Buffer enabled
Vbena bena 0 {supply}
Vbenb benb 0 0

* Extra load for the second run
Cextra vrefb 0 {extra}

* Loop break, TAP driving FB
Vinject tap fb dc 0 ac {series_ac}
Iinject 0 tap dc 0 ac {shunt_ac}

xdut vdd 0 bena benb pg mid vrefb tap fb konref_buffer

.control
set num_threads=1
set failure_count = 0

* Check the operating point
op
let vrefb_op = v(vrefb)
echo "buffer loop: VREFB $&vrefb_op V at the operating point"
if (vrefb_op lt 1.19) | (vrefb_op gt 1.21)
  echo "buffer loop: VREFB is not near 1.2 V; the loop figures below mean nothing"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Sweep each load with both injections
foreach load 0 20p
  alterparam extra = $load
  alterparam series_ac = 1
  alterparam shunt_ac = 0
  reset
  ac dec 40 10 100meg
  set series_plot = $curplot
  alterparam series_ac = 0
  alterparam shunt_ac = 1
  reset
  ac dec 40 10 100meg
  let vx1 = {$series_plot}.v(tap)
  let ix1 = {$series_plot}.i(vinject)
  let vx2 = v(tap)
  let ix2 = i(vinject)
  let loop_gain = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)

  * Read the crossover and the phase there; take the worse of the first and the last crossing
  let dc_db = -1
  let f_first = -1
  let f_last = -1
  let ph_first = 0
  let ph_last = 0
  let f_180 = -1
  meas ac dc_db find gain_db at=10
  meas ac f_first when gain_db=0 fall=1
  meas ac f_last when gain_db=0 fall=last
  meas ac ph_first find phase_deg when gain_db=0 fall=1
  meas ac ph_last find phase_deg when gain_db=0 fall=last
  meas ac f_180 when phase_deg=-180 fall=1
  if (f_first > 0) & (f_180 > 0)
    let pm_first = 180 + ph_first
    let pm_last = 180 + ph_last
    let pm = pm_first
    if pm_last < pm_first
      let pm = pm_last
    end
    let gain_180 = -1
    meas ac gain_180 find gain_db at=$&f_180
    let gm = -gain_180
    let crossover_mhz = 1e-6*f_last
    if $load eq 0
      echo dc_gain_db = $&dc_db
      echo crossover_mhz = $&crossover_mhz
      echo pm_deg = $&pm
      echo gm_db = $&gm
    else
      echo crossover_20pf_mhz = $&crossover_mhz
      echo pm_20pf_deg = $&pm
      echo gm_20pf_db = $&gm
    end
    if f_last > f_first
      echo "buffer loop: the gain crosses 0 dB more than once ($&f_first and $&f_last Hz)"
    end
    let failed = $failure_count + (pm lt 45) + (gm lt 6)
    set failure_count = $&failed
  else
    echo "buffer loop: with $load more, no crossover or no -180 degree point was found; no figure"
    let failed = $failure_count + 1
    set failure_count = $&failed
  end
end

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
