function: wake on 100 MOhm at +3 nA, then RANGE to 1 GOhm at +0.3 nA
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* powered down for the first 10 us, range change at 300 us
vpd pd_source 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vrange range_source 0 pwl(0 0 300u 0 300.005u {vdd})

* +3 nA to 300 us, then +0.3 nA
vdetector detector_source 0 pwl(0 0 300u 0.72 800u 0.84)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 800u 0 200n
wrdata function.dat v(out) v(vcm)
.endc
.end
