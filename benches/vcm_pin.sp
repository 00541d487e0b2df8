vcm_pin: charge drawn from VCM, OUT's settling and droop at +3 nA, -3 nA and zero on 100 MOhm and +0.3 nA on 1 GOhm
.include $ROOT/analog/picoamp.spice
.include $ROOT/benches/ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u cpin=0
.include $ROOT/benches/fixture.spice

* host's decoupling at the pin, absent by default
cpin vcm 0 {cpin}

* charge meter: v(vcm_charge) is the charge drawn from vreference, 1 V a pC. meas integ over the
* saved points misses a few fC at each edge against the solver's own integration, so the current
* is integrated on a capacitor instead; the 1e15 ohm leak only gives the operating point a path
fcharge vcm_charge 0 vreference 1
ccharge vcm_charge 0 1p
rcharge vcm_charge 0 1e15
.ic v(vcm_charge)=0

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})

* powered down until 1 us, so that every run wakes through the hold sequence
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
* 1 GOhm from 453.3 us, a third into a t1
vrange range_source 0 pwl(0 0 453.3u 0 453.305u {vdd})

* 2.4 mV/us into 1.25 pF is 3 nA: +3 nA from the start, -3 nA from 153.3 us, zero from 303.3 us
* and +0.3 nA from 453.3 us, each change a third into a t1; 1 GOhm follows zero, so that its loop
* starts near its final level
vdetector detector_source 0 pwl(0 0 153.3u 0.36792 303.3u 0.00792 453.3u 0.00792 1063.3u 0.15432)

.csparam period={period}
.csparam duty={duty}
.csparam clock_start={clock_start}
.csparam reference={vdd/2}

.control
set num_threads=1
save v(out) v(vcm) v(vcm_charge)
tran 20n 1063u 0 200n

* the last three of each case's cycles are measured, from the 50% points of the edges; the 1 GOhm
* loop is given 57 cycles after the RANGE edge, since it settles to 1% in about 37
let pin = abs(v(vcm) - reference)
let first_cycles = vector(4)
let first_cycles[0] = 12
let first_cycles[1] = 27
let first_cycles[2] = 42
let first_cycles[3] = 102
let case_index = 0
foreach case pos neg zero gohm
  let first = clock_start + 2.5n + first_cycles[case_index]*period
  let last = first + 3*period
  meas tran q_first_$case find v(vcm_charge) at=$&first
  meas tran q_last_$case find v(vcm_charge) at=$&last
  let cycle_fc_$case = (q_last_$case - q_first_$case)/3*1e3
  let mean_na_$case = cycle_fc_$case*1e-6/period
  print cycle_fc_$case mean_na_$case

  foreach cycle 1 2 3
    set tag = $case$cycle
    let rise = first + ($cycle - 1)*period
    let rise_end = rise + 1u
    let fall = rise + duty*period
    let fall_end = fall + 1u
    let pin_end = fall + 100n
    let before = rise - 0.1u
    let kick_start = rise + 10n
    let t1_end = fall - 0.5u
    let t2_start = fall + 0.1u
    let t2_end = rise + period - 0.1u

    * charge in the microsecond after each edge
    meas tran q_rise_$tag find v(vcm_charge) at=$&rise
    meas tran q_rise_end_$tag find v(vcm_charge) at=$&rise_end
    meas tran q_fall_$tag find v(vcm_charge) at=$&fall
    meas tran q_fall_end_$tag find v(vcm_charge) at=$&fall_end
    let rise_fc_$tag = (q_rise_end_$tag - q_rise_$tag)*1e3
    let fall_fc_$tag = (q_fall_end_$tag - q_fall_$tag)*1e3

    * pin excursion after the fall
    * the dip is a nanosecond wide and only the solver's own steps resolve it
    meas tran pin_$tag max pin from=$&fall to=$&pin_end
    let pin_mv_$tag = pin_$tag*1e3

    * settling in t1
    * the error is forced high before the rise, so that a cycle which never leaves the band reads
    * as settled at the edge instead of failing the measure
    meas tran t1_out_$tag find v(out) at=$&t1_end
    let error_$tag = abs(v(out) - t1_out_$tag) + (time lt rise)
    meas tran settled_$tag when error_$tag=0.3m cross=last from=$&before to=$&t1_end
    meas tran kick_$tag max error_$tag from=$&kick_start to=$&t1_end
    let settle_us_$tag = (settled_$tag - rise)*1e6
    let kick_mv_$tag = kick_$tag*1e3

    * droop in t2
    * measured from a level near OUT's own, because meas keeps seven digits
    meas tran t2_out_$tag find v(out) at=$&t2_start
    let change_$tag = (v(out) - t2_out_$tag)*1e6
    meas tran droop_$tag pp change_$tag from=$&t2_start to=$&t2_end
    let droop_uv_$tag = droop_$tag

    print rise_fc_$tag fall_fc_$tag pin_mv_$tag settle_us_$tag kick_mv_$tag droop_uv_$tag
  end
  let case_index = case_index + 1
end
.endc
.end
