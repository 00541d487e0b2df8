wake: PD release with 3 nA applied on the 100 MOhm range
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u release=9u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* released 3 us before a clock rising edge; the post script measures from 9 us
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
vrange range_source 0 0

vdetector detector_source 0 pwl(0 0 300u 0.72)

.control
set num_threads=1
save v(out) v(vcm) v(ready)
tran 20n 300u 0 200n
wrdata wake.dat v(out) v(vcm) v(ready)
.endc
.end
