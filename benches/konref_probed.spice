* Konref top with its loop joints split

* The instances are the top's, with A1's output (AOUT from PG), A2's output (VOUT from VG)
* and the start-up cell's VDD, PG and VC pins brought out, so that a bench can insert its
* loop probes and ammeters there. A bench that ties each pair together gets the top back.

.subckt konref_probed VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL1 SEL0 VREF VTEST
+ AOUT PG VOUT VG STARTUP_VDD STARTUP_PG VC STARTUP_VC

* pin logic
Xlogic VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL1 SEL0 ENA ENB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B
+ S1 S1B S2 S2B S3 S3B SOFF konref_logic

* bandgap core with A1's input pair
Xcore VDD VSS ENB A D TAP TAIL1 DA DT V F VREF MID VPTAT
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 konref_core

* tap selector
Xtrim VDD VSS T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B TAP
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 konref_trim

* amplifiers, outputs split
Xea VDD VSS ENA ENB KICKA PG TAIL1 DA DT AOUT konref_ea
Xvi VDD VSS ENA ENB KICKA PG A V VOUT konref_vi

* mirrors, and start-up with its supply, PG and VC pins split
Xmirror VDD VSS ENA ENB PG VG VC NBIAS A D VREF VPTAT V F konref_mirror
Xstartup STARTUP_VDD VSS ENA ENB STARTUP_PG STARTUP_VC NBIAS KICK KICKA TAIL1 konref_startup

* test multiplexer
Xtestmux VDD VSS VREF V VPTAT VTEST S1 S1B S2 S2B S3 S3B SOFF konref_testmux
.ends konref_probed
