# Konref supply steps with the start-up held off

The leg that sets NBIAS now draws a current that does not depend on VC, so the cascode bias cannot latch itself off. This record shows it with the supply-step sequence run while the start-up is held off from after the core has settled: the reference must come back from every step on its own bias. The run is outside CI.

## The bias leg

| Device | Connection | Reason |
|---|---|---|
| XMN | PTAT copy 4/8, gate on PG, drain straight to NBIAS | no cascode, so its current follows PG alone |
| XND1, XND2 | NMOS diode on NBIAS | sets NBIAS from XMN's current |
| XNS1, XNS2 | NBIAS copies that sink VC | pull VC down against XCB |
| XCB | weak PMOS diode, 1.06/20, VC to VDD | holds VC about 2.25 V below VDD at ss, -40 C, 2.5 V |
| XCV | MIM capacitor of about 4 pF, VC to VDD | carries VC with a supply step |

Before this change, XMN's drain reached NBIAS through a cascode XMNC whose gate was VC. A step that starved PG let VC rise towards VDD, the cascode shut XMN, NBIAS fell further and VC stayed high: the leg fed itself through its own output. Without XMNC that loop is gone. XMN's drain now sees 1.4 to 2.9 V instead of the master's 0.8 V, which raises its current a little: VC sits 5 to 21 mV lower at tt and -40 C over 2.5 to 4.0 V, and the worst saturation margin at ss_cold, on the VC sinks XNS1 and XNS2, falls from 72.4 to 66.3 mV (limit 50 mV). Its match does not reach VREF. The saturation bench judges XMN alone now, since XMNC is gone.

## The run

`benches/records/supplystep_held.sp` is a copy of `benches/supplystep.sp` with the same supply sequence, loads, measures and checks. Two kit NMOS switches (nfet_g5v0d10v5, w=10 l=0.5) pull KICK and the injectors' shared gate KBIAS to VSS from 150 us, after the core has settled and 10 us before the first edge. Neither the injectors nor the amplifiers' kick devices can then help any step, and a step after which the core does not run counts the rest of the run as its recovery. The product netlist is not changed; the switches reach the nodes as `xdut.kick` and `xdut.xstartup.kbias`. Each step's line also prints the least NBIAS, whether the start-up's detector fired against the hold (FIREB below half the supply) and the most that KICK rose.

The configuration `benches/records/konref_records.toml` is kept out of `signoff/`, so CI does not run it. Its bench has no rows, so signoff prints the figures unjudged; the limits below are the rows of the product bench. You run one corner at a time: signoff refused `--corner ss_cold,ff_hot` in one call, saying that the deck never uses `{vdd}` (the sequence is the bench's own, so the corner's supply does not apply), and ran each corner alone:

    signoff sim benches/records/konref_records.toml supplystep_held --corner tt --at temp=-40,27,125
    signoff sim benches/records/konref_records.toml supplystep_held --corner ss_cold --at temp=-40,125
    signoff sim benches/records/konref_records.toml supplystep_held --corner ff_hot --at temp=-40,125

Every run below simulated the drawn core's Magic extraction (from `make layout`) with the other seven cells as schematics, which signoff labels "on the schematic". The runs were made on 2026-12-26, one at a time on two cores; each call took 1.3 min for two temperatures and 2.6 min for three.

## Results with the Miller return

This is the circuit that the issue asks for: commit 0a854be's mirror (later commits change only its comments) together with the Miller capacitors returned to regulated common-gate sources (branch work-h4, commit ecbb97a, which changes konref_ea, konref_vi and the top), assembled in a scratch copy because work-h4 has not landed yet.

| Corner | Temperature | recovery_us | excursion_mv | pg_track_mv | vg_track_mv | vc_track_mv | Steps running at the end | Detector fired |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 7.12 | 55.2 | 20.7 | 43.4 | 32.0 | 11 of 11 | none |
| tt | 27 C | 8.03 | 51.0 | 21.9 | 47.9 | 30.0 | 11 of 11 | none |
| tt | 125 C | 8.56 | 48.9 | 26.3 | 54.0 | 0 | 11 of 11 | none |
| ss_cold | -40 C | 10.34 | 74.2 | 25.6 | 64.3 | 33.2 | 11 of 11 | none |
| ss_cold | 125 C | 10.35 | 59.1 | 30.7 | 76.1 | 1.2 | 11 of 11 | none |
| ff_hot | -40 C | 11.26 | 42.4 | 16.8 | 29.6 | 31.2 | 11 of 11 | none |
| ff_hot | 125 C | 15.32 | 40.4 | 22.7 | 38.3 | 0 | 11 of 11 | none |
| Limit of the product rows | | 25 | 50 | 50 | 50 | 50 | | |

The reference recovers from every step at every corner and temperature with the start-up held off, within 15.4 us. NBIAS never fell below 1.05 V, and the detector never fired, so the start-up would not have acted in these steps either. The excursion (74.2 mV at ss_cold and -40 C) and VG's tracking (76.1 mV at ss_cold and 125 C) still miss their rows on the 1 us falls; both belong to the Miller path, not to the bias leg.

The same circuit with the former leg (XMNC on VC, no XCV) also recovered at tt, in 7.16 us at -40 C and 14.33 us at 125 C, but VDD - VC left its band by 113.7 and 128.7 mV. With the Miller return in place the former leg no longer latches off at tt; the new leg removes the path by which it could, brings VC's tracking under 50 mV and cuts the recovery at 125 C from 14.3 to 8.6 us.

## Results without the Miller return

On work-h7 alone (commit 5c9e706, whose amplifiers still return Cm to the first stage's output and keep XCN and XRN), the reference does not survive the first 1 us fall at -40 C at any corner. At 27 and 125 C it comes back without the start-up, but 39 to 49 us after a 1 us edge and from excursions of 0.63 to 0.86 V.

| Corner | Temperature | recovery_us | excursion_mv | pg_track_mv | vg_track_mv | vc_track_mv | Steps running at the end | Detector fired |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 2084 | 1173.0 | 217.6 | 475.6 | 120.6 | 0 of 11 | 11 steps |
| tt | 27 C | 46.0 | 860.9 | 321.0 | 469.5 | 509.0 | 11 of 11 | 1 step |
| tt | 125 C | 44.2 | 668.0 | 313.4 | 458.2 | 420.4 | 11 of 11 | none |
| ss_cold | -40 C | 2084 | 1169.8 | 232.7 | 483.3 | 123.4 | 0 of 11 | 11 steps |
| ss_cold | 125 C | 49.3 | 714.7 | 323.3 | 464.7 | 420.5 | 11 of 11 | none |
| ff_hot | -40 C | 2084 | 1178.4 | 205.9 | 466.1 | 96.5 | 0 of 11 | 11 steps |
| ff_hot | 125 C | 38.9 | 626.4 | 300.7 | 451.2 | 405.8 | 11 of 11 | none |

The bias leg is not what drops it. At tt and -40 C, within the 1 us fall PG's distance from VDD shrinks from 1.49 to 1.19 V (cause 1 of the architecture: A1's Miller current starves PG), node A falls to 0.25 V and VREF to 0.35 V within 2 us, while NBIAS falls only from 1.11 to 0.90 V. The core then rests in its own zero-current state, which only the start-up leaves. A probe run of the same deck to 300 us, with VC forced by an ideal source to its settled 2.30 V below VDD from 150 us, ended the same way (VREF 0.28 V and falling, PG 1.04 V below VDD), so an ideal bias leg does not save this circuit. The fix is the Miller return of section 2, with which the table above recovers.

## The product bench on the same circuits

`signoff sim signoff/konref.toml supplystep --corner CORNER`, with the start-up free, on the same day:

| Circuit | Corner | recovery_us | excursion_mv | pg_track_mv | vg_track_mv | vc_track_mv |
|---|---|---|---|---|---|---|
| before this change (commit 7eb2d87) | tt, -40 and 125 C | 44.2 | 806.9 | 320.7 | 476.8 | 974.8 |
| work-h7 alone (this change) | tt, -40 and 125 C | 44.2 | 804.5 | 320.8 | 475.6 | 438.1 |
| with the Miller return | tt, -40 and 125 C | 8.57 | 55.2 | 26.4 | 54.0 | 32.0 |
| with the Miller return | ff_hot, -40 and 125 C | 15.32 | 42.4 | 22.7 | 38.3 | 31.2 |

With the Miller return the free and the held runs agree to within 0.03 us and 0.03 mV at tt and ff_hot, so the start-up stays out of every step there, including ff_hot at -40 C, where it would fire soonest. On work-h7 alone the new leg halves VC's excursion, but PG's starvation still decides the outcome.
