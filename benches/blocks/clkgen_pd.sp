clkgen supply current in power-down with the clock running

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../analog/clkgen.spice

.param vdd=1.98
.param clk_amp={vdd}
.param period=10u
.temp 70
.option num_threads=1
.option trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1

vclk clk_src 0 pulse(0 {clk_amp} 2u 5n 5n {0.5*period - 5n} {period})
rclk clk_src clk 500

vpd pd_src 0 {vdd}
rpd pd_src pd 500

xdut vdd 0 clk pd p1 p1b p2 p2b hold clkgen
chold hold 0 20f
cp1 p1 0 150f
cp1b p1b 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f

.control
set num_threads=1
save i(vsup) v(p1) v(p2)

* five whole cycles after the first
tran 1n 62u
meas tran i_avg avg i(vsup) from=12u to=62u
meas tran p1_max max v(p1) from=12u to=62u
meas tran p2_min min v(p2) from=12u to=62u
let running = -i_avg*1e9
let p1_high = p1_max
let p2_low = p2_min

* clock stopped, leakage alone
alterparam clk_amp=0
reset
tran 1n 22u
meas tran i_leak avg i(vsup) from=12u to=22u
let leak_na = -i_leak*1e9
let pd_na = tran1.running
let switching_na = pd_na - leak_na
let p1_max_v = tran1.p1_high
let p2_min_v = tran1.p2_low

print pd_na leak_na switching_na p1_max_v p2_min_v
.endc

.end
