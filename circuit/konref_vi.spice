* Konref VBE amplifier A2

.subckt konref_vi VDD VSS ENA ENB KICK PG A V VOUT

* tail from the PTAT gate line, one unit's W/L in a small area
XTAIL TAIL2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* Miller compensation with supply-ripple cancellation
* VOUT is the VG gate line, which follows VDD, so XCM injects j w Cm v(VDD) into DT2; XCN injects
* the same current into the load's diode side, and the mirror takes it back out of DT2.
* The second stage's gain is only about 1.6, so the Miller zero gm/Cm would sit just above
* crossover; XRZ, about 2/gm of XO1 and XO2, moves it into the left half plane. XRN equals XRZ, so
* the two branches keep the same phase at 1 kHz and the cancellation holds.
XCM DT2 CM sky130_fd_pr__cap_mim_m3_1 w=46 l=46 ; Miller capacitor, about 4.2 pF, for the IF copy on VG
XRZ CM VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=650 ; about 150 kohm, 2/gm of the output device
XCN VDD CN sky130_fd_pr__cap_mim_m3_1 w=46 l=46 ; cancelling capacitor, equal to XCM
XRN CN DA2 VSS sky130_fd_pr__res_high_po w=1.41 l=650 ; equal to XRZ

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

* estimated wire loads
CwireT DT2 VSS 20f
CwireO VOUT VSS 30f
.ends konref_vi
