bias vcmf filter against a reset kick on the vcm pin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/bias.spice
.param vdd=1.8

vsup sup 0 {vdd}
rsup sup vdd 1
vpd pdsrc 0 0
rpd pdsrc pd 500

* host buffer through 1k, a 10 mV step at 30 us for the time constant
vcm vcmsrc 0 pwl(0 {vdd/2} 30u {vdd/2} 30.005u {vdd/2+0.01})
rcm vcmsrc vcm 1k

* 0.4 pC reset kick into the pin at 10 us, a 20 ns triangle
ikick 0 vcm pwl(0 0 10u 0 10.01u 40u 10.02u 0)

xdut vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias

* ota non-inverting inputs, sources free to follow as in the closed loop
xinm vdd vcmf tailm 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
itailm tailm 0 1u
xinb vdd vcmf tailb 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
itailb tailb 0 1u

* ota bias inputs
xloadm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear

.control
set num_threads=1
save v(vcm) v(vcmf) v(vcmsrc)
tran 2n 60u
meas tran vcmf_dc avg v(vcmf) from=8u to=10u
meas tran vcm_dc avg v(vcmsrc) from=8u to=10u
meas tran vcmf_peak max v(vcmf) from=10u to=25u
meas tran pin_peak max v(vcm) from=10u to=25u
meas tran vcmf_final avg v(vcmf) from=55u to=60u
let target = vcmf_dc + 0.632 * (vcmf_final - vcmf_dc)
meas tran tau_cross when v(vcmf)=target rise=1 from=30u
let vcmf_err_mv = (vcmf_dc - vcm_dc) * 1e3
let kick_mv = (vcmf_peak - vcmf_dc) * 1e3
let pin_kick_mv = (pin_peak - vcm_dc) * 1e3
let tau_us = (tau_cross - 30.0025u) * 1e6
print vcmf_err_mv kick_mv pin_kick_mv tau_us
.endc
.end
