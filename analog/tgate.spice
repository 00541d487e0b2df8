.subckt tgate A B EN ENB VDD VSS
* low-vt devices: the 01v8 pair is 490 kohm at mid-supply at ss and 1.62 V, which put a pole at
* 0.7 MHz in the filter loop; these give 35 kohm there and leak under 2 pA at ff and 70 C
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* shortest lvt pfet, narrowest width to keep its channel charge near the nfet's
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgate
