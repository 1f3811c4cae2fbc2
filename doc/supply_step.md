# Konref supply steps

The reference runs from an unregulated rail and feeds an ADC, so it must ride through fast steps of that rail without losing its state. The supplystep bench, `benches/supplystep.sp`, steps the supply as a battery or a loaded regulator can and judges how VREF and the PMOS gate lines respond. This record holds its runs on the curvature-corrected core, before the amplifiers, the cascode bias and the start-up are reworked.

## The bench

The bench powers the macro up from 0 V to 3.3 V in 10 us, lets the core settle for 150 us, and then makes 0.8 V changes of the supply, first with 1 us edges and then as 100 us ramps. Each level is held for 150 us. Two 10 us moves of 0.1 V join the window from 2.5 to 3.3 V to the one from 3.2 to 4.0 V, and they count as steps too. The sequence is the bench's own and does not use the corner's supply.

| Step | Start | Change | From | To |
|---|---|---|---|---|
| 1 | 160 us | 1 us edge | 3.3 V | 2.5 V |
| 2 | 311 us | 1 us edge | 2.5 V | 3.3 V |
| 3 | 462 us | 10 us move | 3.3 V | 3.2 V |
| 4 | 622 us | 1 us edge | 3.2 V | 4.0 V |
| 5 | 773 us | 1 us edge | 4.0 V | 3.2 V |
| 6 | 924 us | 10 us move | 3.2 V | 3.3 V |
| 7 | 1084 us | 100 us ramp | 3.3 V | 2.5 V |
| 8 | 1334 us | 100 us ramp | 2.5 V | 3.3 V |
| 9 | 1584 us | 10 us move | 3.3 V | 3.2 V |
| 10 | 1744 us | 100 us ramp | 3.2 V | 4.0 V |
| 11 | 1994 us | 100 us ramp | 4.0 V | 3.2 V |

The supply reaches VDD through 10 ohm. EN and TRIM4 are tied to the supply through 1 kohm (code 16), the other trim pins and both select pins are held low through 1 kohm (test off), VREF carries 10 pF and VTEST the tester (1 kohm into 100 pF). One transient of 2244 us with steps of at most 100 ns covers the whole sequence.

For each step, "final" is VREF at the end of its hold. The bench prints these figures, each the worst over all eleven steps.

| Figure | Meaning | Row and limit |
|---|---|---|
| `recovery_us` | time from the step to the last moment VREF is more than 1 mV from final; the step is the start of a 1 us edge and the end of a ramp or move | supply_step_recovery, at most 25 us (target 15 us) |
| `excursion_mv` | largest \|VREF - final\| from the start of the change to the end of its hold | supply_step_excursion, at most 50 mV |
| `pg_track_mv`, `vg_track_mv`, `vc_track_mv` | how far d = V(VDD) - V(line) at the macro's pin leaves the band between its settled value before the change and its value at the end of the hold, from the start of the change to 2 us after its end | gate_line_tracking_pg, _vg, _vc, at most 50 mV each |

Every step counts. If the core does not run at the end of a hold (VREF outside 1.1 to 1.3 V, node A under 0.3 V, KICK above 0.3 V, or VREF moving more than 20 uV over the last 20 us), that step's recovery is the time from the step to the end of the run, so it fails. The bench also prints one line a step with its recovery, excursion, the three tracking figures and the least V(DT), V(DA), V(DT2) and V(DA2) over the same window as the tracking. A measure that finds no event leaves a marked value, and then the bench prints no figure and says why. The rows are judged at every corner at -40 and 125 C.

The parameter `hold_injectors` (default 0) is for a record outside CI. When it is 1, a kit NMOS (nfet_g5v0d10v5, w=10 l=0.5) pulls KICK to VSS from 150 us, after the core has settled and 10 us before the first edge, so that the start-up cannot help any step. The NMOS is always in the deck, linked to KICK by 1 ohm when held and by 1 Tohm otherwise, because ngspice's `.if` breaks the loading of the kit's parameters. You run it with

    signoff sim signoff/konref.toml supplystep --corner tt --at temp=-40 --at hold_injectors=1

## Record on the curvature-corrected core

Each figure below comes from one `taskset -c 0,1 signoff sim signoff/konref.toml supplystep --corner CORNER --at temp=T` run, one at a time, on commit 8755047 (the bench and rows added to the circuit of commit 6c46b93). The netlist is the drawn core's Magic extraction, with the other seven cells as schematics; signoff labels such figures "on the schematic". Each run took 83 to 101 s of wall time, and the run with the injectors held took 113 s.

| Corner | Temperature | recovery_us | excursion_mv | pg_track_mv | vg_track_mv | vc_track_mv |
|---|---|---|---|---|---|---|
| tt | -40 C | 89.6, missed | 1093, missed | 321, missed | 477, missed | 929, missed |
| tt | 125 C | 44.2, missed | 670, missed | 313, missed | 458, missed | 974, missed |
| ss_cold | -40 C | 106.4, missed | 1112, missed | 326, missed | 485, missed | 963, missed |
| ss_cold | 125 C | 49.2, missed | 716, missed | 323, missed | 464, missed | 1052, missed |
| ff_hot | -40 C | 83.7, missed | 1082, missed | 312, missed | 467, missed | 922, missed |
| ff_hot | 125 C | 39.0, missed | 627, missed | 301, missed | 451, missed | 854, missed |

Every row misses at every corner and temperature, and each 1 us edge, falling and rising, misses both the recovery and the excursion limits. The ramps and moves pass both limits but miss the 15 us target at most corners. The worst of each kind of step is below.

| Corner | Temperature | 1 us falls | 1 us rises | 10 us moves | 100 us ramps |
|---|---|---|---|---|---|
| tt | -40 C | 89.6 us, 1093 mV | 40.8 us, 722 mV | 15.8 us, 22.0 mV | 15.2 us, 15.9 mV |
| tt | 125 C | 43.4 us, 658 mV | 44.2 us, 670 mV | 19.1 us, 26.5 mV | 18.4 us, 18.2 mV |
| ss_cold | -40 C | 106.4 us, 1112 mV | 48.9 us, 819 mV | 18.7 us, 26.4 mV | 17.9 us, 18.9 mV |
| ss_cold | 125 C | 43.4 us, 715 mV | 49.2 us, 716 mV | 22.4 us, 31.1 mV | 21.5 us, 21.7 mV |
| ff_hot | -40 C | 83.7 us, 1082 mV | 34.4 us, 650 mV | 13.1 us, 17.2 mV | 12.8 us, 13.0 mV |
| ff_hot | 125 C | 39.0 us, 602 mV | 38.7 us, 627 mV | 21.4 us, 21.1 mV | 15.9 us, 15.0 mV |

At tt and -40 C the fall from 3.3 to 2.5 V in 1 us takes VREF from 1.200 V down to 0.107 V, KICK peaks at 1.3 V 61 us after the edge as the start-up fires, and VREF is back within 1 mV 89.6 us after the edge's start. The rise from 2.5 to 3.3 V in 1 us swings VREF between 1.87 and 0.48 V and takes 40.8 us. At tt and 125 C the fall takes VREF only down to 0.54 V, KICK stays under 0.03 V, and the core recovers without the start-up in 43.1 us. These levels come from the same two runs' decks with six more measures added, run by ngspice in a scratch folder with signoff's header and cells; their figures equal the table's. During the 1 us edges the least first-stage levels were 0.77 V on DT, 0.93 V on DA, 0.75 V on DT2 and 0.74 V on DA2 at tt and -40 C, and 0.52 V on DT2 at ss_cold and 125 C.

With the injectors held off (tt, -40 C), the core does not survive the first fall. At the end of every hold VREF is between 0 and 13 mV with node A near 0.34 to 0.66 V, so each step counts the rest of the run and recovery_us reads 2084 us. At -40 C only the start-up brings the present core back after a fall. In that run the tracking figures after the first step compare a running core with a dead one and mean nothing.

The line bench now steps the supply in 0.1 V steps with 1 us edges from 2.5 up to 4.0 V and back down to 2.5 V. `signoff sim signoff/konref.toml line --corner CORNER --at temp=-40,27,125` on the same commit passes at every corner and temperature, with 0.085, 0.075 and 0.155 mV/V at most at tt, ss_cold and ff_hot, the same figures as the CI run in the README, whose bench stepped upward only. A 0.1 V step in 1 us does not drop the core out.
