Konref start-up after a 10 ms supply ramp
.include circuit/konref.spice

* supply ramps from 0 in 10 ms, then holds
Vsupply supply 0 PWL(0 0 10m {vdd})
Rsupply supply vdd 10

* enable and code 16 follow the supply through 1 kohm, test off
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
save v(vref) v(vdd) v(xdut.a) v(xdut.kick)

* ramp, then hold 300 us; cap the step so that the start-up is resolved
tran 1u 10.3m 0 2u

* final state
let vref_final = 0
let vref_late = 0
let a_final = 0
let kick_final = 10
meas tran vref_final find v(vref) at=10.3m
meas tran vref_late find v(vref) at=10.28m
meas tran a_final find v(xdut.a) at=10.3m
meas tran kick_final find v(xdut.kick) at=10.3m
let drift = abs(vref_final - vref_late)

* last time VREF is 1 mV from final, and the supply then
let t_settle = 0
let supply_settle = 0
let error = abs(v(vref) - vref_final)
meas tran t_settle when error=1m cross=last
if t_settle > 0
  meas tran supply_settle find v(vdd) at=$&t_settle
end
let settle_us = t_settle*1e6
let late_us = max(0, t_settle - 10m)*1e6
echo "ramp_10ms: VREF $&vref_final V, drift $&drift V, node A $&a_final V, start-up gate $&kick_final V; within 1 mV from $&settle_us us at a supply of $&supply_settle V"

* judge only a running reference with its start-up released
if (vref_final > 1.1) & (vref_final < 1.3) & (a_final > 0.3) & (kick_final < 0.3) & (drift < 1e-4) & (t_settle > 0) & (supply_settle > 0)
  echo "settle_us = $&settle_us"
  echo "late_us = $&late_us"
  echo "vref_v = $&vref_final"
else
  echo "ramp_10ms: core dead, start-up held or unsettled, or no settling time found; no figure"
end
.endc
.end
