pm: loop gain of each amplifier in its frozen phase networks, by voltage and current injection
.include $ROOT/analog/bias.spice
.include $ROOT/analog/ota.spice
.include $ROOT/analog/feedback.spice
.include $ROOT/analog/scf.spice
.include $ROOT/analog/overrange.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 1k
vpd pd 0 0

* phases, range and hold held at dc, switched between the analyses
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrange range 0 0
vhold hold 0 0

* the range latch is opaque in a frozen t1, and its operating point lands in the 1 GOhm state
* whatever RANGE is, so its stored node is set through 1 kohm for each t1 analysis and let go
* (1 Tohm) for t2, where the latch is transparent again
vlatch latch_set 0 {vdd}
rlatch latch_set xfeedback.range_n 1k

* main amplifier, broken between its output devices and VO; vinj carries the voltage injection
* and iinj the current injection (Middlebrook's double injection, Tian's two runs)
xbias_main vdd 0 pd vcm vcmf_main vcmfb_main ibm_main ibb_main 0 biasok_main bias
xota_main vdd 0 vcmf_main in drive_main ibm_main pd ota
vinj_main drive_main vo dc 0 ac 0
iinj_main 0 vo dc 0 ac 0
xfeedback vdd 0 in vo vcm p1 p1b p2 p2b range pd hold feedback
xscf_load vdd 0 vo out vcm vcmfb_main ibb_main p1 p1b p2 p2b pd hold 0 scf
xover vdd 0 vo p2 p2b pd hold over overrange
cload out 0 2p
* 1 GOhm sets the dc point of the otherwise floating input and is far above Cf near crossover
rdc_main vo in 1g

* the drawn core's wiring at its two ports, from its extraction (make couplings), and the top
* level's estimate on VO; the core's schematics carry none, and the injection needs the amplifier
* and network apart
cw_in in 0 25f
cw_vo vo 0 67f
cw_in_vo in vo 7f
cw_vo_top vo 0 10f

* detector on the input
rdetector detector in_detector 10k
cdetector in_detector in 1.25p
cshunt in 0 5p
vdetector detector 0 0

* buffer amplifier of the filter, broken between its output devices and ob, its sampled node
* held at the reference
xbias_buffer vdd 0 pd vcm vcmf_spare vcmf_buffer ibm_spare ibb_buffer 0 biasok_buffer bias
xspare ibm_spare ibm_spare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_buffer vdd 0 vcmf_buffer g drive_buffer ibb_buffer pd ota
vinj_buffer drive_buffer ob dc 0 ac 0
iinj_buffer 0 ob dc 0 ac 0
xfilter vdd 0 vcm_sample out_buffer vcm g ob p1 p1b p2 p2b pd hold 0 filter
rsample vcm_sample vcm 1
cload_buffer out_buffer 0 2p
rdc_buffer ob g 1g

.control
set num_threads=1
save v(vo) v(drive_main) v(ob) v(drive_buffer) v(vdd) v(xfeedback.range_q) i(vinj_main) i(vinj_buffer)

* ac runs make plots of their own, so the operating points' figures are kept as variables;
* every network gets its operating point and then, for each amplifier in turn, a run with the
* voltage injection and a run with the current injection, so that neither loop is driven while
* the other is read; the loop gain is (Tv Ti - 1)/(Tv + Ti + 2)

* t1 on 100 MOhm
op
let high = v(vdd)
let range_q = v(xfeedback.range_q)
set high = "$&high"
set range_t1r0 = "$&range_q"

* main, t1 100 MOhm: voltage run ac1, current run ac2
alter @vinj_main[acmag] = 1
alter @iinj_main[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_main)/v(vo)
alter @vinj_main[acmag] = 0
alter @iinj_main[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_main)/(1 + i(vinj_main))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_main[acmag] = 0

* buffer, t1: voltage run ac3, current run ac4
alter @vinj_buffer[acmag] = 1
alter @iinj_buffer[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_buffer)/v(ob)
alter @vinj_buffer[acmag] = 0
alter @iinj_buffer[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_buffer)/(1 + i(vinj_buffer))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_buffer[acmag] = 0

* t1 on 1 GOhm
alter vrange dc = $high
alter vlatch dc = 0
op
let range_q = v(xfeedback.range_q)
set range_t1r1 = "$&range_q"

* main, t1 1 GOhm: voltage run ac5, current run ac6
alter @vinj_main[acmag] = 1
alter @iinj_main[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_main)/v(vo)
alter @vinj_main[acmag] = 0
alter @iinj_main[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_main)/(1 + i(vinj_main))
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_main[acmag] = 0

* t2
alter rlatch = 1e12
alter vrange dc = 0
alter vp1 dc = 0
alter vp1b dc = $high
alter vp2 dc = $high
alter vp2b dc = 0
op
let range_q = v(xfeedback.range_q)
set range_t2 = "$&range_q"

* main, t2: voltage run ac7, current run ac8
alter @vinj_main[acmag] = 1
alter @iinj_main[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_main)/v(vo)
alter @vinj_main[acmag] = 0
alter @iinj_main[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_main)/(1 + i(vinj_main))
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_main[acmag] = 0

* buffer, t2: voltage run ac9, current run ac10
alter @vinj_buffer[acmag] = 1
alter @iinj_buffer[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_buffer)/v(ob)
alter @vinj_buffer[acmag] = 0
alter @iinj_buffer[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_buffer)/(1 + i(vinj_buffer))
let loop = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_buffer[acmag] = 0

* wake-up hold: t2 switches closed, VO tied to IN and ob to g as followers
alter vhold dc = $high
op

* main, hold: voltage run ac11, current run ac12
alter @vinj_main[acmag] = 1
alter @iinj_main[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_main)/v(vo)
alter @vinj_main[acmag] = 0
alter @iinj_main[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_main)/(1 + i(vinj_main))
let loop = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_main[acmag] = 0

* buffer, hold: voltage run ac13, current run ac14
alter @vinj_buffer[acmag] = 1
alter @iinj_buffer[acmag] = 0
ac dec 40 100 1g
let tv = -v(drive_buffer)/v(ob)
alter @vinj_buffer[acmag] = 0
alter @iinj_buffer[acmag] = 1
ac dec 40 100 1g
let ti = -i(vinj_buffer)/(1 + i(vinj_buffer))
let loop = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_deg at=fu
alter @iinj_buffer[acmag] = 0

* range_q is low on 100 MOhm; a latch in the wrong state leaves t1_deg unprinted, so the row fails
let t1_100m_deg = 180 + ac2.phase
let t1_1g_deg = 180 + ac6.phase
let t1_deg = min(t1_100m_deg, t1_1g_deg)
let t2_deg = 180 + ac8.phase
let hold_deg = 180 + ac12.phase
let buffer_t1_deg = 180 + ac4.phase
let buffer_t2_deg = 180 + ac10.phase
let buffer_hold_deg = 180 + ac14.phase
let buffer_deg = min(buffer_t1_deg, min(buffer_t2_deg, buffer_hold_deg))
let fu_t1_100m_khz = ac2.fu/1e3
let fu_t1_1g_khz = ac6.fu/1e3
let fu_t2_khz = ac8.fu/1e3
let fu_hold_khz = ac12.fu/1e3
let fu_buffer_t1_khz = ac4.fu/1e3
let fu_buffer_t2_khz = ac10.fu/1e3
let fu_buffer_hold_khz = ac14.fu/1e3
echo "range latch range_q, t1 100 MOhm: $range_t1r0 V, t1 1 GOhm: $range_t1r1 V, t2 RANGE 0: $range_t2 V"
echo "fu_t1_100m_khz = $&fu_t1_100m_khz"
echo "fu_t1_1g_khz = $&fu_t1_1g_khz"
echo "fu_t2_khz = $&fu_t2_khz"
echo "fu_hold_khz = $&fu_hold_khz"
echo "fu_buffer_t1_khz = $&fu_buffer_t1_khz"
echo "fu_buffer_t2_khz = $&fu_buffer_t2_khz"
echo "fu_buffer_hold_khz = $&fu_buffer_hold_khz"
echo "t1_100m_deg = $&t1_100m_deg"
echo "t1_1g_deg = $&t1_1g_deg"
if $range_t1r0 < 0.1*$high & $range_t1r1 > 0.9*$high & $range_t2 < 0.1*$high
  echo "t1_deg = $&t1_deg"
else
  echo "pm: the range latch did not hold the state set for an analysis"
end
echo "t2_deg = $&t2_deg"
echo "hold_deg = $&hold_deg"
echo "buffer_t1_deg = $&buffer_t1_deg"
echo "buffer_t2_deg = $&buffer_t2_deg"
echo "buffer_hold_deg = $&buffer_hold_deg"
echo "buffer_deg = $&buffer_deg"
.endc
.end
