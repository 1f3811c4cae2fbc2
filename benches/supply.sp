Konref supply current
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
save v(vref) v(xdut.a) i(vsupply)
tran 200n 40u

* average after settling
let idd = 1
let vref_end = 0
let a_end = 0
meas tran idd avg i(vsupply) from=30u to=40u
meas tran vref_end find v(vref) at=40u
meas tran a_end find v(xdut.a) at=40u
let idd_ua = -idd*1e6
echo "supply: VREF $&vref_end V, node A $&a_end V"

if (vref_end > 0.5) & (a_end > 0.3) & (idd_ua > 0) & (abs(idd) < 1e-3)
  echo "idd_ua = $&idd_ua"
else
  echo "supply: core dead or no current; no figure"
end
.endc
.end
