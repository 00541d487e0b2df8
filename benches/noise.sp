noise: input-referred current noise at 10 Hz on the 1 GOhm range, an estimate
.include $ROOT/analog/bias.spice
.include $ROOT/analog/ota.spice

* ngspice has no periodic noise analysis, so this adds the sampled kT/C charge of C1 to the
* amplifier noise that .noise gives, carried to the input through C1 fs (C2 + C3)/(C1 + C2 + C3)
btemperature temperature 0 v=temper
rtemperature temperature 0 1

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 1k
vpd pd 0 0

xbias vdd 0 pd vcm vcmf vcmfb ibm ibb bias
xspare ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinput input vcmf dc 0 ac 1
xota vdd 0 input out out ibm pd ota
cload out 0 1p

.control
set num_threads=1
op
let kelvin = 273.15 + v(temperature)
* the sweep starts at 10 Hz so that its first point is the figure's frequency
noise v(out) vinput dec 20 10 1meg
setplot noise1
let en_10hz = inoise_spectrum[0]
let first_hz = frequency[0]
echo "first frequency = $&first_hz Hz"
let c1 = 252e-15
let c23 = 1008e-15
let fs = 100e3
let sampled = 4 * 1.380649e-23 * op1.kelvin * c1 * fs
echo "estimate only: sampled kT/C of C1 plus .noise of the amplifier, no periodic noise analysis"
let carried = en_10hz * c1 * fs * c23 / (c1 + c23)
let input_fa = sqrt(sampled + carried^2) * 1e15
let amplifier_nv = en_10hz * 1e9
echo "amplifier_nv = $&amplifier_nv"
echo "input_fa = $&input_fa"
.endc
.end
