offset: output offset with no input current, divided by the transimpedance of the same run, 100 MOhm range
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* zero input to 112 us, then 3 nA (2400 V/s into 1.25 pF). the loop settles by about 0.45 a
* cycle, and scripts/measure.py takes each level as the limit of its window's cycles (62 to
* 112 us and 132 to 182 us), so neither window waits for the loop to settle in full
vdetector detector_source 0 pwl(0 0 112u 0 182u 0.168)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 182u 0 200n
wrdata offset.dat v(out) v(vcm)
.endc
.end
