.subckt clkgen VDD VSS CLK PD BIASOK ITIM P1 P1B P2 P2B HOLD LOST

* pfets are l=0.25 or longer because at l=0.15 they leak about 30 nA/um at ff and 70 C.

* input schmitt trigger, inverting
xsn1 sn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long l limits crowbar
xsn2 clk_b CLK sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long l limits crowbar
xsn3 VDD clk_b sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback, 0.3 v hysteresis
xsp1 sp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long l limits crowbar
xsp2 clk_b CLK sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long l limits crowbar
xsp3 VSS clk_b sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback, 0.3 v hysteresis
cw_clk_b clk_b VSS 1.5f

* power-down inverter
xpdn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xpdp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_pd_b pd_b VSS 2f

* clock for the timer, held high in power-down only, so that it follows CLK while the clock is lost
xfn1 ckf pd_b fn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xfn2 fn clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, small load on clk_b
xfp1 ckf clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, small load on clk_b
xfp2 ckf pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
cw_ckf ckf VSS 2f
xfbn ckf_b ckf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xfbp ckf_b ckf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_ckf_b ckf_b VSS 2f

* edge delay, its rc sets the reset pulse to about 30 ns
xrta ckf_b delayt_m VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the pulse
xrtb delayt_m delayt VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the pulse
xcta delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 6 cu, 135 fF, about 30 ns
xctb delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcta
xctc delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcta
xctd delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcta
xcte delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcta
xctf delayt VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcta
xdtn late delayt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long l limits crowbar on rc ramp
xdtp late delayt VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long l limits crowbar on rc ramp
cw_delayt delayt VSS 3f
cw_late late VSS 2f
xltn late_b late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xltp late_b late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_late_b late_b VSS 2f

* timing capacitor, charged by ITIM and emptied during the pulse after each edge of ckf
xctim ITIM VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.85 pF, 45 nA to the trip near 1 V in 20 us at tt, 15 to 25 us over the corners
xrrn1 ITIM ckf rise VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ empties 1 pF from the supply within the pulse at ss
xrrn2 rise late_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as xrrn1
xrfn1 ITIM ckf_b fall VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as xrrn1
xrfn2 fall late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as xrrn1
xrpd ITIM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the timer empty in power-down
cw_itim ITIM VSS 3f

* timer comparator, schmitt trigger, alive falls when the timer is full
xtn1 tn ITIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ l=8 keeps the crowbar near 0.2 ua while ITIM ramps slowly through the threshold
xtn2 alive ITIM tn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xtn1
xtn3 VDD alive tn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback for hysteresis, l=15 as the longest nfet the ss models take
xtp1 tp ITIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xtn1
xtp2 alive ITIM tp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as xtn1
xtp3 VSS alive tp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback for hysteresis
cw_alive alive VSS 1.5f

* lost flag and the stop that stands for PD in the release chain and the phase enable; a low
* BIASOK stops the clocks as PD does, so that after a supply ramp the core starts from the hold
xlon LOST alive VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xlop LOST alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
xstn1 stop alive stopn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstn2 stopn pd_b stopm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstn3 stopm BIASOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstp1 stop alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstp2 stop pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstp3 stop BIASOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
cw_stop stop VSS 3f
xsbn stop_b stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xsbp stop_b stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_stop_b stop_b VSS 3f

* clock gate, ck held high in power-down and while the clock is lost
* held while lost, ck sets the release master through its keeper as in power-down, so that a
* restart edge never races the fall of stop and the release always takes two more rises
xgn1 ck clk_b gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, small load on clk_b
xgn2 gn stop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xgp1 ck clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, small load on clk_b
xgp2 ck stop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
cw_ck ck VSS 2f
xcn ck_b ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcp ck_b ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_ck_b ck_b VSS 2f

* release flop, set by stop and cleared by the first ck rise after stop falls
xmc master ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, overrides keeper
xmn1 master_q master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xmn2 master_q stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xmp1 master_p stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xmp2 master_q master master_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xmfn master_fb master_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 2.4 to 5.5 uA over the corners
xmfp master_fb master_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 0.8 to 2.2 uA over the corners
xmtn master ck master_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xmtp master ck_b master_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcm0 master VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 45 fF: the keeper needs 7 ns or more to swing the node half the supply, so no time step at a clock edge carries it across
xcm1 master VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcm0

* release flop, slave and held output set by stop
xstn master_q ck slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xstp master_q ck_b slave VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhn1 held slave hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhn2 hn stop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhp1 held slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhp2 held stop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xsfn slave_fb held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 2.4 to 5.5 uA over the corners
xsfp slave_fb held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 0.8 to 2.2 uA over the corners
xsgn slave ck_b slave_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xsgp slave ck slave_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcs0 slave VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ as xcm0
xcs1 slave VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcm0
cw_held held VSS 1f

* second release stage: held2 follows held one ck rise later, so the amplifiers have at least
* a whole clock period to start before the ties open and the first t1 begins
xm2tn master2 ck_b held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min, overrides keeper
xm2tp master2 ck held VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xm2n1 master2_q master2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xm2n2 master2_q stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xm2p1 master2_p stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xm2p2 master2_q master2 master2_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pair
xm2fn master2_fb master2_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 2.4 to 5.5 uA over the corners
xm2fp master2_fb master2_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 0.8 to 2.2 uA over the corners
xm2kn master2 ck master2_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xm2kp master2 ck_b master2_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcm2a master2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ as xcm0
xcm2b master2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcm0
xs2tn master2_q ck slave2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xs2tp master2_q ck_b slave2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xh2n1 held2 slave2 h2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xh2n2 h2n stop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xh2p1 held2 slave2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xh2p2 held2 stop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xs2fn slave2_fb held2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 2.4 to 5.5 uA over the corners
xs2fp slave2_fb held2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper, 0.8 to 2.2 uA over the corners
xs2gn slave2 ck_b slave2_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xs2gp slave2 ck slave2_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xcs2a slave2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ as xcm0
xcs2b slave2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcm0
cw_held2 held2 VSS 1f

* hold output to the input, output and filter ties
xhbn hold_b held2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xhbp hold_b held2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
xhon HOLD hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives about 20 fF of tie gates and wire
xhop HOLD hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives about 20 fF of tie gates and wire
cw_hold_b hold_b VSS 1f

* phase enable, nor3 of ck_b, held2 and stop
xen1 enable ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xen2 enable held2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xen3 enable stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xep1 enable_p1 stop VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
xep2 enable_p2 held2 enable_p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
xep3 enable ck_b enable_p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
cw_enable enable VSS 2f
xebn enable_b enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xebp enable_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ min
cw_enable_b enable_b VSS 2f

* cross-coupled nor pair
xa1n1 phase1 enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xa1n2 phase1 late2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xa1p1 phase1_p late2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ series pair
xa1p2 phase1 enable_b phase1_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ series pair
cw_phase1 phase1 VSS 2f
xa2n1 phase2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xa2n2 phase2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ min
xa2p1 phase2_p late1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ series pair
xa2p2 phase2 enable phase2_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ series pair
cw_phase2 phase2 VSS 2f

* phase 1 predriver and skew-balanced split
xb1n phase1_pre phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives split and output gates
xb1p phase1_pre phase1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ drives split and output gates
cw_phase1_pre phase1_pre VSS 2f
xt1n phase1_pre VDD drive1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay matched to xi1
xt1p phase1_pre VSS drive1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay matched to xi1
xi1n drive1_b phase1_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as predriver
xi1p drive1_b phase1_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ as predriver
cw_drive1 drive1 VSS 1f
cw_drive1_b drive1_b VSS 1f

* phase 1 output drivers, 150 fF each
xo1n P1 drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 150 fF edge under 1 ns at ss
xo1p P1 drive1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 150 fF edge under 1 ns at ss
xo1bn P1B drive1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matched to xo1n
xo1bp P1B drive1_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched to xo1p

* phase 1 falling-edge delay into the phase 2 nor
* the gap is about 0.7 RC here. MIM bottom plates sit on VSS, so their substrate parasitic needs no cw_.
xr1a P1B delay1_m VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the gap
xr1b delay1_m delay1 VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the gap
xc1a delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 6 cu, 135 fF
xc1b delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc1a
xc1c delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc1a
xc1d delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc1a
xc1e delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc1a
xc1f delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc1a
xd1n late1 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long l limits crowbar on rc ramp
xd1p late1 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long l limits crowbar on rc ramp
cw_delay1 delay1 VSS 3f
cw_late1 late1 VSS 2f

* phase 2 predriver and skew-balanced split
xb2n phase2_pre phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives split and output gates
xb2p phase2_pre phase2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ drives split and output gates
cw_phase2_pre phase2_pre VSS 2f
xt2n phase2_pre VDD drive2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay matched to xi2
xt2p phase2_pre VSS drive2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay matched to xi2
xi2n drive2_b phase2_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as predriver
xi2p drive2_b phase2_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ as predriver
cw_drive2 drive2 VSS 1f
cw_drive2_b drive2_b VSS 1f

* phase 2 output drivers, 150 fF each
xo2n P2 drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 150 fF edge under 1 ns at ss
xo2p P2 drive2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 150 fF edge under 1 ns at ss
xo2bn P2B drive2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matched to xo2n
xo2bp P2B drive2_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched to xo2p

* phase 2 falling-edge delay into the phase 1 nor
xr2a P2B delay2_m VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the gap
xr2b delay2_m delay2 VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, sets the gap
xc2a delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 6 cu, 135 fF
xc2b delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc2a
xc2c delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc2a
xc2d delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc2a
xc2e delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc2a
xc2f delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xc2a
xd2n late2 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long l limits crowbar on rc ramp
xd2p late2 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long l limits crowbar on rc ramp
cw_delay2 delay2 VSS 3f
cw_late2 late2 VSS 2f

.ends clkgen
