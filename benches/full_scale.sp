full_scale: a steady current near full scale on 100 MOhm after the wake, OVR and VO's excursion once settled
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u current=3n
.include $ROOT/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* woken at 9 us, 3 us before a clock rising edge
vpd pd_source 0 pwl(0 {vdd} 9u {vdd} 9.005u 0)
vrange range_source 0 0

* the current into 1.25 pF from the start
vdetector detector_source 0 pwl(0 0 260u {current/1.25p*260u})

.control
set num_threads=1
save v(out) v(ovr) v(ready) v(xdut.vo) v(vdd)
tran 20n 260u 0 200n

* OVR over the last 100 us, after the wake has settled and READY has risen at full scale
meas tran ovr_max_v max v(ovr) from=160u to=260u
meas tran ovr_min_v min v(ovr) from=160u to=260u
meas tran vo_low_v min v(xdut.vo) from=160u to=260u
meas tran vo_high_v max v(xdut.vo) from=160u to=260u
let vo_high_from_vdd_v = v(vdd)[length(v(vdd)) - 1] - vo_high_v
print vo_high_from_vdd_v
.endc
.end
