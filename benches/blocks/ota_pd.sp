* ota supply current with pd high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u cload=2.5p

vdd vdd 0 {vdd}
vss vss 0 0
evcm vcm 0 vdd 0 0.5

* pd rises at 2 us and the bias block's mirror stops with it
vpd pd 0 pwl(0 0 2u 0 2.005u {vdd})
iref vdd ib pwl(0 {ibias} 2u {ibias} 2.005u 0)
xdut vdd vss vcm out out ib pd ota
cl out 0 {cload}

.control
tran 5n 30u
meas tran idd_active avg i(vdd) from=1u to=2u
meas tran idd_pd avg i(vdd) from=25u to=30u
let idd_active_ua = -1e6*idd_active
let pd_na = -1e9*idd_pd
print idd_active_ua pd_na
.endc
.end
