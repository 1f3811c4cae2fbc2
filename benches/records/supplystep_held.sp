Konref supply steps, start-up held off
.include circuit/konref.spice

* supply: the bench's own sequence, which does not use {vdd}
* Power up from 0 V to 3.3 V in 10 us and settle 150 us. Then 1 us edges of 0.8 V, down and back
* up inside 2.5 to 3.3 V and inside 3.2 to 4.0 V, then the same four changes as 100 us ramps.
* Each level is held 150 us. The 10 us moves between 3.3 and 3.2 V join the windows and count as
* steps of their own, judged as ramps: recovery counts from the start of a 1 us edge and from the
* end of a ramp or move.
*   step  start   end     from  to
*    1    160u    161u    3.3   2.5
*    2    311u    312u    2.5   3.3
*    3    462u    472u    3.3   3.2   move
*    4    622u    623u    3.2   4.0
*    5    773u    774u    4.0   3.2
*    6    924u    934u    3.2   3.3   move
*    7    1084u   1184u   3.3   2.5   ramp
*    8    1334u   1434u   2.5   3.3   ramp
*    9    1584u   1594u   3.3   3.2   move
*   10    1744u   1844u   3.2   4.0   ramp
*   11    1994u   2094u   4.0   3.2   ramp
Vsupply supply 0 pwl(0 0 10u 3.3 160u 3.3 161u 2.5 311u 2.5 312u 3.3 462u 3.3 472u 3.2
+ 622u 3.2 623u 4.0 773u 4.0 774u 3.2 924u 3.2 934u 3.3 1084u 3.3 1184u 2.5 1334u 2.5
+ 1434u 3.3 1584u 3.3 1594u 3.2 1744u 3.2 1844u 4.0 1994u 4.0 2094u 3.2 2244u 3.2)
Rsupply supply vdd 10

* enable and code 16 tied to the supply through 1 kohm, test off
Ren supply en 1k
Rtrim4 supply trim4 1k
Vtrim3 trim3_drive 0 0
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vsel1 sel1_drive 0 0
Rsel1 sel1_drive sel1 1k
Vsel0 sel0_drive 0 0
Rsel0 sel0_drive sel0 1k

* loads
Cload vref 0 10p
Rtester vtest tester 1k
Ctester tester 0 100p

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest konref

* hold the start-up off after the core has settled
* A record outside CI: the core must recover from every step on its own bias. Two kit NMOS
* switches pull KICK and the injectors' shared gate KBIAS to VSS from 150 us, after the core has
* settled and 10 us before the first edge, so that neither the injectors nor the amplifiers' kick
* devices can help a step. Their gate is driven from a fixed 3.3 V, so they stay on through the
* 2.5 V levels. A switch held on from t = 0 would stop the reference from ever starting (review
* R4-3). The detector's output FIREB is read, to show whether the start-up tried to fire.
Vhold hold_drive 0 pwl(0 0 150u 0 151u 3.3)
Rhold hold_drive hold_gate 1k
XholdKick xdut.kick hold_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; far stronger than the KICK driver's two 2/0.5 PMOS in series
XholdBias xdut.xstartup.kbias hold_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; shorts the injectors' diode XMB

.control
set num_threads=1
save v(vdd) v(vref) v(xdut.a) v(xdut.kick) v(xdut.pg) v(xdut.vg) v(xdut.vc)
+ v(xdut.dt) v(xdut.da) v(xdut.xvi.dt2) v(xdut.xvi.da2) v(xdut.nbias) v(xdut.xstartup.kbias)
+ v(xdut.xstartup.fireb)
* power up from 0 V, with the enable and the trim pin following the supply
* Steps of at most 100 ns: 200 ns moved the rising edge's excursion by 1.7 % at tt, -40 C.
tran 100n 2244u uic

* list the steps: start and end of the change, end of the hold, levels
compose step_start values 160e-6 311e-6 462e-6 622e-6 773e-6 924e-6 1084e-6 1334e-6 1584e-6 1744e-6 1994e-6
compose step_stop values 161e-6 312e-6 472e-6 623e-6 774e-6 934e-6 1184e-6 1434e-6 1594e-6 1844e-6 2094e-6
compose step_hold values 311e-6 462e-6 622e-6 773e-6 924e-6 1084e-6 1334e-6 1584e-6 1744e-6 1994e-6 2244e-6
compose step_from values 3.3 2.5 3.3 3.2 4.0 3.2 3.3 2.5 3.3 3.2 4.0
compose step_to values 2.5 3.3 3.2 4.0 3.2 3.3 2.5 3.3 3.2 4.0 3.2
let run_end = 2244e-6
let step_count = length(step_start)

* form the gate lines' distances from VDD at the macro's pin
let d_pg = v(vdd) - v(xdut.pg)
let d_vg = v(vdd) - v(xdut.vg)
let d_vc = v(vdd) - v(xdut.vc)

let recovery_worst = 0
let excursion_worst = 0
let pg_worst = 0
let vg_worst = 0
let vc_worst = 0
let missed = 0
let dead = 0
let fired = 0
let step = 0
while step < step_count
  let t_start = step_start[step]
  let t_stop = step_stop[step]
  let t_hold = step_hold[step]
  let t_early = t_hold - 20e-6
  let t_window = t_stop + 2e-6
  let edge_us = (t_stop - t_start)*1e6
  let level_from = step_from[step]
  let level_to = step_to[step]
  let number = step + 1
  * count recovery from the start of a 1 us edge, from the end of a longer ramp
  let t_ref = t_start
  if edge_us > 2
    let t_ref = t_stop
  end

  * read the end of the hold; -1000 marks a measure that found nothing
  let vref_final = -1000
  let vref_early = -1000
  let a_final = -1000
  let kick_final = -1000
  meas tran vref_final find v(vref) at=$&t_hold
  meas tran vref_early find v(vref) at=$&t_early
  meas tran a_final find v(xdut.a) at=$&t_hold
  meas tran kick_final find v(xdut.kick) at=$&t_hold
  let drift = abs(vref_final - vref_early)

  * find the excursion from the start and the last moment beyond 1 mV
  let error = abs(v(vref) - vref_final)
  let excursion = -1000
  let error_after = -1000
  meas tran excursion max error from=$&t_start to=$&t_hold
  meas tran error_after max error from=$&t_ref to=$&t_hold
  let recovery = 0
  if error_after > 1e-3
    let t_last = -1000
    meas tran t_last when error=1e-3 cross=last from=$&t_ref to=$&t_hold
    if t_last = -1000
      let missed = missed + 1
    end
    let recovery = t_last - t_ref
  end

  * count a core that does not run at the end of the hold as never recovered
  let running = 1
  if (vref_final < 1.1) | (vref_final > 1.3) | (a_final < 0.3) | (kick_final > 0.3) | (drift > 2e-5)
    let running = 0
    let dead = dead + 1
    let recovery = run_end - t_ref
  end

  * measure how far each distance from VDD leaves its band, up to 2 us after the change
  let pg_before = -1000
  let pg_after = -1000
  let pg_top = -1000
  let pg_bottom = -1000
  meas tran pg_before find d_pg at=$&t_start
  meas tran pg_after find d_pg at=$&t_hold
  meas tran pg_top max d_pg from=$&t_start to=$&t_window
  meas tran pg_bottom min d_pg from=$&t_start to=$&t_window
  let pg_out = max(0, max(pg_top - max(pg_before, pg_after), min(pg_before, pg_after) - pg_bottom))
  let vg_before = -1000
  let vg_after = -1000
  let vg_top = -1000
  let vg_bottom = -1000
  meas tran vg_before find d_vg at=$&t_start
  meas tran vg_after find d_vg at=$&t_hold
  meas tran vg_top max d_vg from=$&t_start to=$&t_window
  meas tran vg_bottom min d_vg from=$&t_start to=$&t_window
  let vg_out = max(0, max(vg_top - max(vg_before, vg_after), min(vg_before, vg_after) - vg_bottom))
  let vc_before = -1000
  let vc_after = -1000
  let vc_top = -1000
  let vc_bottom = -1000
  meas tran vc_before find d_vc at=$&t_start
  meas tran vc_after find d_vc at=$&t_hold
  meas tran vc_top max d_vc from=$&t_start to=$&t_window
  meas tran vc_bottom min d_vc from=$&t_start to=$&t_window
  let vc_out = max(0, max(vc_top - max(vc_before, vc_after), min(vc_before, vc_after) - vc_bottom))

  * take the least first-stage levels over the same window
  let dt_least = -1000
  let da_least = -1000
  let dt2_least = -1000
  let da2_least = -1000
  meas tran dt_least min v(xdut.dt) from=$&t_start to=$&t_window
  meas tran da_least min v(xdut.da) from=$&t_start to=$&t_window
  meas tran dt2_least min v(xdut.xvi.dt2) from=$&t_start to=$&t_window
  meas tran da2_least min v(xdut.xvi.da2) from=$&t_start to=$&t_window

  * read the held start-up and the bias leg over the whole hold
  let nbias_least = -1000
  let fireb_least = -1000
  let kick_most = -1000
  let kbias_most = -1000
  meas tran nbias_least min v(xdut.nbias) from=$&t_start to=$&t_hold
  meas tran fireb_least min v(xdut.xstartup.fireb) from=$&t_start to=$&t_hold
  meas tran kick_most max v(xdut.kick) from=$&t_start to=$&t_hold
  meas tran kbias_most max v(xdut.xstartup.kbias) from=$&t_start to=$&t_hold
  if (nbias_least = -1000) | (fireb_least = -1000) | (kick_most = -1000) | (kbias_most = -1000)
    let missed = missed + 1
  end
  * count a step in which the detector fired against the hold
  let fired_step = 0
  if fireb_least < 0.5*level_to
    let fired_step = 1
    let fired = fired + 1
  end

  * check that every measure found its event
  if (vref_final = -1000) | (vref_early = -1000) | (a_final = -1000) | (kick_final = -1000)
    let missed = missed + 1
  end
  if (excursion = -1000) | (error_after = -1000)
    let missed = missed + 1
  end
  if (pg_before = -1000) | (pg_after = -1000) | (pg_top = -1000) | (pg_bottom = -1000)
    let missed = missed + 1
  end
  if (vg_before = -1000) | (vg_after = -1000) | (vg_top = -1000) | (vg_bottom = -1000)
    let missed = missed + 1
  end
  if (vc_before = -1000) | (vc_after = -1000) | (vc_top = -1000) | (vc_bottom = -1000)
    let missed = missed + 1
  end
  if (dt_least = -1000) | (da_least = -1000) | (dt2_least = -1000) | (da2_least = -1000)
    let missed = missed + 1
  end

  * report the step
  let recovery_step_us = recovery*1e6
  let excursion_step_mv = excursion*1e3
  let pg_step_mv = pg_out*1e3
  let vg_step_mv = vg_out*1e3
  let vc_step_mv = vc_out*1e3
  echo "supplystep: step $&number, $&level_from to $&level_to V in $&edge_us us: recovery $&recovery_step_us us, excursion $&excursion_step_mv mV, tracking PG $&pg_step_mv mV, VG $&vg_step_mv mV, VC $&vc_step_mv mV, least DT $&dt_least V, DA $&da_least V, DT2 $&dt2_least V, DA2 $&da2_least V; final VREF $&vref_final V, node A $&a_final V, start-up gate $&kick_final V, drift $&drift V, running $&running; held start-up: least NBIAS $&nbias_least V, least FIREB $&fireb_least V, fired $&fired_step, most KICK $&kick_most V, most KBIAS $&kbias_most V"

  let recovery_worst = max(recovery_worst, recovery)
  let excursion_worst = max(excursion_worst, excursion)
  let pg_worst = max(pg_worst, pg_out)
  let vg_worst = max(vg_worst, vg_out)
  let vc_worst = max(vc_worst, vc_out)
  let step = step + 1
end

* print the figures only when every step was measured
let recovery_us = recovery_worst*1e6
let excursion_mv = excursion_worst*1e3
let pg_track_mv = pg_worst*1e3
let vg_track_mv = vg_worst*1e3
let vc_track_mv = vc_worst*1e3
echo "supplystep: $&step of $&step_count steps, $&dead not running at the end of their hold, $&missed measures without their event, $&fired with the detector fired against the hold"
if (missed = 0) & (step = step_count) & (step_count = 11)
  echo "recovery_us = $&recovery_us"
  echo "excursion_mv = $&excursion_mv"
  echo "pg_track_mv = $&pg_track_mv"
  echo "vg_track_mv = $&vg_track_mv"
  echo "vc_track_mv = $&vc_track_mv"
else
  echo "supplystep: a measure found no event or a step was skipped; no figure"
end
.endc
.end
