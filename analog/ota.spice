.subckt ota VDD VSS INP INN OUT IB PD

* power-down inverter
xinv_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down clamps
xoff_bias IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bias gate to vss
xoff_drive stage1 pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second-stage gate to vdd
xoff_mirror mirror pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror gate to vdd

* reference diode, one 2 ua unit
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long l so the 4x and 7x copies match

* tail, 4 units, 8 ua
xtail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair, 4 units a side, 400 um2 a side in weak inversion
xinn1 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinp1 stage1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinn2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinp2 stage1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinn3 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinp3 stage1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinn4 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinp4 stage1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pmos mirror, 4 units a side, 800 um2 a side
* wide and weakly inverted to keep the 1.62 v headroom; the area sets sigma(vos) near 0.34 mv
xdiode1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xload1 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xdiode2 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xload2 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xdiode3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xload3 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xdiode4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xload4 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* second stage, 14 ua
xdrive OUT stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; vsg equals the mirror's at 14 ua, so no systematic offset
xsink1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* miller compensation, 12 x 295 fF and 36 kohm
* in the wake-up hold the follower reaches IN's 6.3 pF through the tie, a pole near 5 MHz at ss;
* the lhp zero near 1.3 mhz and the crossover that the larger capacitor lowers keep 55 deg there,
* while a follower with its load right at OUT keeps 55 deg at ff (doc/failures.md)
* c0 (top plate) faces the resistor so the met3 plate parasitic sits on the low-impedance output
xrz stage1 zero VSS sky130_fd_pr__res_high_po w=0.35 l=35
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc5 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc6 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc7 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc8 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc9 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc10 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc11 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc12 zero OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ota
