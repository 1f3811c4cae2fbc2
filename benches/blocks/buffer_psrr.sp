Konref buffer PSRR bench
* Prints the rejection of supply ripple at VREFB at 1 kHz, with 10 and 100 kHz beside it, and ends
* with PASS or FAIL (at least 50 dB at 1 kHz).
* The ripple is on VDD behind 10 ohm. PG comes from a 4/8 PMOS diode to VDD on a PTAT current of
* 2 uA at 27 C, so that it follows VDD as the core's master makes it. MID is an ideal 0.6 V through
* 76 kohm, the lower half of R3 seen from its midpoint, so VREF's own ripple is left out.
* The run's corner is its header: the model header, the temperature in C and the supply in V.
* `make buffer` runs a copy of this deck at ss_cold and ff_hot with those three lines changed.
.include build/models/tt.spice
.param temperature=27
.param supply=3.3
.include circuit/konref_buffer.spice
.temp {temperature}

* Supply with ripple, through 10 ohm
Vsup supply_src 0 dc {supply} ac 1
Rsup supply_src vdd 10

* PTAT gate line
Ipg pg 0 {2u*(temperature+273.15)/300.15}
XPGD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R3's midpoint
Vmid mid_src 0 0.6
Rmid mid_src mid 76k

* Buffer enabled, TAP and FB joined as at the top
Vbena bena 0 {supply}
Vbenb benb 0 0
xdut vdd 0 bena benb pg mid vrefb fb fb konref_buffer

.control
set num_threads=1
set failure_count = 0

* Check the operating point
op
let vrefb_v = v(vrefb)
echo vrefb_v = $&vrefb_v
if (vrefb_v lt 1.19) | (vrefb_v gt 1.21)
  echo "buffer PSRR: VREFB is not near 1.2 V; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Sweep the ripple
ac dec 20 100 1meg
let rejection = -db(v(vrefb)/v(supply_src))
let psrr_db = -1
let psrr_10k = -1
let psrr_100k = -1
meas ac psrr_db find rejection at=1k
meas ac psrr_10k find rejection at=10k
meas ac psrr_100k find rejection at=100k
echo psrr_db = $&psrr_db
echo psrr_10k_db = $&psrr_10k
echo psrr_100k_db = $&psrr_100k
let failed = $failure_count + (psrr_db lt 50)
set failure_count = $&failed

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
