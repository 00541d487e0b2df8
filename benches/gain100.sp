gain100: +-3 nA square wave of 0.5 ms period on the 100 MOhm range
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* awake from the start, 100 MOhm range
* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* 2.4 mV/us into 1.25 pF is 3 nA
vdetector detector_source 0 pwl(0 0 250u 0.6 500u 0 750u 0.6 1000u 0)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 1000u 0 200n
wrdata gain.dat v(out) v(vcm)
.endc
.end
