core: the drawn core and the filter with ideal phases; zero then 3 nA on 100 MOhm, then -0.3 nA on 1 GOhm
.include @HEADER@
.include @NETLIST@
@PARAMS@

vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
xbias vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias

* powered down until 1 us, hold released where clkgen's second release stage would open it;
* the phases then run with 30 ns gaps and 1 ns edges, t1 from release + 35 ns
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
vp1 p1 0 pulse(0 {vdd} {release + 35n} 1n 1n {t1 - 31n} {period})
vp1b p1b 0 pulse({vdd} 0 {release + 35n} 1n 1n {t1 - 31n} {period})
vp2 p2 0 pulse({vdd} 0 {release + 5n} 1n 1n {t1 + 29n} {period})
vp2b p2b 0 pulse(0 {vdd} {release + 5n} 1n 1n {t1 + 29n} {period})

* the current and RANGE change in the middle of a t2; RANGE's latch is open then
vrange range 0 pwl(0 0 {change_range} 0 {change_range + 1n} {vdd})
iinput 0 in pwl(0 {first_current} {change_current} {first_current} {change_current + 1n} {second_current}
+ {change_range} {second_current} {change_range + 1n} {third_current})
cinput in 0 {input_capacitance}

xcore vdd 0 in vo vcm vcmf ibm p1 p1b p2 p2b range pd hold core
xscf vdd 0 vo out vcm vcmfb ibb p1 p1b p2 p2b pd hold 0 scf
cw_vo vo 0 10f
cload out 0 2p

.option klu

.control
set num_threads=1
save v(in) v(vo) v(out) v(vcm) v(xcore.xnet_b)
tran 20n @STOP@ 0 200n
wrdata core.dat v(in) v(vo) v(out) v(vcm) v(xcore.xnet_b)
.endc
.end
