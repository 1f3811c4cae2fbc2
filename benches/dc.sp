Konref output at the mid trim code
.include circuit/konref.spice

* blocks as schematics, for the drawn core's configuration; signoff drops the listed cells' copies
.include circuit/konref_logic.spice
.include circuit/konref_trim.spice
.include circuit/konref_ea.spice
.include circuit/konref_vi.spice
.include circuit/konref_mirror.spice
.include circuit/konref_startup.spice
.include circuit/konref_testmux.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* pins held through 1 kohm, code 16, test off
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
save v(vref) v(xdut.a)

* settle
tran 200n 60u
let vref_late = 0
let vref_end = 0
let a_end = 0
meas tran vref_late find v(vref) at=50u
meas tran vref_end find v(vref) at=60u
meas tran a_end find v(xdut.a) at=60u
set vref_tran = "$&vref_end"

* check the operating point against the settled transient
* fall back on a 300 us transient where gmin and source stepping fail
* ngspice's own fallback runs only 10 us, which ends before the start-up has released.
optran 1 1 1 100n 300u 0
op
let vref_op = v(vref)
let a_op = v(xdut.a)
let drift = abs(tran1.vref_end - tran1.vref_late)
let gap = abs(vref_op - $vref_tran)
echo "dc: transient $vref_tran V, op $&vref_op V, drift $&drift V, node A $&tran1.a_end V"

if (tran1.vref_end > 0.5) & (tran1.a_end > 0.3) & (a_op > 0.3) & (drift < 1e-4) & (gap < 1e-3)
  echo "vref_v = $vref_tran"
else
  echo "dc: core dead, unsettled or op disagrees; no figure"
end
.endc
.end
