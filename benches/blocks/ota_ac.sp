* ota open-loop ac, unity-gain loop with 2.5 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ota.spice

.param vdd=1.8 ibias=2u cload=2.5p

vdd vdd 0 {vdd}
vss vss 0 0
evcm vcm 0 vdd 0 0.5
iref vdd ib {ibias}
vpd pd 0 0

* dc loop through lfb holds out at vcm, cfb grounds inn for ac
vin inp vcm dc 0 ac 1
lfb out inn 1g
cfb inn vcm 1
xdut vdd vss inp inn out ib pd ota
cl out 0 {cload}

.control
op
let vos_mv = 1000*(v(out)-v(inp))
let idd_ua = -1e6*i(vdd)
print vos_mv idd_ua
ac dec 40 1 1g
let gdb = vdb(out)
let phd = 180/pi*cph(v(out))
meas ac gain_db find gdb at=10
meas ac fu when gdb=0
meas ac phu find phd when gdb=0
let gbw_mhz = fu/1e6
let pm_deg = 180+phu
print gbw_mhz pm_deg
.endc
.end
