Konref start-up block bench
* Prints the detection time after a collapse of the NBIAS leg, the peak KICK in a 1 us dip, the
* release current, the injector currents and the power-down levels, and ends with PASS or FAIL.
* A figure whose event is not found is not printed; the line says why, and the run fails.
* The run's corner is its header: the model header (build/models/tt.spice, ss_cold.spice or
* ff_hot.spice, which `make models` writes), the temperature in C and the supply in V. For
* another corner, run a copy of this deck with those three lines changed.
.include build/models/tt.spice
.param temperature=27
.param supply=3.3
.include circuit/konref_startup.spice
.temp {temperature}
.options method=gear gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply through 10 ohm
Vsup supply_src 0 {supply}
Rsup supply_src vdd 10

* Enable through 1 kohm with 100 ns edges: low to 10 us, high to 640 us, then low to the end
Ven en_src 0 pwl(0 0 10u 0 10.1u {supply} 640u {supply} 640.1u 0)
Ren en_src en 1k

* Enable lines through two inverters, as the pin logic makes them
XENBP enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENBN enb en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENAP ena enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENAN ena enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NBIAS leg: the mirror's diode pair fed by the leg current, with 50 ns edges
* The current source stands in for the mirror's PTAT copy, which runs at 1.3 to 2.6 uA.
* 1 uA from 11 us; a 1 us dip at 160 us; a collapse from 180 to 200 us; a slow fall to 0 from
* 220 to 420 us and a slow rise back from 420 to 620 us
Ileg vdd nbias pwl(0 0 11u 0 12u 1u 160u 1u 160.05u 0 161u 0 161.05u 1u
+ 180u 1u 180.05u 0 200u 0 200.05u 1u 220u 1u 420u 0 620u 1u)
XND1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNB nbias enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
CwireN nbias 0 30f

* PG on a PMOS diode to VDD, as the mirror's master, pulled up in power-down
XPGD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPG pg ena vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwirePG pg 0 100f

* VC on the mirror's weak PMOS diode and its two sinks on NBIAS, pulled up in power-down
XCB vc vc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.06 l=20 ad=0.31 as=0.31 pd=2.7 ps=2.7
XNS1 vc nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 vc nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUVC vc ena vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwireVC vc 0 100f

* KICK's load: the amplifiers' kick gates, about 30 um2 of 5 V gate
XKL 0 kick 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* KICKA's load as KICK's; A1's tail node as a resistor, about 1 V at the boost's current
XKAL 0 kicka 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
Rtail tail1 0 500k

* Cell, with its supply and injector pins through ammeters
Vmeter_vdd vdd cell_vdd 0
Vmeter_pg pg cell_pg 0
Vmeter_vc vc cell_vc 0
xdut cell_vdd 0 ena enb cell_pg cell_vc nbias kick kicka tail1 konref_startup

.csparam supply_level={supply}

.control
set num_threads=1
set failure_count = 0
let vhalf = supply_level/2

echo "startup block: one transient over power-down, enable, a 1 us dip, a collapse, a slow fall and rise of NBIAS, and power-down"
save v(en) v(ena) v(kick) v(nbias) v(pg) v(vc) v(xdut.sense) v(xdut.run) v(xdut.runb) v(xdut.delay)
+ v(xdut.fireb) v(xdut.kbias) v(xdut.load5) v(xdut.clamp) v(xdut.charge) v(xdut.kickp) v(xdut.s33)
+ i(vmeter_vdd) i(vmeter_pg) i(vmeter_vc) @ileg[current]
+ @m.xdut.xw1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xw62.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xrel.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 820u 0 20n

let cell_current = i(vmeter_vdd) + i(vmeter_pg) + i(vmeter_vc)
let stack_top = abs(@m.xdut.xw1.msky130_fd_pr__pfet_g5v0d10v5[id])
let stack_bottom = abs(@m.xdut.xw62.msky130_fd_pr__pfet_g5v0d10v5[id])
let release_device = @m.xdut.xrel.msky130_fd_pr__nfet_g5v0d10v5[id]
let leg = @ileg[current]

* Check power-down before the enable
let pd_start = -1
let pd_kick = -1
meas tran pd_start avg cell_current from=6u to=10u
meas tran pd_kick find v(kick) at=9.9u
echo "startup block: power-down before the enable, current $&pd_start A, KICK $&pd_kick V"

* Time KICK from the enable
let t_ena = -1
let t_kick_on = -1
meas tran t_ena when v(ena)=vhalf rise=1 from=10u to=12u
meas tran t_kick_on when v(kick)=vhalf rise=1 from=10u to=12u
if (t_ena > 0) & (t_kick_on > 0)
  let enable_ns = 1e9 * (t_kick_on - t_ena)
  echo enable_ns = $&enable_ns
  let failed = $failure_count + (enable_ns gt 100)
  set failure_count = $&failed
else
  echo "startup block: KICK did not rise within 2 us of the enable; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Time KICK's release after the enable, from the start of the leg at 11 us
let t_enable_release = -1
meas tran t_enable_release when v(kick)=vhalf fall=1 from=11u to=150u
if t_enable_release > 0
  let enable_release_us = 1e6 * (t_enable_release - 11u)
  echo enable_release_us = $&enable_release_us
else
  echo "startup block: KICK did not fall after the enable while the leg ran; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Measure the release current and the stack's current once the stack has settled
* After power-down the stack's inner nodes sit at VDD and take about 140 us to settle.
let release = -1
let stack = -1
let kick_run = -1
let sense_run = -1
meas tran release avg cell_current from=150u to=160u
meas tran stack avg stack_top from=150u to=160u
meas tran kick_run find v(kick) at=159.9u
meas tran sense_run find v(xdut.sense) at=159.9u
if (release > -1) & (kick_run < 0.1) & (sense_run < 0.3)
  let release_na = 1e9 * release
  let stack_na = 1e9 * stack
  echo stack_na = $&stack_na
  echo release_na = $&release_na
  echo "startup block: running, KICK $&kick_run V, sensing node $&sense_run V"
  let failed = $failure_count + (release_na gt 60)
  set failure_count = $&failed
else
  echo "startup block: not released while running (KICK $&kick_run V, sensing node $&sense_run V); no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Find the peak KICK during and after the 1 us dip
let dip_kick = -1
let dip_sense = -1
meas tran dip_kick max v(kick) from=160u to=175u
meas tran dip_sense max v(xdut.sense) from=160u to=175u
echo dip_kick_v = $&dip_kick
echo "startup block: during the dip the sensing node peaked at $&dip_sense V"
let failed = $failure_count + (dip_kick gt 0.1)
set failure_count = $&failed

* Time the detector's low spell in the dip, which the blanking delay must outlast
let dip_run = -1
meas tran dip_run min v(xdut.run) from=160u to=175u
if dip_run < vhalf
  let t_dip_low = -1
  let t_dip_high = -1
  meas tran t_dip_low when v(xdut.run)=vhalf fall=1 from=160u to=175u
  meas tran t_dip_high when v(xdut.run)=vhalf rise=1 from=160u to=175u
  if (t_dip_low > 0) & (t_dip_high > t_dip_low)
    let dip_low_us = 1e6 * (t_dip_high - t_dip_low)
    echo dip_low_us = $&dip_low_us
  else
    echo "startup block: the detector fell in the dip and did not rise again; no figure"
    let failed = $failure_count + 1
    set failure_count = $&failed
  end
else
  echo "startup block: the detector did not fall in the dip"
end

* Time the detection of the collapse from the start of its edge at 180 us
let t_detect = -1
let t_run_low = -1
meas tran t_detect when v(kick)=vhalf rise=1 from=180u to=200u
meas tran t_run_low when v(xdut.run)=vhalf fall=1 from=180u to=200u
if (t_detect > 0) & (t_run_low > 0)
  let detect_us = 1e6 * (t_detect - 180u)
  let sense_us = 1e6 * (t_run_low - 180u)
  let blank_us = 1e6 * (t_detect - t_run_low)
  echo detect_us = $&detect_us
  echo sense_us = $&sense_us
  echo blank_us = $&blank_us
  let failed = $failure_count + (detect_us gt 4)
  set failure_count = $&failed
else
  echo "startup block: KICK did not rise within 20 us of the collapse; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Read the sensing node where the detector fell and where the clamp held it at the end of the collapse
let trip_v = -1
let clamp_v = -1
if t_run_low > 0
  meas tran trip_v find v(xdut.sense) at=$&t_run_low
end
let fired_run = -1
let fired_kick = -1
meas tran clamp_v find v(xdut.sense) at=199.9u
meas tran fired_run find v(xdut.run) at=199.9u
meas tran fired_kick find v(kick) at=199.9u
echo "startup block: the detector fell with the sensing node at $&trip_v V; the clamp held it at $&clamp_v V"
echo "startup block: at the end of the collapse the detector output is at $&fired_run V and KICK at $&fired_kick V"

* Measure the sensing node's capacitance from its first rise after the collapse
let t_low = -1
let t_high = -1
meas tran t_low when v(xdut.sense)=0.2 rise=1 from=180u to=200u
meas tran t_high when v(xdut.sense)=0.5 rise=1 from=180u to=200u
if (t_low > 0) & (t_high > t_low)
  let net_current = stack_bottom - release_device
  let charge_current = 0
  meas tran charge_current avg net_current from=$&t_low to=$&t_high
  let sense_ff = 1e15 * charge_current * (t_high - t_low) / 0.3
  echo sense_ff = $&sense_ff
  let failed = $failure_count + (sense_ff gt 15)
  set failure_count = $&failed
else
  echo "startup block: the sensing node did not rise through 0.2 and 0.5 V; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Measure the injector currents at the end of the collapse
let inject_pg = -1
let inject_vc = -1
meas tran inject_pg avg i(vmeter_pg) from=195u to=200u
meas tran inject_vc avg i(vmeter_vc) from=195u to=200u
let inject_pg_ua = 1e6 * inject_pg
let inject_vc_ua = 1e6 * inject_vc
echo inject_pg_ua = $&inject_pg_ua
echo inject_vc_ua = $&inject_vc_ua
let failed = $failure_count + (inject_pg_ua lt 1) + (inject_vc_ua lt 1)
set failure_count = $&failed

* Time the release after the leg returns at 200 us
let t_release = -1
meas tran t_release when v(kick)=vhalf fall=1 from=200u to=220u
if t_release > 0
  let release_us = 1e6 * (t_release - 200u)
  echo release_us = $&release_us
else
  echo "startup block: KICK did not fall within 20 us of the leg's return; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Find the leg currents at which the detector trips in the slow fall and rise
let t_fire = -1
let t_clear = -1
meas tran t_fire when v(xdut.run)=vhalf fall=1 from=220u to=420u
meas tran t_clear when v(xdut.run)=vhalf rise=1 from=420u to=620u
if (t_fire > 0) & (t_clear > 0)
  let rise_v = -1
  let fire_leg = -1
  let clear_leg = -1
  meas tran rise_v find v(xdut.sense) at=$&t_clear
  meas tran fire_leg find leg at=$&t_fire
  meas tran clear_leg find leg at=$&t_clear
  let trip_fire_na = 1e9 * fire_leg
  let trip_clear_na = 1e9 * clear_leg
  echo trip_fire_na = $&trip_fire_na
  echo trip_clear_na = $&trip_clear_na
  echo "startup block: the detector rose again with the sensing node at $&rise_v V"
else
  echo "startup block: the detector did not trip in the slow fall and rise; no figure"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Count KICK's edges in the slow fall and rise: one up, one down, neither held between the rails
let t_up = -1
let t_up_last = -1
let t_down = -1
let t_down_last = -1
meas tran t_up when v(kick)=vhalf rise=1 from=220u to=620u
meas tran t_up_last when v(kick)=vhalf rise=last from=220u to=620u
meas tran t_down when v(kick)=vhalf fall=1 from=220u to=620u
meas tran t_down_last when v(kick)=vhalf fall=last from=220u to=620u
let kick_between = (v(kick) gt 0.1*supply_level) & (v(kick) lt 0.9*supply_level)
let between_time = -1
meas tran between_time integ kick_between from=220u to=620u
let kick_mid_ns = 1e9 * between_time
echo kick_mid_ns = $&kick_mid_ns
if (t_up > 0) & (t_down > t_up) & (t_up_last eq t_up) & (t_down_last eq t_down)
  echo "startup block: KICK rose once and fell once in the slow fall and rise"
  let failed = $failure_count + (kick_mid_ns gt 1000)
  set failure_count = $&failed
else
  echo "startup block: KICK did not rise once and fall once in the slow fall and rise (rises at $&t_up and $&t_up_last s, falls at $&t_down and $&t_down_last s)"
  let failed = $failure_count + 1
  set failure_count = $&failed
end

* Check power-down after running, once the stack has charged its inner nodes to VDD (about 150 us)
let pd_end = -1
meas tran pd_end avg cell_current from=790u to=820u
let powerdown_na = 1e9 * pd_end
echo powerdown_na = $&powerdown_na
let failed = $failure_count + (abs(powerdown_na) gt 1)
set failure_count = $&failed
let level = 0
let out_of_rail = 0
meas tran level find v(kick) at=820u
echo "startup block: power-down kick $&level V"
let out_of_rail = out_of_rail + (level gt 0.05)
foreach node run fireb kbias
  meas tran level find v(xdut.$node) at=820u
  echo "startup block: power-down $node $&level V"
  let out_of_rail = out_of_rail + (level gt 0.05)
end
foreach node sense runb delay charge kickp s33 load5
  meas tran level find v(xdut.$node) at=820u
  echo "startup block: power-down $node $&level V"
  let out_of_rail = out_of_rail + (level lt supply_level - 0.05)
end
meas tran level find v(xdut.clamp) at=820u
echo "startup block: power-down clamp $&level V, a threshold below the sensing node"
let failed = $failure_count + out_of_rail
set failure_count = $&failed

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
