gain1g: +-0.3 nA square wave of 2 ms period on the 1 GOhm range
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* awake from the start, 1 GOhm range
* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 {vdd}

* 0.24 mV/us into 1.25 pF is 0.3 nA
vdetector detector_source 0 pwl(0 0 1000u 0.24 2000u 0)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 2000u 0 200n
wrdata gain.dat v(out) v(vcm)
.endc
.end
