Konref buffer mismatch bench
* Prints the mean, the sigma and the worst of VREFB - 1.2 V over 30 mismatch seeds at tt, 3.3 V
* and 27 C, and ends with PASS or FAIL (sigma at most 1 mV, mean within 0.5 mV). MID is an ideal 0.6 V through 76 kohm, so 1.2 V is twice MID's source and R3's own
* midpoint error is left out; the divider, the pair, the loads and the bias sources are in.
* Each seed turns the kit's mismatch on and reloads the circuit with `mc_source`; `setseed N`
* then draws what `.option seed=N` draws, so seeds 1 to 30 are those of `signoff sim --samples`.
* PG comes from a 4/8 PMOS diode on a PTAT current of 2 uA at 27 C, as the core's master makes it.
.include build/models/tt.spice
.param temperature=27
.param supply=3.3
.include circuit/konref_buffer.spice
.temp {temperature}
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

* Turn the kit's mismatch on
* This line overrides the header's MC_MM_SWITCH=0; ngspice takes the last definition.
.param MC_MM_SWITCH=1

* Supply through 10 ohm
Vsup supply_src 0 {supply}
Rsup supply_src vdd 10

* PTAT gate line
Ipg pg 0 {2u*(temperature+273.15)/300.15}
XPGD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R3's midpoint
Vmid mid_src 0 0.6
Rmid mid_src mid 76k

* Buffer enabled, TAP and FB joined as at the top
Vbena bena 0 {supply}
Vbenb benb 0 0
xdut vdd 0 bena benb pg mid vrefb fb fb konref_buffer

.control
set num_threads=1
set failure_count = 0
let seeds = 30
let offsets_mv = vector(30)

* Run each seed's operating point
echo "buffer mismatch: 30 seeds at tt, 3.3 V, 27 C"
let seed = 1
while seed <= seeds
  setseed $&seed
  mc_source
  op
  let index = seed - 1
  let offsets_mv[index] = 1e3*(v(vrefb) - 1.2)
  let offset_now = offsets_mv[index]
  echo "buffer mismatch: seed $&seed VREFB - 1.2 V = $&offset_now mV"
  if (v(vrefb) lt 1.1) | (v(vrefb) gt 1.3)
    echo "buffer mismatch: seed $&seed is far from 1.2 V; its operating point is suspect"
    let failed = $failure_count + 1
    set failure_count = $&failed
  end
  let seed = seed + 1
end

* Take the mean and the sample sigma
let mean_mv = mean(offsets_mv)
let sigma_mv = sqrt(mean((offsets_mv - mean_mv)^2)*seeds/(seeds - 1))
let worst_mv = vecmax(abs(offsets_mv))
echo offset_mean_mv = $&mean_mv
echo offset_sigma_mv = $&sigma_mv
echo offset_worst_mv = $&worst_mv
let failed = $failure_count + (sigma_mv gt 1) + (abs(mean_mv) gt 0.5)
set failure_count = $&failed

if $failure_count > 0
  echo FAIL
else
  echo PASS
end
.endc
.end
