clkgen power-up ramp with PD high and the clock running

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice

.param vdd=1.8
.param period=10u
.temp 27
.option num_threads=1
.option trtol=1

* supply ramps from zero in 10 us, PD follows it
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
rpd vsup pd 500
ecm vcm 0 vsup 0 0.5

vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5*period - 5n} {period})
rclk clk_src clk 500

xbias vsup 0 pd vcm vcmf vcmfb ibm ibb itim biasok bias
xloadm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_itim itim 0 5f

xdut vdd 0 clk pd biasok itim p1 p1b p2 p2b hold lost clkgen
chold hold 0 20f
clost lost 0 5f
cp1 p1 0 150f
cp1b p1b 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f

.control
set num_threads=1
save v(p1) v(p1b) v(p2) v(p2b) v(xdut.held)
tran 1n 40u uic
meas tran p1_max max v(p1) from=0 to=40u
meas tran p2b_max max v(p2b) from=11u to=40u
meas tran p2_min min v(p2) from=11u to=40u
meas tran p1b_min min v(p1b) from=11u to=40u
meas tran held_min min v(xdut.held) from=11u to=40u
let p1_max_v = p1_max
let p2b_max_v = p2b_max
let p2_min_v = p2_min
let p1b_min_v = p1b_min
let held_min_v = held_min
print p1_max_v p2b_max_v p2_min_v p1b_min_v held_min_v
.endc

.end
