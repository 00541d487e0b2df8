* a small extracted core for the characterisation's netlist reading
.subckt core VDD VSS IN VO VCM
X1 xnet_c1b xnet_c1a sky130_fd_pr__cap_mim_m3_1 l=3.44 w=3.44
X2 xnet_b xnet_t3 sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X3 xnet_b xnet_r sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X4 xnet_b VSS sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X5 IN VO sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X6 VDD xnet_b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C1 xnet_b P1 1e-16
C2 xnet_c1a xnet_b 2e-16
C3 VO xnet_b 3e-16
.ends
.subckt other A B
X1 A B sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
.ends
