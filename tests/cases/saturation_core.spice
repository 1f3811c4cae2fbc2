* Typed extracted core for the saturation tests: renumbered pair, one unit with drain and
* source swapped, two dummies on the tail and a power-down NMOS
.subckt konref_core VDD VSS ENB A D TAP TAIL1 DA DT V VREF VPTAT
X7 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X12 TAIL1 A DA TAIL1 sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X15 TAIL1 TAIL1 TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X31 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5
+ ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X40 DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X41 TAIL1 A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=15
X44 A ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
.ends konref_core
