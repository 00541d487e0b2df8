noise: input-referred current noise at 10 Hz on the 1 GOhm range, an estimate
.include $ROOT/analog/bias.spice
.include $ROOT/analog/ota.spice
.include $ROOT/analog/core.spice

* ngspice has no periodic noise analysis, so this adds the sampled kT/C charge of C1 to the
* amplifier noise that .noise gives, carried to the input through C1 fs (C2 + C3)/(C1 + C2 + C3)
btemperature temperature 0 v=temper
rtemperature temperature 0 1

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 1k
vpd pd 0 0

xbias vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias
xspare ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinput input vcmf dc 0 ac 1
xota vdd 0 input out out ibm pd ota
cload out 0 1p

* the core's own capacitors at this corner, frozen in t1 or t2 on 1 GOhm, amplifier unbiased:
* the input sees Cf alone in t2 and Cf plus C1 in series with C2 + C3 in t1
vprobe probe_in vcm dc 0 ac 1
vvo probe_vo vcm 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrange range 0 {vdd}
xcore vdd 0 probe_in probe_vo vcm vcm 0 p1 p1b p2 p2b range pd pd core

.control
set num_threads=1
op
let kelvin = 273.15 + v(temperature)
let high = v(vdd)
set kelvin = $&kelvin
set high = $&high

* the sweep starts at 10 Hz so that its first point is the figure's frequency
noise v(out) vinput dec 20 10 1meg
setplot noise1
let en_10hz = inoise_spectrum[0]
let first_hz = frequency[0]
echo "first frequency = $&first_hz Hz"
set amplifier = $&en_10hz

* capacitances from the core's netlist at this corner
ac lin 1 10k 10k
let t1_farad = -imag(i(vprobe)) / (2 * pi * 10e3)
let divided = real(v(xcore.xnet.b))
set t1_farad = $&t1_farad
set divided = $&divided
alter vp1 dc = 0
alter vp1b dc = $high
alter vp2 dc = $high
alter vp2b dc = 0
ac lin 1 10k 10k
let t2_farad = -imag(i(vprobe)) / (2 * pi * 10e3)
let series = $t1_farad - t2_farad
let c1 = series / (1 - $divided)
let c23 = c1 * (1 - $divided) / $divided
let c1_ff = c1 * 1e15
let c23_ff = c23 * 1e15
echo "c1_ff = $&c1_ff"
echo "c23_ff = $&c23_ff"

let fs = 100e3
let sampled = 4 * 1.380649e-23 * $kelvin * c1 * fs
echo "estimate only: sampled kT/C of C1 plus .noise of the amplifier, no periodic noise analysis"
let carried = $amplifier * series * fs
let input_fa = sqrt(sampled + carried^2) * 1e15
let amplifier_nv = $amplifier * 1e9
echo "amplifier_nv = $&amplifier_nv"
echo "input_fa = $&input_fa"
.endc
.end
