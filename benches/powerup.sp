powerup: supply ramped from 0 with PD low, CLK running from the start, 3 nA on 100 MOhm
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=0.5u vdd_start=0 ramp=20u
.param stop={ramp+300u}
.include $ROOT/benches/fixture.spice

* the host's clock swings with the supply
vclock_pulse clock_pulse 0 pulse(0 1 {clock_start} 5n 5n {duty*period-5n} {period})
bclock clk_source 0 v=v(clock_pulse)*v(vdd_source)

vpd pd_source 0 0
vrange range_source 0 0

* 3 nA throughout: 2400 V/s into 1.25 pF. The detector's far plate also carries five times the
* reference's ramp, so that the displacement currents of its 1.25 pF and of the 5 pF at IN, which
* follows the reference, cancel while the supply ramps
bdetector detector_source 0 v=5*v(vcm_source)+2400*time

.csparam stop={stop}
.control
set num_threads=1
save v(out) v(vcm) v(ready) v(vcm_source) v(xdut.biasok)
tran 20n $&stop 0 200n
wrdata powerup.dat v(out) v(vcm) v(ready) v(vcm_source)
.endc
.end
