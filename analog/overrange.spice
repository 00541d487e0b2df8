.subckt overrange VDD VSS VO P2 P2B PD HOLD OVER

* pfets are l=0.25 or longer to keep the power-down leakage low at ff and 70 C.

* power-down and hold inverses
xpdn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xpdp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcbn1 clr_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcbn2 clr_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcbp1 clr_bp HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xcbp2 clr_b PD clr_bp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xcln clr clr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xclp clr clr_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min

* ladder, main string
xrh VDD h VSS sky130_fd_pr__res_high_po w=0.35 l=289.4 $ drop 0.19 V at 0.7 uA, two thirds of it drawn by xry
xrm1 h mid_h VSS sky130_fd_pr__res_high_po w=0.35 l=3205 $ most of the string, 0.23 uA at 1.8 V
xswn mid_h pd_b mid_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ opens the string in power-down; near 10 kOhm against megohms
xswp mid_h PD mid_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xswn
xrm2 mid_l l VSS sky130_fd_pr__res_high_po w=0.35 l=3205 $ as xrm1
xrl l VSS VSS sky130_fd_pr__res_high_po w=0.35 l=412.7 $ rise 0.19 V at 0.5 uA, with xrx's current added

* ladder, diode branches
xsdn feed_n PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ opens the diode branch in power-down; megohm load
xrdn feed_n n VSS sky130_fd_pr__res_high_po w=0.35 l=2011.8 $ 0.7 uA into DN and xrx
xdn n n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ weak inversion at 0.45 uA; mirrors the high preamplifier tail
xrx n l VSS sky130_fd_pr__res_high_po w=0.35 l=1156.7 $ adds (VGS - 0.19 V)/R to l, so that l follows VDD a third as much as a plain string
xdp p p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ weak inversion at 0.5 uA; mirrors the low preamplifier tail
xrdp p feed_p VSS sky130_fd_pr__res_high_po w=0.35 l=911.7 $ 1 uA from DP and xry
xsdp feed_p pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xsdn
xry p h VSS sky130_fd_pr__res_high_po w=0.35 l=1664.3 $ draws (VSG - 0.19 V)/R from h, so that h follows VDD a third as much as a plain string

* threshold decoupling
xchh h VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds h against the latch kick through the megohm ladder
xchl l VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as xchh

* high comparator, preamplifier
xha1 ha VO hs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ long pair: its offset adds to the threshold
xha2 hb h hb1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ reference side, four units of xha1 in two series pairs: the same W/L at four times the area
xha3 hb1 h hs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xha2
xha4 hb h hb2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xha2
xha5 hb2 h hs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xha2
xhd1 ha VSS hs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ off; gives ha the two drain junctions that hb has
xhs hs n hs_r VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 $ wide, 25 um of poly degeneration: about 1 uA from DN
xrhs hs_r VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ degeneration, 23 mV at 1 uA, so that the tail follows DN's current rather than its VGS
xrha VDD ha VSS sky130_fd_pr__res_high_po w=0.35 l=370 $ megohm load: the preamplifier gain near the threshold
xrhb VDD hb VSS sky130_fd_pr__res_high_po w=0.35 l=370 $ as xrha

* high comparator, nmos strongarm latch
xhi1 hp hb ht VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strongarm input, driven by the preamplifier outputs
xhi2 hq ha ht VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as xhi1
xht ht P2B ht_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long tail: little latch current; evaluates from P2's fall
xhtc ht_m clr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ no evaluation in power-down or hold
xhcn1 hx hy hp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross-coupled pair
xhcn2 hy hx hq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xhcn1
xhcp1 hx hy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross-coupled pair
xhcp2 hy hx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xhcp1
xhrp hp P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ reset high in T2
xhrq hq P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xhrp
xhrx hx P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xhrp
xhry hy P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xhrp

* high comparator, buffers, so that the latch sees the same load every cycle
xhxn hx_b hx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhxp hx_b hx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhyn hy_b hy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhyp hy_b hy VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min

* high comparator, result latch set by hx low
xhqn1 hover hy_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhqn2 hover clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhqn3 hover hover_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhqp1 hq_p1 hy_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
xhqp2 hq_p2 clr hq_p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
xhqp3 hover hover_b hq_p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
xhkn1 hover_b hx_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhkn2 hover_b hover VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhkp1 hk_p hx_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xhkp2 hover_b hover hk_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair

* low comparator, preamplifier
xla1 la VO ls VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ long pair: its offset adds to the threshold
xla2 lb l lb1 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ reference side, four units of xla1 in two series pairs: the same W/L at four times the area
xla3 lb1 l ls VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ as xla2
xla4 lb l lb2 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ as xla2
xla5 lb2 l ls VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ as xla2
xld1 la VDD ls VDD sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ off; gives la the two drain junctions that lb has
xls ls p ls_r VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ wide, 25 um of poly degeneration: about 1.3 uA from DP
xrls VDD ls_r VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ degeneration, so that the tail follows DP's current rather than its VSG
xrla la VSS VSS sky130_fd_pr__res_high_po w=0.35 l=370 $ megohm load: the preamplifier gain near the threshold
xrlb lb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=370 $ as xrla

* low comparator, pmos strongarm latch
xli1 lp lb lt VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strongarm input, driven by the preamplifier outputs
xli2 lq la lt VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as xli1
xlt lt P2 lt_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long tail: little latch current; evaluates from P2's fall
xltc lt_m clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ no evaluation in power-down or hold
xlcp1 lx ly lp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross-coupled pair
xlcp2 ly lx lq VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xlcp1
xlcn1 lx ly VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross-coupled pair
xlcn2 ly lx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xlcn1
xlrp lp P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ reset low in T2
xlrq lq P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xlrp
xlrx lx P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xlrp
xlry ly P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xlrp

* low comparator, buffers, so that the latch sees the same load every cycle
xlxn lx_b lx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlxp lx_b lx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlyn ly_b ly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlyp ly_b ly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min

* low comparator, result latch set by lx high
xlqn1 lq_m lx_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlqn2 lover lover_b lq_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlqp1 lover lx_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlqp2 lover lover_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkn1 lk_m1 ly_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkn2 lk_m2 lover lk_m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkn3 lover_b clr_b lk_m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkp1 lover_b ly_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkp2 lover_b lover VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlkp3 lover_b clr_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min

* output, either result while neither hold nor power-down
xorn1 either_b hover VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xorn2 either_b lover VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xorp1 either_p hover VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xorp2 either_b lover either_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xoun1 OVER either_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xoun2 OVER clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xoup1 over_p either_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xoup2 OVER clr over_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair

.ends overrange
