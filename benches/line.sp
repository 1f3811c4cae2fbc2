Konref line regulation
.include circuit/konref.spice

* supply: power-up at the bottom of the range, held 300 us, then up to 4.0 V and back down to
* 2.5 V in 0.1 V steps with 1 us edges, held 100 us each
* A dc sweep of the supply is not used, because under ngspice's HSPICE mode its points
* restart from gmin stepping and some land on states that are not solutions. The run powers up
* at 2.5 V, or at the corner's supply if that is lower. The steps down judge the falling supply
* that the corrected core once failed: it lost its cascode bias for about 80 us when VDD fell by
* 0.8 V in 1 us (`doc/notes.md`).
Vsupply supply 0 pwl(0 {min(vdd,2.5)} 300u {min(vdd,2.5)} 301u 2.6 400u 2.6 401u 2.7 500u 2.7
+ 501u 2.8 600u 2.8 601u 2.9 700u 2.9 701u 3.0 800u 3.0 801u 3.1 900u 3.1 901u 3.2 1000u 3.2
+ 1001u 3.3 1100u 3.3 1101u 3.4 1200u 3.4 1201u 3.5 1300u 3.5 1301u 3.6 1400u 3.6 1401u 3.7
+ 1500u 3.7 1501u 3.8 1600u 3.8 1601u 3.9 1700u 3.9 1701u 4.0 1800u 4.0 1801u 3.9 1900u 3.9
+ 1901u 3.8 2000u 3.8 2001u 3.7 2100u 3.7 2101u 3.6 2200u 3.6 2201u 3.5 2300u 3.5 2301u 3.4
+ 2400u 3.4 2401u 3.3 2500u 3.3 2501u 3.2 2600u 3.2 2601u 3.1 2700u 3.1 2701u 3.0 2800u 3.0
+ 2801u 2.9 2900u 2.9 2901u 2.8 3000u 2.8 3001u 2.7 3100u 2.7 3101u 2.6 3200u 2.6 3201u 2.5
+ 3300u 2.5)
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


.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.kick)
* power up from 0 V, with the enable and the trim pins following the supply, as the start-up bench's ramp
tran 1u 3300u uic

* sample each level at its end, and 20 us before to see it settled
* Levels 0 to 15 rise from 2.5 to 4.0 V, levels 15 to 30 fall back to 2.5 V.
let vref_max = 0
let vref_min = 10
let up_max = 0
let up_min = 10
let down_max = 0
let down_min = 10
let a_min = 10
let kick_max = -10
let drift_max = 0
let missed = 0
let level = 0
while level < 31
  let t_end = 299e-6 + level*100e-6
  let t_early = t_end - 20e-6
  * mark a measure that finds nothing with -1000
  let vref_now = -1000
  let vref_early = -1000
  let a_now = -1000
  let kick_now = -1000
  meas tran vref_now find v(vref) at=$&t_end
  meas tran vref_early find v(vref) at=$&t_early
  meas tran a_now find v(xdut.a) at=$&t_end
  meas tran kick_now find v(xdut.kick) at=$&t_end
  if (vref_now = -1000) | (vref_early = -1000) | (a_now = -1000) | (kick_now = -1000)
    let missed = missed + 1
  end
  let vref_max = max(vref_max, vref_now)
  let vref_min = min(vref_min, vref_now)
  if level < 16
    let up_max = max(up_max, vref_now)
    let up_min = min(up_min, vref_now)
  end
  if level > 14
    let down_max = max(down_max, vref_now)
    let down_min = min(down_min, vref_now)
  end
  let a_min = min(a_min, a_now)
  let kick_max = max(kick_max, kick_now)
  let drift_max = max(drift_max, abs(vref_now - vref_early))
  let level = level + 1
end
let reg_mv_per_v = (vref_max - vref_min)/1.5*1000
let up_mv = (up_max - up_min)*1000
let down_mv = (down_max - down_min)*1000
echo "line: VREF $&vref_min to $&vref_max V over $&level levels, node A at least $&a_min V, start-up gate at most $&kick_max V, drift $&drift_max V, $&missed measures without their event"
echo "line: spread $&up_mv mV rising, $&down_mv mV falling"

* judge only a running, settled core with its start-up released at every level
if (missed = 0) & (vref_min > 1.1) & (vref_max < 1.3) & (a_min > 0.3) & (kick_max < 0.3) & (level = 31) & (drift_max < 2e-5)
  echo "reg_mv_per_v = $&reg_mv_per_v"
else
  echo "line: core dead, start-up still on or unsettled at some level, or a measure found nothing; no figure"
end
.endc
.end
