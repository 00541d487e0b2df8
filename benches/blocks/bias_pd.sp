bias supply current in power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.param vdd=1.8

vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k

* running at first, pd asserted at 2 us
vpd pdsrc 0 pwl(0 0 2u 0 2.005u {vdd})
rpd pdsrc pd 500
xdut vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias

* logic input on biasok
cw_biasok biasok 0 5f

* ota bias inputs
cw_ibm ibm 0 10f
xloadm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibb ibb 0 10f
xloadb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear

.control
set num_threads=1
save i(vsup) v(ibm) v(biasok)
tran 5n 20u
meas tran idd_on avg i(vsup) from=1u to=2u
meas tran idd_pd avg i(vsup) from=15u to=20u
meas tran vibm_pd avg v(ibm) from=15u to=20u
meas tran biasok_on avg v(biasok) from=1u to=2u
meas tran biasok_pd max v(biasok) from=2.1u to=20u
let on_ua = -idd_on * 1e6
let pd_na = -idd_pd * 1e9
let ibm_pd_mv = vibm_pd * 1e3
let biasok_on_v = biasok_on
let biasok_pd_v = biasok_pd
print on_ua pd_na ibm_pd_mv biasok_on_v biasok_pd_v
.endc
.end
