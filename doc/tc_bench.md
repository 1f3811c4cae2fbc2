# tc bench run time

The tc bench (`benches/tc.py`) trims at 27 C and 3.3 V from three test-pin readings, then steps the whole reference from -40 to 125 C in 5 C steps and prints the box of VREF. It settles -40 C by a 100 us transient from its operating point. Each later temperature holds every node by `.ic` at a start state, solves the devices' inner nodes around it, and releases it into a transient (the continued sweep): 60 us from the node voltages that -40 C ended on for the first step, then 30 us from each node's end voltage stepped on by its change over the last step. The former sweep, a 100 us transient from its own operating point at every temperature, needs gmin stepping at each point and runs with `python3 benches/tc.py --method transient`. This record compares the two. It is a record of runs on a shared host, not a timed test.

## Results on the curvature-corrected core

Each pair ran side by side, one core each (`taskset -c 6` for the former and `-c 7` for the continued sweep), by `python3 benches/tc.py [--method transient]` with `SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_VDD` set to a fresh folder with copies of the header and cells of a signoff run: `signoff sim signoff/konref.toml tc --corner tt --samples 30 --at vdd=3.3` for tt and its seeds 1 to 3, and `signoff sim signoff/konref.toml tc --corner ss_cold --at vdd=2.5 --samples 0` and the same at ff_hot and 4.0 V for the other corners. The cells hold the extracted core. The host ran other simulations at the same time (load about 4 to 10), so the times are a guide.

| Case | Former box (ppm/C) | Continued box (ppm/C) | Difference | Former wall time | Continued wall time | Share |
|---|---|---|---|---|---|---|
| tt, 3.3 V, nominal | 2.8195 | 2.8232 | +0.0037 | 154.8 s | 50.6 s | 33 % |
| ss_cold, 2.5 V, nominal | 6.4530 | 6.4520 | -0.0010 | 173.7 s | 46.7 s | 27 % |
| ff_hot, 4.0 V, nominal | 8.1308 | 8.1374 | +0.0066 | 180.7 s | 51.2 s | 28 % |
| tt, 3.3 V, seed 1 | 24.7173 | 24.7170 | -0.0003 | 266.5 s | 109.6 s | 41 % |
| tt, 3.3 V, seed 2 | 10.7945 | 10.7957 | +0.0012 | 165.4 s | 54.4 s | 33 % |
| tt, 3.3 V, seed 3 | 4.3806 | 4.3830 | +0.0024 | 172.0 s | 56.7 s | 33 % |

The two sweeps agree within 0.007 ppm/C, against the 0.5 ppm/C asked. The continued sweep takes 27 to 41 % of the former's time here, not the quarter aimed at. On this core the loops ring for about 40 us after a step of the temperature, so a continued point that starts from the last end state needs 60 us (57 s for the whole tt sweep); the stepped-on start brings the later points back to 30 us, but the `alterparam` and `reset` of about 600 nodes at each point, the trim's three operating points and the -40 C settle remain. The 30 seeds of trimmed_tc_mismatch took 4.7 minutes on the host's 8 cores in `make tc-mismatch` (record "Trimmed box over mismatch seeds, curvature-corrected core").

## Results on the first drawn core

These runs used the first form of the continued sweep: every later temperature started a 30 us `uic` transient from the last end state, with the devices' inner nodes at 0 V. Each row ran on the extracted core with the other blocks as schematics, on a host of 8 cores shared with other simulations. The load column is the host's one-minute load average around the run.

| Case | Former box (ppm/C) | Continued box (ppm/C) | Difference | Former wall time | Continued wall time | Load |
|---|---|---|---|---|---|---|
| tt, 3.3 V, nominal, side by side | 24.6331 | 24.6335 | +0.0004 | 114.9 s | 29.2 s | about 10 |
| tt, 3.3 V, nominal, through signoff | | 24.6335 | | | 34.1 s | 4 to 10 |
| ss_cold, 2.5 V, nominal | 25.4639 | 25.4604 | -0.0035 | 132 s | 37.4 s | about 4 |
| ff_hot, 4.0 V, nominal | 28.7626 | 28.7627 | +0.0001 | 113 s | 32.3 s | about 4 to 10 |
| tt, 3.3 V, seed 1 | 31.598 | 31.6006 | +0.0026 | | | |
| tt, 3.3 V, seed 2 | 22.5446 | 22.545 | +0.0004 | | | |
| tt, 3.3 V, seed 3 | 18.586 | 18.5885 | +0.0025 | | | |
| tt, 3.3 V, nominal and seeds 1 to 3 on two cores | | | | | 112 s for the four | about 10 |

The commands were:

| Case | Former | Continued |
|---|---|---|
| tt nominal, side by side | `taskset -c 0 python3 benches/tc.py --method transient`, with `SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_VDD=3.3` set to a folder with a copy of a tt run's header and cells | `taskset -c 1 python3 benches/tc.py` in the same way, at the same time |
| tt nominal, through signoff | | `signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3 --samples 0` |
| ss_cold and ff_hot | `signoff sim signoff/konref.toml tc --corner ss_cold --at vdd=2.5 --samples 0` and the same with `--corner ff_hot --at vdd=4.0`, before the bench changed | the same lines after the change, each under `taskset -c 0,1` |
| seeds 1 to 3 | `signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3`, which also ran the nominal case and seeds 4 to 30 side by side (9 min 45 s for all 31, about 7 cores busy), before the bench changed | `taskset -c 0,1 signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3 --samples 3` |

The ss_cold and ff_hot pairs did not run at the same time, so their times compare less closely than the side-by-side pair at tt. The former run's 30 seeds (18.586 to 67.472 ppm/C, seed 6 the largest) match the record "Trimmed box over mismatch seeds, extracted core with Miller amplifiers" (31.6, 22.5 and 18.6 ppm/C for seeds 1 to 3).

Side by side at tt, the continued bench took 25.4 % of the former's time, just over a quarter; at ss_cold and ff_hot, 28.2 % and 28.5 %. The trim's three test-pin operating points, the two decks' parsing and the -40 C settle, which the continued sweep cannot shorten, make about 8 s of its 29 s at tt (estimated from the per-point times below).

A maximum step of 2 us for the continued transients, in place of 1 us, saved 1.1 s of 29 at tt (28.05 s) and moved the box to 24.6355 ppm/C, so the bench keeps 1 us.

## Point by point at tt

A script run by hand on the deck, header and cells of the tt, 3.3 V run chained the same uic transients over the 34 temperatures, from the former sweep's -40 C point, with one ngspice thread. Every point lay within 0.43 uV of the former sweep's VREF (largest at 125 C; under 0.03 uV below 70 C), and the box was 24.6335 ppm/C against 24.6331. One continued point took 0.63 s on average: about 0.29 s for the 502 `alterparam` lines, 0.35 s for `reset` and 0.4 s for the transient, less what overlapped. The former transient took 3.3 s a temperature on the same host at the same time (four temperatures in 13.2 s).

## Methods that were measured and not used

These ran by hand on the same deck with `ngspice -p` and the bench's own init (`set num_threads=1`, `set ngbehavior=hsa`, `set ng_nomodcheck`).

| What was run | Time | Result |
|---|---|---|
| `dc temp 27 47 5` after a 27 C transient, in the same session | 10.4 s | gmin stepping at every point; VREF 1.30392 V at 27 C with the start-up released, 105 mV above the transient's |
| `option itl2=500`, `dc temp 27 35 1` in a new session | 55 s | Newton alone at 27 to 29 C (VREF 14.5 uV below the transient's at 27 C), then gmin stepping at each point |
| `option reltol=1e-6 itl2=500`, `dc temp 27 125 5` and `dc temp 27 -40 -5` | 281 s | gmin stepping at 32 of 34 points; within 9 nV of the transient at 27 C |
| the same from 25 C with reltol 1e-5, 1e-4 or the default | about 330 s each | gmin stepping at every point |
| `option gminsteps=6`, `op` at -40, 80 and 125 C | 1.3 to 2.4 s a point | source stepping solved -40 and 125 C; at 80 C it failed, and the transient operating point ended at VREF 1.17663 V, KICK 3.8 mV, node A 0.601 V |

The state at 80 C lies 22 mV below the transient's 1.19890 V but inside the window of `readout.is_running` (VREF 1.1 to 1.3 V, node A above 0.3 V, KICK under 0.3 V), so the running check alone would accept it. The continued sweep never solves an operating point after -40 C, which keeps it on the state that the transient reached.

## Not run

The continued bench did not run at ss_cold and ff_hot at 3.3 V, at tt at 2.5 and 4.0 V, or at the other corners' third supply, which the trimmed_tc row also takes, and it ran three seeds, not the row's thirty.
