overrange: thresholds, supply current, kick on VO and gating of the over-range comparators
.include $ROOT/analog/overrange.spice

.param period=10u
.param source_r=20k vo_load=72f

* phases as clkgen makes them: P2 falls 30 ns after CLK rises and rises 60 ns after CLK falls
vp2 p2 0 pulse({vdd} 0 30n 1n 1n {period/2+29n} {period})
vp2b p2b 0 pulse(0 {vdd} 30n 1n 1n {period/2+29n} {period})
vsupply vdd 0 {vdd}
vrun run 0 0

* VO of each copy is driven through the source resistance and loaded as Cf loads the integrator

* low threshold search
vlow low_source 0 0.19
rlow low_source vo_low {source_r}
clow vo_low 0 {vo_load}
xlow vdd 0 vo_low p2 p2b run run over_low overrange
cover_low over_low 0 5f

* high threshold search
vhigh high_source 0 {vdd-0.19}
rhigh high_source vo_high {source_r}
chigh vo_high 0 {vo_load}
xhigh vdd 0 vo_high p2 p2b run run over_high overrange
cover_high over_high 0 5f

* active current and kick at mid-scale, on its own supply
vactive active_vdd 0 {vdd}
vmid mid_source 0 {vdd/2}
rmid mid_source mid_r {source_r}
vkick mid_r vo_mid 0
cmid vo_mid 0 {vo_load}
xmid active_vdd 0 vo_mid p2 p2b run run over_mid overrange
cover_mid over_mid 0 5f

* supply charge and kick charge, integrated (1 V = 10 pC and 1 fC)
factive 0 active_charge vactive 1
cactive active_charge 0 10p
ractive active_charge 0 1e15
fkick 0 kick_charge vkick 1
ckick kick_charge 0 1f
rkick kick_charge 0 1e15

* gating with the clock running: VO far beyond the low threshold except from 60 to 87 us, HOLD
* high from 45 us until just before the decision at 80 us, PD high from 95 us on
vgate_vo gate_vo 0 pwl(0 0.05 60u 0.05 60.01u {vdd/2} 87u {vdd/2} 87.01u 0.05)
vgate_hold gate_hold 0 pwl(0 0 45u 0 45.002u {vdd} 79.99u {vdd} 79.992u 0)
vgate_pd gate_pd 0 pwl(0 0 95u 0 95.002u {vdd})
xgate vdd 0 gate_vo p2 p2b gate_pd gate_hold over_gate overrange
cover_gate over_gate 0 5f

* power-down current with the phases held in t2, on its own supply
vidle idle_vdd 0 {vdd}
vidle_high idle_high 0 {vdd}
xidle idle_vdd 0 mid_source idle_high 0 idle_high idle_high over_idle overrange
fidle 0 idle_charge vidle 1
cidle idle_charge 0 10p
ridle idle_charge 0 1e15

.ic v(active_charge)=0 v(kick_charge)=0 v(idle_charge)=0

.option method=gear
.control
set num_threads=1
save v(vdd) v(over_low) v(over_high) v(vo_low) v(vo_high) v(low_source) v(high_source) v(vo_mid) v(over_gate) v(active_charge) v(kick_charge) v(idle_charge)

* one decision a cycle: OVER is read at CLK's fall, when the control logic reads it, and VO is
* then moved for the next decision. Twelve halvings of 0.19 +- 0.09 V leave 0.05 mV, and two
* more cycles check that OVER flips within 1 mV either side of the result.
let cycle = 0
repeat 14
  let stop_at = cycle*10e-6 + 5e-6
  stop when time = $&stop_at
  let cycle = cycle + 1
end
tran 2n 140u 0 50n

let vdd_now = v(vdd)[0]
let low_lo = 0.10
let low_hi = 0.28
let high_lo = 0.10
let high_hi = 0.28
let low_ok = 1
let high_ok = 1
let step = 0
repeat 12
  let last = length(time) - 1
  let low_over = v(over_low)[last]
  let high_over = v(over_high)[last]
  if (low_over > 0.1*vdd_now) & (low_over < 0.9*vdd_now)
    let low_ok = 0
  end
  if (high_over > 0.1*vdd_now) & (high_over < 0.9*vdd_now)
    let high_ok = 0
  end
  if low_over > vdd_now/2
    let low_lo = (low_lo + low_hi)/2
  else
    let low_hi = (low_lo + low_hi)/2
  end
  if high_over > vdd_now/2
    let high_lo = (high_lo + high_hi)/2
  else
    let high_hi = (high_lo + high_hi)/2
  end
  let step = step + 1
  if step < 12
    let low_next = (low_lo + low_hi)/2
    let high_next = vdd_now - (high_lo + high_hi)/2
    alter vlow dc = $&low_next
    alter vhigh dc = $&high_next
    resume
  end
end
let low_v = (low_lo + low_hi)/2
let high_v = (high_lo + high_hi)/2

* check, 1 mV inside the threshold (expect no flag)
let low_next = low_v + 1e-3
let high_next = vdd_now - high_v - 1e-3
alter vlow dc = $&low_next
alter vhigh dc = $&high_next
resume
let last = length(time) - 1
if v(over_low)[last] > 0.1*vdd_now
  let low_ok = 0
end
if v(over_high)[last] > 0.1*vdd_now
  let high_ok = 0
end

* check, 1 mV outside the threshold (expect the flag)
let low_next = low_v - 1e-3
let high_next = vdd_now - high_v + 1e-3
alter vlow dc = $&low_next
alter vhigh dc = $&high_next
resume
let last = length(time) - 1
if v(over_low)[last] < 0.9*vdd_now
  let low_ok = 0
end
if v(over_high)[last] < 0.9*vdd_now
  let high_ok = 0
end
resume

* a search that ends at a bound, reads OVER between the rails or fails its check found nothing
if low_ok & (low_lo > 0.1001) & (low_hi < 0.2799)
  echo "low_v = $&low_v"
end
if high_ok & (high_lo > 0.1001) & (high_hi < 0.2799)
  echo "high_v = $&high_v"
end

* active current over ten whole cycles
meas tran active_start find v(active_charge) at=20u
meas tran active_stop find v(active_charge) at=120u
let active_ua = -(active_stop - active_start)*10e-12/100e-6*1e6
echo "active_ua = $&active_ua"

* power-down current, static
meas tran idle_start find v(idle_charge) at=60u
meas tran idle_stop find v(idle_charge) at=120u
let pd_na = -(idle_stop - idle_start)*10e-12/60e-6*1e9
echo "pd_na = $&pd_na"

* kick: the largest excursion of VO from its source over a whole cycle at mid-scale and over the
* last search decision near each threshold, and the largest charge drawn at mid-scale
let low_error = v(vo_low) - v(low_source)
let high_error = v(vo_high) - v(high_source)
let mid_error = v(vo_mid) - vdd_now/2
meas tran mid_top max mid_error from=60u to=70u
meas tran mid_bottom min mid_error from=60u to=70u
meas tran low_top max low_error from=110u to=114.9u
meas tran low_bottom min low_error from=110u to=114.9u
meas tran high_top max high_error from=110u to=114.9u
meas tran high_bottom min high_error from=110u to=114.9u
meas tran charge_start find v(kick_charge) at=60u
meas tran charge_top max v(kick_charge) from=60u to=70u
meas tran charge_bottom min v(kick_charge) from=60u to=70u
let kicks = vector(6)
let kicks[0] = mid_top
let kicks[1] = -mid_bottom
let kicks[2] = low_top
let kicks[3] = -low_bottom
let kicks[4] = high_top
let kicks[5] = -high_bottom
let charges = vector(2)
let charges[0] = charge_top - charge_start
let charges[1] = charge_start - charge_bottom
let kick_mv = 1000*vecmax(kicks)
let kick_fc = vecmax(charges)
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"

* OVER: high before the hold, low during it, low from the first decision after it (VO in range,
* so the result from before the hold is gone), high again once VO leaves, low in power-down
meas tran over_run_v find v(over_gate) at=35u
meas tran over_hold_v max v(over_gate) from=45.1u to=80u
meas tran over_after_hold_v max v(over_gate) from=80u to=90u
meas tran over_again_v find v(over_gate) at=94u
meas tran over_pd_v max v(over_gate) from=95.1u to=125u
echo "over_run_v = $&over_run_v"
echo "over_hold_v = $&over_hold_v"
echo "over_after_hold_v = $&over_after_hold_v"
echo "over_again_v = $&over_again_v"
echo "over_pd_v = $&over_pd_v"
.endc
.end
