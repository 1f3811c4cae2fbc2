Konref start-up after enable and after a supply ramp
.include benches/konref_probed.spice

* supply, held up for the enable run
Vsupply supply 0 PWL(0 {vdd} 1 {vdd})
Rsupply supply vdd 10

* enable rises at 5 us; code 16 from the same supply; test off
Ven en_drive 0 PWL(0 0 5u 0 5.1u {vdd})
Ren en_drive en 1k
Vtrim4 trim4_drive 0 PWL(0 {vdd} 1 {vdd})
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

* loops closed, start-up pins through ammeters
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest pg pg vg vg startup_vdd startup_pg vc startup_vc konref_probed
Vsense_vdd vdd startup_vdd 0
Vsense_pg pg startup_pg 0
Vsense_vc vc startup_vc 0

.csparam supply_level = {vdd}

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.kick) i(vsense_vdd) i(vsense_pg) i(vsense_vc)

* enable with the supply up
tran 200n 125u
let vref_final = 0
let vref_late = 0
let a_final = 0
let kick_final = 10
let vref_before = 10
let leak = 1
let t_enable = 0
meas tran vref_before max v(vref) from=0 to=5u
meas tran kick_final find v(xdut.kick) at=125u
meas tran vref_final find v(vref) at=125u
meas tran vref_late find v(vref) at=115u
meas tran a_final find v(xdut.a) at=125u
let startup_current = i(vsense_vdd) + i(vsense_pg) + i(vsense_vc)
meas tran leak avg startup_current from=115u to=125u
let error = abs(v(vref) - vref_final)
meas tran t_enable when error=1m cross=last
let enable_us = (t_enable - 5u)*1e6
let leak_na = leak*1e9
let drift_enable = abs(vref_final - vref_late)
echo "startup: enable run, VREF $&vref_before V before the enable and $&vref_final V at the end, drift $&drift_enable V, node A $&a_final V, start-up gate $&kick_final V"

* judge only a start from a dead reference that ends running, settled and released
set enable_ok = 0
if (vref_before < 0.1) & (vref_final > 1.1) & (vref_final < 1.3) & (kick_final < 0.3) & (a_final > 0.3) & (drift_enable < 1e-4) & (t_enable > 5u) & (abs(leak) < 1e-3)
  set enable_ok = 1
end

* ramp the supply from 0 in 10 us, enable and code 16 following it through 1 kohm
alter @vsupply[pwl] = [ 0 0 10u $&supply_level ]
alter @ven[pwl] = [ 0 0 10u $&supply_level ]
alter @vtrim4[pwl] = [ 0 0 10u $&supply_level ]
tran 200n 120u
let vref_final = 0
let vref_late = 0
let a_final = 0
let kick_final = 10
let t_ramp = 0
meas tran kick_final find v(xdut.kick) at=120u
meas tran vref_final find v(vref) at=120u
meas tran vref_late find v(vref) at=110u
meas tran a_final find v(xdut.a) at=120u
let error = abs(v(vref) - vref_final)
meas tran t_ramp when error=1m cross=last
let ramp_us = t_ramp*1e6
let drift_ramp = abs(vref_final - vref_late)
echo "startup: ramp run, VREF $&vref_final V at the end, drift $&drift_ramp V, node A $&a_final V, start-up gate $&kick_final V"

if $enable_ok = 1
  echo "enable_us = $&tran1.enable_us"
  echo "leak_na = $&tran1.leak_na"
else
  echo "startup: enable run did not start dead and end running, settled and released; no figure"
end
if (vref_final > 1.1) & (vref_final < 1.3) & (kick_final < 0.3) & (a_final > 0.3) & (drift_ramp < 1e-4) & (t_ramp > 0)
  echo "ramp_us = $&ramp_us"
else
  echo "startup: ramp run did not end running, settled and released; no figure"
end
.endc
.end
