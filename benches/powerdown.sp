Konref power-down current and rails
.include circuit/konref.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* enable falls at 20 us, code 16, test off
Ven en_drive 0 PWL(0 {vdd} 20u {vdd} 20.1u 0)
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

* Nodes that EN low must hold at a rail; add a gate line to its list
set at_vss = ( vref xdut.vptat xdut.a xdut.d xdut.v xdut.f xdut.tail1 xdut.dt xdut.da xdut.nbias xdut.kick xdut.xvi.dt2 xdut.xvi.da2 xdut.xvi.tail2 )
set at_vdd = ( xdut.pg xdut.vg xdut.vc )

save vdd $at_vss $at_vdd i(vsupply)
tran 200n 80u

* running before, off after
let vref_on = 0
let a_on = 0
let vref_off = 1
let a_off = 1
let idd = 1
meas tran vref_on find v(vref) at=19u
meas tran a_on find v(xdut.a) at=19u
meas tran vref_off max v(vref) from=60u to=80u
meas tran a_off max v(xdut.a) from=60u to=80u
meas tran idd avg i(vsupply) from=60u to=80u
let ipd_na = -idd*1e9
let idd_ua = -idd*1e6
echo "powerdown: VREF $&vref_on V running, $&vref_off V off"

* Take each node's worst distance from its rail over the same window
let window = time ge 60u
let worst = -1
set worst_node = none
foreach node $at_vss
  let distance = vecmax(abs(v($node)) * window) * 1e3
  echo "powerdown: $node $&distance mV from VSS"
  if distance > worst
    let worst = distance
    set worst_node = $node
  end
end
foreach node $at_vdd
  let distance = vecmax(abs(v(vdd) - v($node)) * window) * 1e3
  echo "powerdown: $node $&distance mV from VDD"
  if distance > worst
    let worst = distance
    set worst_node = $node
  end
end
let rails_mv = worst
echo "powerdown: worst node $worst_node"

if (vref_on > 0.5) & (a_on > 0.3) & (vref_off < 0.05) & (a_off < 0.05) & (abs(idd) < 1e-3)
  echo "ipd_na = $&ipd_na"
else
  echo "powerdown: core did not run or did not power down; no current figure"
end

* Judge the rails and the current whenever the core ran before EN fell
if (vref_on > 0.5) & (a_on > 0.3) & (worst >= 0)
  echo "rails_mv = $&rails_mv"
  echo "idd_ua = $&idd_ua"
else
  echo "powerdown: core did not run before EN fell; no rails figure"
end
.endc
.end
