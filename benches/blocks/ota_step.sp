* ota follower settling for a 0.3 v output step with 2.5 pF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u cload=2.5p
.option reltol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0
evcm vcm 0 vdd 0 0.5
iref vdd ib {ibias}
vpd pd 0 0

* input steps from vcm - 0.15 to vcm + 0.15 at 1 us and back at 4 us, 10 ns edges
vstep inp vcm pwl(0 -0.15 1u -0.15 1.01u 0.15 4u 0.15 4.01u -0.15)
xdut vdd vss inp out out ib pd ota
cl out 0 {cload}

.control
tran 1n 7u
let vo = v(out)-v(vcm)
meas tran rise_final find vo at=3.95u
meas tran fall_final find vo at=6.95u
let rise_error = abs(vo - rise_final)
let fall_error = abs(vo - fall_final)
meas tran rise_settled when rise_error=0.3m cross=last from=1u to=3.95u
meas tran fall_settled when fall_error=0.3m cross=last from=4u to=6.95u
let settle_rise_us = (rise_settled - 1u)*1e6
let settle_fall_us = (fall_settled - 4u)*1e6
meas tran rise_start when vo=-0.09 rise=1 from=1u
meas tran rise_end when vo=0.09 rise=1 from=1u
meas tran fall_start when vo=0.09 fall=1 from=4u
meas tran fall_end when vo=-0.09 fall=1 from=4u
let slew_rise_vus = 0.18/(rise_end - rise_start)/1e6
let slew_fall_vus = 0.18/(fall_end - fall_start)/1e6
meas tran rise_peak max vo from=1u to=3.95u
meas tran fall_peak min vo from=4u to=6.95u
let overshoot_rise_mv = 1000*(rise_peak - rise_final)
let overshoot_fall_mv = 1000*(fall_final - fall_peak)
print settle_rise_us settle_fall_us slew_rise_vus slew_fall_vus overshoot_rise_mv overshoot_fall_mv
.endc
.end
