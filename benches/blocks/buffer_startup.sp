Konref buffer start-up bench
* Prints the buffer's current with BEN low, the start-up time after BEN to VREFB within 0.15 mV
* of its final value, the quiescent current and VREFB, and ends with PASS or FAIL.
* Limits: off current at most 10 nA (judged at 27 C only), start-up at most 20 us, quiescent
* current at most 40 uA (judged at tt only), VREFB within 10 mV of 1.2 V.
* MID is driven from an ideal 0.6 V through 76 kohm, the lower half of R3 seen from its midpoint.
* PG comes from a 4/8 PMOS diode on a PTAT current of 2 uA at 27 C, as the core's master makes it.
* The run's corner is its header: the model header, the temperature in C and the supply in V.
* `make buffer` runs a copy of this deck at ss_cold and ff_hot with those three lines changed.
.include build/models/tt.spice
.param temperature=27
.param supply=3.3
.include circuit/konref_buffer.spice
.temp {temperature}
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7

* Supply through 10 ohm
Vsup supply_src 0 {supply}
Rsup supply_src vdd 10

* PTAT gate line
Ipg pg 0 {2u*(temperature+273.15)/300.15}
XPGD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R3's midpoint
Vmid mid_src 0 0.6
Rmid mid_src mid 76k

* BEN through 1 kohm with 20 ns edges, high from 10 us, then two inverters as the pin logic
Vben ben_src 0 pwl(0 0 10u 0 10.02u {supply})
Rben ben_src ben 1k
XBENBP benb ben vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBENBN benb ben 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBENAP bena benb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBENAN bena benb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Buffer, TAP and FB joined as at the top; its supply and gate-line pins through ammeters
Vmeter_vdd vdd cell_vdd 0
Vmeter_pg pg cell_pg 0
xdut cell_vdd 0 bena benb cell_pg mid vrefb fb fb konref_buffer

.csparam supply_level={supply}
.csparam temperature_c={temperature}

.control
set num_threads=1
set failure_count = 0
let vhalf = supply_level/2

echo "buffer start-up: one transient, BEN low to 10 us, high to 60 us"
save v(vrefb) v(bena) v(xdut.pm) v(xdut.d1) v(xdut.pgl) i(vmeter_vdd) i(vmeter_pg)
tran 2n 60u 0 5n

* Read the off state before BEN
let cell_current = i(vmeter_vdd) + i(vmeter_pg)
let off_current = -1
let vrefb_off = -1
let pm_off = -1
meas tran off_current avg cell_current from=5u to=9.9u
meas tran vrefb_off max v(vrefb) from=5u to=9.9u
meas tran pm_off min v(xdut.pm) from=5u to=9.9u
let off_na = 1e9*off_current
let vrefb_off_mv = 1e3*vrefb_off
echo off_na = $&off_na
echo vrefb_off_mv = $&vrefb_off_mv
echo "buffer start-up: the master's gate PM sits at $&pm_off V while off"
let failed = $failure_count + (vrefb_off_mv gt 1)
set failure_count = $&failed

* Find the final VREFB and the last time it was more than 0.15 mV away
let final = -1
let t_ben = -1
meas tran final avg v(vrefb) from=55u to=60u
meas tran t_ben when v(bena)=vhalf rise=1 from=9u to=12u
let vrefb_v = final
echo vrefb_v = $&vrefb_v
let upper = final + 0.15e-3
let lower = final - 0.15e-3
let t_high = 0
let t_low = 0
meas tran t_high when v(vrefb)=upper cross=last from=10u to=60u
meas tran t_low when v(vrefb)=lower cross=last from=10u to=60u
let t_settled = t_high
if t_low > t_high
  let t_settled = t_low
end
if (t_ben > 0) & (t_settled > t_ben)
  let startup_us = 1e6*(t_settled - t_ben)
  echo startup_us = $&startup_us
  let failed = $failure_count + (startup_us gt 20)
  set failure_count = $&failed
else
  echo "buffer start-up: VREFB never crossed its 0.15 mV window after BEN; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end
if (final lt 1.19) | (final gt 1.21)
  echo "buffer start-up: VREFB did not reach 1.2 V"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Read the quiescent current once settled
let running = -1
meas tran running avg cell_current from=55u to=60u
let iq_ua = 1e6*running
echo iq_ua = $&iq_ua
let failed = $failure_count + (iq_ua gt 40)*(abs(supply_level - 3.3) lt 0.01)*(temperature_c eq 27)
set failure_count = $&failed
let failed = $failure_count + (off_na gt 10)*(temperature_c eq 27)
set failure_count = $&failed

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
