biasok on a slow supply ramp and with the loop held at zero current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.param vdd=1.8

* supply ramp from 10 us to 1010 us, pd held low
vsups sups 0 pwl(0 0 10u 0 1010u {vdd})
rsups sups vdds 1
vcms vcmsrcs 0 pwl(0 0 10u 0 1010u {vdd/2})
rcms vcmsrcs vcms 1k
vpd pd 0 0
xs vdds 0 pd vcms vcmfs vcmfbs ibms ibbs 0 oks bias

* the loop held at zero current. with kick held low it still starts from leakage
* within a few microseconds, so ngate is held low as well
vsupf supf 0 pwl(0 0 1u 0 11u {vdd})
rsupf supf vddf 1
xf vddf 0 pd vcms vcmff vcmfbf ibmf ibbf 0 okf bias
vkickf xf.kick 0 0
vngatef xf.ngate 0 0

xz vdds 0 pd vcms vcmfz vcmfbz ibmz ibbz 0 okz bias
vkickz xz.kick 0 0
vngatez xz.ngate 0 0

vsupr supr 0 {vdd}
rsupr supr vddr 1
vpdr pdsrcr 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpdr pdsrcr pdr 500
xr vddr 0 pdr vcms vcmfr vcmfbr ibmr ibbr 0 okr bias
vkickr xr.kick 0 0
vngater xr.ngate 0 0

* logic inputs on biasok
cw_oks oks 0 5f
cw_okf okf 0 5f
cw_okz okz 0 5f
cw_okr okr 0 5f

* ota bias inputs
vibms ibms loadms 0
xloadms loadms loadms 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadbs ibbs ibbs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibmf ibmf loadmf 0
xloadmf loadmf loadmf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadbf ibbf ibbf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibmz ibmz loadmz 0
xloadmz loadmz loadmz 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadbz ibbz ibbz 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibmr ibmr loadmr 0
xloadmr loadmr loadmr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadbr ibbr ibbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear

.control
set num_threads=1
save v(xs.nres) v(xs.sense) i(vibms) i(vibmf) i(vibmz) i(vibmr) v(vdds) v(vddf) v(oks) v(okf) v(okz) v(okr)
tran 20n 1100u

* slow ramp, biasok against the bias current as in bias_startup
meas tran ibm_slow_final avg i(vibms) from=1050u to=1100u
let error_slow = abs(i(vibms) / ibm_slow_final - 1)
meas tran settle_slow when error_slow=0.1 cross=last
let high_slow = (v(oks) gt 0.5 * v(vdds)) * (v(vdds) gt 0.1)
meas tran ok_slow when high_slow=0.5 rise=1
meas tran ibm_ok_slow find i(vibms) at=ok_slow
meas tran vdd_ok_slow find v(vdds) at=ok_slow
let samples = length(high_slow)
let steps_slow = high_slow[1,samples-1] - high_slow[0,samples-2]
let biasok_slow_rises = mean(steps_slow gt 0) * (samples - 1)
let biasok_slow_fraction = ibm_ok_slow / ibm_slow_final
let biasok_slow_vdd_v = vdd_ok_slow
let biasok_slow_delay_us = (ok_slow - settle_slow) * 1e6
let ramp_slow_us = (settle_slow - 10u) * 1e6
print settle_slow ok_slow ibm_ok_slow ibm_slow_final

* the current check alone, from the loop's own current (xrb's drop), while the
* supply check still holds the flag low
meas tran nres_slow_final avg v(xs.nres) from=1050u to=1100u
let sense_high = v(xs.sense) gt 0.5 * v(vdds)
meas tran sense_slow when sense_high=0.5 rise=last
meas tran nres_sense_slow find v(xs.nres) at=sense_slow
let current_check_fraction = nres_sense_slow / nres_slow_final
print sense_slow nres_sense_slow nres_slow_final current_check_fraction
print ramp_slow_us biasok_slow_fraction biasok_slow_vdd_v biasok_slow_delay_us biasok_slow_rises

* held at zero current: biasok must stay low on a 10 us ramp, a 1 ms ramp and a pd release
meas tran okf_max max v(okf)
meas tran okz_max max v(okz)
meas tran okr_max max v(okr)
meas tran ibmf_max max i(vibmf)
meas tran ibmz_max max i(vibmz)
meas tran ibmr_max max i(vibmr)
let stuck_fast_biasok_max_v = okf_max
let stuck_slow_biasok_max_v = okz_max
let stuck_release_biasok_max_v = okr_max
let stuck_ibm_max_na = max(max(ibmf_max, ibmz_max), ibmr_max) * 1e9
print stuck_fast_biasok_max_v stuck_slow_biasok_max_v stuck_release_biasok_max_v stuck_ibm_max_na
.endc
.end
