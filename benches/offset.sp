offset: output offset with no input current, divided by the transimpedance of the same run, 100 MOhm range
.include $ROOT/analog/picoamp.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd}
.include $ROOT/benches/fixture.spice

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range_source 0 0

* zero input to 140 us, then 3 nA (2400 V/s into 1.25 pF) for the transimpedance; each window
* starts eight cycles or more after its transient, which the loop pole (0.43 a cycle) leaves at 0.1%
vdetector detector_source 0 pwl(0 0 140u 0 240u 0.24)

* KLU factors these decks about 15% faster than the default solver (.noise, which KLU breaks, is
* not run here)
.option klu

.control
set num_threads=1
save v(out) v(vcm)
tran 20n 240u 0 100n
let difference = v(out) - v(vcm)
meas tran offset_v avg difference from=110u to=140u
meas tran signal_v avg difference from=220u to=240u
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
