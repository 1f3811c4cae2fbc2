* Konref VBE amplifier A2

.subckt konref_vi VDD VSS ENA ENB KICK TG NBIAS A V VOUT

* tail from TG, A1's filtered PTAT gate line, half a unit's W/L
* With the full unit the VBE loop's gain stayed near one from 200 kHz to 1 MHz at ss, -40 C and
* A2 oscillated at about 330 kHz; half the tail halves gm1, Cm and that flat gain.
XTAIL TAIL2 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, own n-well tied to the tail
* Eight 20/15 units a side, as A1's first pair, about 0.34 mV sigma with the load. With R4 on
* node V the offset reaches E about five times. Sixteen units a side gave 0.24 mV but slowed A2's
* start-up at ss, -40 C, 2.5 V to 67 us, since its load's diode side could not follow.
XPA1 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA2 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA3 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA4 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA5 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA6 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA7 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA8 DA2 A TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV1 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV2 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV3 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV4 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV5 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV6 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV7 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPV8 DT2 V TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS mirror load, 16/80 as four 16/20 in series, as A1's load
XLA1 DA2 DA2 LA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA2 LA1 DA2 LA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA3 LA2 DA2 LA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA4 LA3 DA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT1 DT2 DA2 LT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT2 LT1 DA2 LT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT3 LT2 DA2 LT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT4 LT3 DA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output device sinking the VG master
XO1 VOUT DT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2 VOUT DT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor returned to a regulated common-gate source, as in A1
* VOUT is the VG gate line. XCM returns to ST2, which XRA holds a VGS below VDD, so a supply step
* moves both plates together; XCT passes the signal current into DT2 and XCA an equal bias
* current into DA2. The bias currents come from TG, A1's filtered PG, as the tail does.
XIT1 IT1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias current, an eighth of the master's, as four 4/16 in series
XIT2 IT2 TG IT1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 256 um2 a side: two 2/16 gave 2.0 nA sigma between the sides, 0.22 mV at A1's input
XIT3 IT3 TG IT2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT4 ST2 TG IT3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT DT2 X2 ST2 ST2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide, in its own well, for headroom at ss, -40 C, 2.5 V
XIA1 IA1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal bias current into the diode side, as XIT
XIA2 IA2 TG IA1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA3 IA3 TG IA2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA4 SA2 TG IA3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA DA2 X2 SA2 SA2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; equal to XCT
XCM ST2 CM sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 ; about 2.1 pF, half the former 4.2 pF with half the tail
XRZ CM VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=260 ; about 60 kohm; at 150 kohm the loop's gain flattened above one

* regulator of ST2, as A1's
XRA X2 ST2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low VGS
XRS X2 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a quarter of the master's current
XCX XR2 VDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; about 0.5 pF, X2 follows a supply step
XRX X2 XR2 VSS sky130_fd_pr__res_high_po w=1.41 l=1740 ; about 400 kohm, zero in the regulator's loop

* recovery of ST2, as A1's, with shorter diodes
* The 17 nA that each 1/4 diode carries at tt loads ST2 enough to damp the regulator. With 1/20
* diodes, as A1's, the VBE loop's gain peaked at 7.5 near 500 kHz at ss, -40 C, 4.0 V, test off.
* They add about 2 nA sigma between DT2 and DA2, which A2's offset carries.
XSUT ST2 ST2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, unlike A1's: its conductance damps the regulator
XSUA SA2 SA2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKX X2 KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds both common-gate devices on while KICK is high

* start-up precharge of the first-stage output
* While KICK is high this follower lifts DT2 to about a threshold, so the output device is ready
* when the core current arrives; the stage then slews only the last few hundred millivolts.
XPRE VDD KICK DT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up injector on VG and precharge of DA2
* With XO off, XCM lifts VG above VDD as DT2 rises, and node V stays at 0 V until the first stage
* has slewed VG back through XCM (21 us at ss_cold). The injector, the PG injector's size, holds
* VG down so that the VBE leg conducts with the core; the follower lifts DA2 as XPRE lifts DT2.
XINV VOUT KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRA VDD KICK DA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XPD1 DT2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 DA2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 TAIL2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUST ST2 ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUSA SA2 ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUX X2 ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; X2 to VDD, so the common-gate devices do not feed the clamps on DT2 and DA2

* estimated wire loads
CwireT DT2 VSS 20f
CwireO VOUT VSS 30f
.ends konref_vi
