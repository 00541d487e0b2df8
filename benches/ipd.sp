ipd: supply current powered down with the clock running, ctrl as its sky130_fd_sc_hd transistors
.include $ROOT/analog/picoamp.spice
.include $ROOT/build/ctrl/ctrl.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

vpd pd_source 0 {vdd}
vrange range_source 0 0
vdetector detector_source 0 0

* the supply's charge integrated on 10 pF (1 V = 10 pC); an average of i(vsupply) over the time
* points would miss the spikes of ctrl's clock buffer between them
fcharge 0 charge vsupply 1
ccharge charge 0 10p
rcharge charge 0 1e15
.ic v(charge)=0

.control
set num_threads=1
save v(charge)
tran 20n 100u 0 200n
meas tran charge_start find v(charge) at=50u
meas tran charge_stop find v(charge) at=100u
let pd_na = -(charge_stop - charge_start) * 10e-12 / 50e-6 * 1e9
echo "pd_na = $&pd_na"
.endc
.end
