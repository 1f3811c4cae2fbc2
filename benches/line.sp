Konref line regulation
.include circuit/konref.spice

* supply: power-up at the bottom of the range, held 300 us, then up to 4.0 V in 0.1 V steps held
* 100 us each
* A dc sweep of the supply is not used, because under ngspice's HSPICE mode its points
* restart from gmin stepping and some land on states that are not solutions. The run powers up
* at 2.5 V, or at the corner's supply if that is lower, instead of starting at the corner's
* level and dropping to 2.5 V: the corrected core loses its cascode bias for about 80 us when
* VDD falls by 0.8 V, even over 100 us, which `doc/notes.md` records and the settled levels
* are not meant to measure.
Vsupply supply 0 pwl(0 {min(vdd,2.5)} 300u {min(vdd,2.5)} 301u 2.6 400u 2.6 401u 2.7 500u 2.7
+ 501u 2.8 600u 2.8 601u 2.9 700u 2.9 701u 3.0 800u 3.0 801u 3.1 900u 3.1 901u 3.2 1000u 3.2
+ 1001u 3.3 1100u 3.3 1101u 3.4 1200u 3.4 1201u 3.5 1300u 3.5 1301u 3.6 1400u 3.6 1401u 3.7
+ 1500u 3.7 1501u 3.8 1600u 3.8 1601u 3.9 1700u 3.9 1701u 4.0 1800u 4.0)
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
tran 1u 1800u uic

* sample each level at its end, and 20 us before to see it settled
let vref_max = 0
let vref_min = 10
let a_min = 10
let kick_max = -10
let drift_max = 0
let level = 0
while level < 16
  let t_end = 299e-6 + level*100e-6
  let t_early = t_end - 20e-6
  meas tran vref_now find v(vref) at=$&t_end
  meas tran vref_early find v(vref) at=$&t_early
  meas tran a_now find v(xdut.a) at=$&t_end
  meas tran kick_now find v(xdut.kick) at=$&t_end
  let vref_max = max(vref_max, vref_now)
  let vref_min = min(vref_min, vref_now)
  let a_min = min(a_min, a_now)
  let kick_max = max(kick_max, kick_now)
  let drift_max = max(drift_max, abs(vref_now - vref_early))
  let level = level + 1
end
let reg_mv_per_v = (vref_max - vref_min)/1.5*1000
echo "line: VREF $&vref_min to $&vref_max V over $&level levels, node A at least $&a_min V, start-up gate at most $&kick_max V, drift $&drift_max V"

* judge only a running, settled core with its start-up released at every level
if (vref_min > 1.1) & (vref_max < 1.3) & (a_min > 0.3) & (kick_max < 0.3) & (level = 16) & (drift_max < 2e-5)
  echo "reg_mv_per_v = $&reg_mv_per_v"
else
  echo "line: core dead, start-up still on or unsettled at some level; no figure"
end
.endc
.end
