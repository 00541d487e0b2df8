clock_loss: CLK stopped for 1 ms with 3 nA applied on the 100 MOhm range and restarted, then one period missing
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

* held low from the fall at 187 us, after READY has risen; the hundred rises from 192 to 1182 us
* are missing and the clock restarts with the rise at 1192 us. after READY has risen again, one
* period is missing: low from the fall at 1397 us to the rise at 1412 us, a t2 of 15 us. the enable
* moves only in clock-low times, so that every edge is the pulse's own 5 ns edge
vclock_pulse clock_pulse 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})
vclock_enable clock_enable 0 pwl(0 1 190u 1 190.005u 0 1190u 0 1190.005u 1 1399u 1 1399.005u 0 1409u 0 1409.005u 1)
bclock clk_source 0 v=v(clock_pulse)*v(clock_enable)

* woken at 9 us, 3 us before a clock rising edge
vpd pd_source 0 pwl(0 {vdd} 9u {vdd} 9.005u 0)
vrange range_source 0 0

* 3 nA throughout: 2400 V/s into 1.25 pF
vdetector detector_source 0 pwl(0 0 1660u 3.984)

.control
set num_threads=1
save v(out) v(vcm) v(ready) v(xdut.lost) v(xdut.hold)
tran 20n 1660u 0 200n
wrdata clock_loss.dat v(out) v(vcm) v(ready) v(xdut.lost) v(xdut.hold)
.endc
.end
