overrange: the over-range comparators' thresholds, VO swept slowly past each rail's threshold at 2 mV a cycle
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
* HOLD as clkgen releases it after PD; the result latches come up at random and HOLD clears them
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vhold hold 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)

* t2 as clkgen gives it at 100 kHz, the comparators deciding at its fall
vp2 p2 0 pulse(0 {vdd} 5u 1n 1n 4.97u 10u)
vp2b p2b 0 pulse({vdd} 0 5u 1n 1n 4.97u 10u)

* from 0.29 V down to 0.09 V between 60 us and 1060 us, then from vdd - 0.29 V up to vdd - 0.09 V
* between 1100 us and 2100 us; the ladder settles for 59 us after PD
vvo vo 0 pwl(0 0.29 60u 0.29 1060u 0.09 1070u 0.09 1070.01u {vdd - 0.29} 1100u {vdd - 0.29} 2100u {vdd - 0.09})

xover vdd 0 vo p2 p2b pd hold over overrange
cw_over over 0 10f

* OVER is read through a 1 us filter, because it can pulse for 2 ns just after a decision that
* does not change it; ctrl reads it 5 us later, at CLK's fall
rread over over_read 1meg
cread over_read 0 1p

.control
set num_threads=1
save v(over) v(over_read)
tran 20n 2110u 0 200n
meas tran over_start max v(over_read) from=2u to=60u
meas tran low_at when v(over_read)=@HALF_VDD@ rise=1
meas tran high_at when v(over_read)=@HALF_VDD@ rise=1 from=1085u
* near a threshold OVER can trip, clear and trip again on successive decisions, so the high
* threshold is the first rise after OVER has cleared at the decision at 1080 us, with VO back in
* range.
* VO at the first decision that trips, less half a step back toward the previous one; the
* filter's delay of about 0.7 us moves VO by 0.14 mV
let vo_low = 0.29 - 200 * (low_at - 60u) + 1m
let vo_high = @VDD@ - 0.29 + 200 * (high_at - 1100u) - 1m
let over_low = vo_low
let over_high = @VDD@ - vo_high
let over_start_v = over_start
echo "over_low = $&over_low"
echo "over_high = $&over_high"
echo "over_start_v = $&over_start_v"
.endc
.end
