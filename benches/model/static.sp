static: both amplifiers as followers, as at wake-up, for their offsets; one unit of each MIM size for its capacitance at the corner
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
vpd pd 0 0
vrange range 0 0

* hold and t2, as between PD release and the first t1
vhold hold 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xbias vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias
xcore vdd 0 in vo vcm vcmf ibm p1 p1b p2 p2b range pd hold core
xscf vdd 0 vo out vcm vcmfb ibb p1 p1b p2 p2b pd hold 0 scf
cload out 0 2p

@MIM_UNITS@

.control
set num_threads=1
op
let vos_main = v(in) - v(vcmf)
let vos_buffer = v(xscf.g) - v(vcmfb)
let ibias = -i(vsupply)
echo "vos_main = $&vos_main"
echo "vos_buffer = $&vos_buffer"
echo "idd = $&ibias"
@MIM_MEASURES@
.endc
.end
