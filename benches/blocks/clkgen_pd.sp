clkgen supply current in power-down with the clock running

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice

.param vdd=1.98
.param clk_amp={vdd}
.param period=10u
.temp 70
.option num_threads=1
.option trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1

* the bias block on its own supply, so that i(vsup) is clkgen's alone
vbias vbias 0 {vdd}
vcm vcm 0 {vdd/2}

vclk clk_src 0 pulse(0 {clk_amp} 2u 5n 5n {0.5*period - 5n} {period})
rclk clk_src clk 500

vpd pd_src 0 {vdd}
rpd pd_src pd 500

xbias vbias 0 pd vcm vcmf vcmfb ibm ibb itim biasok bias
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
save i(vsup) v(p1) v(p2) v(lost)

* five whole cycles after the first
tran 1n 62u
meas tran i_avg avg i(vsup) from=12u to=62u
meas tran p1_max max v(p1) from=12u to=62u
meas tran p2_min min v(p2) from=12u to=62u
meas tran lost_max max v(lost) from=0 to=62u
let running = -i_avg*1e9
let p1_high = p1_max
let p2_low = p2_min
let lost_high = lost_max

* clock stopped, leakage alone; 40 us is longer than the clock-loss timer's trip at any corner
alterparam clk_amp=0
reset
tran 1n 42u 0 20n
meas tran i_leak avg i(vsup) from=12u to=42u
meas tran lost_stopped max v(lost) from=0 to=42u
let leak_na = -i_leak*1e9
let pd_na = tran1.running
let switching_na = pd_na - leak_na
let p1_max_v = tran1.p1_high
let p2_min_v = tran1.p2_low
let lost_max_v = max(tran1.lost_high, lost_stopped)

print pd_na leak_na switching_na p1_max_v p2_min_v lost_max_v
.endc

.end
