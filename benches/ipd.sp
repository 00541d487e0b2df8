ipd: supply current powered down with the clock running
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd}
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

vpd pd_source 0 {vdd}
vrange range_source 0 0
vdetector detector_source 0 0

.control
set num_threads=1
save i(vsupply)
tran 20n 100u 0 200n
let idd = -i(vsupply)
meas tran idd_avg avg idd from=50u to=100u
let pd_na = idd_avg * 1e9
echo "pd_na = $&pd_na"
.endc
.end
