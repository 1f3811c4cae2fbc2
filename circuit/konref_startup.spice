* Konref start-up

.subckt konref_startup VDD VSS ENA ENB PG VC NBIAS KICK

* weak pull-up: a stack of 60 long PMOS, under 60 nA even at ff, -40 C, 4.0 V
* The stack replaces a resistor of about 60 Mohm, which res_high_po cannot give in a sane area.
* Its current flows for as long as the core runs, so it is the start-up's release current.
XW1 S1 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2 S2 ENB S1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3 S3 ENB S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW4 S4 ENB S3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5 S5 ENB S4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW6 S6 ENB S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7 S7 ENB S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW8 S8 ENB S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW9 S9 ENB S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW10 S10 ENB S9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW11 S11 ENB S10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW12 S12 ENB S11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW13 S13 ENB S12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW14 S14 ENB S13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW15 S15 ENB S14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW16 S16 ENB S15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW17 S17 ENB S16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW18 S18 ENB S17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW19 S19 ENB S18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW20 S20 ENB S19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW21 S21 ENB S20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW22 S22 ENB S21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW23 S23 ENB S22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW24 S24 ENB S23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW25 S25 ENB S24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW26 S26 ENB S25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW27 S27 ENB S26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW28 S28 ENB S27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW29 S29 ENB S28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW30 S30 ENB S29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW31 S31 ENB S30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW32 S32 ENB S31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW33 S33 ENB S32 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW34 S34 ENB S33 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW35 S35 ENB S34 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW36 S36 ENB S35 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW37 S37 ENB S36 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW38 S38 ENB S37 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW39 S39 ENB S38 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW40 S40 ENB S39 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW41 S41 ENB S40 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW42 S42 ENB S41 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW43 S43 ENB S42 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW44 S44 ENB S43 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW45 S45 ENB S44 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW46 S46 ENB S45 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW47 S47 ENB S46 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW48 S48 ENB S47 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW49 S49 ENB S48 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW50 S50 ENB S49 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW51 S51 ENB S50 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW52 S52 ENB S51 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW53 S53 ENB S52 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW54 S54 ENB S53 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW55 S55 ENB S54 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW56 S56 ENB S55 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW57 S57 ENB S56 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW58 S58 ENB S57 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW59 S59 ENB S58 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW60 KICK ENB S59 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick: couple the enable edge onto KICK
* The stack alone takes about 25 us to charge its own gates, so the edge of ENA, which follows
* VDD when EN is tied high, lifts KICK at once and the stack only holds it there.
XCK ENA KICK sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.45 pF against about 0.15 pF on KICK

* release: the mirror's NMOS bias pulls KICK down once the core runs
* At a twentieth of the bias diode's W/L it outpulls the stack from about a third of full current.
* Its length follows the stack's (l=10 against 40 devices, now l=15 against 60), so the release
* point stays put. Left at l=10, the earlier release slowed the ramp start-up at ff, -40 C, 4.0 V
* to 49.9 us.
XREL KICK NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* injectors on PG and on the cascode bias, about a microamp while KICK is high
* VC needs its own injector because the cascode bias is off, and holds every cascode off, until PG current flows.
XIN1 PG KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2 VC KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamp
XPD KICK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
CwireK KICK VSS 20f
.ends konref_startup
