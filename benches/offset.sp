offset: output offset with no input current, divided by the transimpedance of the same run, 100 MOhm range
.include $ROOT/analog/picoamp.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd}
.include $ROOT/benches/fixture.spice

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* zero input to 200 us, then 3 nA (2400 V/s into 1.25 pF) for the transimpedance
vdetector detector_source 0 pwl(0 0 200u 0 340u 0.336)

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 340u 0 100n
let difference = v(out) - v(vcm)
meas tran offset_v avg difference from=150u to=200u
meas tran signal_v avg difference from=290u to=340u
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
