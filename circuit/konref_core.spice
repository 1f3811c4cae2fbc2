* Konref bandgap core
* Every resistor is a series chain of 8.5 kohm unit segments (w=1.41 l=35.65), each with its own
* heads, as the drawn array has them; the divider's subcircuit is in konref_divider.spice.

.subckt konref_core VDD VSS ENB A D TAP TAIL1 DA DT V F VREF MID VPTAT
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31

* unit pnp Q1, emitter is node A
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* eight-unit pnp Q2, emitter B; repeated so each unit draws its own mismatch
XQ2a VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40

* unit pnp Q3 of the curvature branch, emitter F, fed by the flat current IF
XQ3 VSS VSS F sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor RT, 5 units of 8.5 kohm (42.5 kohm); with Rdiv at the mid tap it sets IPTAT
XRT_1 D rt_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT_2 rt_1 rt_2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT_3 rt_2 rt_3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT_4 rt_3 rt_4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRT_5 rt_4 B VSS sky130_fd_pr__res_high_po w=1.41 l=35.65

* trim divider, 407 kohm, 40 units below tap 31 and graded steps between the taps
XDIV D B VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 konref_divider

* A1 input pair, own n-well tied to the tail
* Sixteen 20/15 units a side: 4800 um2 holds the pair near 0.25 mV sigma, since the offset
* reaches VREF about ten times and stays after the trim as tilt. W/L 1.3 a unit keeps it in weak
* inversion, where its gm is highest against the load's. The units are interdigitated in rows of
* the drawn core, a side's centroid at the pair's centre.
XPA1 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA2 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA3 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA4 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA5 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA6 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA7 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA8 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA9 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA10 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA11 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA12 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA13 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA14 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA15 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA16 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT1 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT2 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT3 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT4 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT5 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT6 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT7 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT8 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT9 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT10 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT11 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT12 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT13 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT14 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT15 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT16 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VBE resistor R2, 33 units and one 10.33 um segment (283.2 kohm), so a = 2 R3/R2 = 1.0807
XR2_1 V r2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_7 r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_8 r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_9 r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_10 r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_11 r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_12 r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_13 r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_14 r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_15 r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_16 r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_17 r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_18 r2_17 r2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_19 r2_18 r2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_20 r2_19 r2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_21 r2_20 r2_21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_22 r2_21 r2_22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_23 r2_22 r2_23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_24 r2_23 r2_24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_25 r2_24 r2_25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_26 r2_25 r2_26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_27 r2_26 r2_27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_28 r2_27 r2_28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_29 r2_28 r2_29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_30 r2_29 r2_30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_31 r2_30 r2_31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_32 r2_31 r2_32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_33 r2_32 r2_33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR2_34 r2_33 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.33

* output resistor R3, 18 units (153 kohm), split at MID into two halves of 9 for the buffer
XR3_1 VREF r3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_2 r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_3 r3_2 r3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_4 r3_3 r3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_5 r3_4 r3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_6 r3_5 r3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_7 r3_6 r3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_8 r3_7 r3_8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_9 r3_8 MID VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_10 MID r3_10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_11 r3_10 r3_11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_12 r3_11 r3_12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_13 r3_12 r3_13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_14 r3_13 r3_14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_15 r3_14 r3_15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_16 r3_15 r3_16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_17 r3_16 r3_17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR3_18 r3_17 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65

* curvature resistor R4 from node V to Q3's emitter, 7 units and one 17.17 um segment (63.7 kohm)
* With Q3's own VT/IF it makes about R2/4, which cancels the curvature of VBE1 (XTI 5 in the kit's card).
XR4_1 V r4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_4 r4_3 r4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_5 r4_4 r4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_6 r4_5 r4_6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_7 r4_6 r4_7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XR4_8 r4_7 F VSS sky130_fd_pr__res_high_po w=1.41 l=17.17

* PTAT test resistor Rp, 36 units (306 kohm), twice R3
XRP_1 VPTAT rp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_2 rp_1 rp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_3 rp_2 rp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_4 rp_3 rp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_5 rp_4 rp_5 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_6 rp_5 rp_6 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_7 rp_6 rp_7 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_8 rp_7 rp_8 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_9 rp_8 rp_9 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_10 rp_9 rp_10 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_11 rp_10 rp_11 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_12 rp_11 rp_12 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_13 rp_12 rp_13 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_14 rp_13 rp_14 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_15 rp_14 rp_15 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_16 rp_15 rp_16 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_17 rp_16 rp_17 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_18 rp_17 rp_18 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_19 rp_18 rp_19 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_20 rp_19 rp_20 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_21 rp_20 rp_21 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_22 rp_21 rp_22 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_23 rp_22 rp_23 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_24 rp_23 rp_24 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_25 rp_24 rp_25 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_26 rp_25 rp_26 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_27 rp_26 rp_27 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_28 rp_27 rp_28 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_29 rp_28 rp_29 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_30 rp_29 rp_30 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_31 rp_30 rp_31 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_32 rp_31 rp_32 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_33 rp_32 rp_33 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_34 rp_33 rp_34 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_35 rp_34 rp_35 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65
XRP_36 rp_35 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65

* power-down pull-downs, minimum size for low leakage
XDA A ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDD D ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDV V ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDR VREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP VPTAT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends konref_core
