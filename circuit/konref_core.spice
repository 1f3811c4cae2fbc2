* Konref bandgap core

.subckt konref_core VDD VSS ENB A D TAP TAIL1 DA DT V VREF VPTAT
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

* PTAT resistor and trim divider
XRT D B VSS sky130_fd_pr__res_high_po w=1.41 l=144.26 ; RT 33.5 kohm, sets IPTAT with Rdiv at the mid tap
XDIV D B VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 konref_divider

* A1 input pair, own n-well tied to the tail
* Four 40/15 units a side: 2400 um2 holds the pair near 0.35 mV sigma, and W/L 2.7 a unit keeps
* its gm high against the load's. The offset reaches VREF about ten times.
XPA1 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA2 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA3 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA4 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPT1 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPT2 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPT3 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPT4 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output and test resistors
XR2 V VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1214.6 ; R2 280 kohm, VBE current
XR3 VREF VSS VSS sky130_fd_pr__res_high_po w=1.41 l=589.3 ; R3 136 kohm, output
XRP VPTAT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1179.9 ; Rp 272 kohm, twice R3

* power-down pull-downs, minimum size for low leakage
XDA A ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDD D ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDV V ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDR VREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP VPTAT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CwireA A VSS 50f
CwireD D VSS 30f
CwireV V VSS 50f
CwireR VREF VSS 80f
CwireP VPTAT VSS 50f
.ends konref_core
