clkgen phases at clock duty 0.1 and 0.6

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.include ../../analog/clkgen.spice

.param vdd=1.8
.param duty_pct=10
.param duty={duty_pct/100}
.param period=10u
.param pd_fall={12u + duty*period + 0.5*(1 - duty)*period}
.temp 27
.option num_threads=1
* the default trtol steps over the 1 ns output edges
.option trtol=1

vsup vsup 0 {vdd}
rsup vsup vdd 1

* the bias block on its own supply, so that i(vsup) is clkgen's alone
vbias vbias 0 {vdd}
vcm vcm 0 {vdd/2}

* clock rises at 2, 12, 22, 32 and 42 us
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {duty*period - 5n} {period})
rclk clk_src clk 500

* release in the middle of a clock-low time
vpd pd_src 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 5n} 0)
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
foreach pct 10 60
  alterparam duty_pct=$pct
  reset
  save v(clk) v(pd) v(p1) v(p2) v(lost) v(vsup)
  tran 1n 60u

  let half = 0.5*v(vsup)[0]
  let gap_min = 1
  let gap_max = 0
  foreach k 1 2 3
    unlet gap_a gap_b
    meas tran gap_a trig v(p1) val=$&half fall=$k targ v(p2) val=$&half rise=$k
    meas tran gap_b trig v(p2) val=$&half fall=$k targ v(p1) val=$&half rise=$k
    let gap_min = min(gap_min, min(gap_a, gap_b))
    let gap_max = max(gap_max, max(gap_a, gap_b))
  end

  meas tran t_edge when v(clk)=$&half rise=4
  meas tran t_first when v(p1)=$&half rise=1
  meas tran p1_before max v(p1) from=0 to=$&t_edge
  meas tran t1_high trig v(p1) val=$&half rise=2 targ v(p1) val=$&half fall=2
  meas tran t2_high trig v(p2) val=$&half rise=1 targ v(p2) val=$&half fall=2
  meas tran lost_max max v(lost) from=0 to=60u
  let both = 0.5*(v(p1) + v(p2) - abs(v(p1) - v(p2)))

  let nonoverlap_min_ns_d$pct = gap_min*1e9
  let nonoverlap_max_ns_d$pct = gap_max*1e9
  let first_t1_delay_ns_d$pct = (t_first - t_edge)*1e9
  let early_t1_error_d$pct = (t_first lt t_edge) | (p1_before gt half)
  let t1_high_us_d$pct = t1_high*1e6
  let t2_high_us_d$pct = t2_high*1e6
  let overlap_max_v_d$pct = vecmax(both)
  let lost_max_v_d$pct = lost_max
  print nonoverlap_min_ns_d$pct nonoverlap_max_ns_d$pct first_t1_delay_ns_d$pct early_t1_error_d$pct
  print t1_high_us_d$pct t2_high_us_d$pct overlap_max_v_d$pct lost_max_v_d$pct
end
.endc

.end
