clkgen: the clock-loss flag's delay after the last CLK edge, CLK stopped low after three cycles
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)

* 100 kHz through the fixture's 500 ohm with 5 ns edges, three cycles
vclock clk_source 0 pwl(@CLOCK@)
rclock clk_source clk 500
vreference vcm 0 {vdd/2}
xbias vdd 0 pd vcm vcmf vcmfb 0 0 itim biasok bias
xclk vdd 0 clk pd biasok itim p1 p1b p2 p2b hold lost clkgen
cw_p1 p1 0 150f
cw_p1b p1b 0 150f
cw_p2 p2 0 150f
cw_p2b p2b 0 150f
cw_hold hold 0 30f
cw_lost lost 0 10f

.control
set num_threads=1
save v(lost) v(clk)
tran 20n 70u 0 200n
meas tran lost_at when v(lost)=@HALF_VDD@ rise=1
let clock_loss = lost_at - @LAST_EDGE@
echo "clock_loss = $&clock_loss"
.endc
.end
