* two-stage miller ota, nmos input pair, pd
.subckt ota VDD VSS INP INN OUT IB PD

* pd inverter
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bias diode and pd clamps
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampn IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampp o1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, 2 units
xtail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 4 units a side
xinn1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn3 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn4 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinp1 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinp2 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinp3 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinp4 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos mirror, 4 units a side
xmir1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir2 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir4 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout1 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout2 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout3 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage
xdrv OUT o1 VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=1 ad=3.02 as=3.02 pd=21.38 ps=21.38
xsink1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller compensation
xrz o1 rz VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcc1 rz OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 rz OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc3 rz OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ota
