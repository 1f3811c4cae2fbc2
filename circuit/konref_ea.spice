* Konref core amplifier A1

.subckt konref_ea VDD VSS ENA ENB KICK PG TAIL1 DA DT AOUT

* tail from the PTAT gate line, one unit's W/L in a small area
* left uncascoded: at ss, -40 C and 2.5 V the pair leaves it only 0.3 V
XTAIL TAIL1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail gate filter
* PG carries the core loop's own signal. Fed straight to the tail, it reaches DT as a common-mode
* current that the load mirror removes only below its pole, and the cancelling capacitor XCN
* lowers that pole: the core margin fell to 38 degrees. The filter's capacitor returns to VDD,
* so the tail gate follows the supply at every frequency and PSRR is unchanged.
XRF PG TG VSS sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm, narrow for area; its value is not critical
XCF TG VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.2 pF, corner near 50 kHz, at the crossover

* NMOS mirror load, 16/80 as four 16/20 in series (the kit's longest bin is 20 um)
* 1280 um2 a side keeps the load's share of the offset under 0.1 mV at the input. W/L stays 0.2,
* because a longer load leaves the pair in triode at 125 C.
XLA1 DA DA LA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA2 LA1 DA LA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA3 LA2 DA LA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLA4 LA3 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT1 DT DA LT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT2 LT1 DA LT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT3 LT2 DA LT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLT4 LT3 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output device, two load stacks to sink the PG master's current at zero offset
XO1A AOUT DT O1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO1B O1 DT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO2A AOUT DT O2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO2B O2 DT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation with supply-ripple cancellation
* AOUT is the PG gate line, which follows VDD, so XCM injects j w Cm v(VDD) into DT. XCN injects
* the same current into the load's diode side, and the mirror takes it back out of DT.
* The larger load puts its mirror pole near 100 kHz, so XRZ, about 2/gm of the output device,
* turns the Miller zero into a left-half-plane one that gives back its phase. XRN equals XRZ, so
* the two branches keep the same phase at 1 kHz and the cancellation holds.
XCM DT CM sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.2 pF, crossover near 60 kHz, below the pole of the wider pair on the tap
XRZ CM AOUT VSS sky130_fd_pr__res_high_po w=1.41 l=650 ; about 150 kohm, 2/gm of the output device
XCN VDD CN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; cancelling capacitor, equal to XCM
XRN CN DA VSS sky130_fd_pr__res_high_po w=1.41 l=650 ; equal to XRZ

* tail gate kick
* Without it the filter holds the tail off for the first 15 us, and XCF doubles the charge that
* the PG injector must remove. While KICK is high an inverter turns on a switch across XRF (it
* conducts where PG sits above a threshold, at tt and ff_hot), and a second injector pulls TG.
XKN KB KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, to limit the current while KICK falls
XKP KB KICK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW PG KB TG VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few hundred kohm against XRF's 1 Mohm
XINT TG KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; the PG injector's size, for a similar load

* start-up precharge of the first-stage output
* While KICK is high this follower lifts DT to about a threshold, so the output device is ready
* when the core current arrives; the stage then slews only the last few hundred millivolts.
XPRE VDD KICK DT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up precharge of the load's diode side
* The load's 1280 um2 gates and XCN hold DA near 0 V for about 15 us after the core turns on,
* the mirror is off meanwhile, and the output device pulls PG far down: VREF overshot to 1.7 V.
* A second follower lifts DA with DT while KICK is high, as A2's XPRA does.
XPRA VDD KICK DA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XPD1 DT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 DA ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 TAIL1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CwireT DT VSS 20f
CwireO AOUT VSS 30f
.ends konref_ea
