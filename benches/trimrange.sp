Konref trim range and step
.include circuit/konref.spice

* solve each time point to 10 ppm
* The default reltol of 1e-3 left single codes up to 0.35 mV off at ss_cold, which the step reads.
.option reltol=1e-5

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* walk the code from 0 to 31 on a running part, one code every 50 us after a 200 us start
* An operating point at each code, as this bench took before, landed at codes 1 and 7 at ss_cold
* on a state 0.17 mV off the one that a power-up or a step of the code reaches, and a 60 us
* transient from it did not leave it. A tester steps the code on a running part, as here.
* CODE carries the code plus a half, so that each bit's floor never sits on an integer.
Bcode code 0 v = min(max(floor((time - 200u)/50u), 0), 31) + 0.5
Rcode code 0 1meg

* pins held through 1 kohm, enabled, test off; the walk sets the code
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Btrim4 trim4_drive 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
Rtrim4 trim4_drive trim4 1k
Btrim3 trim3_drive 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
Rtrim3 trim3_drive trim3 1k
Btrim2 trim2_drive 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
Rtrim2 trim2_drive trim2 1k
Btrim1 trim1_drive 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
Rtrim1 trim1_drive trim1 1k
Btrim0 trim0_drive 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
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

* fall back on a 300 us transient where gmin and source stepping fail
* ngspice's own fallback runs only 10 us, which ends before the start-up has released.
optran 1 1 1 100n 300u 0

* run the walk
tran 100n 1800u 0 100n
let vref_code = vector(32)
let a_least = 10
let kick_most = -10
let moving_most = 0
let code = 0

* read each code 0.1 us before the next, and 10 us earlier for its settling
* A code's step settles with a time constant near 6 us at ss_cold, so a move under 10 uV over
* the last 10 us leaves under 3 uV to go.
while code < 32
  let read_time = 200u + (code + 1)*50u - 0.1u
  let early_time = read_time - 10u
  let vref_end = -1
  let vref_early = -1
  let a_end = -1
  let kick_end = 10
  meas tran vref_end find v(vref) at=$&read_time
  meas tran vref_early find v(vref) at=$&early_time
  meas tran a_end find v(xdut.a) at=$&read_time
  meas tran kick_end find v(xdut.kick) at=$&read_time
  let vref_code[code] = vref_end
  let a_least = min(a_least, a_end)
  let kick_most = max(kick_most, kick_end)
  let moving_most = max(moving_most, abs(vref_end - vref_early))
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
let moving_uv = moving_most*1e6
echo "trimrange: VREF $&vref_low V at code 0, $&vref_mid V at 16, $&vref_high V at 31, node A at least $&a_least V, start-up gate at most $&kick_most V, largest move over a code's last 10 us $&moving_uv uV"

* judge only codes that run with the start-up released and have settled
if (vref_least > 1.1) & (vref_most < 1.3) & (a_least > 0.3) & (kick_most < 0.3) & (moving_most < 10e-6)
  echo "low_mv = $&low_mv"
  echo "high_mv = $&high_mv"
  echo "step_max_mv = $&step_max_mv"
else
  echo "trimrange: core dead, start-up on or a code still moving; no figure"
end
.endc
.end
