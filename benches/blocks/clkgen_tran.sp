clkgen phases, skew, edges and release from power-down

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice

.param vdd=1.8
.param duty=0.5
.param period=10u
.param pd_fall={12u + 0.5*duty*period}
.param pd_rise={62u + 0.5*duty*period}
.temp 27
.option num_threads=1
* the default trtol steps over the 1 ns output edges
.option trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1

* the bias block on its own supply, so that i(vsup) is clkgen's alone
vbias vbias 0 {vdd}
vcm vcm 0 {vdd/2}

* clock rises every 10 us from 2 us
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {duty*period - 5n} {period})
rclk clk_src clk 500

* release in the middle of a clock-high time, power down again in the middle of a T1
vpd pd_src 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 5n} 0 {pd_rise} 0 {pd_rise + 5n} {vdd})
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
save v(clk) v(pd) v(p1) v(p1b) v(p2) v(p2b) v(hold) v(lost) v(vsup) i(vsup)
tran 1n 67u

let supply = v(vsup)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* gaps, both directions, on every edge after release and on power-down entry
let gap_min = 1
let gap_max = 0
let skew_max = 0
let rise_max = 0
let fall_max = 0
foreach k 1 2 3
  unlet gap_a gap_b t_p1r t_p1bf t_p1f t_p1br t_p2r t_p2bf t_p2f t_p2br
  meas tran gap_a trig v(p1) val=$&half fall=$k targ v(p2) val=$&half rise=$k
  meas tran gap_b trig v(p2) val=$&half fall=$k targ v(p1) val=$&half rise=$k
  let gap_min = min(gap_min, min(gap_a, gap_b))
  let gap_max = max(gap_max, max(gap_a, gap_b))
  meas tran t_p1r when v(p1)=$&half rise=$k
  meas tran t_p1bf when v(p1b)=$&half fall=$k
  meas tran t_p1f when v(p1)=$&half fall=$k
  meas tran t_p1br when v(p1b)=$&half rise=$k
  meas tran t_p2r when v(p2)=$&half rise=$k
  meas tran t_p2bf when v(p2b)=$&half fall=$k
  meas tran t_p2f when v(p2)=$&half fall=$k
  meas tran t_p2br when v(p2b)=$&half rise=$k
  let skew_max = max(skew_max, abs(t_p1r - t_p1bf))
  let skew_max = max(skew_max, abs(t_p1f - t_p1br))
  let skew_max = max(skew_max, abs(t_p2r - t_p2bf))
  let skew_max = max(skew_max, abs(t_p2f - t_p2br))
  foreach node p1 p1b p2 p2b
    unlet tr tf
    meas tran tr trig v($node) val=$&low rise=$k targ v($node) val=$&high rise=$k
    meas tran tf trig v($node) val=$&high fall=$k targ v($node) val=$&low fall=$k
    let rise_max = max(rise_max, tr)
    let fall_max = max(fall_max, tf)
  end
end

* release: HOLD falls and the first T1 starts on the second clock edge after PD falls (32 us)
meas tran t_release when v(pd)=$&half fall=1
meas tran t_edge when v(clk)=$&half rise=4
meas tran t_first when v(p1)=$&half rise=1
meas tran t_hold when v(hold)=$&half fall=1
meas tran p1_before max v(p1) from=0 to=$&t_edge
let first_t1_delay_ns = (t_first - t_edge)*1e9
let hold_release_ns = (t_hold - t_edge)*1e9
let early_t1_error = (t_first lt t_edge) | (p1_before gt half) | (t_hold lt t_edge)

* power-down entry and phase widths
meas tran pd_entry trig v(pd) val=$&half rise=1 targ v(p1) val=$&half fall=4
meas tran t1_high trig v(p1) val=$&half rise=2 targ v(p1) val=$&half fall=2
meas tran t2_high trig v(p2) val=$&half rise=1 targ v(p2) val=$&half fall=2
meas tran i_active avg i(vsup) from=32u to=62u
meas tran lost_max max v(lost) from=0 to=67u
let both = 0.5*(v(p1) + v(p2) - abs(v(p1) - v(p2)))
let overlap_max_v = vecmax(both)

let nonoverlap_min_ns = gap_min*1e9
let nonoverlap_max_ns = gap_max*1e9
let skew_max_ns = skew_max*1e9
let rise_max_ns = rise_max*1e9
let fall_max_ns = fall_max*1e9
let pd_entry_ns = pd_entry*1e9
let t1_high_us = t1_high*1e6
let t2_high_us = t2_high*1e6
let release_us = t_release*1e6
let active_ua = -i_active*1e6
let lost_max_v = lost_max
print supply release_us nonoverlap_min_ns nonoverlap_max_ns skew_max_ns rise_max_ns fall_max_ns
print first_t1_delay_ns hold_release_ns early_t1_error pd_entry_ns t1_high_us t2_high_us overlap_max_v active_ua lost_max_v
.endc

.end
