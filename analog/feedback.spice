.include tgate.spice

.subckt feedback VDD VSS IN VO VCM P1 P1B P2 P2B RANGE PD HOLD

* control inverses
xrinvp rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhinvp holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhinvn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating capacitor, top plates on the input so the bottom-plate load sits on VO
xcf0 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf1 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf2 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* c1, 10 units of 25.9 fF, 3% above the array unit: about 34 fF of stray at b and the filter's
* moved-plate gain of 1.008 would otherwise leave 102 MOhm
xc1_0 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_1 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_2 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_3 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_4 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_5 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_6 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_7 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_8 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc1_9 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45

* c2 group, b to ground so that t1 draws no charge through the reference pin
xc2_0 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_1 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_2 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_3 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_4 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_5 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_6 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_7 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_8 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_9 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_10 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_11 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_12 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_13 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_14 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_15 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_16 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_17 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_18 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_19 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* c3 group fixed units, present on both ranges
xc3_0 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3_1 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* range units, in c3 on 100 MOhm and in c2 on 1 GOhm so the total at b stays 40 units
xcr_0 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_1 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_2 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_3 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_4 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_5 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_6 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_7 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_8 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_9 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_10 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_11 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_12 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_13 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_14 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_15 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_16 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_17 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* phase switches
xs11 IN c1a P1 P1B VDD VSS tgate
xs21 c1a VCM P2 P2B VDD VSS tgate
xs13 c1b b P1 P1B VDD VSS tgate
xs24 c1b VCM P2 P2B VDD VSS tgate
xs12 VO t3 P1 P1B VDD VSS tgate
xs23 t3 VCM P2 P2B VDD VSS tgate
xs22 b VCM P2 P2B VDD VSS tgate

* range switches
xsr3 r t3 rangeb RANGE VDD VSS tgate
xsr2 r VSS RANGE rangeb VDD VSS tgate

* input tied to the reference while the amplifier is off
xspd IN VCM PD pdb VDD VSS tgate

* amplifier held as a follower, Cf empty, until the second clock edge after PD release;
* the middle node sits at the reference when open so that nothing leaks into IN
xsho VO hold_mid HOLD holdb VDD VSS tgate
xshi hold_mid IN HOLD holdb VDD VSS tgate
xshm hold_mid VCM holdb HOLD VDD VSS tgate

* estimated wire and bottom-plate loads
cw_in IN VSS 8f
cw_vo VO VSS 15f
cw_c1a c1a VSS 12f
cw_c1b c1b VSS 4f
cw_b b VSS 10f
cw_t3 t3 VSS 5f
cw_r r VSS 20f
cw_rangeb rangeb VSS 3f
cw_holdb holdb VSS 3f
cw_pdb pdb VSS 3f
cw_hold_mid hold_mid VSS 2f

.ends feedback
