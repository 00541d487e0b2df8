pm: loop gain of each amplifier in its frozen phase network
.include $ROOT/analog/bias.spice
.include $ROOT/analog/ota.spice
.include $ROOT/analog/feedback.spice
.include $ROOT/analog/scf.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 1k
vpd pd 0 0

* phases and range held at dc, switched between the analyses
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

* main amplifier, series injection at its output (Middlebrook), loop gain -v(drive)/v(vo)
xbias_main vdd 0 pd vcm vcmf_main vcmfb_main ibm_main ibb_main 0 biasok_main bias
xota_main vdd 0 vcmf_main in drive_main ibm_main pd ota
vinj_main drive_main vo ac 1
xfeedback vdd 0 in vo vcm p1 p1b p2 p2b range pd hold feedback
xscf_load vdd 0 vo out vcm vcmfb_main ibb_main p1 p1b p2 p2b pd hold 0 scf
cload out 0 2p
* 1 GOhm sets the dc point of the otherwise floating input and is far above Cf near crossover
rdc_main vo in 1g

* the drawn core's wiring at its two ports, from its extraction (make couplings); the core's
* schematics carry none, and the series injection needs the amplifier and network apart
cw_in in 0 25f
cw_vo vo 0 58f
cw_in_vo in vo 7f

* detector on the input
rdetector detector in_detector 10k
cdetector in_detector in 1.25p
cshunt in 0 5p
vdetector detector 0 0

* buffer amplifier of the filter, sampled node held at the reference
xbias_buffer vdd 0 pd vcm vcmf_spare vcmf_buffer ibm_spare ibb_buffer 0 biasok_buffer bias
xspare ibm_spare ibm_spare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_buffer vdd 0 vcmf_buffer g drive_buffer ibb_buffer pd ota
vinj_buffer drive_buffer ob ac 1
xfilter vdd 0 vcm_sample out_buffer vcm g ob p1 p1b p2 p2b pd pd 0 filter
rsample vcm_sample vcm 1
cload_buffer out_buffer 0 2p
rdc_buffer ob g 1g

.control
set num_threads=1
save v(vo) v(drive_main) v(ob) v(drive_buffer) v(vdd) v(xfeedback.range_q)
op
let high = v(vdd)
let range_t1r0 = v(xfeedback.range_q)

* t1 on 100 MOhm
ac dec 40 100 1g
let main = -v(drive_main)/v(vo)
let buffer = -v(drive_buffer)/v(ob)
meas ac fu_t1r0 when vdb(main)=0 fall=1
meas ac phase_t1r0 find vp(main) at=fu_t1r0
meas ac fu_buffer_t1 when vdb(buffer)=0 fall=1
meas ac phase_buffer_t1 find vp(buffer) at=fu_buffer_t1

* t1 on 1 GOhm
alter vrange dc = op1.high
alter vlatch dc = 0
op
let range_t1r1 = v(xfeedback.range_q)
ac dec 40 100 1g
let main = -v(drive_main)/v(vo)
meas ac fu_t1r1 when vdb(main)=0 fall=1
meas ac phase_t1r1 find vp(main) at=fu_t1r1

* t2
alter rlatch = 1e12
alter vrange dc = 0
alter vp1 dc = 0
alter vp1b dc = op1.high
alter vp2 dc = op1.high
alter vp2b dc = 0
op
let range_t2 = v(xfeedback.range_q)
ac dec 40 100 1g
let main = -v(drive_main)/v(vo)
let buffer = -v(drive_buffer)/v(ob)
meas ac fu_t2 when vdb(main)=0 fall=1
meas ac phase_t2 find vp(main) at=fu_t2
meas ac fu_buffer_t2 when vdb(buffer)=0 fall=1
meas ac phase_buffer_t2 find vp(buffer) at=fu_buffer_t2

* wake-up hold: t2 switches closed, VO tied to IN as a follower
alter vhold dc = op1.high
ac dec 40 100 1g
let main = -v(drive_main)/v(vo)
meas ac fu_hold when vdb(main)=0 fall=1
meas ac phase_hold find vp(main) at=fu_hold

* range_q is low on 100 MOhm; a latch in the wrong state leaves t1_deg unprinted, so the row fails
let t1_100m_deg = 180 + 180/pi*ac1.phase_t1r0
let t1_1g_deg = 180 + 180/pi*ac2.phase_t1r1
let t1_deg = min(t1_100m_deg, t1_1g_deg)
let t2_deg = 180 + 180/pi*ac3.phase_t2
let buffer_deg = 180 + 180/pi*min(ac1.phase_buffer_t1, ac3.phase_buffer_t2)
let hold_deg = 180 + 180/pi*ac4.phase_hold
let fu_t1_100m_khz = ac1.fu_t1r0/1e3
let fu_t1_1g_khz = ac2.fu_t1r1/1e3
echo "range latch range_q, t1 100 MOhm: $&op1.range_t1r0 V, t1 1 GOhm: $&op2.range_t1r1 V, t2 RANGE 0: $&op3.range_t2 V"
echo "crossover, main t2: $&ac3.fu_t2 Hz, hold: $&ac4.fu_hold Hz"
echo "crossover, buffer t1: $&ac1.fu_buffer_t1 Hz, t2: $&ac3.fu_buffer_t2 Hz"
echo "fu_t1_100m_khz = $&fu_t1_100m_khz"
echo "fu_t1_1g_khz = $&fu_t1_1g_khz"
echo "t1_100m_deg = $&t1_100m_deg"
echo "t1_1g_deg = $&t1_1g_deg"
if op1.range_t1r0 < 0.1*op1.high & op2.range_t1r1 > 0.9*op1.high & op3.range_t2 < 0.1*op1.high
  echo "t1_deg = $&t1_deg"
else
  echo "pm: the range latch did not hold the state set for an analysis"
end
echo "t2_deg = $&t2_deg"
echo "buffer_deg = $&buffer_deg"
echo "hold_deg = $&hold_deg"
.endc
.end
