Konref error amplifier offset in the loop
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

* start near the running state
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={vdd-1.5} v(xdut.vg)={vdd-1.5} v(vref)=1.2
.nodeset v(xdut.kick)=0 v(xdut.vc)={0.4*vdd-0.8}

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.tap) v(xdut.kick)
* fall back on a 300 us transient where gmin and source stepping fail
* ngspice's own fallback runs only 10 us, which ends before the start-up has released.
optran 1 1 1 100n 300u 0
op

* node A against the selected tap
let vref_op = v(vref)
let a_op = v(xdut.a)
let kick_op = v(xdut.kick)
let vos_mv = (v(xdut.a) - v(xdut.tap))*1000
echo "offset: VREF $&vref_op V, node A $&a_op V, start-up gate $&kick_op V"

* judge only a running reference with its start-up released
if (vref_op > 1.1) & (vref_op < 1.3) & (a_op > 0.3) & (kick_op < 0.3)
  echo "vos_mv = $&vos_mv"
else
  echo "offset: core dead or start-up still on; no figure"
end
.endc
.end
