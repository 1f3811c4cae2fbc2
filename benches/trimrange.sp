Konref trim range and step
.include circuit/konref.spice

* solve each operating point to 10 ppm
* The default reltol of 1e-3 left single codes up to 0.35 mV off at ss_cold, which the step reads.
.option reltol=1e-5

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* pins held through 1 kohm, enabled, test off; the control loop sets the code
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim4 trim4_drive 0 0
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
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.kick)
setplot const
let vref_code = vector(32)
let a_least = 10
let kick_most = -10
let a_code = 0
let kick_code = 0
let vref_now = 0
let code = 0

* fall back on a 300 us transient where gmin and source stepping fail
* ngspice's own fallback runs only 10 us, which ends before the start-up has released.
optran 1 1 1 100n 300u 0

* step through the codes
while code < 32
  alter vtrim0 dc = supply_level*(code - 2*floor(code/2))
  alter vtrim1 dc = supply_level*(floor(code/2) - 2*floor(code/4))
  alter vtrim2 dc = supply_level*(floor(code/4) - 2*floor(code/8))
  alter vtrim3 dc = supply_level*(floor(code/8) - 2*floor(code/16))
  alter vtrim4 dc = supply_level*floor(code/16)
  op
  let vref_now = v(vref)
  let vref_code[code] = vref_now
  let a_code = v(xdut.a)
  let kick_code = v(xdut.kick)
  destroy

  * settle a code whose operating point is not the running state by a 100 us transient
  * Under the HSPICE mode an operating point can end with the start-up half on, a state that
  * the circuit never holds; the transient leaves it as the chip does.
  if (vref_now < 1.1) | (vref_now > 1.3) | (a_code < 0.3) | (kick_code > 0.3)
    echo "trimrange: code $&code operating point not running (VREF $&vref_now V, start-up gate $&kick_code V); settling by transient"
    tran 200n 100u
    let last = length(v(vref)) - 1
    let vref_now = v(vref)[last]
    let vref_code[code] = vref_now
    let a_code = v(xdut.a)[last]
    let kick_code = v(xdut.kick)[last]
    meas tran vref_early find v(vref) at=80u
    echo "trimrange: code $&code settled at VREF $&vref_now V, start-up gate $&kick_code V"
    if abs(vref_now - vref_early) > 20e-6
      let kick_code = 10
      echo "trimrange: code $&code still moving after 100 us"
    end
    destroy
  end
  let a_least = min(a_least, a_code)
  let kick_most = max(kick_most, kick_code)
  let code = code + 1
end

* reach and largest step
let low_mv = (vref_code[16] - vref_code[0])*1000
let high_mv = (vref_code[31] - vref_code[16])*1000
let steps = abs(vref_code[1,31] - vref_code[0,30])*1000
let step_max_mv = vecmax(steps)
let vref_least = vecmin(vref_code)
let vref_most = vecmax(vref_code)
let vref_low = vref_code[0]
let vref_mid = vref_code[16]
let vref_high = vref_code[31]
echo "trimrange: VREF $&vref_low V at code 0, $&vref_mid V at 16, $&vref_high V at 31, node A at least $&a_least V, start-up gate at most $&kick_most V"

* judge only codes that run with the start-up released
if (vref_least > 1.1) & (vref_most < 1.3) & (a_least > 0.3) & (kick_most < 0.3)
  echo "low_mv = $&low_mv"
  echo "high_mv = $&high_mv"
  echo "step_max_mv = $&step_max_mv"
else
  echo "trimrange: core dead or start-up still on at some code; no figure"
end
.endc
.end
