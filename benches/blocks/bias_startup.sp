bias start-up after pd release and after a supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.param vdd=1.8

* pd release at 2 us, supply steady
vsupa supa 0 {vdd}
rsupa supa vdda 1
vcma vcmsrca 0 {vdd/2}
rcma vcmsrca vcma 1k
vpda pdsrca 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpda pdsrca pda 500
xa vdda 0 pda vcma vcmfa vcmfba ibma ibba 0 oka bias

* supply ramp from 1 us to 11 us, pd held low
vsupb supb 0 pwl(0 0 1u 0 11u {vdd})
rsupb supb vddb 1
vcmb vcmsrcb 0 pwl(0 0 1u 0 11u {vdd/2})
rcmb vcmsrcb vcmb 1k
vpdb pdsrcb 0 0
rpdb pdsrcb pdb 500
xb vddb 0 pdb vcmb vcmfb vcmfbb ibmb ibbb 0 okb bias

* logic inputs on biasok
cw_oka oka 0 5f
cw_okb okb 0 5f

* ota bias inputs
cw_ibma ibma 0 10f
vibma ibma loadma 0
xloadma loadma loadma 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibba ibba 0 10f
viba ibba loadba 0
xloadba loadba loadba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibmb ibmb 0 10f
vibmb ibmb loadmb 0
xloadmb loadmb loadmb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibbb ibbb 0 10f
vibb ibbb loadbb 0
xloadbb loadbb loadbb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gear, because trapezoidal integration leaves a slowly decaying false
* current in the ammeters after the start-up edge
.option method=gear

.control
set num_threads=1
save i(vibma) i(viba) i(vibmb) i(vsupa) v(ibma) v(xa.kick) v(vdda) v(vddb) v(oka) v(okb)
tran 5n 30u

meas tran ibm_final avg i(vibma) from=26u to=30u
meas tran ibb_final avg i(viba) from=26u to=30u
meas tran ibm_ramp_final avg i(vibmb) from=26u to=30u
meas tran idd_final avg i(vsupa) from=26u to=30u
meas tran vibm avg v(ibma) from=26u to=30u
meas tran vkick avg v(xa.kick) from=26u to=30u

let error_release = abs(i(vibma) / ibm_final - 1)
let error_ramp = abs(i(vibmb) / ibm_ramp_final - 1)
meas tran settle_release when error_release=0.1 cross=last
meas tran settle_ramp when error_ramp=0.1 cross=last

* release time from the pd 50% point, ramp time from the start of the ramp
let pd_release_us = (settle_release - 2.0025u) * 1e6
let ramp_us = (settle_ramp - 1u) * 1e6
let ibm_ua = ibm_final * 1e6
let ibb_ua = ibb_final * 1e6
let idd_ua = -idd_final * 1e6
let core_ua = idd_ua - ibm_ua - ibb_ua
let ibm_v = vibm
let kick_gate_mv = vkick * 1e3
print pd_release_us ramp_us ibm_ua ibb_ua idd_ua core_ua ibm_v kick_gate_mv

* biasok against the bias current. above vdd/2 counts as high once vdd has passed
* 0.1 v, below which no gate has a defined level
let high_release = v(oka) gt 0.5 * v(vdda)
let high_ramp = (v(okb) gt 0.5 * v(vddb)) * (v(vddb) gt 0.1)
meas tran ok_release when high_release=0.5 rise=1
meas tran ok_ramp when high_ramp=0.5 rise=1
meas tran ibm_ok_release find i(vibma) at=ok_release
meas tran ibm_ok_ramp find i(vibmb) at=ok_ramp
meas tran vdd_ok_ramp find v(vddb) at=ok_ramp
let samples = length(high_release)
let steps_release = high_release[1,samples-1] - high_release[0,samples-2]
let steps_ramp = high_ramp[1,samples-1] - high_ramp[0,samples-2]
let biasok_release_rises = mean(steps_release gt 0) * (samples - 1)
let biasok_ramp_rises = mean(steps_ramp gt 0) * (samples - 1)
let biasok_release_fraction = ibm_ok_release / ibm_final
let biasok_ramp_fraction = ibm_ok_ramp / ibm_ramp_final
let biasok_ramp_vdd_v = vdd_ok_ramp
let biasok_release_delay_us = (ok_release - settle_release) * 1e6
let biasok_ramp_delay_us = (ok_ramp - settle_ramp) * 1e6
print ok_release ok_ramp ibm_ok_release ibm_ok_ramp
print biasok_release_fraction biasok_release_delay_us biasok_release_rises
print biasok_ramp_fraction biasok_ramp_vdd_v biasok_ramp_delay_us biasok_ramp_rises
.endc
.end
