* Konref output buffer
* VREFB = 2 V(MID). A PMOS pair compares R3's midpoint with the tap of a divider of R3's unit
* segments; its output D1 drives an NMOS that sinks a diode-connected PMOS master, and VREFB is
* sourced by four copies of that master. The loop is compensated by a capacitor from VREFB into
* the source of a PMOS common-gate device whose drain feeds the load mirror's diode side, so the
* 39 pF decoupling becomes the second pole and the first stage's output D1 the dominant one.
* Bias comes from the core's PTAT gate line PG (about 2 uA in a 4/8 unit at tt), taken through a
* switch onto a local line PGL. TAP and FB are joined at the top; the loop bench breaks them apart.
* BENA low (BENB high) turns every leg off, pulls VREFB to VSS and holds every node at a rail.

.subckt konref_buffer VDD VSS BENA BENB PG MID VREFB TAP FB

* local PTAT gate line, pulled to VDD when off
* Each BEN rising edge shares PGL's gate charge, about 1 pC, onto the core's PG; PGL therefore
* has no bypass capacitor, which would add about 2 pC more.
XSWP PG BENB PGL VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN PG BENA PGL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPG PGL BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, three 4/8 units of PG (6 uA at tt)
* With two units the crossover fell to 1.6 MHz and the error at the end of a connection was
* about 0.16 mV; the third unit lifts the pair's gm and the crossover to 2 MHz.
XTAIL1 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL2 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL3 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, own n-well tied to the tail
* Four 20/8 units a side (640 um2, about 0.47 mV sigma at the kit's 12 mV um), moderate inversion.
* MID's side folds into XA through the cascode XCA; the tap's side drives D1 directly.
XPM1 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM2 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM3 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM4 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF1 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF2 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF3 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF4 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS load mirror, diode taken through the cascode XCA
* Small for speed: the compensation current passes through this mirror, so its pole must stay
* well above the local loop's crossover. Each side sinks the pair's half plus 4 uA of bias.
XLA XA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD D1 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA DA NC XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide, weak inversion, low VGS

* cascode bias NC
* XCA's source XA must sit where D1 sits, at the VGS of XN, so that both load devices and both
* halves of the pair see the same drain voltage; 0.2 V apart gave VREFB 3 mV low at ff_hot.
* NC stacks a replica of XCA on a replica of XN, each at its own device's current density.
XBNC NC PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half a unit, 1 uA
XNCT NC NC NCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; XCA at 1/4 of its current
XNCB NCM NCM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=1 ad=0.33 as=0.33 pd=2.88 ps=2.88 ; XN at 1/3.5 of its current
XBYNC NC VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, keeps XCA's gate quiet

* output stage: XN sinks the master, four copies source VREFB
* XN in weak inversion gives the most gm for its current. The master and its copies are small,
* so that the pole at PM stays far above the crossover.
XXN PM D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA PM PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; master, about 3.5 uA
XOUT1 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT2 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT3 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT4 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS bias line NB from one PG unit
XBNB NB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBD NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBYNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* bleed, five copies of NB (10 uA at tt)
* With the divider's 3.9 uA it sets the output current, about 14 uA, and with it the output
* stage's gm; fewer copies left the second pole too close to the crossover with 20 pF more.
XBLEED1 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED2 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED3 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED4 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED5 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate bias line VCG, VDD minus a long diode's VSG
* The long diode puts VCG about 0.35 V lower than PG would, which leaves the 8/8 sources of S
* and S2 in saturation at ss, -40 C and 2.5 V.
XSINK VCG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
XCGD VCG VCG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYCG VCG VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, VCG follows VDD at every frequency

* compensation through a common-gate PMOS into the mirror's diode side
* XCM's current enters S, whose level follows VDD, and XCG hands it to DA; the mirror then takes
* it out of D1. The pole gm/Cm at S must sit well above the local loop's crossover: with 1.5 uA
* in XCG it was at 6 MHz and the kick response rang; 4 uA in weak inversion puts it near 15 MHz.
* XCM spans VREFB, not the master's gate PM as A1's spans PG: PM is a diode node, so a capacitor
* there leaves the decoupling's pole unsplit and the loop with two low poles. A supply step of
* 0.8 V in 1 us therefore pushes about 0.9 uA through XCG, well under its 4 uA.
XIBS S PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units, 4 uA
XCG DA VCG S VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion, most gm
XCM VREFB S sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; about 1.15 pF, crossover near 2 MHz

* balancing current into D1 through a matched common-gate device
* S2 sits at S's level, so that XIBD and XIBS see the same drain voltage.
XIBD S2 PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCG2 D1 VCG S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first-stage load capacitor
* It holds the crossover of the local loop through XCM and the decoupling well below that loop's
* -180 degree frequency; without it the kick rang. The value is tuned with the settling bench:
* 20 fF left 0.14 mV at ss_cold and 0.18 mV at ss, 125 C, 2.5 V; 55 fF leaves under 0.08 mV.
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF

* feedback divider, 36 units of R3's segment (306 kohm, 3.9 uA), tap at unit 18
* Both halves span the same 0 to 1.2 V as R3 around MID, so their ratio errors match.
XRT1 VREFB rt1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT10 rt9 rt10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT12 rt11 rt12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT13 rt12 rt13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT14 rt13 rt14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT15 rt14 rt15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT16 rt15 rt16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT17 rt16 rt17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT18 rt17 TAP VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB1 TAP rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB18 rb17 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65

* tap speed-up capacitor
* The tap's 76 kohm and the pair's gate capacitance made a pole near 8 MHz in the loop. The value
* is tuned with the settling bench: 0.4 pF left 0.34 mV at the end of a connection at ff_hot.
XFF VREFB TAP sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; about 0.58 pF

* decoupling, 12 x 40/40 (38.7 pF at tt, 43.3 pF at ss, 34.3 pF at ff)
XDEC1 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC2 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC3 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC4 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC5 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC6 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC7 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC8 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC9 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC10 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC11 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XDEC12 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* power-down clamps, minimum size since they only hold nodes at a rail
XPDO VREFB BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider, empties 39 pF well within 1 us
XPD1 D1 BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA DA BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDX XA BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDT TB BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDN NB BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDC NC BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDM NCM BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUPM PM BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUCG VCG BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUS S BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUS2 S2 BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CwireD1 D1 VSS 20f
CwireDA DA VSS 15f
CwireXA XA VSS 15f
CwireS S VSS 15f
CwireFB FB VSS 20f
CwirePM PM VSS 30f
CwireMID MID VSS 30f
.ends konref_buffer
