range: RANGE raised in the middle of a t1 with 0.3 nA applied, settling on 1 GOhm
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* woken on 100 MOhm at 9 us, RANGE raised at 104.5 us, halfway through the t1 from 102 to 107 us
vpd pd_source 0 pwl(0 {vdd} 9u {vdd} 9.005u 0)
vrange range_source 0 pwl(0 0 104.5u 0 104.505u {vdd})

* 0.3 nA throughout: 240 V/s into 1.25 pF
vdetector detector_source 0 pwl(0 0 1000u 0.24)

.control
set num_threads=1
save v(out) v(vcm)
* 1000 us: the 1 GOhm loop leaves about 0.89 of its error after each cycle, so OUT is settled to well
* under a tenth of the 1% band for the last cycles, from which the post script takes the final value
tran 20n 1000u 0 200n
wrdata range.dat v(out) v(vcm)
.endc
.end
