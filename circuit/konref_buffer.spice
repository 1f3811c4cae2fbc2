* Konref output buffer
* VREFB = 2 V(MID). A PMOS pair compares R3's midpoint with the tap of a divider of R3's unit
* segments; its output D1 drives an NMOS that sinks a diode-connected PMOS master, and VREFB is
* sourced by four copies of that master. The loop is compensated by a capacitor from VREFB into
* the source of a PMOS common-gate device whose drain feeds the load mirror's diode side, so the
* 39 pF decoupling becomes the second pole and the first stage's output D1 the dominant one.
* That fast path carries the compensation current through small devices, so its own offset is
* several millivolts. A second, slow path sets VREFB's DC level instead: a large PMOS pair on the
* same MID and FB, with a long load, integrates the error on AX and steers a small differential
* current between D1 and the fast mirror's diode side. Its gain at DC is far above the fast
* path's, so VREFB's offset is that of the large pair, its load and the divider.
* Bias comes from the core's PTAT gate line PG (about 2 uA in a 4/8 unit at tt), taken through a
* switch onto a local line PGL. TAP and FB are joined at the top; the loop bench breaks them apart.
* BENA low (BENB high) turns every leg off, pulls VREFB to VSS and holds every node at a rail.

.subckt konref_buffer VDD VSS BENA BENB PG MID VREFB TAP FB

* local PTAT gate line, pulled to VDD when off
* Each BEN rising edge shares PGL's gate charge, about 1 pC, onto the core's PG; PGL therefore
* has no bypass capacitor, which would add about 2 pC more.
XSWP PG BENB PGL VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch onto the local line, a few kohm
XSWN PG BENA PGL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPG PGL BENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds PGL at VDD when off

* tail, three 4/8 units of PG (6 uA at tt)
* With two units the crossover fell to 1.6 MHz and the error at the end of a connection was
* about 0.16 mV; the third unit lifts the pair's gm and the crossover to 2 MHz.
XTAIL1 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one PG unit of three, 2 uA each at tt
XTAIL2 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL3 TB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, own n-well tied to the tail
* Four 20/8 units a side (640 um2, about 0.47 mV sigma at the kit's 12 mV um), moderate inversion.
* MID's side folds into XA through the cascode XCA; the tap's side drives D1 directly.
XPM1 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/8 unit, four a side for 0.47 mV sigma
XPM2 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM3 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM4 XA MID TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF1 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XPM1
XPF2 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF3 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF4 D1 FB TB TB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS load mirror, diode taken through the cascode XCA
* Small for speed: the compensation current passes through this mirror, so its pole must stay
* well above the local loop's crossover. Each side sinks the pair's half plus 4 uA of bias.
XLA XA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small for a mirror pole far above the local crossover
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
XXN PM D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, most gm for its current
XMA PM PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; master, about 3.5 uA
XOUT1 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one of four copies of the master, N = 4
XOUT2 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT3 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT4 VREFB PM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS bias line NB from one PG unit
XBNB NB PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one PG unit feeds the NMOS bias line
XNBD NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode of the NMOS bias line
XBYNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; about 0.5 pF, bypass of NB

* bleed, five copies of NB (10 uA at tt)
* With the divider's 3.9 uA it sets the output current, about 14 uA, and with it the output
* stage's gm; fewer copies left the second pole too close to the crossover with 20 pF more.
XBLEED1 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of five bleed copies, 2 uA each at tt
XBLEED2 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED3 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED4 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED5 VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate bias line VCG, VDD minus a long diode's VSG
* The long diode puts VCG about 0.35 V lower than PG would, which leaves the 8/8 sources of S
* and S2 in saturation at ss, -40 C and 2.5 V.
XSINK VCG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
XCGD VCG VCG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long diode, VCG 0.35 V under PG's level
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
XIBD S2 PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units, 4 uA, as XIBS
XCG2 D1 VCG S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; equal to XCG

* first-stage load capacitor
* It holds the crossover of the local loop through XCM and the decoupling well below that loop's
* -180 degree frequency; without it the kick rang. The value is tuned with the settling bench:
* 20 fF left 0.14 mV at ss_cold and 0.18 mV at ss, 125 C, 2.5 V; 55 fF leaves under 0.08 mV.
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF

* feedback divider, two strings of 72 units of R3's segment (306 kohm, 3.9 uA), taps at unit 36
* Two strings in parallel halve the ratio error of one string of 36 units, to about 0.3 mV at
* VREFB. Both halves span the same 0 to 1.2 V as R3 around MID, so their ratio errors match.
XRA1 VREFB rat1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65 ; R3's unit segment, 8.5 kohm
XRA2 rat1 rat2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA3 rat2 rat3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA4 rat3 rat4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA5 rat4 rat5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA6 rat5 rat6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA7 rat6 rat7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA8 rat7 rat8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA9 rat8 rat9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA10 rat9 rat10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA11 rat10 rat11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA12 rat11 rat12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA13 rat12 rat13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA14 rat13 rat14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA15 rat14 rat15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA16 rat15 rat16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA17 rat16 rat17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA18 rat17 rat18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA19 rat18 rat19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA20 rat19 rat20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA21 rat20 rat21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA22 rat21 rat22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA23 rat22 rat23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA24 rat23 rat24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA25 rat24 rat25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA26 rat25 rat26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA27 rat26 rat27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA28 rat27 rat28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA29 rat28 rat29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA30 rat29 rat30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA31 rat30 rat31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA32 rat31 rat32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA33 rat32 rat33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA34 rat33 rat34 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA35 rat34 rat35 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA36 rat35 TAP VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA37 TAP rab1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA38 rab1 rab2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA39 rab2 rab3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA40 rab3 rab4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA41 rab4 rab5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA42 rab5 rab6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA43 rab6 rab7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA44 rab7 rab8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA45 rab8 rab9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA46 rab9 rab10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA47 rab10 rab11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA48 rab11 rab12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA49 rab12 rab13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA50 rab13 rab14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA51 rab14 rab15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA52 rab15 rab16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA53 rab16 rab17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA54 rab17 rab18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA55 rab18 rab19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA56 rab19 rab20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA57 rab20 rab21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA58 rab21 rab22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA59 rab22 rab23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA60 rab23 rab24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA61 rab24 rab25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA62 rab25 rab26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA63 rab26 rab27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA64 rab27 rab28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA65 rab28 rab29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA66 rab29 rab30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA67 rab30 rab31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA68 rab31 rab32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA69 rab32 rab33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA70 rab33 rab34 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA71 rab34 rab35 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRA72 rab35 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB1 VREFB rbt1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65 ; second string, as XRA1
XRB2 rbt1 rbt2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB3 rbt2 rbt3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB4 rbt3 rbt4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB5 rbt4 rbt5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB6 rbt5 rbt6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB7 rbt6 rbt7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB8 rbt7 rbt8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB9 rbt8 rbt9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB10 rbt9 rbt10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB11 rbt10 rbt11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB12 rbt11 rbt12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB13 rbt12 rbt13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB14 rbt13 rbt14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB15 rbt14 rbt15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB16 rbt15 rbt16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB17 rbt16 rbt17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB18 rbt17 rbt18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB19 rbt18 rbt19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB20 rbt19 rbt20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB21 rbt20 rbt21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB22 rbt21 rbt22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB23 rbt22 rbt23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB24 rbt23 rbt24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB25 rbt24 rbt25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB26 rbt25 rbt26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB27 rbt26 rbt27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB28 rbt27 rbt28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB29 rbt28 rbt29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB30 rbt29 rbt30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB31 rbt30 rbt31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB32 rbt31 rbt32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB33 rbt32 rbt33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB34 rbt33 rbt34 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB35 rbt34 rbt35 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB36 rbt35 TAP VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB37 TAP rbb1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB38 rbb1 rbb2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB39 rbb2 rbb3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB40 rbb3 rbb4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB41 rbb4 rbb5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB42 rbb5 rbb6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB43 rbb6 rbb7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB44 rbb7 rbb8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB45 rbb8 rbb9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB46 rbb9 rbb10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB47 rbb10 rbb11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB48 rbb11 rbb12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB49 rbb12 rbb13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB50 rbb13 rbb14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB51 rbb14 rbb15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB52 rbb15 rbb16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB53 rbb16 rbb17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB54 rbb17 rbb18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB55 rbb18 rbb19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB56 rbb19 rbb20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB57 rbb20 rbb21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB58 rbb21 rbb22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB59 rbb22 rbb23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB60 rbb23 rbb24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB61 rbb24 rbb25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB62 rbb25 rbb26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB63 rbb26 rbb27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB64 rbb27 rbb28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB65 rbb28 rbb29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB66 rbb29 rbb30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB67 rbb30 rbb31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB68 rbb31 rbb32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB69 rbb32 rbb33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB70 rbb33 rbb34 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB71 rbb34 rbb35 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRB72 rbb35 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65

* tap speed-up capacitor
* The tap's 76 kohm and the gate capacitance of both pairs, about 1.6 pF and mostly the slow
* pair's, make a pole near 1.3 MHz in the loop; XFF carries VREFB past the upper half above it.
* The value is tuned with the settling bench, since MIM and gate capacitance track only roughly
* over corners: 6.7 pF (58/58) leaves -0.10 mV at ff_hot, 9.8 pF (70/70) 0.10 mV at ss_cold, and
* 8.2 pF leaves 0.08 mV at most. The phase margin at tt stays at 62 to 63 degrees over that span.
XFF VREFB TAP sky130_fd_pr__cap_mim_m3_1 w=64 l=64 ; about 8.2 pF

* decoupling, 12 x 40/40 (38.7 pF at tt, 43.3 pF at ss, 34.3 pF at ff)
XDEC1 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 40/40 MIM, about 3.2 pF of the 38.7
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
XPD1 D1 BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum clamp, off while running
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

* slow path tail, one 4/8 unit of PG (2 uA at tt)
* Two units sped the start-up but raised the pair's gate capacitance at ff_hot, which XFF no
* longer matched: the settling error grew to -0.4 mV.
XATAIL TAX PGL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one PG unit, 2 uA

* slow pair, n-wells on VDD
* Eight 40/10 units a side (3200 um2, about 0.21 mV sigma a side), weak inversion. FB drives the
* diode side DAX and MID the output AX, so AX rises when VREFB is high. The wells sit on VDD
* because their capacitance on TAX held the tail node low for 5 us after BEN at ss_cold.
XAF1 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/10 unit, eight a side for 0.21 mV sigma
XAF2 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF3 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF4 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF5 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF6 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF7 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAF8 DAX FB TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM1 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XAF1
XAM2 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM3 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM4 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM5 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM6 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM7 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAM8 AX MID TAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* slow load, each side three 6/20 devices in series (6/60, 1 uA)
* The kit bins stop at L = 20 um, so the long device is a stack. A long load keeps its gm small
* against the pair's, which holds its share of the offset near 0.25 mV at VREFB.
XLAX1 DAX DAX LAX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6/20, three in series for 6/60
XLAX2 LAX1 DAX LAX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLAX3 LAX2 DAX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLDX1 AX DAX LDX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XLAX1
XLDX2 LDX1 DAX LDX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLDX3 LDX2 DAX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrator capacitor on AX
* With the gates on AX it sets the slow path's speed. The start-up at ss_cold depends on it and
* is not monotonic: 0.45 pF (15/15) gave 17.6 us, 0.8 pF 14.6 to 15.2 us, 1.25 pF (25/25) 20.9 us.
XCAX AX VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF

* correction pair, AX against DAX, steering 0.5 uA between D1 and XA
* A current drawn from XA returns through the fast mirror as a current into D1, so at AX = DAX
* the pair adds nothing to D1, and it adds nothing while both are still at VSS after BEN. The
* tail bounds the correction at D1 to +-0.5 uA, about 5 sigma of the fast path's offset, and
* limits what AX can do while it winds up during the start-up overshoot. Long devices keep the slow
* path's crossover well below the loop's; the weaker pair settled the switched load best.
XINJ D1 AX INT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for a slow correction path
XINK XA DAX INT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XINJ
XINT INT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; a quarter of NB's unit, 0.5 uA

* slow path's power-down clamps
XPDAX AX BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum clamp, as XPD1
XPDDX DAX BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDTX TAX BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CwireD1 D1 VSS 20f
CwireDA DA VSS 15f
CwireXA XA VSS 15f
CwireS S VSS 15f
CwireFB FB VSS 20f
CwireAX AX VSS 20f
CwirePM PM VSS 30f
CwireMID MID VSS 30f
.ends konref_buffer
