Konref recovery from the false state
.include circuit/konref.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* pins held through 1 kohm, enabled, code 16, test off
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim4 trim4_drive 0 {vdd}
Rtrim4 trim4_drive trim4 1k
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

* The run prints recovery_us, the time from the release to VREF within 1 mV of its final value,
* and detect_us, the time from the release to KICK above half the supply, where the start-up fires.

* start in the false state: start-up half on, VREF near 0.93 V
* The operating points and DC sweeps that landed there no longer do so on this circuit, so the
* state is set by its two levels instead. Without uic, ngspice solves the initial point with KICK
* and VREF held there and every other node consistent with them, and releases both at t = 0.
* KICK is held at 1.2 V, the slowest start of the levels tried: held at 0.9 or 1.0 V, each run
* that started there recovered within 17 us, against 43 us from 1.2 V at ff devices, 125 C, 4.0 V.
.ic v(xdut.kick)=1.2 v(vref)=0.93

* start the other nodes near their running levels, so that the held point converges
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={vdd-1.5} v(xdut.vg)={vdd-1.5} v(xdut.vc)={0.4*vdd-0.8}

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.kick) v(vdd)
tran 100n 200u

* check the start state
let vref_start = v(vref)[0]
let kick_start = v(xdut.kick)[0]
echo "falsestate: start VREF $&vref_start V, start-up gate $&kick_start V"

* settle and release at the end
let vref_final = 0
let vref_late = 0
let a_final = 0
let kick_final = 10
let t_recovery = 0
meas tran vref_final find v(vref) at=200u
meas tran vref_late find v(vref) at=190u
meas tran a_final find v(xdut.a) at=200u
meas tran kick_final find v(xdut.kick) at=200u
let error = abs(v(vref) - vref_final)
meas tran t_recovery when error=1m cross=last
let recovery_us = t_recovery*1e6
let drift = abs(vref_final - vref_late)

* time from the release to KICK high, where the start-up fires
* Taken from the samples, not by a measure, since a start-up that never fires is a valid outcome.
let kick_half = v(vdd)[0]/2
let kick_high = v(xdut.kick) gt kick_half
let t_detect = vecmin(time*kick_high + (1 - kick_high))
let detect_us = t_detect*1e6
echo "falsestate: end VREF $&vref_final V, drift $&drift V, node A $&a_final V, start-up gate $&kick_final V"

* judge only a run that started in the false state and ended running
if (vref_start < 0.85) | (vref_start > 1.0) | (kick_start < 0.3)
  echo "falsestate: the run did not start in the false state; no figure"
else
  if (vref_final > 1.1) & (vref_final < 1.3) & (a_final > 0.3) & (kick_final < 0.3) & (drift < 1e-4) & (t_recovery > 0)
    echo "recovery_us = $&recovery_us"
  else
    echo "falsestate: the reference did not settle running with its start-up released; no figure"
  end
  if t_detect < 1
    echo "detect_us = $&detect_us"
  else
    echo "falsestate: the start-up did not fire after the release; no detection time"
  end
end
.endc
.end
