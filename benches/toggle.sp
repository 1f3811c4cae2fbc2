Konref restart after enable is off for 5 us
.include circuit/konref.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* enable off from 100 to 105 us, 100 ns edges; code 16, test off
Ven en_drive 0 PWL(0 {vdd} 100u {vdd} 100.1u 0 105u 0 105.1u {vdd})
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

* start near the running state
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={vdd-1.5} v(xdut.vg)={vdd-1.5} v(vref)=1.2
.nodeset v(xdut.kick)=0 v(xdut.vc)={0.4*vdd-0.8}

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.kick)
tran 200n 300u

* settled before the enable falls
let vref_before = 0
let vref_early = 0
let a_before = 0
meas tran vref_before find v(vref) at=100u
meas tran vref_early find v(vref) at=80u
meas tran a_before find v(xdut.a) at=100u
let drift_before = abs(vref_before - vref_early)

* lowest point and final state
let vref_least = 10
let vref_final = 0
let vref_late = 0
let a_final = 0
let kick_final = 10
meas tran vref_least min v(vref) from=100u to=110u
meas tran vref_final find v(vref) at=300u
meas tran vref_late find v(vref) at=280u
meas tran a_final find v(xdut.a) at=300u
meas tran kick_final find v(xdut.kick) at=300u
let drift = abs(vref_final - vref_late)

* last time VREF is 1 mV from final, counted from the enable's rise
let t_back = 0
let error = abs(v(vref) - vref_final)
meas tran t_back when error=1m cross=last
let enable_us = (t_back - 105u)*1e6
let shift_mv = abs(vref_final - vref_before)*1000
echo "toggle: VREF $&vref_before V before, $&vref_least V at least, $&vref_final V after; drift $&drift_before V before and $&drift V after; node A $&a_final V, start-up gate $&kick_final V"

* judge only a reference that ran before and runs again with its start-up released
if (vref_before > 1.1) & (a_before > 0.3) & (drift_before < 1e-4) & (vref_final > 1.1) & (vref_final < 1.3) & (a_final > 0.3) & (kick_final < 0.3) & (drift < 1e-4) & (t_back > 105u)
  echo "enable_us = $&enable_us"
  echo "shift_mv = $&shift_mv"
  echo "vref_v = $&vref_final"
else
  echo "toggle: core not running before or after, unsettled, or no restart time found; no figure"
end
.endc
.end
