step: 0 to 3 nA step on the 100 MOhm range, ripple and supply current at 3 nA
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* step lands a third into a t1 at 103.3 us
vdetector detector_source 0 pwl(0 0 103.3u 0 250u 0.3528)

.control
set num_threads=1
save v(out) v(xdut.vo) i(vsupply)
tran 20n 250u 0 200n
let idd = -i(vsupply)
wrdata step.dat v(out) v(xdut.vo) idd
.endc
.end
