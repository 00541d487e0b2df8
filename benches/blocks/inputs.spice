* shared by inputs_tt.sp, inputs_ss_cold.sp and inputs_ff_hot.sp, which load the kit at their corner
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice
.include ../../analog/core.spice
.include ../../analog/scf.spice

.option num_threads=1
* clkgen's 1 ns edges need trtol=1, as in its own benches
.option trtol=1

* clkgen on its own supply, so that i(vclock_supply) is its own
vsup vsup 0 {vdd}
rsup vsup vdd 1
vclock_supply vclock_supply 0 {vdd}
rclock_supply vclock_supply vdd_clock 1
vcm vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k

* the three inputs through 500 ohm, as in the whole-circuit benches
vclk clk_source 0 pwl(0 0 10u 0 210u {vdd} 410u 0)
rclk clk_source clk 500
vpd pd_source 0 0
rpd pd_source pd 500
vrange range_source 0 0
rrange range_source range 500

* timer pin held empty, as in power-down and after each edge; the second PD sweep holds clkgen's at
* half its 1 V trip, where i(vtimer_clock) is the leakage that clkgen draws from the timer, mostly
* through xrpd, whose gate is PD itself
vtimer_bias timer_bias 0 0.5
vtimer_clock timer_clock 0 0

xbias vdd 0 pd vcm vcmf vcmfb ibm ibb timer_bias biasok bias
xclk vdd_clock 0 clk pd biasok timer_clock p1_clock p1b_clock p2_clock p2b_clock hold_clock lost clkgen
chold hold_clock 0 20f
clost lost 0 5f
cp1 p1_clock 0 150f
cp1b p1b_clock 0 150f
cp2 p2_clock 0 150f
cp2b p2b_clock 0 150f

* core and filter in T2 with the hold ties closed, as in power-down and before the first T1, so
* that every node has a dc path; RANGE's latch is open in T2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vhold hold 0 {vdd}
vmain_bias ibm ibm_core 0
vbuffer_bias ibb ibb_scf 0
xcore vdd 0 in vo vcm vcmf ibm_core p1 p1b p2 p2b range pd hold core
xscf vdd 0 vo out vcm vcmfb ibb_scf p1 p1b p2 p2b pd hold 0 scf
* detector and output loads
cin in 0 7.5p
cw_vo vo 0 10f
cload out 0 2p

.control
set num_threads=1
op
let supply = v(vsup)
let half = 0.5*supply
set supply = $&supply
set half = $&half
echo "supply_v = $supply"

* PD: each cell's own inverter, swept up with CLK and RANGE low
save v(xbias.pdb) v(xclk.pd_b) v(xcore.xota.pd_b) v(xcore.xnet.pdb) v(xscf.xota.pd_b) v(xscf.xnet.pdb)
+ i(vsup) i(vclock_supply) i(vtimer_bias) i(vtimer_clock) i(vmain_bias)
+ @m.xcore.xota.xoff_bias.msky130_fd_pr__nfet_01v8[id] @m.xscf.xota.xoff_bias.msky130_fd_pr__nfet_01v8[id]
dc vpd 0 $supply 2m
meas dc pd_bias when v(xbias.pdb)=$half fall=1
meas dc pd_clkgen when v(xclk.pd_b)=$half fall=1
meas dc pd_main_ota when v(xcore.xota.pd_b)=$half fall=1
meas dc pd_feedback when v(xcore.xnet.pdb)=$half fall=1
meas dc pd_buffer_ota when v(xscf.xota.pd_b)=$half fall=1
meas dc pd_filter when v(xscf.xnet.pdb)=$half fall=1
let pd_lowest = min(min(min(pd_bias, pd_clkgen), min(pd_main_ota, pd_feedback)), min(pd_buffer_ota, pd_filter))
let pd_highest = max(max(max(pd_bias, pd_clkgen), max(pd_main_ota, pd_feedback)), max(pd_buffer_ota, pd_filter))
let pd_lowest_share = pd_lowest/$supply
let pd_highest_share = pd_highest/$supply
meas dc timer find i(vtimer_bias) at=0
let timer_na = timer*1e9
echo "pd_bias_v = $&pd_bias"
echo "pd_clkgen_v = $&pd_clkgen"
echo "pd_main_ota_v = $&pd_main_ota"
echo "pd_feedback_v = $&pd_feedback"
echo "pd_buffer_ota_v = $&pd_buffer_ota"
echo "pd_filter_v = $&pd_filter"
echo "pd_lowest_share = $&pd_lowest_share"
echo "pd_highest_share = $&pd_highest_share"
echo "timer_na = $&timer_na"

* power-down and active supply current with PD off the rail
let idd = -i(vsup) - i(vclock_supply)
foreach pct 0 10 15 20 25 30
  let level = $supply*$pct/100
  meas dc idd_$pct find idd at=$&level
  let idd_ua = idd_$pct*1e6
  echo "pd_at_$pct: idd_ua = $&idd_ua"
end
foreach pct 70 75 80 85 90 95 100
  let level = $supply*$pct/100
  meas dc idd_$pct find idd at=$&level
  let idd_na = idd_$pct*1e9
  echo "pd_at_$pct: idd_na = $&idd_na"
end

* PD low but off the rail: the timer current and the amplifiers' bias taken by the devices whose
* gate is PD itself
alter vtimer_clock dc = 0.5
dc vpd 0 $supply 2m
let timer_leak = -i(vtimer_clock)
let clamp_main = @m.xcore.xota.xoff_bias.msky130_fd_pr__nfet_01v8[id]
let clamp_buffer = @m.xscf.xota.xoff_bias.msky130_fd_pr__nfet_01v8[id]
let bias_main = i(vmain_bias)
foreach pct 0 10 15 20 25 30
  let level = $supply*$pct/100
  meas dc leak_$pct find timer_leak at=$&level
  meas dc clamp_main_$pct find clamp_main at=$&level
  meas dc clamp_buffer_$pct find clamp_buffer at=$&level
  meas dc bias_main_$pct find bias_main at=$&level
  let leak_na = leak_$pct*1e9
  let clamp_main_na = clamp_main_$pct*1e9
  let clamp_buffer_na = clamp_buffer_$pct*1e9
  let bias_main_ua = bias_main_$pct*1e6
  echo "pd_at_$pct: timer_leak_na = $&leak_na clamp_main_na = $&clamp_main_na clamp_buffer_na = $&clamp_buffer_na bias_main_ua = $&bias_main_ua"
end
alter vtimer_clock dc = 0

* RANGE: the latch's input inverter, transparent in T2, PD low
alter vpd dc = 0
save v(xcore.xnet.range_n) v(xcore.xnet.range_q) i(vsup)
dc vrange 0 $supply 2m
meas dc range_trip when v(xcore.xnet.range_n)=$half fall=1
meas dc range_q_trip when v(xcore.xnet.range_q)=$half rise=1
let idd_range = -i(vsup)
meas dc idd_range_low find idd_range at=0
meas dc idd_range_peak max idd_range
let range_share = range_trip/$supply
let range_crowbar_ua = (idd_range_peak - idd_range_low)*1e6
echo "range_trip_v = $&range_trip"
echo "range_q_trip_v = $&range_q_trip"
echo "range_share = $&range_share"
echo "range_crowbar_ua = $&range_crowbar_ua"

* CLK: the schmitt trigger's two trip points on a 200 us ramp up and down, PD high; its input
* stage has no PD gating, and PD high keeps the phases and the timer still
alter vpd dc = $supply
save v(clk) v(xclk.clk_b) i(vclock_supply)
* time-out by count: about 21,000 points at the 20 ns ceiling
stop after 100000
tran 20n 420u 0 20n
let end_us = time[length(time) - 1]*1e6
meas tran clk_rising_trip find v(clk) when v(xclk.clk_b)=$half fall=1
meas tran clk_falling_trip find v(clk) when v(xclk.clk_b)=$half rise=1
let clock_current = -i(vclock_supply)
meas tran clock_quiet avg clock_current from=1u to=9u
meas tran clock_peak max clock_current from=10u to=410u
let clk_hysteresis_mv = (clk_rising_trip - clk_falling_trip)*1e3
let clk_rising_share = clk_rising_trip/$supply
let clk_falling_share = clk_falling_trip/$supply
let clk_crowbar_ua = (clock_peak - clock_quiet)*1e6
echo "tran_end_us = $&end_us"
echo "clk_rising_trip_v = $&clk_rising_trip"
echo "clk_falling_trip_v = $&clk_falling_trip"
echo "clk_hysteresis_mv = $&clk_hysteresis_mv"
echo "clk_rising_share = $&clk_rising_share"
echo "clk_falling_share = $&clk_falling_share"
echo "clk_crowbar_ua = $&clk_crowbar_ua"
.endc
