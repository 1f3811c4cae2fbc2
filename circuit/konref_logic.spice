* Konref pin logic

.subckt konref_logic VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL1 SEL0 ENA ENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B S1 S1B S2 S2B S3 S3B SOFF

* Every device has L = 1 um. At L = 0.5 um the 5 V NMOS leaks about 16 times more at 125 C
* (1.3 nA for W = 1 um at 4.0 V), which would dominate the power-down current.

* Input stages, PMOS 3.5x the NMOS for a threshold near VDD/2
xn_en_in enable_bar EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_en_in enable_bar EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_sel1_in sel1_bar SEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel1_in sel1_bar SEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_sel0_in sel0_bar SEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel0_in sel0_bar SEL0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_trim4_in trim4_bar TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim4_in trim4_bar TRIM4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_trim3_in trim3_bar TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim3_in trim3_bar TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_trim2_in trim2_bar TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim2_in trim2_bar TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_trim1_in trim1_bar TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim1_in trim1_bar TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn_trim0_in trim0_bar TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim0_in trim0_bar TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Restore true polarity, small inverters
* The restored nodes end in _true: SPICE names are not case-sensitive, and a restored node named
* trim0 was the pin TRIM0 itself, so each of these inverters drove its own input pin.
xn_en_true enable enable_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_en_true enable enable_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sel1_true sel1_true sel1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel1_true sel1_true sel1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sel0_true sel0_true sel0_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel0_true sel0_true sel0_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_trim4_true trim4_true trim4_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim4_true trim4_true trim4_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_trim3_true trim3_true trim3_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim3_true trim3_true trim3_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_trim2_true trim2_true trim2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim2_true trim2_true trim2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_trim1_true trim1_true trim1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim1_true trim1_true trim1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_trim0_true trim0_true trim0_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trim0_true trim0_true trim0_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive enable lines, 2 um NMOS and 5 um PMOS give edges of a few ns into 0.5 pF
xn_ena ENA enable_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ena ENA enable_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_enb ENB enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_enb ENB enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Drive trim lines and complements
xn_t4 T4 trim4_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t4 T4 trim4_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t4b T4B trim4_true VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t4b T4B trim4_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t3 T3 trim3_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t3 T3 trim3_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t3b T3B trim3_true VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t3b T3B trim3_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t2 T2 trim2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t2 T2 trim2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t2b T2B trim2_true VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t2b T2B trim2_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t1 T1 trim1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t1 T1 trim1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t1b T1B trim1_true VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t1b T1B trim1_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t0 T0 trim0_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t0 T0 trim0_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_t0b T0B trim0_true VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t0b T0B trim0_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Decode SEL 01 with enable, stacked NMOS doubled
xn_dec1_a dec1_mid1 enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec1_b dec1_mid2 sel1_bar dec1_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec1_c select1_bar sel0_true dec1_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec1_a select1_bar enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec1_b select1_bar sel1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec1_c select1_bar sel0_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decode SEL 10 with enable
xn_dec2_a dec2_mid1 enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec2_b dec2_mid2 sel1_true dec2_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec2_c select2_bar sel0_bar dec2_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec2_a select2_bar enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec2_b select2_bar sel1_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec2_c select2_bar sel0_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decode SEL 11 with enable
xn_dec3_a dec3_mid1 enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec3_b dec3_mid2 sel1_true dec3_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dec3_c select3_bar sel0_true dec3_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec3_a select3_bar enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec3_b select3_bar sel1_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dec3_c select3_bar sel0_true VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Restore true selects for the complement drivers
xn_sel1_pos select1 select1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel1_pos select1 select1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sel2_pos select2 select2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel2_pos select2 select2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sel3_pos select3 select3_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sel3_pos select3 select3_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive select lines and complements
xn_s1 S1 select1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s1 S1 select1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_s1b S1B select1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s1b S1B select1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_s2 S2 select2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s2 S2 select2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_s2b S2B select2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s2b S2B select2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_s3 S3 select3_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s3 S3 select3_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_s3b S3B select3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s3b S3B select3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Detect any selection, NAND of the three active-low selects
xn_any_a any_mid1 select1_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_any_b any_mid2 select2_bar any_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_any_c any_select select3_bar any_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_any_a any_select select1_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_any_b any_select select2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_any_c any_select select3_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive test-off line
xn_soff SOFF any_select VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_soff SOFF any_select VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Routes to the other blocks, estimated wire load
Cwire_ena ENA VSS 150f
Cwire_enb ENB VSS 150f
Cwire_t4 T4 VSS 50f
Cwire_t3 T3 VSS 50f
Cwire_t2 T2 VSS 50f
Cwire_t1 T1 VSS 50f
Cwire_t0 T0 VSS 50f
Cwire_t4b T4B VSS 50f
Cwire_t3b T3B VSS 50f
Cwire_t2b T2B VSS 50f
Cwire_t1b T1B VSS 50f
Cwire_t0b T0B VSS 50f
Cwire_s1 S1 VSS 80f
Cwire_s1b S1B VSS 80f
Cwire_s2 S2 VSS 80f
Cwire_s2b S2B VSS 80f
Cwire_s3 S3 VSS 80f
Cwire_s3b S3B VSS 80f
Cwire_soff SOFF VSS 80f

.ends konref_logic
