.include tgate.spice

.subckt filter VDD VSS VO OUT VCM g ob P1 P1B P2 P2B PD HOLD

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
xsout_hold OUT VCM HOLD holdb VDD VSS tgate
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

.ends filter
