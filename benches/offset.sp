offset: output offset with no input current, divided by the transimpedance of the same run, 100 MOhm range
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd}
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* zero input to 140 us, then 3 nA (2400 V/s into 1.25 pF) for the transimpedance; the loop
* settles by about 0.45 a cycle, so the zero window starts ten cycles after the hold opens and the
* signal window eight cycles after the step, where 0.4% of the step remains (the transimpedance
* reads that much low, and input_pa that much high)
vdetector detector_source 0 pwl(0 0 140u 0 230u 0.216)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 230u 0 200n
let difference = v(out) - v(vcm)
meas tran offset_v avg difference from=110u to=140u
meas tran signal_v avg difference from=220u to=230u
let offset_mv = offset_v * 1e3
let signal_mv = signal_v * 1e3
echo "offset_mv = $&offset_mv"
echo "signal_mv = $&signal_mv"
let tz = (signal_v - offset_v) / 3e-9
let tz_mohm = tz / 1e6
let input_pa = offset_v / tz * 1e12
echo "tz_mohm = $&tz_mohm"
echo "input_pa = $&input_pa"
.endc
.end
