overload: 6 nA, twice full scale, on 100 MOhm for 180 us after the wake, then 1 nA
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* woken at 9 us, 3 us before a clock rising edge
vpd pd_source 0 pwl(0 {vdd} 9u {vdd} 9.005u 0)
vrange range_source 0 0

* 6 nA (4800 V/s into 1.25 pF) until 189 us, in the middle of a t2, then 1 nA (800 V/s)
vdetector detector_source 0 pwl(0 0 189u 0.9072 460u 1.124)

.control
set num_threads=1
save v(out) v(vcm) v(ready) v(ovr)
tran 20n 460u 0 200n
wrdata overload.dat v(out) v(vcm) v(ready) v(ovr)
.endc
.end
