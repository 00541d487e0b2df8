.subckt tgate A B EN ENB VDD VSS
* minimum length keeps the channel charge near 0.2 fC a side
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same width as the nfet so that the two injections roughly cancel
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tgate
