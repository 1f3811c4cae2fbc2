# Design notes

Failures met while the first cut was built, each with its cause and fix. Unless a note says
otherwise, the figures come from a stand-alone deck of the analog blocks (core, amplifiers,
mirrors, start-up) with ideal pin levels, a tap tied straight to TAP16, 10 pF on VREF, and a
supply ramp from 0 to 3.3 V in 10 us at tt, 27 C. That deck was a design aid and is not kept.

## Start-up locked by the cascode bias

The first start-up pulled PG low, and the core stayed dead. The cascode bias VC is made from
the PTAT current, so with the core off VC sat one threshold below VDD and held every cascode,
the PG master's own included, off. Pulling PG therefore drew no current. A second injector now
pulls VC down while the start-up is active.

## Injector shut off by node A

An injector whose source sat on node A turned itself off at a few nanoamps, because Q1 is a
diode and node A reached 0.34 V at that current. Node V was tried next, since it rises only
through R2, but R2 then degenerated the injector to about 0.4 uA and the core crept up for
130 us. The injectors now sink to VSS, and their gate (KICK) is released by the mirror's NMOS
bias line once the core carries current.

## KICK slowed by the weak pull-up's own gates

The weak pull-up is a stack of 32 long PMOS, about 60 Mohm, and its own gate capacitance of
about 0.8 pF made a distributed RC of about 25 us. KICK reached 0.4 V only 15 us after the
ramp. A 0.45 pF capacitor from ENA couples the enable edge (and the ramp, where EN is tied high)
straight onto KICK, and the stack only holds it.

## Strong injection overdrove the core

Injectors of a few microamps held the core above its target current, so A1 drove its first
stage output to 0 V. After the release it had to slew back above the output device's threshold
with tail currents that were collapsing, and VREF took 79 us to settle. The PG injector is now a
0.42/20 device of about a microamp, so the core is below target while it injects and A1 is
already pulling the right way. A follower on each amplifier's first-stage output, gated by KICK,
precharges it to about a threshold. The release device sinks its share of the stack current at
about a third of full core current. Settling to 1 mV after the ramp's start fell to 21 us at tt,
28 us at ss_cold and 17 us at ff_hot.

## A2 phase margin of 31 degrees

With 3.2 pF of compensation A2 crossed over at 780 kHz, next to the node V pole (280 kohm with
about 0.8 pF, near 0.7 MHz), and the margin was 31 degrees without the tester. The compensation
capacitor is now 9.8 pF. The same deck, with the loop broken by current injection at VG, gave
311 kHz and 66 degrees without the tester and 56 kHz and 63 degrees with 50 kohm, 1 kohm and
100 pF on node V.

## Miller capacitor on the gate line

With A1's compensation capacitor from its first-stage output to PG, as first planned, the same
deck gave 38 dB of PSRR at 1 kHz. PG follows VDD, so the capacitor injected ripple current into
the first stage. Moved to VSS, the same capacitor gave 75 dB. This slip is kept as the planted
fault `miller_to_gate_line`.

The notes below come from `signoff sim` runs of the whole reference on the schematic, one bench
at one corner, unless they say otherwise.

## Start-up release current without the VC injector

The startup bench first summed only the start-up cell's VDD and PG pin currents, so the second
injector, which pulls the cascode bias VC, was left out of startup_release. The probed top now
brings the cell's VC pin out too, and the bench adds its ammeter. The row reads 47.7 nA at tt and
67.1 nA at ff_hot.

## Trim consistency check tripped by mirror mismatch

The trim bench at tt failed one sample of 30. The trim procedure refused the readings, because
VREF differed from a V(node V) + VPTAT by 16.5 mV against its 15 mV consistency window. The
residual comes from the ratios of the copies into VREF, Rp and R2, which the readings do not
share. With 8/8 mirror units at gm/I near 5.6 the ratio sigma was 0.82 % and the residual sigma
6.2 mV. The copies into VREF, VPTAT and R2 are now 10/20 units (ratio sigma 0.39 %, residual
sigma 3.4 mV), and every sample trims; the worst trimmed output is 1.42 mV at tt.

## A1 input pair in triode at 125 C

A 4/60 load halved the load's share of A1's offset, but its larger gate-source voltage left the
pair only 0.2 V of drain-source voltage at 125 C (DA at 1.51 V against a tail at 1.71 V), and
the PSRR at 1 kHz fell to 28 dB. The load is now 8/40 (two 8/20 in series, because the kit's
longest bin is 20 um), which keeps W/L at 0.2. The amplifier offset is 0.97 mV sigma at tt and
the worst PSRR 58.5 dB.

## Core loop margin lost to the heavier gate lines

The larger mirror units put about 2 pF on PG, and the core loop's margin fell to 37 degrees at
129 kHz. Making the masters, the tails and the bias copy small (4/8, whose match does not matter)
gave 42.6 degrees. A1's compensation capacitor was then raised from 1.6 pF to 3.2 pF, which moves
the crossover to about 90 kHz: 59.2 degrees at tt, 61.9 at ss_cold and 58.5 at ff_hot. The PSRR
did not move, since the ripple path does not go through the loop gain at 1 kHz.

## A2 margin of 39 degrees at ss_cold

The same larger units load VG, and A2's margin without the tester fell to 39 degrees at ss_cold.
A 32 kohm resistor in series with A2's 9.8 pF capacitor puts a zero near 0.5 MHz. A2's output
device has small gates against that capacitor, so the zero is not cancelled. The margin is now at
least 63.7 degrees, with and without the tester, at all three corners. The same resistor does
little in A1, because its output devices' gates are as large as its capacitor.

## Temperature and supply sweeps ending on non-solutions

The tc bench gave 1490 ppm/C at 2.5 V and tt. Above 90 C its DC temperature sweep printed VREF
values from 0.93 to 1.22 V, and the line bench at ss_cold, 125 C, saw VREF at 0.16 V in its DC
supply sweep. Under ngspice's HSPICE compatibility mode, in which the sign-off runs the decks
and the readout runs its sessions, each point of such a sweep restarts from gmin stepping, and
where that and source stepping fail the transient operating point is left unsettled, with the
start-up half on. A transient of the dc bench at 2.5 V and 90 C settles to 1.1983 V. The tc
bench now settles every temperature by transient, the line bench steps the supply in one
transient, and the benches built on an operating point (psrr, offset and loop) also require VREF
between 1.1 and 1.3 V and the start-up gate below 0.3 V. A first release level of 0.1 V refused
a settled point at ss_cold, 4.0 V and -40 C, where the gate rests at 0.135 V, far under the
injectors' threshold. The figures of the settled runs at tt are 27.5 ppm/C at 2.5 V and 0.12
mV/V.

## Trimmed box spread by constant errors

`make tc-mismatch` on the first cut (`doc/tc_mismatch_before.md`) gave a trimmed box from 19.1 to
101.4 ppm/C over the 30 fixed seeds at tt and 3.3 V, with seeds 4, 15 and 23 over 60 ppm/C. The
PTAT trim leaves every constant error E as a tilt of 2.8 ppm/C a millivolt, and `make
error-budget` put 88 % of the variance in A1's offset (0.97 mV sigma, ten times at VREF) and most
of the rest in the VBE copies' ratio (0.41 %). A1's pair was made four 40/15 units a side (later
split into eight 20/15 units, to fit the drawn rows) and the VBE copies 10/40 stacks at lower
gm/I, which gave 0.42 mV and 0.22 % over the 30 seeds (`doc/mismatch.md`).

## A1 load degeneration that bought nothing

Source resistors of 150 kohm under A1's load and output stacks, with the stacks widened to keep
their gate voltage, moved the 30-seed offset sigma from 0.495 mV to 0.475 mV, inside the run's
own spread, because the pair's threshold mismatch dominates once the pair is wide. They also
left the pair 0.11 V of drain voltage at ff, 125 C, 4.0 V, and VREF moved by 9 mV there. They
were not kept; the pair's area was raised instead.

## Operating point on the dead state after the cascode bias change

With the cascode bias diode made weaker (VC at 0.12 V at 125 C and 2.5 V), the psrr bench at tt,
125 C, 2.5 V found an operating point with VREF at 0.25 V and the start-up gate at 1.17 V, while a
transient of the same point settles at 1.1967 V with the gate at 15 mV. The op's gmin stepping
ends on the state with the start-up half on. Every bench's nodeset now also starts the start-up
gate KICK at 0 V, its running level, and the point gives 69.8 dB.

## Trim range accepted an unconverged operating point

At ff, 125 C, 2.5 V (a crossing outside CI) the trimrange bench printed a step of 227.86 mV. The
operating point at code 0 had not converged (gmin and source stepping both failed) and left
VREF at 0.967 V, while a transient at that code settles at 1.1354 V. The bench only required VREF
above 0.5 V. It now also requires every code's VREF between 1.1 and 1.3 V and the start-up gate
under 0.3 V, as the other operating-point benches do.

## Start-up release current at fast, cold and 4.0 V

`make crossings` read 109.5 nA of start-up current at ff, -40 C, 4.0 V, against 100 nA. KICK was
released at 0.10 V and the injectors drew picoamps, so the current was the weak pull-up stack held
down by the release device. Fast PMOS at -40 C and 4.0 V pass the most through it. The stack has
40 devices instead of 32, which reads 87.6 nA there, and the case is kept as the project's row
startup_release_fast_cold (ff_hot's devices at -40 C and 4.0 V).

## Start-up release current brought under 60 nA

startup_release_fast_cold read 87.6 nA against 100 nA, with the design aim at 60 nA. The current
is the weak pull-up stack's, so the stack now has 60 devices instead of 40, and the release device
XREL is 0.42/15 instead of 0.42/10, so that it outpulls the stack at the same core current as
before. `signoff sim signoff/konref.toml startup --corner ff_hot --at temp=-40 --at vdd=4.0` then
reads 58.4 nA. With XREL left at 0.42/10 the same run read 58.4 nA too, but the earlier release
made the ramp run settle only after 49.9 us there (42.2 us with 0.42/12, 27.7 us with 0.42/15).
With 0.42/15 the rows at the three corners (`signoff sim signoff/konref.toml startup --corner C`,
extracted core) read 25.5, 37.0 and 23.3 us after enable, 32.4, 40.1 and 25.8 us after the ramp,
and 25.4, 12.3 and 35.8 nA of release current at tt, ss_cold and ff_hot.

## PSRR at slow, cold, 2.5 V with low resistors

`make crossings` on the first cut read 49.0 dB at ss, -40 C, 2.5 V with low resistors and
capacitors. Low resistors raise the core current by about 28 %, and A1's uncascoded tail had
0.316 V across it against 0.344 V needed. The wider A1 pair of the mismatch change sits 0.17 V
lower, which gives the tail that headroom back: the same crossing reads 56.3 dB.

## Core margin lost to the cancelling capacitor

With A1 made a Miller amplifier, 1.25 pF from DT to PG and an equal cancelling capacitor from VDD
into the load's diode side DA, PSRR held (58.7 dB worst at tt), but the core loop margin fell to
38 degrees at 95 kHz (loop bench at tt; 58 degrees with the cancelling capacitor left out, so the
capacitor on DA was the cause). A1's tail is biased from PG, which carries the core loop's own
signal, so the tail current moves with the loop. That common-mode current reaches DT at once and
is taken back by the mirror only below the mirror pole, which the cancelling capacitor halves; the
difference acts as a negative Miller capacitance. A larger Miller capacitor does not help, since
the cancelling capacitor grows with it (52 degrees at 6 pF). The tail gate now takes PG through
1 Mohm with 3.2 pF to VDD, so it still follows the supply: 62 to 66 degrees at the three corners.

## Start-up slowed by the tail gate filter

The filter held A1's tail off for the first 15 us after enable (DA stayed at 0 V), and its
capacitor added to the charge that the PG injector removes: startup_enable 41 us and
startup_ramp 58 us at tt. While KICK is high, an inverter now closes a switch across the filter
resistor and a second injector pulls the tail gate. The switch cannot conduct at ss_cold, where PG
sits less than a threshold below VDD, so there the injector does the work. The tail gate then
settles through the resistor after the release, and DA with it, which sets the slow end of the
settling: 24 and 29 us at tt, 31 and 37 us at ss_cold, 24 and 27 us at ff_hot (enable and ramp).

## VG lifted above VDD by A2's Miller capacitor

At ss_cold, with A2 made a Miller amplifier (3.2 pF in series with 150 kohm, 2/gm of the output
device), the KICK follower lifted DT2 by 0.7 V with the output device still off, and XCM carried
VG to 3.0 V, above the 2.5 V supply. Node V stayed at 0 V until the first stage had slewed VG
back through XCM, and came within 1 mV of its final value 30 us after enable; startup_enable was
46 us. An injector on VG, gated by KICK like the PG injector, and a follower that lifts DA2, as
XPRE lifts DT2, bring node V up with the core: within 1 mV 13 us after enable at ss_cold. The
node V times come from a copy of the startup bench's deck that writes the waveforms.

## Core margin lost to the wide A1 pair

With A1's pair at four 40/15 units a side, its gate capacitance on the tap (about 5 pF behind
the divider and the tap tree) put a pole near 0.3 MHz, and the core loop's margin with the first
Miller capacitor of 1.25 pF was 43.4 degrees at tt and 44.4 at ss_cold. The Miller capacitor and
its cancelling twin are now 3.2 pF each, which moves the crossover below that pole: 54.6 degrees
at ff_hot, 55.2 at tt and 57.0 at ss_cold. At 4.6 pF the margin rose by only one degree more and
the start-up after the ramp took 48.6 us at tt, so 3.2 pF was kept.

## Operating points lost at slow, hot and 2.5 V after the tail filter

The psrr bench at ss_cold devices, 125 C, 2.5 V found no operating point (gmin and source stepping
failed) once A1's tail gate filter and the lower cascode bias were in. A nodeset of the cascode
bias VC near its running level (0.4 VDD - 0.8 V, which is within 0.2 V of it at every corner)
lets the same point converge to 1.1983 V and 74.5 dB. Every operating-point bench carries it on a
second nodeset line. In the loop bench the node is `vc`, a port of the probed top; written as
`xdut.vc` there, ngspice refused the nodeset as a syntax error and the bench gave no figure.

The notes below come from drawing the core, `layout/konref_core.py`, and from
`signoff run signoff/konref_core.toml` (or its `--only drc,lvs`) unless they say otherwise.

## Divider total off by its unit's rounding

With the unit set to 8.5 kohm, its length rounds to 35.65 um, which is 8501.0 ohm in the kit's
model. The 40 units below tap 31 made the divider 40 ohm (0.012 %) over Rdiv, and
`python3 -m pytest -q tests` failed test_tap_fractions_from_netlist. The unit in
`konref/design.py` is now the nominal of the drawn segment, 8501 ohm, and the test passes.

## Trimmed box raised by a = 32/33

With R2 drawn as 33 whole units and R3 as 16, a = 2 R3/R2 fell from 0.9714 to 32/33 = 0.9697.
VREF at code 16 dropped by 0.8 mV to 1.1981 V, the trim then chose code 17, and
`signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3` gave 32.3 ppm/C against the first
cut's 26.3, which misses the 30 ppm/C stretch row. The trim removes PTAT errors only, so the
constant error that a smaller a makes turns into tilt. With every other segment the same and R2
set back to 280.0 kohm, the same run gave 26.5 ppm/C. R2 is now 32 units and one 33.48 um
segment (8.0 kohm) in the middle of its strips, so a is 2 x 136/280 again: VREF at code 16 is
1.1993 V and the box 26.6 ppm/C on the extracted core.

## Pull-down stubs beside their gate contact

The first DRC gave 11 KLayout m1.2 and 66 Magic met1.2 errors at the power-down NMOS. Their
source and drain stubs started at the bottom of the met1 strips, 0.05 um beside the gate contact
strip that Magic's generator puts below the device. The stubs now leave from the strips' top
ends, away from the gate strip, and DRC is clean.

## Trim step read from unsettled operating points

The first whole run of `signoff/konref.toml` on the extracted core failed trim_step at ss_cold
with 3.15 mV. The steps were 2.80 to 2.82 mV except around codes 13 to 16 and 28 to 31, where
they read 2.73, 2.89, 3.16 and 2.45 mV: single codes had settled up to 0.35 mV off, and the same
deck gave 2.92 mV on a second run. Every operating point there needs gmin stepping, and
ngspice's default reltol of 1e-3 allows about 1 mV at VREF. The trimrange deck now sets
reltol=1e-5; `signoff sim signoff/konref.toml trimrange --corner C` then gives a largest step of
2.815, 2.817 and 2.817 mV at tt, ss_cold and ff_hot, and every step of the ss_cold deck lies within
2.79 to 2.82 mV.

## Pair's p+ diffusion too far from its n+ ring

With A1's pair at eight 20/15 units a side, placed under the resistor row, the first
`signoff run signoff/konref_core.toml --only drc,lvs` passed lvs but Magic gave 36 LU.3 errors
(p+ diffusion more than 15 um from an n+ tap). Each unit's diffusion is 20 um tall, so the middle
of each row lay about 19 um from the TAIL1 ring. An n+ strip on TAIL1 now runs across the gap
between the rows, joined to the ring at both ends, which brings every point of the diffusion within
about 13 um of a tap; DRC is clean.

## Tap strips between the pair's rows off the contact grid

With A1's pair in four rows of eight units, the first `signoff run signoff/konref_core.toml --only drc,lvs`
passed lvs but gave 290 KLayout licon.3 and 290 Magic licon.1 errors (contact narrower than
0.17 um) on the n+ strips between the rows. Each strip was centred halfway between two tracks, a
height on a 0.0025 um step, so its 0.17 um contacts snapped to 0.165 um. The strips' centres are
now rounded to 0.01 um, and DRC is clean.

## Operating point lost at fast, hot and 2.5 V on the extracted core

The first whole run on the extracted core gave no psrr figure at ff_hot devices, 125 C, 2.5 V:
gmin and source stepping failed, and ngspice's own transient fallback of 10 us left VREF at
0.594 V with the start-up gate at 0.285 V, short of release. Nodesets at the running levels of
that point did not help. Every operating-point bench now runs `optran 1 1 1 100n 300u 0` before
its `op`, so that the fallback runs 300 us, past the start-up; the same deck then settles at
1.19566 V, as a transient of that point does, and reads 72.6 dB.

## Branch mirror stacks that moved VREF by 31 mV

The 30-seed tc record on the extracted core had seed 6 at 67.5 ppm/C, with A1's offset at 0.93 mV
and the PTAT branches' ratio at -1.29 %. Branch A and B were made two 16/16 in series each, at the
8/16 units' W/L, to halve that ratio's sigma. `signoff sim signoff/konref.toml dc --corner tt`
then read 1.2305 V, out of function_typical: stacked units do not carry the current of a single
unit of the same W/L, so kp, the copies' ratio to the branches, moved. The core margin also fell
from 55.7 to 52.3 degrees at tt. The change was taken out, and seed 6 stays a listed miss.

## Trim step at fast devices and 2.5 V read from gmin-stepped points

`make crossings` read a largest trim step of 3.008 mV at ff devices, 2.5 V and 27 C, against 3 mV.
The steps were 2.79 to 2.81 mV except at codes 18 to 26, where single codes (19, 23, 24, 26) sat
about 0.2 mV high and their neighbours' steps read 3.00 and 2.59 mV. At that point 34 of the deck's
operating points needed gmin stepping. With `optran 0 0 0 100n 600u 0`, which solves every code by
a transient operating point instead, the same deck read every step within 2.79 to 2.81 mV
(largest 2.810 mV), in 9 minutes against 3. A longer fallback alone (1 ms) changed nothing, and
turning gmin stepping off (`optran 1 0 1`) gave 2.949 mV with other codes off. A 40 us transient
from each code's operating point held the 0.2 mV offsets unchanged, so both states hold for at least
that long, and the node that carries them has not been found. The case is listed in
`signoff/pending`; the bench is not yet mended, since solving every code by a transient operating
point would triple its time in CI.

## Behavioural view held low by Icarus's $isunknown

The first run of the view's bench (`iverilog -g2012` and `vvp` on `verilog/konref_tb.sv`, as in
`make verilog`) gave 486 errors. The view warned that VDD or VSS was unknown with VDD at 1 and VSS
at 0, and held every line low. The view tested its supply with `$isunknown({VDD, VSS})`, and
Icarus 12 and 13 both return 1 from `$isunknown` on a concatenation of single bits whose every bit
is known (`$isunknown({a, b})` with a = 1 and b = 0 reads 1, while `$isunknown(a)` reads 0). The
view and the bench now test for unknowns with a reduction (`^{VDD, VSS} === 1'bx`), and the bench
then passed with 0 errors. Debian's Icarus 12, which CI installs where none is present, also
refuses a `string` as the target of `$fgets` and has no `break` or `continue`, so the bench reads
its files into `reg` line buffers.

## Switch noise that the kit's .noise reads low

The first `.noise` deck of the whole reference stopped with "no data saved for Noise analysis",
because the readout's bench keeps a `.save` line for its four nodes; `konref/noise.py` drops that
line. Its noise run on the extracted core at tt, 3.3 V and 27 C (`python3 -m konref.noise` on the
header and cells of `signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3`) then listed 16
logic NMOS that sit fully on at zero drain voltage with a channel noise that is negative in the
kit's model (printed as nan per device), and the five NMOS of the trim selector on A1's input path
at 1.79e-16 V^2/Hz each at VREF. At zero drain voltage a channel is in equilibrium and makes
4kT gds. With gds = 0.37 mS and a transfer of 2.9e4 V/A from a unit current across each switch to
VREF, that is 5.12e-15 V^2/Hz, 29 times the kit's figure. The same injection reads the supply
resistor's noise within 0.1 % of ngspice's own. The estimate now takes every conducting MOS at
zero drain voltage (82 at this point) at 4kT gds |H|^2 in place of the kit's channel noise, which
raises the density at 1 kHz from 1467 to 1475 nV/sqrt(Hz); the logic NMOS's negative noise was
-5e-27 V^2/Hz at 1 kHz and moves nothing.

## Model bench: mirror ratios that jittered and a second released state

The first model runs (`benches/model.py` by hand on the tt header and the extracted cells) read kp
jumping by about 0.1 % from one temperature to the next, which is 1 mV at VREF. The mirror run
solved at ngspice's default reltol of 1e-3. At 1e-6 the core run is smooth, but some operating
points of the mirror run and of A1's servo run are then not found at all (A1 above about 70 C:
"Transient op failed, timestep too small"; the mirror at seed 6: gmin and source stepping failed
and branch B read 17.5 nA). Both now solve at 1e-5, where every point is found and A1's offset
reads the same to 0.01 uV.

The first mismatch runs of the mirror read the VBE copies' ratio at 0.30 % sigma over 24 seeds,
against 0.19 % over 100 seeds of `make error-budget`. Seeds 6, 9 and 14 held the start-up in a
second released state (KICK 0.007 V instead of 0.031 V) in one of the run's two points, which moved
the PG line's current by 0.5 % and kv by 0.6 %. The start-up only loads PG, VC and NBIAS with gates
once released, so the mirror run leaves it out; the same seeds then read 0.205 %.

`signoff sim signoff/konref.toml model --corner tt` first failed on a garbled row: ngspice writes
its notes ("Starting dynamic gmin stepping") on stderr, which the block runner had merged into the
printed rows on stdout. It now keeps the two apart and checks both for errors.

## Pin logic's restoring inverters drove their own input pins

The CI run of the model issue caught the planted fault `swapped_trim_bits` only because trimrange
printed no figure: at every code whose TRIM1 and TRIM0 differ, the operating point held VREF at
0.718 V with the start-up gate at 1.24 V, and a 1 ms transient from it stayed there. The node
voltages showed T0 and T0B both low and T1 and T1B both high. In `konref_logic` the restoring
inverters' outputs were named trim0 to trim4, sel0 and sel1, and SPICE names are not
case-sensitive, so those nodes were the pins TRIM0 to TRIM4, SEL0 and SEL1 themselves. In the
product each inverter drove its pin to the level that the pin already had, a hidden keeper that the
1 kohm pin source overrode; under the fault each inverter drove the other bit's pin against its
source, and the decoded lines lost their complements. The restored nodes are now named
trim0_true to trim4_true, sel0_true and sel1_true. With the same patch, trimrange reads a largest
step of 5.62 mV at tt (`signoff sim signoff/konref.toml trimrange --corner tt` on a patched copy),
so the fault fails trim_step by its figure. The pin logic's truth table and the view's bench are
unchanged (`make verilog`, 0 errors), and the logic block bench reads its thresholds at 0.48 and
0.50 of VDD. A scan of every subcircuit for an inner node that matches a port in all but case
found no other.

trimrange now also settles a code whose operating point is not the running state by a 100 us
transient, as the readout does, and refuses the figure only if that code still does not run.

## Curvature branch: the first cut at tt

The branch was first sized from the plan's hand figures: R3 of 18 units, a = 1.068, R4 near
R2/4 less Q3's VT/IF, and f RT' raised by 10 %. On the schematic at tt and 3.3 V, VREF at code 16
from -40 to 125 C (one 100 us transient a point, a design aid that is not kept) already had its
curvature cancelled, a box of 3.1 ppm/C once its tilt was removed, but a slope of +41.5 uV/C and
VREF of 1.194 V. Two linear corrections of R2, R4 and F16 gave 1.2003 V and 3.3 ppm/C at code 16
(4.5 ppm/C at ss_cold and 2.5 V, 7.7 ppm/C at ff_hot and 4.0 V). The R4 term of VREF, which no
test reading shows, came out at -92.6 mV (mean of the 30 seeds at tt, sigma 3.4 mV), not the
-78 mV of the first estimate, so the trim's consistency check refused 14 seeds until the design
module took the measured value.

The R4 term also moves the trim step: each code changes VREF by (P + a VT + b VT) times the change
of ln g, about 0.67 V against 0.55 V before, and IF follows the output, so the first cut's 0.43 %
a code gave steps of 2.67 to 2.72 mV and a reach of only 40.03 mV above code 16. A uniform
0.454 % a code gives 2.86 mV steps and reaches of 45.4 and 42.3 mV. The steps are already even
within 0.02 mV, so the taps are not graded.

## A1's core loop lost its margin to the larger load

With the pair at sixteen units a side and the load at 16/80, the core loop's margin at tt fell to
44.1 degrees. A larger Miller capacitor (4.6 pF) lowered the crossover from 59 to 45 kHz but gave
back only 0.7 degrees, because the load's gates and the cancelling capacitor put its mirror pole
near 100 kHz and the Miller zero moved down with the capacitor. A nulling resistor of about
2/gm of the output device in series with the Miller capacitor, and an equal one in series with
the cancelling capacitor, brought the margin to 53 to 62 degrees at 3.2 pF.

## Start-up overshoot from the larger load

The 1280 um2 load and the cancelling capacitor held A1's diode node DA near 0 V for about 15 us
after the core began to conduct. The load mirror was off meanwhile, the output device pulled PG
far down, and VREF overshot to 1.73 V at tt, so startup_enable read 57 us at tt and 63 us at
ss_cold. A follower on DA, gated by KICK like the one on DT, fixed it at tt (40.6 us) and brought
ss_cold to 45.6 us.

## VBE copies by area load VG

The VBE copies were taken from 10/40 to 20/80 (four 20/20 in series, since the kit has no model
bin beyond L = 20 um, which the first netlist met as "could not find a valid modelname"), for
about 0.12 % ratio sigma. VG then carried about four times its gate area, and loop_vbe_margin fell
to 20 degrees at ff_hot. 14/56 copies gave 34 degrees. The copies are back at 10/40, so their
ratio stays at about 0.23 % sigma, the largest constant error left. A2's pair at sixteen units a
side (0.24 mV sigma with its load, against 0.34 mV at eight) slowed its start-up at ss_cold to
67 us: its pair steered the whole tail to one side while node V was low, and the load's diode
side, with 1280 um2 of gate and the cancelling capacitor, stayed near 0.53 V for 20 us. A2 keeps
eight units a side.

## Current sources out of saturation at ss_cold and ff_hot

The saturation bench (`signoff sim signoff/konref.toml saturation --corner C`, extracted core)
reads a worst margin of 142.6 mV at tt, -29.9 mV at ss_cold and -492.5 mV at ff_hot, against
50 mV. At ss_cold A2's tail XTAIL has 0.269 V across it against a Vdsat of 0.299 V, because A2's
pair and tail sit on node A, about 0.81 V at -40 C, under a 2.5 V supply; the cascode bias sinks
XNS1 and XNS2 keep only 12.3 mV, since VC sits 0.20 V above VSS there. At ff_hot the cascodes of
both diode-connected masters are in triode: XMPGC has 0.098 V against 0.591 V and XMVGC 0.108 V
against 0.429 V. A master's cascode has the master's VSG minus the master's VSD across it, and at
fast devices, 125 C and 4.0 V the bias line VC sits so far below VDD that the master's VSD takes
nearly all of it. The re-bias of konref_vi and konref_mirror is not made here, and the row is
listed in `signoff/pending`.

## False state not reached by the present circuit's DC analyses

The false state near 0.93 V (start-up half on) could not be made again on the present circuit. Under
`ngbehavior=hsa`, an op with and without the benches' nodesets, `dc temp` from 27 C and from -40 C
up to 125 C and `dc vsupply` from 2.5 to 4.0 V, with ss and ff devices at 125 C, 2.5 and 4.0 V, all
ended running (VREF 1.195 to 1.201 V, KICK under 0.05 V). A transient operating point left at 6 to
18 us (`optran 1 0 0 100n T 0`) ended on start-up transients, not near 0.93 V. The falsestate
bench therefore holds KICK and VREF at the state's levels by `.ic` and releases them. Its held
point depends on the levels and nodesets: with KICK at 0.9 V and the benches' nodesets, ngspice
found no held point at tt devices, 125 C and 2.5 V (gmin and source stepping failed, and the
transient fallback ignores the holds), and with KICK at 1.0 V none at ss_cold devices there; the
run then started at VREF 0.50 to 0.56 V, which the bench's start check refused. With KICK at 1.2 V every condition at tt, ss_cold and ff_hot
started in the state, and the recovery was slowest at ff devices and 4.0 V: 42.6 us against
10.7 us from 0.9 V (`signoff sim signoff/konref.toml falsestate --corner C`). A run outside
`signoff` first showed none of these failures, because it ran without the compatibility mode that
`signoff` selects; the folder needs a `.spiceinit` with `set ngbehavior=hsa`.

## Slow tc bench and operating points that the running check accepts

The tc bench settled each of its 34 temperatures by a 100 us transient from its own operating point, and at every temperature but 27 C that operating point needed gmin stepping: about 3.4 s a temperature and 2 minutes a run, which the 30 seeds of trimmed_tc_mismatch would multiply. A DC sweep of temperature continued by Newton for only two or three points before it fell back on gmin stepping at each point, and at the tolerance that the box needs (reltol 1e-5 or tighter) it did so from the first step. Operating points by other routes were no safer: with `option gminsteps=6` the op at 80 C at tt ended, through source stepping and the transient fallback, at VREF 1.1766 V with KICK at 3.8 mV, 22 mV below the transient's 1.1989 V yet inside the window of `readout.is_running`. The bench now settles -40 C by transient and starts each later temperature from the last one's node voltages, by a 30 us `uic` transient with the voltages carried as `.ic` parameters; it solves no operating point after -40 C. In a chain of the same transients run by hand at tt and 3.3 V, every point lay within 0.43 uV of the former sweep, and the bench took 29 to 37 s at the three corners against 113 to 132 s (the record "tc bench run time").

## Model bench: node V short of its level at ff_hot

The first `signoff sim signoff/konref.toml model --corner ff_hot` with the curvature branch failed
in the model: "the voltage across r2 at 35 temperatures runs outside the block run's range 0.1729 to
0.7779". The core run holds F at 0 V, so node V feeds R2 and R4 in parallel, and with five times
the forced current into node V it reached only 0.78 V on the low resistors of ff_hot, while A2 holds
node V near 0.81 V at -40 C. The core run now feeds node V six times the forced current, which
reaches about 0.93 V there (six times 3.6 uA into the R2 and R4 that the ff_hot run reads at -40 C), and the same run then gave its figure.

## Start-up at the crossings of the corrected core

`make crossings` on the corrected core reads startup_enable or startup_ramp over 50 us at three
crossings: 62.5 us at ss, -40 C, 2.5 V with low resistors, 64.9 and 59.2 us at ff, 125 C, 2.5 V,
and 72.1 us for the ramp at ff, -40 C, 4.0 V with high resistors. In the last case (a deck of the
start-up bench run by hand) VREF overshoots to 2.1 V at 11 us while the supply ramps and the
injectors still pull PG, VG and VC. A1 then turns its output device off, PG rises to within a
threshold of VDD, the cascode bias loses its current and VC rises to 2.7 V, which turns every
cascode off; VREF sits near 0.1 V until the start-up gate fires again at about 35 us. At the three
corners the locked rows hold with less than 3 us to spare (48.1 and 48.8 us at ss_cold, 48.4 us
for the ramp at ff_hot). A stronger PG injector (0.42/12) and an earlier release (0.42/10) each
made at least one corner worse and were not kept. The case stays in `signoff/pending`.

## Continued tc points still ringing at -35 C

`signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3 --samples 0` on the present circuit
(extracted core, the other cells as schematics) failed: VREF still moved by 38 uV over the last
5 us of the 30 us continuation at -35 C, against the bench's 20 uV. A 60 us continuation of the
same step on the schematic showed the cause. Each `uic` start begins with the devices' inner
nodes at 0 V, and VREF then rings at about 50 kHz; it still moved by 39 uV between 25 and 30 us
and by under 1 uV after 45 us. The error budget's sweep therefore continues each point for 60 us
and checks its last 10 us. The tc bench was mended apart from that: its `.ic` lines now work
without `uic`, so the inner nodes are solved at each start; the first step runs 60 us, and each
later one starts from every node's end voltage stepped on by its change over the last step, which
lies within microvolts of the new state and settles in 30 us (record "tc bench run time").

## Constant error from the pnps' XTI mismatch

The fitted budget (`make error-budget`, record "Constant-error budget") left 5.91 mV sigma of E
that no listed source explained, against 7.70 mV of E in all. The kit's pnp_05v5 card applies
each unit's saturation-current mismatch to XTI as well (xti = 5.0 (1 + mm_is)), which puts on
each VBE an error that is zero near 30 C and not PTAT, so the trim does not remove it. With only
the pnp coefficients of the kit's mismatch on, the same sweep gave an E sigma of 5.80 mV and
-15.82 mV at seed 27, following the remainder with a correlation of 0.99 (`doc/mismatch.md`).
Q1, a single unit, acts as an offset at A1's input, which reaches E about twelve times. The fix
is not made here: Q1 needs more units (Q2 scaled with it to keep the 1:8 ratio), or the core a
lower gain from A1's input to E, and the budget a probe or a run of its own for the pnps.

## The corrected core drops out when VDD falls

The CI run of the corrected core failed line_regulation at four of its nine points. The line bench
held VDD at the corner's level for 200 us and then stepped it to 2.5 V in 1 us. At tt and -40 C
(a deck of that run, by hand) VREF fell to 0.12 V after the 0.8 V drop and came back only about
80 us later, so the first level was still moving. A drop over 100 us instead of 1 us failed the
same way at tt and ff_hot, so the loss of the cascode bias does not depend on the edge alone. The
line bench now powers up at the bottom of its range and steps upward only, which every point
passes (0.085 mV/V at most at tt, 0.075 at ss_cold, 0.155 at ff_hot). The drop itself, which a
chip's supply can make, is listed in `signoff/pending` as supply_drop, beside the start-up rows
whose collapse of PG and VC it shares.

## Small IF copies tilted the trimmed box

The first 30-seed run of the corrected core (schematic, `signoff sim signoff/konref.toml tc --corner
tt --samples 30 --at vdd=3.3 --schematic`) reached 67.2 ppm/C at seed 27, whose R4 term sat 5.8 mV
from the mean with both amplifiers' offsets small. IF was then made of two master-sized copies
(4/8 on PG, 4/16 on VG). Their ratio error reaches VREF as b VT times it, which would be PTAT if it
held still over temperature, but a small copy's error moves with its overdrive. With the IF copies
made full units like those into VREF, the same seeds reached 54.4 ppm/C.

## Re-centring after the amplifier changes

After the IF copies and A2's Miller capacitor changed, VREF at code 16 rose to 1.2018 V at tt, the
trim picked code 15, and the nominal trimmed box rose from 3.3 to 16.8 ppm/C: a whole code of PTAT
is about 8 ppm/C of tilt. R2, R4 and F16 were corrected together from a sweep of VREF over
temperature at code 16 (slope -13.5 uV/C, VREF +1.8 mV), which brought VREF to 1.2005 V and the box
at code 16 to 2.8 ppm/C at tt, 1.8 at ss_cold and 8.1 at ff_hot.

## Operating points at single codes landed 0.17 mV off

With the start-up that watches the cascode bias leg, trim_step read 3.020 mV at ss_cold against 3 mV
(`signoff sim signoff/konref.toml trimrange --corner ss_cold`). The bench took an operating point
at each code. At codes 1 and 7 the solver, through gmin stepping or the 300 us transient fallback,
ended on a state with VREF 0.17 mV above the one that a step of the code from a running part reaches
(1.159603 against 1.159435 V at code 1, from a run of the deck by hand with the sign-off's
ngspice settings), so one step read 3.02 mV and the next 2.69 mV. A 60 us transient from that
operating point did not leave it. The same deck run without the HSPICE mode gave 2.853 mV, so the
state depends on the solver's path. The bench now walks the code on one transient, 50 us a code, as
a tester trims a running part, and requires each code to have moved under 10 uV over its last 10 us.
It reads 2.853 mV at ss_cold in about 2 minutes of one core.

## Miller return to a common-gate source: first two tries

The issue on supply steps asks that each Miller capacitor return to a node that follows VDD, the
source of a PMOS common-gate device that feeds the first-stage output, with an equal bias current
into the load's diode side. Two tries on block benches, on worktrees that were not merged, failed.
In the first, the common-gate device's bias current came from NBIAS; at power-up NBIAS is at VSS
until the core runs, so the common-gate source had no current, the first stage could not pull PG
down, and the reference latched off. In the second, the bias currents came from the PTAT gate line
(PG, or a copy of it on a new line TG); that current flowed in the first stage's output at all
frequencies and flattened the loop gain, and the core loop read a phase margin of -94 degrees at
ss_cold, while at half the tail's bias the running state did not hold. The third try holds the
common-gate source a VGS below VDD by a small regulator whose sink runs from NBIAS, takes the bias
currents from A1's filtered tail gate, and lets KICK hold both common-gate devices on until the
core runs.

## Start-up set by A1's starved tail

After the start-up that watches the core, the start-up over the range read up to 55.3, 68.2 and
51.3 us after enable at tt, ss_cold and ff_hot, and up to 70.8 and 57.6 us after a ramp at tt and
ff_hot (`signoff sim signoff/konref.toml startup`), against 50 us and the 25 us target. Waveforms at
the slowest points showed three causes. A1's tail is a copy of PG, so it is small while the core
current is low, and after the release DT slews back through Cm with PG at 0.02 to 0.06 V/us for 10
to 20 us. The loop undershoots after the release, the leg falls under the detector's trip point
and the start-up fires again, six times at tt, -40 C, 4.0 V after enable. After a ramp at -40 C and
4.0 V, VREF reaches 1.21 V and then slides into a low state for about 12 us before the detector
fires. Three changes were kept: the amplifiers' kick devices take a copy of KICK through 0.5 Mohm
(KICKA), whose lag holds them back on a short re-fire (without it ss, -40 C, 4.0 V read 82.8 us),
and a copy of the injector current feeds A1's tail while KICK is high. The worst figures became
44.4, 53.2 and 43.8 us after enable and 62.9, 70.9 and 60.9 us after a ramp. Not kept: a boost of
2 or 4 uA held to 20 us after the release, since a microampere of tail moves VREF by 3 to 8 mV
through A1's offset and the boost's end starts a new settling; an injector current that decays
over 0.5 to 1 us after KICK falls, which lost two points; a doubled release device, two or four
diodes on KICKA, and a doubled boost. An ideal extra microampere in A1's tail at all times gave 26
to 42 us, and a doubled tail 19 to 31 us but a loop that rang at 125 C, so the remaining time is
A1's tail current, which the amplifier's compensation must allow first.

## The cascode bias leg latched itself off

The NBIAS leg was a PTAT copy through a cascode whose gate is VC. A step that starved PG let VC rise
towards VDD, the cascode shut the copy, NBIAS fell further and VC stayed high. The copy now drains
straight into the NBIAS diode, so its current follows PG alone, and about 4 pF of MIM from VC to
VDD carries VC with a supply step (VC's tracking 438 against 922 mV at tt, -40 C, on the present
amplifiers). With the start-up held off after the core had settled
(`doc/held_injectors.md`), this leg alone did not keep the core through a 1 us fall at -40 C: A1's
Miller current starved PG, node A fell to 0.25 V and the core settled in its zero-current state
while NBIAS dipped only from 1.11 to 0.90 V. A probe with VC forced 2.30 V below VDD failed the
same way, so the fall is the Miller path's, not the bias leg's.

## Miller return to a regulated common-gate source: the third try

The third try (branch work-h5, merged with the NBIAS leg and KICKA in commit 6a935c1 and taken
back out in the next commit) returned each Miller capacitor to the source ST of a PMOS
common-gate device that a small regulator holds a VGS below VDD, with a twin into the load's
diode side, both tails and Cm halved, and the bias currents from A1's filtered tail gate. On the
supply-step bench it met recovery (7.5 to 12.8 us), PG and VC tracking (31.5 and 32.0 mV at
worst) and false_state_recovery (23.5 us at worst), and left the excursion at 64.0 mV and VG's
tracking at 66.3 mV at ss_cold; the loop margins were 50.9 degrees at worst and psrr_1khz 58.3 dB
(`signoff sim`, three corners). Its bias path added about 0.14 mV to A1's offset in quadrature
(amp_offset 0.327 against 0.271 mV) after the bias sources grew to four 4/16 in series and A1's
recovery diodes to 1/20. With 1/20 diodes in A2 too, the VBE loop's gain peaked near 500 kHz at
ss, -40 C, 4.0 V and the margin read -80 degrees, so A2 kept 1/4 diodes, whose conductance damps
the regulator. The start-up then never settled at ss, -40 C, 4.0 V after the enable: VG swung
from 0.2 to 2.5 V and A2's ST2 from 2.2 to 4.2 V with a period of 15 to 20 us, and the start-up
fired again every 20 to 40 us, while the same part held 4.0 V at -40 C on the supply-step bench.
The settled state is stable, and the swing is a second, large-signal state that the start-up
reaches: ST2 is pulled down fast through the common-gate device but up only by its 0.25 uA bias
and the diode. With the amplifiers on KICK instead of KICKA it settled there, but the ramp at tt,
-40 C, 4.0 V ended with VREF at 1.65 V; stronger diodes in A2 (2/1) settled it only at 96 us. The
earlier try with bias from TG and -94 degrees at ss_cold was most likely the same undamped
regulator.

## A1's block run needed the transient fallback

Once the Python benches failed any operating point that needed ngspice's transient fallback, the
model bench failed at tt in A1's block run. That run closed the core loop through A1, so it was
self-biased (A1's tail hangs on PG, which A1 drives), and its tap servo had a loop gain of about
3000; gmin and source stepping ended in NaN at most temperatures, with "singular matrix" at the
pnps' emitters, and which points failed moved with every small change of the deck (nodesets at
the true levels, rshunt, KLU, more gmin steps and a continued sweep over temperature all failed
somewhere). A voltage servo on PG started Newton near -1400 V. The run now opens the loop at PG:
a current sink holds PG where branch B carries its target, A1's output is held at PG's level on a
source whose current is measured, and a gentle tap servo is read at three operating points, the
last where the line through the first two crosses zero. Where the old deck had converged without
the fallback, the two agree within 1 nV. The bench's sweep of the whole reference then needed the
fallback at -10 C from a fresh operating point, and now continues from point to point as the tc
bench does.

## Two running states at cold

At tt and -40 C the whole reference settles at VREF 1.200466 V from an operating point, and stays
there to 1 uV over 20 ms, but at 1.200271 V when the temperature is continued down from -25 C
(runs by hand on the model bench's tt decks). The two states differ by 241 uV on VC and by tens of
millivolts inside the start-up's stack and clamp, while node A moves by 7.7 uV, so the start-up's
released state sets VC, and through it VREF, by about 0.2 mV. With the continued sweep the model
bench meets the whole reference within 0.33 mV at tt against 0.13 mV before; the row's limit is
1.5 mV. The cause is not mended.

## Buffer: first cut of konref_buffer

The buffer is built as a block with its own benches (`make buffer`), not yet in the top. Its first
cut put its Miller capacitor on the output master's gate, as A1's sits on PG; that node is a
low-impedance diode, so the 39 pF pole was never split. The capacitor now runs from VREFB into the
source of a PMOS common-gate device that feeds the load mirror's diode side. A plain mirror load
left VREFB 3 to 7 mV high at ff_hot, since D1 sat at the NMOS device's weak-inversion VGS, so MID's
side is folded through a cascode set by a replica stack. The transient oscillated at 5 to 9 MHz
while the broken-loop bench read 60 to 80 degrees: the inner loop through the Miller capacitor was
unstable by itself, which a break at the tap cannot show; 4 uA in the common-gate device, bypass
capacitors on the bias lines and 55 fF on D1 cured it. Over 30 seeds VREFB - 1.2 V then read 4.68
mV sigma against the 1 mV row: the load mirror carried the compensation current (2.9 mV a device
by a sensitivity run) and the 4 uA sources 1.2 mV each. A slow path now sets the DC level: a large
PMOS pair with a long load integrates the error and steers at most 0.5 uA between D1 and the fast
mirror, and the divider is two strings; 0.86 mV sigma and a mean of -0.18 mV. The start-up at
ss_cold still moves with the integrator's capacitor (20.9 us at 1.25 pF against 14.6 us at 0.8
pF), and the settling at ss, 125 C, 2.5 V reads -0.144 mV against 0.15 mV.

## Trim readings that needed the transient fallback

With the transient fallback refused, `signoff sim signoff/konref.toml tc --corner tt --samples 30
--at vdd=3.3` failed at 16 of the first 26 seeds: the trim's readings took an operating point at
each selection of the test pin, and at one of them gmin and source stepping failed and only the
fallback found the running state. Before, the fallback's result had been taken without notice.
The readings now solve no operating point from scratch. The first powers up from 0 V in a 500 us
transient with `uic`, which the start-up must bring to the running state, and each later one
holds every node at the last state by `.ic`, as the tc sweep does, and settles for 100 us at the
new levels; the sweep then continues from the readings' state. The nominal box at tt and 3.3 V
read 2.8256 ppm/C both ways, and the 30 seeds 2.61 to 58.32 ppm/C (seed 12) with a 250 us power-up.
At ss_cold that power-up was too short: VREF still moved by 46 uV over its last 20 us at every
seed, so it is 500 us. At ss_cold two seeds then failed the readings' cross-check (VREF against VBE,
VPTAT and the R4 term, 17.6 mV off at seed 23): after 100 us at the new selection the VPTAT
reading sat 9.8 mV from where an operating point put it, though it moved under 20 uV over its
last 20 us. After 1 ms it lay within 0.15 mV of the operating point and the seed trimmed to 0.63
mV, so each later reading settles for 1 ms. What settles so slowly at that selection is not found.

## Miller return: the limit cycle's causes

A follow-up of the third try (branch work-h11, not landed) found three causes of the limit cycle.
A2's regulator lifts X2 to VDD at once when VG falls and ST2 with it, but its sink lowers X2 at
only about 0.15 V/us, so both common-gate devices stayed off and A2 had no Miller path. The kick
overcharged both load mirrors: the hold of X and the followers from KICK charged DA to 1.5 to 1.6 V
against its 1.1 V, DT was held low, PG overshot and the start-up fired again every 4 us. And the
common-gate device can take from DT2 no more than its bias, a quarter of the tail current, so a
fast fall of VG cuts it off, which alone kept A2 in a 4.5 us cycle at ff, 27 C, 4.0 V. Removing
the kick hold and the followers gave an enable figure at every ss_cold point (50.6 us at worst)
but slowed every ramp (up to 100 us) and left ff, 27 C, 4.0 V without one; a limiter in the
regulator's pull-up made A2 oscillate at ss, 27 C with no kick; a bias equal to the tail current
cured the cycle but cost the first stage its headroom at -40 C and 2.5 V (psrr_1khz 18.9 dB,
VREF moved by up to 8 mV). What is left is a way for the common-gate device to take more than its
bias from DT2 on a fast fall, without doubling the load current.

## The noise test's operating point needed the fallback

The first CI run of this circuit stopped in `make test`: the noise estimate's operating point on
the schematic needed ngspice's transient fallback. The benches' nodesets still put VC at 0.4 VDD
- 0.8 V (0.52 V at 3.3 V), a level from before the cascode bias diode was widened and the NBIAS
leg changed; VC runs at 0.73 V and VG at VDD - 1.77 V at tt, 27 C, 3.3 V. With VC at VDD - 2.55
V, VG at VDD - 1.75 V and NBIAS at 1.1 V the same operating point converges by gmin stepping. The
same nodesets in every bench then broke the model bench's sweep of the whole reference at tt in
the next CI run (its first operating point needed the fallback), so only the noise estimate takes
the running levels, and the sweeps keep the former nodesets.

## Start-up after enable: a figure that is no bound

The documents gave 52.9 us at ss_cold, -40 C and 4.0 V as the worst start-up after enable, and
the datasheet still showed the earlier circuit's start-up rows as met. At that point the start-up
fires several times before the core holds, and the settling time then depends on where the
simulator's steps fall. A copy of the startup bench's enable run there, made by hand on commit
c0eb0b4 with the maximum step set, read 47.6 us after enable with KICK rising 7 times at 200 ns,
and 72.4 us with 12 rises at 50 ns; both ended at the same 1.2018 V. The documents now give 52.9
us as the bench's figure at its 200 ns step and say that it bounds nothing, and the datasheet's
table gives the present CI run's worst and where, with both start-up rows missed. Why the
start-up fires again at that point was not looked into in this change.
