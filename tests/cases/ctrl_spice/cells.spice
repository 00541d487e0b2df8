* a hand-written cell file in the kit's form: w and l as the kit writes them (420000u is 0.42 um)

.subckt tst__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tst__nand2_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y B a_1# VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
.ends

.subckt tst__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

* a register built of two kit cells, one of them used nowhere else
.subckt tst__reg_1 CLK D VGND VNB VPB VPWR Q
Xbuf D VGND VNB VPB VPWR n1 tst__buf_1
Xinv n1 VGND VNB VPB VPWR Q tst__inv_1
X9 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=360000u l=150000u ad=0.1 as=0.1 pd=1.3 ps=1.3
.ends

.subckt tst__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends

.subckt tst__unused_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
