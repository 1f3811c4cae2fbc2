Konref output shift on a test-mode selection
.include circuit/konref.spice

* selection order: off, {sel}, first other, {sel}, second other, {sel}
.param other_first = {sel == 1 ? 2 : 1}
.param other_second = {sel == 3 ? 2 : 3}
.param sel_high = {vdd*floor(sel/2)}
.param sel_low = {vdd*(sel - 2*floor(sel/2))}
.param first_high = {vdd*floor(other_first/2)}
.param first_low = {vdd*(other_first - 2*floor(other_first/2))}
.param second_high = {vdd*floor(other_second/2)}
.param second_low = {vdd*(other_second - 2*floor(other_second/2))}

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* pins held through 1 kohm, enabled, code 16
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

* select pins with 100 ns edges at 60, 260, 460, 660 and 860 us
Vsel1 sel1_drive 0 PWL(0 0 60u 0 60.1u {sel_high} 260u {sel_high} 260.1u {first_high}
+ 460u {first_high} 460.1u {sel_high} 660u {sel_high} 660.1u {second_high}
+ 860u {second_high} 860.1u {sel_high})
Rsel1 sel1_drive sel1 1k
Vsel0 sel0_drive 0 PWL(0 0 60u 0 60.1u {sel_low} 260u {sel_low} 260.1u {first_low}
+ 460u {first_low} 460.1u {sel_low} 660u {sel_low} 660.1u {second_low}
+ 860u {second_low} 860.1u {sel_low})
Rsel0 sel0_drive sel0 1k

* loads, tester starts at 0 V
Cload vref 0 10p
Rtester vtest tester 1k
Ctester tester 0 100p

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest konref

* start near the running state
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={vdd-1.5} v(xdut.vg)={vdd-1.5} v(vref)=1.2
.nodeset v(xdut.kick)=0 v(xdut.vc)={0.4*vdd-0.8}

.control
set num_threads=1
save v(vref) v(xdut.a)
tran 1u 1060u

* settled with the test off, then 200 us after each entry
let vref_off = 0
let vref_from_off = 0
let vref_from_first = 0
let vref_from_second = 0
let a_least = 0
meas tran vref_off find v(vref) at=59.9u
meas tran vref_from_off find v(vref) at=260u
meas tran vref_from_first find v(vref) at=660u
meas tran vref_from_second find v(vref) at=1060u
meas tran a_least min v(xdut.a) from=0 to=1060u
let shift_off = abs(vref_from_off - vref_off)*1000
let shift_first = abs(vref_from_first - vref_off)*1000
let shift_second = abs(vref_from_second - vref_off)*1000
let shift_mv = max(shift_off, max(shift_first, shift_second))
let vref_least = min(vref_off, min(vref_from_off, min(vref_from_first, vref_from_second)))
echo "testmode: VREF $&vref_off V with test off; shift $&shift_off mV from off, $&shift_first mV and $&shift_second mV from the others; node A at least $&a_least V"

if (vref_least > 0.5) & (a_least > 0.3)
  echo "shift_mv = $&shift_mv"
else
  echo "testmode: core dead; no figure"
end
.endc
.end
