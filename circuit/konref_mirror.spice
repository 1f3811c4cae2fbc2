* Konref cascoded current mirrors

.subckt konref_mirror VDD VSS ENA ENB PG VG VC NBIAS A D VREF VPTAT V F

* The PTAT copies into VREF and VPTAT are 10/20 PMOS units with 8/4 cascodes. At gm/I near 4,
* 200 um2 gives about 0.27 % current sigma a unit, so that VREF agrees with its test readings.
* The VBE copies into VREF and R2 are held to a tighter ratio, because their error stays after
* the PTAT trim; see the VBE copies below.
* Devices whose match does not matter keep W/L 0.5 in less area, to keep the gate lines light:
* the masters (their current is whatever the amplifier sinks), the tails and the bias copy.

* PTAT master, diode across main and cascode, small for a light PG
XMPG  NPG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPGC PG  VC NPG VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch A into Q1; 8/16 meets the 1 % branch budget with room
XMA  NA PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAC A  VC NA  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch B into RT and Rdiv
XMB  NB PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC D  VC NB  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT into VREF, kp = 2 as two units
XMR1  NR1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR1C VREF VC NR1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2  NR2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2C VREF VC NR2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT into Rp, one unit
XMP  NP PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC VPTAT VC NP VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBE master, sunk by A2; two 4/8 in series give it the copies' W/L and about their current
XMVG  NVG VG NVGS VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVGS NVGS VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVGC VG  VC NVG VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBE copies: each unit is two 10/20 in series, 10/40 at gm/I near 3
* The ratio into VREF against into R2 acts on the bandgap voltage as a constant error, which the
* trim turns into tilt. 400 um2 a unit gives about 0.23 % ratio sigma. A lower gm/I would leave the
* copies no drain voltage at ss, -40 C and 2.5 V, and 20/80 copies, for about 0.12 %, loaded VG
* so far that A2's loop kept only 20 degrees of margin at ff_hot.

* PV into R2
XMV_1 NV VG NV1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV_2 NV1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMVC V  VC NV  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBE into VREF, kv = 2 as two units
XMQ1_1 NQ1 VG NQ11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ1_2 NQ11 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ1C VREF VC NQ1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ2_1 NQ2 VG NQ21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ2_2 NQ21 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ2C VREF VC NQ2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* flat current IF into Q3: one PTAT and one VBE copy, half the output leg
* IF sets Q3's VBE through a logarithm, so its ratio error reaches VREF as b VT times it. That is
* PTAT only while the error holds still over temperature, which a small copy's does not, so both
* copies are full units like those into VREF.
XMF   NF PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFC  F VC NF VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFV_1 NFV VG NFV1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFV_2 NFV1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFVC F VC NFV VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias: PTAT copy into an NMOS diode, copied into a weak PMOS diode
* The copy that sets NBIAS has no cascode, so its current does not depend on VC. With a cascode
* on VC, a step that starved PG let VC rise, the cascode shut the copy, NBIAS fell further and VC
* stayed at VDD. Its 1.4 to 2.9 V of drain voltage, against the master's 0.8 V, raises its
* current a little: VC sits 5 to 21 mV lower at tt, -40 C, and the sinks keep 66 mV of margin at
* ss_cold, against 72 mV with the cascode. The copy's match does not reach VREF.
XMN  NBIAS PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS1 VC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 VC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.06/20 diode puts VC about 2.25 V below VDD at ss, -40 C, 2.5 V, where the VBE copies need
* 0.7 V of drain voltage and the cascodes into VREF keep 0.6 V. At 1/20 the sinks XNS1 and XNS2
* kept only 49 mV of their 0.18 V Vdsat; the extra 6 % of width lifts VC by about 30 mV.
XCB VC VC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.06 l=20 ad=0.31 as=0.31 pd=2.7 ps=2.7

* VC's tracking capacitor
* The weak diode lifts VC and the sinks pull it down with about a microampere, too little to move
* VC with a 1 us step of 0.8 V. About 4 pF to VDD carries VC with the supply: VDD - VC left its
* band by 32 mV at tt, -40 C, against 114 mV without it and with the cascoded copy (both runs
* with the Miller capacitors returned to nodes that follow VDD).
XCV VC VDD sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* power-down: gate lines to VDD, NMOS bias to VSS
XUPG PG ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUVG VG ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUVC VC ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CwirePG PG VSS 100f
CwireVG VG VSS 80f
CwireVC VC VSS 100f
.ends konref_mirror
