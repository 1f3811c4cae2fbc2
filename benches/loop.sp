Konref loop phase margins
.include benches/konref_probed.spice

* test selection {sel}: 0 off, 2 puts the tester on node V
.param sel_high = {vdd*floor(sel/2)}
.param sel_low = {vdd*(sel - 2*floor(sel/2))}

* trim code {code}, 16 unless the row sets it; one level a bit, TRIM4 the MSB
.param code = 16
.param trim4_level = {vdd*(floor(code/16) - 2*floor(code/32))}
.param trim3_level = {vdd*(floor(code/8) - 2*floor(code/16))}
.param trim2_level = {vdd*(floor(code/4) - 2*floor(code/8))}
.param trim1_level = {vdd*(floor(code/2) - 2*floor(code/4))}
.param trim0_level = {vdd*(code - 2*floor(code/2))}
.csparam trim_code = {code}

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* pins held through 1 kohm, enabled, the code's bits
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim4 trim4_drive 0 {trim4_level}
Rtrim4 trim4_drive trim4 1k
Vtrim3 trim3_drive 0 {trim3_level}
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 {trim2_level}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {trim1_level}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {trim0_level}
Rtrim0 trim0_drive trim0 1k
Vsel1 sel1_drive 0 {sel_high}
Rsel1 sel1_drive sel1 1k
Vsel0 sel0_drive 0 {sel_low}
Rsel0 sel0_drive sel0 1k

* loads
Cload vref 0 10p
Rtester vtest tester 1k
Ctester tester 0 100p

* A1 broken at AOUT to PG, A2 at VOUT to VG; each probe is a series voltage and a shunt current
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest aout pg vout vg vdd pg vc vc konref_probed
Vcore pg aout dc 0 ac 0
Icore 0 pg dc 0 ac 0
Vvbe vg vout dc 0 ac 0
Ivbe 0 vg dc 0 ac 0

* start near the running state
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(pg)={vdd-1.5} v(vg)={vdd-1.5} v(vref)=1.2
.nodeset v(xdut.kick)=0 v(vc)={0.4*vdd-0.8}

.control
set num_threads=1
save v(aout) v(pg) v(vout) v(vg) i(vcore) i(vvbe) v(vref) v(xdut.a) v(xdut.kick)

* check the operating point
* fall back on a 300 us transient where gmin and source stepping fail
* ngspice's own fallback runs only 10 us, which ends before the start-up has released.
optran 1 1 1 100n 300u 0
op
let vref_op = v(vref)
let a_op = v(xdut.a)
let kick_op = v(xdut.kick)
echo "loop: code $&trim_code, VREF $&vref_op V, node A $&a_op V, start-up gate $&kick_op V"

* core loop, voltage then current injection
alter vcore acmag = 1
ac dec 20 10 100Meg
let va = v(aout)
let vp = v(pg)
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 10 100Meg
let ia = -i(vcore)
let ip = 1 - i(vcore)
let loop_gain = (ac1.va*ia - ac1.vp*ip)/(2*ac1.vp*ip - ac1.va*ip - ac1.vp*ia)
let gain = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let f_core = 0
let phase_core = 1000
meas ac f_core when gain=1 fall=1
meas ac phase_core find phase at=f_core
let pm_core = 180 + phase_core
let dc_core = real(loop_gain[0])
alter icore acmag = 0

* VBE loop, voltage then current injection
alter vvbe acmag = 1
ac dec 20 10 100Meg
let va = v(vout)
let vp = v(vg)
alter vvbe acmag = 0
alter ivbe acmag = 1
ac dec 20 10 100Meg
let ia = -i(vvbe)
let ip = 1 - i(vvbe)
let loop_gain = (ac3.va*ia - ac3.vp*ip)/(2*ac3.vp*ip - ac3.va*ip - ac3.vp*ia)
let gain = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let f_vbe = 0
let phase_vbe = 1000
meas ac f_vbe when gain=1 fall=1
meas ac phase_vbe find phase at=f_vbe
let pm_vbe = 180 + phase_vbe
let dc_vbe = real(loop_gain[0])
echo "loop: core loop gain $&ac2.dc_core at 10 Hz, crossing $&ac2.f_core Hz; VBE loop gain $&dc_vbe, crossing $&f_vbe Hz"

if (op1.vref_op > 1.1) & (op1.vref_op < 1.3) & (op1.a_op > 0.3) & (op1.kick_op < 0.3) & (ac2.dc_core > 1) & (ac2.f_core > 10) & (abs(ac2.phase_core) < 360)
  echo "pm_core_deg = $&ac2.pm_core"
else
  echo "loop: core loop not measured; no figure"
end
if (op1.vref_op > 1.1) & (op1.vref_op < 1.3) & (op1.a_op > 0.3) & (op1.kick_op < 0.3) & (dc_vbe > 1) & (f_vbe > 10) & (abs(phase_vbe) < 360)
  echo "pm_vbe_deg = $&pm_vbe"
else
  echo "loop: VBE loop not measured; no figure"
end
.endc
.end
