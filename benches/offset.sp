offset: output offset with no input current on the 100 MOhm range
.include $ROOT/analog/picoamp.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd}
.include $ROOT/benches/fixture.spice

vpd pd_source 0 0
vrange range_source 0 0
vdetector detector_source 0 0

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 200u 0 100n
let difference = v(out) - v(vcm)
meas tran offset_v avg difference from=150u to=200u
let input_pa = offset_v / 100e6 * 1e12
echo "input_pa = $&input_pa"
.endc
.end
