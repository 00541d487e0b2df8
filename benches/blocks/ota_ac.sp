* ota loop gain as a unity-gain follower with 2.5 pF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u cload=2.5p
.option reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
evcm vcm 0 vdd 0 0.5
iref vdd ib {ibias}
vpd pd 0 0

* follower broken at out by a series source and a shunt current source (tian's method)
xdut vdd vss vcm inn out ib pd ota
cl out 0 {cload}
vinj inn out dc 0 ac 0
iinj 0 out dc 0 ac 0

.control
op
let vos_mv = 1000*(v(out)-v(vcm))
let idd_ua = -1e6*i(vdd)
print vos_mv idd_ua

* voltage injection
alter vinj acmag = 1
ac dec 40 1 1g
let tv = -v(out)/v(inn)

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
let ti = -(1 + i(vinj))/i(vinj)

* loop gain of the follower, and the amplifier's own gain with the load
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let open = (ac1.tv*ti - 1)/(ti + 1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let open_db = db(open)
let open_deg = 180/pi*cph(open)
meas ac gain_db find open_db at=10
meas ac open_unity_hz when open_db=0
meas ac open_unity_deg find open_deg when open_db=0
meas ac loop_unity_hz when loop_db=0
meas ac loop_unity_deg find loop_deg when loop_db=0
meas ac loop_180_hz when loop_deg=-180
meas ac loop_180_db find loop_db at=loop_180_hz
let gbw_mhz = open_unity_hz/1e6
let fu_mhz = loop_unity_hz/1e6
let pm_deg = 180 + loop_unity_deg
let pm_open_deg = 180 + open_unity_deg
let gain_margin_db = -loop_180_db
print gbw_mhz pm_deg fu_mhz pm_open_deg gain_margin_db
.endc
.end
