.include tgate.spice

.subckt feedback VDD VSS IN VO VCM P1 P1B P2 P2B RANGE PD HOLD

* control inverses
xhinvp holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhinvn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* range latch, transparent in t2 only, so that a RANGE edge in t1 cannot step the range plates
* while C1 is on the input; in power-down the clocks sit in t2 and RANGE passes
xrinp range_n RANGE rin_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinpc rin_p P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinn range_n RANGE rin_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinnc rin_n P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqp range_q range_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrqn range_q range_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, on in t1 only: 2.4 to 5.5 uA from the l=15 nfet and 0.8 to 2.2 uA from the l=8 pfet over
* the corners, so that with the gate capacitance below it needs 5 ns or more to swing range_n half
* the supply, and no time step at a clock edge can carry the state across (a keeper of minimum
* length on a few fF let the simulator's Newton step land on the other state, doc/failures.md)
xrfbp range_n range_q rfb_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfbpc rfb_p P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfbn range_n range_q rfb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfbnc rfb_n P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitance on range_n, about 34 fF in either state (the pfet holds it low, the nfet high);
* the input gates charge it within a few nanoseconds of t2
xrcp0 VDD range_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcp1 VDD range_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcn0 VSS range_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcn1 VSS range_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp range_b range_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn range_b range_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitor, top plates on the input so the bottom-plate load sits on VO
xcf0 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf1 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf2 IN VO sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* c1, 5 units: x is 0.75 on 100 MOhm, so the main amplifier's offset and the kT/C charge
* reach the input through C1 (C2 + C3)/(C1 + C2 + C3) = 4.5 units instead of 8
* 3.44 um (25.8 fF) centres x C1 on the extracted core: the drawn 8 fF from c1a to c1b adds to C1, and
* the units' own edge capacitance from b to r and t3 (1.3 fF a unit) to C3; the filter's gain is 1.008
xc1_0 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
xc1_1 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
xc1_2 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
xc1_3 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
xc1_4 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44

* c2 group, b to ground so that t1 draws no charge through the reference pin; eight units
* ring C1 in the array, so that every C1 plate faces a grounded plate
xc2_0 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_1 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_2 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_3 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_4 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_5 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_6 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_7 b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* c3 group fixed units, x = 0.075 on 1 GOhm; four units so a drawn femtofarad from b to t3 moves it 1%
xc3_0 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3_1 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3_2 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3_3 b t3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* range units, in c3 on 100 MOhm and in c2 on 1 GOhm so the total at b stays 48 units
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
xcr_18 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_19 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_20 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_21 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_22 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_23 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_24 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_25 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_26 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_27 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_28 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_29 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_30 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_31 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_32 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_33 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_34 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcr_35 b r sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* phase switches
xs11 IN c1a P1 P1B VDD VSS tgate
xs21 c1a VCM P2 P2B VDD VSS tgate
xs13 c1b b P1 P1B VDD VSS tgate
xs24 c1b VCM P2 P2B VDD VSS tgate
xs12 VO t3 P1 P1B VDD VSS tgate
xs23 t3 VCM P2 P2B VDD VSS tgate
xs22 b VCM P2 P2B VDD VSS tgate

* range switches
xsr3 r t3 range_b range_q VDD VSS tgate
xsr2 r VSS range_q range_b VDD VSS tgate

* input tied to the reference while the amplifier is off
xspd IN VCM PD pdb VDD VSS tgate

* amplifier held as a follower, Cf empty, until the second clock edge after PD release;
* the middle node sits at the reference when open so that nothing leaks into IN
* the tie has sixteen switch units' widths a side (8 um of nfet, 6.72 um of pfet): as sixteen unit
* gates it was near 4.4 kohm at ss and 1.62 V, so its pole with the 7.5 pF at IN (near 5 MHz) lies
* well above the follower's 2.3 MHz crossover (77.8 deg at ss_cold; eight units gave 59 deg). Drawn
* as eight 1 um nfet and seven 0.96 um pfet fingers a side: half the devices, and 84 deg at ss_cold
xshon0 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon1 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon2 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon3 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon4 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon5 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon6 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshon7 VO HOLD hold_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshop0 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop1 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop2 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop3 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop4 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop5 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshop6 VO holdb hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshin0 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin1 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin2 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin3 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin4 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin5 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin6 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshin7 hold_mid HOLD IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xship0 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship1 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship2 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship3 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship4 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship5 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xship6 hold_mid holdb IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xshm hold_mid VCM holdb HOLD VDD VSS tgate

.ends feedback
