* shared by clkgen_timer_tt.sp, clkgen_timer_ss_cold.sp and clkgen_timer_ff_hot.sp, which load
* the kit at their corner; the bias block has its own supply, so that i(vsup) is clkgen's alone
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice

.param period=10u
.param duty_pct=50
.param duty={duty_pct/100}
.param stops=1
.option num_threads=1
* the default trtol steps over the 1 ns output edges
.option trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbias vbias 0 {vdd}
vcm vcm 0 {vdd/2}

* released at 5 us, in a clock-low time
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pd_src pd 500

* clock rises every 10 us from 2 us; with stops=1 it stays low from the fall at 57 us to the
* rise at 122 us, and high from the rise at 172 us to the fall at 237 us
vpulse pulse 0 pulse(0 1 2u 5n 5n {duty*period - 5n} {period})
venable enable 0 pwl(0 1 58u 1 58.005u 0 120u 0 120.005u 1 174u 1 174.005u 0 235u 0 235.005u 1)
vstuck stuck 0 pwl(0 0 173u 0 173.005u 1 236u 1 236.005u 0)
bclock clk_src 0 v={vdd}*max(v(pulse)*(1 - stops + stops*v(enable)), stops*v(stuck))
rclk clk_src clk 500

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
save v(clk) v(lost) v(hold) v(itim) v(p1) v(vsup)
tran 10n 260u 0 20n
let half = 0.5*v(vsup)[0]

* lost low in power-down with the clock running
meas tran lost_pd max v(lost) from=0 to=5u
let lost_pd_v = lost_pd

* reset by each edge: the timer just before the fifth rise and fall and 50 ns after them
meas tran t_rise when v(clk)=$&half rise=5
meas tran t_fall when v(clk)=$&half fall=5
let t_rise_after = t_rise + 50n
let t_fall_after = t_fall + 50n
meas tran before_rise find v(itim) at=$&t_rise
meas tran after_rise find v(itim) at=$&t_rise_after
meas tran before_fall find v(itim) at=$&t_fall
meas tran after_fall find v(itim) at=$&t_fall_after
let before_rise_mv = before_rise*1e3
let after_rise_mv = after_rise*1e3
let before_fall_mv = before_fall*1e3
let after_fall_mv = after_fall*1e3

* clock stopped low: trip, clear at the restart rise, hold released two rises later
meas tran t_stop_low when v(clk)=$&half fall=6
meas tran t_lost_low when v(lost)=$&half rise=1
meas tran t_hold_low when v(hold)=$&half rise=1
meas tran threshold find v(itim) at=$&t_lost_low
let low = 0.1*v(vsup)[0]
let high = 0.9*v(vsup)[0]
meas tran lost_rise trig v(lost) val=$&low rise=1 targ v(lost) val=$&high rise=1
meas tran t_restart_rise when v(clk)=$&half rise=7
meas tran t_clear_rise when v(lost)=$&half fall=1
meas tran t_release_rise when v(hold)=$&half fall=2
let t_before_release = t_release_rise - 100n
meas tran p1_early_rise max v(p1) from=$&t_restart_rise to=$&t_before_release
let trip_low_us = (t_lost_low - t_stop_low)*1e6
let hold_on_trip_ns = (t_hold_low - t_lost_low)*1e9
let threshold_v = threshold
let lost_rise_ns = lost_rise*1e9
let clear_rise_ns = (t_clear_rise - t_restart_rise)*1e9
let release_rise_us = (t_release_rise - t_restart_rise)*1e6
let p1_early_rise_v = p1_early_rise

* clock stopped high: trip, clear at the restart fall, hold released at the second rise after it
meas tran t_stop_high when v(clk)=$&half rise=12
meas tran t_lost_high when v(lost)=$&half rise=2
meas tran t_restart_fall when v(clk)=$&half fall=12
meas tran t_clear_fall when v(lost)=$&half fall=2
meas tran t_release_fall when v(hold)=$&half fall=3
let t_before_release = t_release_fall - 100n
meas tran p1_early_fall max v(p1) from=$&t_restart_fall to=$&t_before_release
let trip_high_us = (t_lost_high - t_stop_high)*1e6
let clear_fall_ns = (t_clear_fall - t_restart_fall)*1e9
let release_fall_us = (t_release_fall - t_restart_fall)*1e6
let p1_early_fall_v = p1_early_fall

print lost_pd_v before_rise_mv after_rise_mv before_fall_mv after_fall_mv
print trip_low_us lost_rise_ns hold_on_trip_ns threshold_v clear_rise_ns release_rise_us p1_early_rise_v
print trip_high_us clear_fall_ns release_fall_us p1_early_fall_v

* no trip at the duty extremes, where a clock-low or -high time is 9 us at most
alterparam stops=0
foreach pct 10 60
  alterparam duty_pct=$pct
  reset
  save v(lost) v(itim)
  tran 10n 70u 0 20n
  meas tran lost_max max v(lost) from=6u to=70u
  meas tran timer_max max v(itim) from=6u to=70u
  let lost_max_v_d$pct = lost_max
  let timer_share_d$pct = timer_max/tran1.threshold_v
  print lost_max_v_d$pct timer_share_d$pct
end
.endc
