Konref buffer settling bench
* Loads VREFB with the ADC's switched capacitor and prints the settling error at the end of each
* connection, after 20 cycles, and ends with PASS or FAIL (at most 0.15 mV).
* A 1 pF capacitor is reset to VSS, then connected to VREFB for 450 ns every 1 us through a 5 V
* NMOS whose gate is driven to VDD + 1.2 V, as a bootstrapped sampling switch drives it, through
* 1 kohm with 2 ns edges. The same switch and capacitor on an ideal 1.2 V source must settle to
* 0.15 mV in 450 ns first; if it does not, the run measures its switch and fails.
* The settling error of a connection is the sampled voltage at its end minus VREFB just before it
* began. The shift of the sampled voltage from VREFB before the load started is printed beside it.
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

* BEN through 1 kohm with 20 ns edges, high from 1 us, then two inverters as the pin logic
Vben ben_src 0 pwl(0 0 1u 0 1.02u {supply})
Rben ben_src ben 1k
XBENBP benb ben vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBENBN benb ben 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBENAP bena benb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBENAN bena benb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Buffer, TAP and FB joined as at the top
Vmeter vdd cell_vdd 0
xdut cell_vdd 0 bena benb pg mid vrefb fb fb konref_buffer

* Sampling and reset phases: connect 40.0 to 40.45 us, reset 40.5 to 40.95 us, every 1 us
Vphase phase_src 0 pulse(0 {supply+1.2} 40u 2n 2n 448n 1u)
Vreset reset_src 0 pulse(0 {supply} 40.5u 2n 2n 448n 1u)

* ADC load on VREFB
Rphase phase_src phase 1k
Rreset reset_src reset 1k
XSAMPLE vrefb phase sample 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRESET sample reset 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csample sample 0 1p

* The same switch on an ideal 1.2 V
Videal ideal 0 1.2
Rphase_ideal phase_src phase_ideal 1k
Rreset_ideal reset_src reset_ideal 1k
XSAMPLE_IDEAL ideal phase_ideal sample_ideal 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRESET_IDEAL sample_ideal reset_ideal 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csample_ideal sample_ideal 0 1p

.control
set num_threads=1
set failure_count = 0

echo "buffer settling: one transient, BEN at 1 us, 25 connections from 40 us"
save v(vrefb) v(sample) v(sample_ideal) i(vmeter)
tran 1n 65.1u 0 1n

* Read VREFB before the load starts
let quiet = -1
let supply_current = -1
meas tran quiet avg v(vrefb) from=38u to=40u
meas tran supply_current avg i(vmeter) from=38u to=40u
let vrefb_v = quiet
let iq_ua = 1e6*supply_current
echo vrefb_v = $&vrefb_v
echo iq_ua = $&iq_ua
if (quiet lt 1.19) | (quiet gt 1.21)
  echo "buffer settling: VREFB is not near 1.2 V before the load"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Read each connection: before it, at its end, and its deepest droop
let worst = 0
let worst_switch = 0
let worst_shift = 0
let worst_droop = 0
let cycle = 0
while cycle < 25
  let t_start = 40u + cycle*1u
  let t_before = t_start - 1n
  let t_end = t_start + 450n
  let before = 0
  let sampled = 0
  let sampled_ideal = 0
  let lowest = 0
  meas tran before find v(vrefb) at=$&t_before
  meas tran sampled find v(sample) at=$&t_end
  meas tran sampled_ideal find v(sample_ideal) at=$&t_end
  meas tran lowest min v(vrefb) from=$&t_start to=$&t_end
  let error_mv = 1e3*(sampled - before)
  let switch_mv = 1e3*(sampled_ideal - 1.2)
  let shift_mv = 1e3*(sampled - quiet)
  let droop_mv = 1e3*(before - lowest)
  echo "buffer settling: connection $&cycle error $&error_mv mV, shift $&shift_mv mV, droop $&droop_mv mV, switch alone $&switch_mv mV"
  if cycle >= 20
    if abs(error_mv) > abs(worst)
      let worst = error_mv
    end
    if abs(switch_mv) > abs(worst_switch)
      let worst_switch = switch_mv
    end
    if abs(shift_mv) > abs(worst_shift)
      let worst_shift = shift_mv
    end
    if droop_mv > worst_droop
      let worst_droop = droop_mv
    end
  end
  let cycle = cycle + 1
end

* Judge the switch alone first, then the buffer
let switch_error_mv = worst_switch
echo switch_error_mv = $&switch_error_mv
if abs(switch_error_mv) > 0.15
  echo "buffer settling: the switch alone does not settle 1 pF to 0.15 mV in 450 ns"
  let failed = $failure_count + 1
  set failure_count = $&failed
end
let settling_error_mv = worst
let load_shift_mv = worst_shift
let droop_mv = worst_droop
echo settling_error_mv = $&settling_error_mv
echo load_shift_mv = $&load_shift_mv
echo droop_mv = $&droop_mv
let failed = $failure_count + (abs(settling_error_mv) gt 0.15)
set failure_count = $&failed

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
