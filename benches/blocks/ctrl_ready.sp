ctrl transistor netlist: READY after the PD release, supply current powered down with the clock running (tt, 27 C)
* needs build/ctrl/ctrl.spice (make ctrl-netlist); run from this folder: ngspice -b ctrl_ready.sp

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../build/ctrl/ctrl.spice

.param vdd=1.8
.param clk_amp={vdd}
.param period=10u
.param clock_start=2.5u
.param pd_release=50u
.temp 27
* the flops' latches resolve wrongly at ngspice's default tolerances (the counter skips or sticks,
* at tt and at ff alike); at these the count is right and the currents within 1% of reltol=1e-5
.option reltol=1e-4 trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1

* 100 kHz, 5 ns edges; PD high for 50 us, BIASOK high, RANGE, LOST and OVER low
vclk clk_src 0 pulse(0 {clk_amp} {clock_start} 5n 5n {0.5*period - 5n} {period})
rclk clk_src clk 500
vpd pd_src 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release + 5n} 0)
rpd pd_src pd 500
vbiasok biasok 0 {vdd}
vrange range 0 0
vlost lost 0 0
vover over 0 0

xdut vdd 0 clk pd biasok range lost over ready ovr crange ctrl
cready ready 0 1p
covr ovr 0 1p
ccrange crange 0 1p

* charge meters: the supply's and the clock driver's current integrated on 1 pF (1 V = 1 pC). An
* average of i(vsup) over the transient's own time points misses the edges' spikes between them.
fqsup 0 qsup vsup 1
cqsup qsup 0 1p
rqsup qsup 0 1e15
fqclk 0 qclk vclk 1
cqclk qclk 0 1p
rqclk qclk 0 1e15
.ic v(qsup)=0 v(qclk)=0

.control
set num_threads=1
save v(qsup) v(qclk) v(ready) v(ovr) v(crange)

* PD high over four whole cycles from 10 us, then 17 edges after the release and 3 more cycles
tran 10n 240u 0 200n
meas tran qsup_a find v(qsup) at=10u
meas tran qsup_b find v(qsup) at=50u
meas tran qclk_a find v(qclk) at=42.4u
meas tran qclk_b find v(qclk) at=42.9u
meas tran t_ready when v(ready)=0.9 rise=1
meas tran ready_low_max max v(ready) from=1u to=210u
meas tran ready_high_min min v(ready) from=215u to=240u
meas tran ovr_max max v(ovr) from=1u to=240u
meas tran crange_max max v(crange) from=1u to=240u
* charge in pC over 40 us: nA = -1e3 pC / 40 us
let pd_na = -(qsup_b - qsup_a)*1e-12/40u*1e9
* the clock driver's supply delivers the charge of each rising edge into CLK (gates and wire)
let clk_fc = -(qclk_b - qclk_a)*1e3
let clk_na = clk_fc*1e-15/10u*1e9
let delay_us = (t_ready - 50u)*1e6
* rising clock edges from the release up to READY: the 17th should set it
let edges = floor((t_ready - 2.5u)/10u) - floor((50u - 2.5u)/10u)
let after_edge_ns = (t_ready - 2.5u - floor((t_ready - 2.5u)/10u)*10u)*1e9
let low_v = ready_low_max
let high_v = ready_high_min
let ovr_v = ovr_max
let crange_v = crange_max

* clock stopped, PD high: leakage alone
alterparam clk_amp=0
reset
tran 10n 50u 0 200n
meas tran qleak_a find v(qsup) at=10u
meas tran qleak_b find v(qsup) at=50u
let leak_na = -(qleak_b - qleak_a)*1e-12/40u*1e9
let pd_na = tran1.pd_na
let switching_na = pd_na - leak_na

echo "pd_na = $&pd_na"
echo "leak_na = $&leak_na"
echo "switching_na = $&switching_na"
echo "clock_edge_charge_fc = $&tran1.clk_fc"
echo "clock_driver_na = $&tran1.clk_na"
echo "ready_delay_us = $&tran1.delay_us"
echo "ready_edges = $&tran1.edges"
echo "ready_after_edge_ns = $&tran1.after_edge_ns"
echo "ready_low_max_v = $&tran1.low_v"
echo "ready_high_min_v = $&tran1.high_v"
echo "ovr_max_v = $&tran1.ovr_v"
echo "crange_max_v = $&tran1.crange_v"
.endc
.end
