* core, a small extraction for the coupling report
.subckt core VDD VSS IN VO VCM P1 P1B P2 P2B
C0 xnet_c1a P1 0.1f
C1 P1 xnet_c1a 50a
C2 P1B xnet_c1a 0.05f
C3 xnet_b xnet_t3 2.5f
C4 xnet_t3 xnet_b 0.5fF
C5 xnet_c1b P2B 1e-16
C6 VO xnet_b 0.02f
X0 xnet_b xnet_t3 sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
.ends core
