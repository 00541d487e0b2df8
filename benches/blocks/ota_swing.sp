* ota open-loop dc gain against output level
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u cload=2.5p
.option reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
evcm vcm 0 vdd 0 0.5
iref vdd ib {ibias}
vpd pd 0 0

* the dc loop holds inn at vcm, so out sits at vcm + v(shift)
vin inp vcm dc 0 ac 1
lfb out fb 1g
vshift fb inn dc 0
cfb inn vcm 1
xdut vdd vss inp inn out ib pd ota
cl out 0 {cload}

.control
let steps = 61
let level = vector(steps)*0.025 - 0.75
let gain = vector(steps)
let k = 0
while k < steps
  alter vshift dc = level[k]
  ac lin 1 10 10
  let gain[k] = db(v(out))
  destroy
  let k = k + 1
end

* gain at vcm -0.55, -0.5, +0.5, +0.55 v
let gain_m55_db = gain[8]
let gain_m50_db = gain[10]
let gain_p50_db = gain[50]
let gain_p55_db = gain[52]
let gain_lo_db = gain_m50_db
let gain_hi_db = gain_p50_db
print gain_lo_db gain_hi_db gain_m55_db gain_p55_db

* output range: the outermost levels, from vcm, with at least 70 dB
let swing_neg_v = 0
let swing_pos_v = 0
let k = 0
while k < steps
  if gain[k] >= 70
    if level[k] < swing_neg_v
      let swing_neg_v = level[k]
    end
    if level[k] > swing_pos_v
      let swing_pos_v = level[k]
    end
  end
  let k = k + 1
end
print swing_neg_v swing_pos_v
.endc
.end
