* Konref core amplifier A1

.subckt konref_ea VDD VSS ENA ENB KICK PG NBIAS TAIL1 DA DT AOUT TG

* tail from the PTAT gate line, half a unit's W/L
* Half the master's current halves gm1, so Cm and the feedback path's flat gain halve with it.
* Left uncascoded: at ss, -40 C and 2.5 V the pair leaves it only 0.3 V.
XTAIL TAIL1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate filter
* PG carries the core loop's own signal. Fed straight to the tail, it reaches DT as a common-mode
* current that the load mirror removes only below its pole; with a cancelling capacitor on the
* diode side, which lowered that pole, the core margin fell to 38 degrees. The filter's
* capacitor returns to VDD, so the tail gate follows the supply at every frequency. TG is a port:
* A2's tail and both amplifiers' bias currents take it too, so PG's loop signal reaches them only
* below the filter's corner.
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

* output device, W/L 0.535, sized to sit at the load's VGS
* Each load side carries a quarter of the master's current plus the bias current, an eighth, at
* W/L 0.2; the output device carries the master's current at the same density, so DT sits at DA
* and the load adds no systematic offset. At W/L 0.4 DT sat 50 mV above DA at ff_hot.
XO1A AOUT DT O1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.7 l=20 ad=3.1 as=3.1 pd=21.98 ps=21.98
XO1B O1 DT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.7 l=20 ad=3.1 as=3.1 pd=21.98 ps=21.98
XO2A AOUT DT O2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.7 l=20 ad=3.1 as=3.1 pd=21.98 ps=21.98
XO2B O2 DT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.7 l=20 ad=3.1 as=3.1 pd=21.98 ps=21.98

* Miller capacitor returned to a regulated common-gate source
* AOUT is the PG gate line, which follows VDD. XCM returns to ST, the source of the common-gate
* device XCT, which a bias current holds a VGS of XRA below VDD, so a supply step moves both
* plates together and XCM carries no step current; XCT passes its signal current into DT.
* XCA passes an equal bias current into the load's diode side. XCT and XCA share the gate X,
* so when XCM drags ST down both sides lose their bias current together and DT is not pulled
* off alone. XRA holds ST against X (a regulated cascode), which keeps ST's impedance low up to
* the crossover; above it the path's flat gain is gm1 (XRZ + 1/gm of XCT), kept well under one.
XIT1 IT1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias current, an eighth of the master's, as four 4/16 in series
XIT2 IT2 TG IT1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 256 um2 a side: two 2/16 gave 2.0 nA sigma between the sides, 0.22 mV at A1's input
XIT3 IT3 TG IT2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT4 ST TG IT3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT DT X ST ST sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide, in its own well, to leave 0.15 V across it at ss, -40 C, 2.5 V
XIA1 IA1 TG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal bias current into the diode side, as XIT
XIA2 IA2 TG IA1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA3 IA3 TG IA2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA4 SA TG IA3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA DA X SA SA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; equal to XCT, so SA sits at ST and both sources match
XCM ST CM sky130_fd_pr__cap_mim_m3_1 w=34 l=34 ; about 2.3 pF, crossover near 55 kHz with the halved tail
XRZ CM AOUT VSS sky130_fd_pr__res_high_po w=1.41 l=2000 ; about 460 kohm, zero near 150 kHz; 1.9 pF with 390 kohm kept 44 degrees at ff_hot, 125 C, 2.5 V

* regulator of ST
* At ss, -40 C and 2.5 V, ST sits one VGS of XRA below VDD and X one VGS of XCT below ST, so
* both are wide: X keeps about 0.3 V for the sink. XCX to VDD makes X follow a supply step;
* XRX puts a zero in the regulator's loop, whose second pole is at ST.
XRA X ST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low VGS
XRS X NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a quarter of the master's current; less left X slewing at 0.03 V/us
XCX XR VDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; about 0.5 pF; 2 pF left a limit cycle after start-up at tt, -40 C
XRX X XR VSS sky130_fd_pr__res_high_po w=1.41 l=1740 ; about 400 kohm, zero near 0.8 MHz

* recovery of ST
* A diode on ST and an equal one on SA recharge XCM when PG's start-up swing drags ST far below
* its level; at that level each carries about 3 nA at tt, 1/600 of the master's current, so their
* mismatch adds little to the offset.
XSUT ST ST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long: a 1/4 diode carried 17 nA at tt and put 2.0 nA sigma between the sides
XSUA SA SA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKX X KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds both common-gate devices on while KICK is high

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
* The load's 1280 um2 gates hold DA near 0 V for about 15 us after the core turns on,
* the mirror is off meanwhile, and the output device pulls PG far down: VREF overshot to 1.7 V.
* A second follower lifts DA with DT while KICK is high, as A2's XPRA does.
XPRA VDD KICK DA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XPD1 DT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 DA ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 TAIL1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUST ST ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUSA SA ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUX X ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; X to VDD, so the common-gate devices do not feed the clamps on DT and DA

* estimated wire loads
CwireT DT VSS 20f
CwireO AOUT VSS 30f
.ends konref_ea
