.subckt clkgen VDD VSS CLK PD P1 P1B P2 P2B lres=172

* input schmitt trigger, inverting
xsn1 sn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsn2 clk_b CLK sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsn3 VDD clk_b sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsp1 sp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsp2 clk_b CLK sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsp3 VSS clk_b sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_clk_b clk_b VSS 1.5f

* power-down inverter
xpdn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpdp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw_pd_b pd_b VSS 2f

* clock gate, ck held high in power-down
xgn1 ck clk_b gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgn2 gn pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgp1 ck clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgp2 ck pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_ck ck VSS 2f
xcn ck_b ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcp ck_b ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw_ck_b ck_b VSS 2f

* release flop, master cleared while ck is low
xmc master ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmn1 master_q master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmn2 master_q PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmp1 master_p PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmp2 master_q master master_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmfn master_fb master_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmfp master_fb master_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmtn master ck master_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmtp master ck_b master_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* release flop, slave and held output set by PD
xstn master_q ck slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xstp master_q ck_b slave VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xhn1 held slave hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xhn2 hn pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xhp1 held slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xhp2 held pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsfn slave_fb held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsfp slave_fb held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsgn slave ck_b slave_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsgp slave ck slave_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_held held VSS 1f

* phase enable, nor3 of ck_b, held and PD
xen1 enable ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xen2 enable held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xen3 enable PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xep1 enable_p1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xep2 enable_p2 held enable_p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xep3 enable ck_b enable_p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
cw_enable enable VSS 2f
xebn enable_b enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xebp enable_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw_enable_b enable_b VSS 2f

* cross-coupled nor pair
xa1n1 phase1 enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xa1n2 phase1 late2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xa1p1 phase1_p late2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xa1p2 phase1 enable_b phase1_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
cw_phase1 phase1 VSS 2f
xa2n1 phase2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xa2n2 phase2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xa2p1 phase2_p late1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xa2p2 phase2 enable phase2_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
cw_phase2 phase2 VSS 2f

* phase 1 predriver and skew-balanced split
xb1n phase1_pre phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb1p phase1_pre phase1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
cw_phase1_pre phase1_pre VSS 2f
xt1n phase1_pre VDD drive1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xt1p phase1_pre VSS drive1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xi1n drive1_b phase1_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xi1p drive1_b phase1_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
cw_drive1 drive1 VSS 1f
cw_drive1_b drive1_b VSS 1f

* phase 1 output drivers, 150 fF each
xo1n P1 drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xo1p P1 drive1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xo1bn P1B drive1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xo1bp P1B drive1_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* phase 1 falling-edge delay into the phase 2 nor
xr1a P1B delay1_m VSS sky130_fd_pr__res_high_po w=0.35 l={lres}
xr1b delay1_m delay1 VSS sky130_fd_pr__res_high_po w=0.35 l={lres}
xc1a delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1b delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1c delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1d delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1e delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1f delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xd1n late1 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xd1p late1 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_delay1 delay1 VSS 3f
cw_late1 late1 VSS 2f

* phase 2 predriver and skew-balanced split
xb2n phase2_pre phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb2p phase2_pre phase2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
cw_phase2_pre phase2_pre VSS 2f
xt2n phase2_pre VDD drive2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xt2p phase2_pre VSS drive2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xi2n drive2_b phase2_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xi2p drive2_b phase2_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
cw_drive2 drive2 VSS 1f
cw_drive2_b drive2_b VSS 1f

* phase 2 output drivers, 150 fF each
xo2n P2 drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xo2p P2 drive2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xo2bn P2B drive2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xo2bp P2B drive2_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* phase 2 falling-edge delay into the phase 1 nor
xr2a P2B delay2_m VSS sky130_fd_pr__res_high_po w=0.35 l={lres}
xr2b delay2_m delay2 VSS sky130_fd_pr__res_high_po w=0.35 l={lres}
xc2a delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2b delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2c delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2d delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2e delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2f delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xd2n late2 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xd2p late2 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_delay2 delay2 VSS 3f
cw_late2 late2 VSS 2f

.ends clkgen
