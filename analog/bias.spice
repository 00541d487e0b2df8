.include reffilter.spice

.subckt bias VDD VSS PD VCM VCMF VCMFB IBM IBB ITIM BIASOK

* pd inverse
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage

* beta multiplier, k = 8
xmn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l 8 keeps it near weak inversion
xmn2a pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units of xmn1
xmn2b pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2e pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2f pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2g pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2h pgate ngate nres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb nres VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ about 75 mv across it sets 2.6 ua

* pmos mirror, 0.5 ua units
xmp1a ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom at ss cold, l 2 for supply rejection
xmp1b ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1c ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1d ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1e ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2a pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2d pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2e pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs, four units each
xmma IBM pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 of 5 units gives 2 ua
xmmb IBM pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmc IBM pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmd IBM pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmba IBB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbb IBB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc IBB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd IBB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock-loss timer current, twelve units in series for a twelfth of a unit (about 45 nA at tt)
xmt01 tim1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the mirror's own unit, so that the ratio holds over the corners
xmt02 tim2 pgate tim1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt03 tim3 pgate tim2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt04 tim4 pgate tim3 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt05 tim5 pgate tim4 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt06 tim6 pgate tim5 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt07 tim7 pgate tim6 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt08 tim8 pgate tim7 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt09 tim9 pgate tim8 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10 tim10 pgate tim9 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt11 tim11 pgate tim10 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12 ITIM pgate tim11 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* the pull-up stays on while the loop runs. its current (about 0.1 ua at
* ff hot) is the only static current of the start-up
xsuen pullup PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in pd
* 40 um in four keeps it weak; a single 0.42/20 pfet falls in a model bin with negative pclm at ss
xsupa pullmid1 ngate pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupb pullmid2 ngate pullmid1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupc pullmid3 ngate pullmid2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupd kick ngate pullmid3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsusn kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmn1, far stronger than the pull-up
xsukn pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only tips the loop

* bias-ready current check
* half a mirror unit against half of xmn1 degenerated by sixteen units of xrb. the
* degenerated half wins until the loop runs at about half its current, a threshold
* set by ratios of resistors and sizes, so that it holds over process
xokpa okmid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two mirror units in series for half a unit
xokpb sense pgate okmid VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xokn sense ngate okdeg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmn1, five times the copy at low current
xokr01 okdeg okr01 VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ units of xrb
xokr02 okr01 okr02 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr03 okr02 okr03 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr04 okr03 okr04 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr05 okr04 okr05 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr06 okr05 okr06 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr07 okr06 okr07 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr08 okr07 okr08 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr09 okr08 okr09 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr10 okr09 okr10 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr11 okr10 okr11 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr12 okr11 okr12 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr13 okr12 okr13 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr14 okr13 okr14 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr15 okr14 okr15 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokr16 okr15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28
xokhys okr14 notok VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts two units until ready for hysteresis, a few kohm against 58k
xokpd sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sense in pd, long for low leakage

* bias-ready supply check, vdd above the vgs of xokd plus the vsg of xoksp
xoklp level pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of a unit
xokd level level VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, near weak inversion for a low vgs
xoksp supplyok level VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width puts the trip at 1.2 v at ff hot and 1.45 v at ss cold
xoksa supplyok ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 na
xoksb supplyok ngate okhold VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ doubles the load until ready, for hysteresis
xoksw okhold notok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, min width

* bias-ready output
* notok falls only through xokst, a small copy of the loop current, into xokc, in
* 1 to 3 us. a shorter pass of the checks, such as the start-up overshoot, is not
* seen, and with no loop current the flag can't rise
xoknpa notok sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xoknpb notok supplyok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoknpc notok pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoknna notok sense oknand1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, xokst sets the current
xoknnb oknand1 supplyok oknand2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoknnc oknand2 pdb okstarve VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokst okstarve ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 na, as xoksa
xokc notok VDD sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 45 ff, to vdd so that notok rides up with a supply ramp
xokop BIASOK notok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of ns into the logic's clear inputs, long for low leakage
xokon BIASOK notok VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xokop for a mid-supply trip

* pd switches
xoffp pgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds static nodes only, long for leakage
xoffn ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffk kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference filters, one for each amplifier so that neither kicks the other
xfiltm VSS VCM VCMF reffilter
xfiltb VSS VCM VCMFB reffilter

* wire loads
cw_ngate ngate VSS 2f
cw_pgate pgate VSS 5f
cw_nres nres VSS 1.5f
cw_kick kick VSS 1f
cw_pdb pdb VSS 2f
cw_sense sense VSS 1f
cw_level level VSS 1f
cw_supplyok supplyok VSS 1f
cw_notok notok VSS 1f
cw_biasok BIASOK VSS 2f
cw_vcmf VCMF VSS 5f
cw_vcmfb VCMFB VSS 5f

.ends bias
