* ota input offset over 30 mismatch samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u
.option reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

vdd vdd 0 {vdd}
evcm vcm 0 vdd 0 0.5
vpd pd 0 0

* each follower draws its own mismatch, so one seed gives 30 fixed samples
.subckt follower vdd vcm pd out
iref vdd ib {ibias}
xdut vdd 0 vcm out out ib pd ota
cl out 0 1p
.ends follower

xsample1 vdd vcm pd out1 follower
xsample2 vdd vcm pd out2 follower
xsample3 vdd vcm pd out3 follower
xsample4 vdd vcm pd out4 follower
xsample5 vdd vcm pd out5 follower
xsample6 vdd vcm pd out6 follower
xsample7 vdd vcm pd out7 follower
xsample8 vdd vcm pd out8 follower
xsample9 vdd vcm pd out9 follower
xsample10 vdd vcm pd out10 follower
xsample11 vdd vcm pd out11 follower
xsample12 vdd vcm pd out12 follower
xsample13 vdd vcm pd out13 follower
xsample14 vdd vcm pd out14 follower
xsample15 vdd vcm pd out15 follower
xsample16 vdd vcm pd out16 follower
xsample17 vdd vcm pd out17 follower
xsample18 vdd vcm pd out18 follower
xsample19 vdd vcm pd out19 follower
xsample20 vdd vcm pd out20 follower
xsample21 vdd vcm pd out21 follower
xsample22 vdd vcm pd out22 follower
xsample23 vdd vcm pd out23 follower
xsample24 vdd vcm pd out24 follower
xsample25 vdd vcm pd out25 follower
xsample26 vdd vcm pd out26 follower
xsample27 vdd vcm pd out27 follower
xsample28 vdd vcm pd out28 follower
xsample29 vdd vcm pd out29 follower
xsample30 vdd vcm pd out30 follower

.control
op
let vos = vector(30)
let vos[0] = 1000*(v(out1)-v(vcm))
let vos[1] = 1000*(v(out2)-v(vcm))
let vos[2] = 1000*(v(out3)-v(vcm))
let vos[3] = 1000*(v(out4)-v(vcm))
let vos[4] = 1000*(v(out5)-v(vcm))
let vos[5] = 1000*(v(out6)-v(vcm))
let vos[6] = 1000*(v(out7)-v(vcm))
let vos[7] = 1000*(v(out8)-v(vcm))
let vos[8] = 1000*(v(out9)-v(vcm))
let vos[9] = 1000*(v(out10)-v(vcm))
let vos[10] = 1000*(v(out11)-v(vcm))
let vos[11] = 1000*(v(out12)-v(vcm))
let vos[12] = 1000*(v(out13)-v(vcm))
let vos[13] = 1000*(v(out14)-v(vcm))
let vos[14] = 1000*(v(out15)-v(vcm))
let vos[15] = 1000*(v(out16)-v(vcm))
let vos[16] = 1000*(v(out17)-v(vcm))
let vos[17] = 1000*(v(out18)-v(vcm))
let vos[18] = 1000*(v(out19)-v(vcm))
let vos[19] = 1000*(v(out20)-v(vcm))
let vos[20] = 1000*(v(out21)-v(vcm))
let vos[21] = 1000*(v(out22)-v(vcm))
let vos[22] = 1000*(v(out23)-v(vcm))
let vos[23] = 1000*(v(out24)-v(vcm))
let vos[24] = 1000*(v(out25)-v(vcm))
let vos[25] = 1000*(v(out26)-v(vcm))
let vos[26] = 1000*(v(out27)-v(vcm))
let vos[27] = 1000*(v(out28)-v(vcm))
let vos[28] = 1000*(v(out29)-v(vcm))
let vos[29] = 1000*(v(out30)-v(vcm))
print vos

let mean_vos_mv = mean(vos)
let sigma_vos_mv = sqrt(mean((vos-mean_vos_mv)^2)*30/29)
let min_vos_mv = vecmin(vos)
let max_vos_mv = vecmax(vos)
print mean_vos_mv sigma_vos_mv min_vos_mv max_vos_mv

* samples that repeat the first one; zero when the draws are independent
let repeats = 0
let k = 1
while k < 30
  if abs(vos[k] - vos[0]) < 1e-6
    let repeats = repeats + 1
  end
  let k = k + 1
end
print repeats
.endc
.end
