* Konref start-up

.subckt konref_startup VDD VSS ENA ENB PG VC NBIAS KICK KICKA TAIL1

* The cell watches the cascode bias leg for as long as the reference is enabled. A weak stack
* pulls SENSE up and a copy of the NBIAS diode pulls it down. When the leg collapses, SENSE
* rises, the detector fires, and after a blanking delay of about 1.5 us KICK goes to VDD and the
* injectors pull PG and VC down. A dip of NBIAS shorter than about 1 us ends before the delay
* does. Power-down presets SENSE and DELAY to the fired state, so KICK rises with the enable.

* weak pull-up of SENSE: 62 long PMOS in series
* 56 nA at ff, -40 C, 4.0 V, the worst case of the release current (at most 60 nA), and 8.4 nA
* at ss, 125 C, 2.5 V (11.8 nA at -40 C), which charges SENSE to the detector in about 0.8 us.
* The gates sit on VSS, so in power-down every inner node follows SENSE to VDD.
XW1 S1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2 S2 VSS S1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3 S3 VSS S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW4 S4 VSS S3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5 S5 VSS S4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW6 S6 VSS S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7 S7 VSS S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW8 S8 VSS S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW9 S9 VSS S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW10 S10 VSS S9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW11 S11 VSS S10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW12 S12 VSS S11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW13 S13 VSS S12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW14 S14 VSS S13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW15 S15 VSS S14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW16 S16 VSS S15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW17 S17 VSS S16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW18 S18 VSS S17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW19 S19 VSS S18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW20 S20 VSS S19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW21 S21 VSS S20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW22 S22 VSS S21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW23 S23 VSS S22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW24 S24 VSS S23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW25 S25 VSS S24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW26 S26 VSS S25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW27 S27 VSS S26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW28 S28 VSS S27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW29 S29 VSS S28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW30 S30 VSS S29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW31 S31 VSS S30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW32 S32 VSS S31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW33 S33 VSS S32 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW34 S34 VSS S33 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW35 S35 VSS S34 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW36 S36 VSS S35 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW37 S37 VSS S36 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW38 S38 VSS S37 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW39 S39 VSS S38 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW40 S40 VSS S39 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW41 S41 VSS S40 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW42 S42 VSS S41 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW43 S43 VSS S42 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW44 S44 VSS S43 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW45 S45 VSS S44 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW46 S46 VSS S45 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW47 S47 VSS S46 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW48 S48 VSS S47 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW49 S49 VSS S48 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW50 S50 VSS S49 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW51 S51 VSS S50 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW52 S52 VSS S51 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW53 S53 VSS S52 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW54 S54 VSS S53 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW55 S55 VSS S54 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW56 S56 VSS S55 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW57 S57 VSS S56 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW58 S58 VSS S57 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW59 S59 VSS S58 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW60 S60 VSS S59 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW61 S61 VSS S60 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW62 SENSE VSS S61 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release: a copy of the NBIAS diode pair at a fourteenth of its W/L
* It sinks about 75 nA from a 1 uA leg against the stack's 56 nA at ff, -40 C, 4.0 V. After a
* collapse its current decays with NBIAS (about 1 pF of gates) in weak inversion, so a stronger
* copy would hold SENSE down for longer at ss, 125 C, 2.5 V, where the stack gives only 8 nA.
XREL SENSE NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset SENSE in power-down
XPRS SENSE ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small junction on SENSE

* detector: a wide input against a weak load, tripping in weak inversion at 0.59 to 0.89 V
XSI RUN SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 0.84 um2 of gate, twelve times the clamp's W/L
* load: ten long PMOS pass a tenth of one unit's current
XLD1 LOAD1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD2 LOAD2 VSS LOAD1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD3 LOAD3 VSS LOAD2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD4 LOAD4 VSS LOAD3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD5 LOAD5 VSS LOAD4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD6 LOAD6 VSS LOAD5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD7 LOAD7 VSS LOAD6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD8 LOAD8 VSS LOAD7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD9 LOAD9 VSS LOAD8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD10 RUN ENB LOAD9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; opens in power-down with RUN low; at the bottom, so LOAD1 to LOAD9 sit at VDD

* hysteresis: bypass half the load while RUN is high
* The detector fires against twice the load that it clears against, 90 to 160 mV lower on SENSE,
* so RUN has no steady level between the rails.
XLB LOAD5 RUNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a switch, far stronger than five load units
XRBP RUNB RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRBN RUNB RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; at l=0.5 it leaked 1 nA in power-down at ff, 125 C, 4.0 V

* clamp SENSE while fired
* The diode holds SENSE where XSI sinks twelve times the stack's current, 0.09 to 0.19 V above the
* clearing level. The release then pulls SENSE back through that much alone, and the stack stays
* saturated. Without a clamp SENSE rose to VDD at ff, -40 C, 4.0 V, the stack's channels
* charged, and KICK fell 5.9 us after the leg returned.
XCL SENSE SENSE CLAMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a twelfth of XSI's W/L
XCLS CLAMP ENA RUN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; open in power-down, where SENSE sits at VDD

* blanking delay on the firing edge only
XCP CHARGE RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tens of kohm against XRD
XRD CHARGE DELAY VSS sky130_fd_pr__res_high_po w=0.35 l=810 ; about 0.81 Mohm at tt, 27 C
XCD DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, for an RC of 1.5 us
XCN DELAY RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clears DELAY to a tenth of VDD within 0.3 us; at l=0.5 it leaked 1 nA in power-down at ff, 125 C, 4.0 V
XPRD DELAY ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; preset in power-down

* threshold of the delay near 0.65 VDD
* A strong PMOS against a weak NMOS lengthens the delay at 4.0 V, where the stack fires fastest:
* 1.26 us at ff, -40 C, 4.0 V, 1.61 us at tt and 2.04 us at ss, 125 C, 2.5 V.
XFP FIREB DELAY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong
XFN FIREB DELAY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, a fortieth of XFP's W/L

* KICK driver: NOR of FIREB and ENB, rail to rail
XKP1 KICKP FIREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the amplifiers' kick gates and the injector bias in a few ns
XKP2 KICK ENB KICKP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XKP1
XKN1 KICK FIREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases within ns
XKN2 KICK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds KICK low in power-down

* injectors: KICK through XRB sets a current that XMB copies into PG and VC
* The resistor takes KICK's rail minus one gate voltage, so the current grows about as VDD, not
* as its square: 1.5 uA at ss, 2.5 V and 3.9 uA at ff, -40 C, 4.0 V into PG.
XRB KICK KBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=850 ; about 0.85 Mohm at tt, 27 C
XMB KBIAS KBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, near a threshold at a microamp
XIN1 PG KBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, so that its copy changes little with PG's level
XIN2 VC KBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XIN1; the weak VC diode limits it at 2.5 V

* start-up precharge: the amplifiers' kick line KICKA
* KICK through a resistor into three diodes. With their body effect the diodes clamp only near the
* top of the range: KICKA settles 0.04 to 0.15 V under KICK (tt, 3.3 V to ss, -40 C, 4.0 V). What
* the line gives is its lag. On a short re-fire KICKA reached 2.0 V while KICK was at 3.5 V, so the
* followers do not lift DT and DT2 again by a full rail. With the amplifiers on KICK itself the
* start-up after enable took 82.8 us at ss, -40 C, 4.0 V, against 53.2 us on KICKA.
XRA KICK KICKA VSS sky130_fd_pr__res_high_po w=0.35 l=500 ; about 0.5 Mohm, at most 3 uA and only while KICK is high
XDA1 KICKA KICKA KM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMB, near a threshold at a microamp
XDA2 KM1 KM1 KM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XDA1
XDA3 KM2 KM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XDA1

* start-up precharge: A1's tail boost
* While KICK is high a copy of the injector current feeds A1's tail, so the first stage has current
* before the core does and its load and output nodes reach their levels within the kick. Without it
* the start-up after enable read up to 56.7 us (ss, 125 C, 2.5 V) against 53.2 us, and one ramp at
* ss, 27 C, 2.5 V did not settle within its run. After release A1's tail, a copy of PG, is still
* starved while the core current is low, and DT slews back through Cm; that is where the time goes.
XBN BP KBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; XMB's size, so the boost equals the PG injector's current
XBP BP BP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode; off with KBIAS at VSS, so nothing flows once released
XB1 TAIL1 BP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 with XBP

* estimated wire loads
* SENSE has 9.9 to 12.3 fF in all in the block bench: this wire, XSI's and XCL's gates, and the
* junctions of XW62, XREL, XPRS and XCL.
CwireS SENSE VSS 5f ; about 30 um of metal 1 between the stack's end and the detector
CwireK KICK VSS 20f ; KICK runs to both amplifiers
.ends konref_startup
