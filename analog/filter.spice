.include tgate.spice

.subckt filter VDD VSS VO OUT VCM g ob P1 P1B P2 P2B PD HOLD READY

xhinvp holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhinvn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sampling capacitor, 18 units, bottom plates on ground to keep the reference pin quiet in t1;
* its top plate moves onto g in t2 and inverts the sample
xcs0 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs1 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs2 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs3 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs4 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs5 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs6 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs7 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs8 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs9 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs10 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs11 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs12 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs13 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs14 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs15 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs16 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcs17 st VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* damping capacitor, 18 units, emptied in t1 and placed across ch in t2
xcd0 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd1 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd2 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd3 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd4 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd5 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd6 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd7 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd8 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd9 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd10 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd11 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd12 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd13 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd14 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd15 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd16 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcd17 d1 d2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* holding capacitor, 2 units for a pole at p = 0.1
xch0 g ob sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xch1 g ob sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* output hold, 10 units beside the 2 pF load
xco0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xco9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* phase switches
xs31 VO st P1 P1B VDD VSS tgate
xs32 st g P2 P2B VDD VSS tgate
xs33 d1 VCM P1 P1B VDD VSS tgate
xs34 d2 VCM P1 P1B VDD VSS tgate
xs35 d1 g P2 P2B VDD VSS tgate
xs36 d2 ob P2 P2B VDD VSS tgate
xsout ob OUT P1 P1B VDD VSS tgate

* s32 and s35 each leave half their channel on g as they open; a shorted gate of the same width on
* the opposite phase takes it back, which keeps the t1 value of ob from stepping at every edge
xdummy g g P1 P1B VDD VSS tgate

* summing node tied to the reference while the amplifier is off
xspd g VCM PD pdb VDD VSS tgate

* output at the reference and the buffer a follower with ch and cd empty until the second clock
* edge after PD release; the middle node sits at the reference when open so nothing leaks into g
xsout_hold OUT VCM reset reset_b VDD VSS tgate

* OUT goes to the reference only after READY has fallen, so that a host sampling OUT on READY never
* reads the reset after a clock loss: READY reaches a nor with HOLD through about 15 ns of rc
xrra READY ready_mid VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ 166 kohm, with xrrb and 45 fF about 15 ns
xrrb ready_mid ready_late VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ as xrra
xcra ready_late VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22.5 fF unit
xcrb ready_late VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, as xcra
xrsn1 reset holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xrsn2 reset ready_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l limits crowbar on the rc ramp
xrsp1 reset_p ready_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, its threshold below half the supply
xrsp2 reset holdb reset_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xrbn reset_b reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xrbp reset_b reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min

xsho ob hold_mid HOLD holdb VDD VSS tgate
xshg hold_mid g HOLD holdb VDD VSS tgate
xshm hold_mid VCM holdb HOLD VDD VSS tgate

* estimated wire and bottom-plate loads
cw_st st VSS 6f
cw_d1 d1 VSS 4f
cw_d2 d2 VSS 18f
cw_out OUT VSS 8f
cw_holdb holdb VSS 3f
cw_pdb pdb VSS 3f
cw_hold_mid hold_mid VSS 2f
cw_reset reset VSS 2f
cw_reset_b reset_b VSS 2f
cw_ready_late ready_late VSS 2f

.ends filter
