startup: bias start after a supply ramp and after PD release, clock stopped
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=1 vdd_start=0 ramp=10u
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* supply ramps over the first 10 us with PD low, then PD pulses from 60 to 80 us
vpd pd_source 0 pwl(0 0 60u 0 60.005u {vdd} 80u {vdd} 80.005u 0)
vrange range_source 0 0
vdetector detector_source 0 0

.control
set num_threads=1
save i(vsupply)
tran 10n 140u 0 50n
let idd = -i(vsupply)
wrdata startup.dat idd
.endc
.end
