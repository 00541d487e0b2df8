step_core: 0 to 3 nA step on the 100 MOhm range, the drawn core alone with ideal bias, clocks and filter
.include $ROOT/analog/core.spice
.param period=10u

* ideal supply, reference and bias current (the bias cell's design value)
vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
vcmf vcmf vcm 0
ibias vdd ib 2u

* powered down until 1 us; hold released at 12 us, where clkgen's second release stage would
* open it, and the phases run from there with 30 ns gaps and 1 ns edges
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrange range 0 0
vhold hold 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
vp1 p1 0 pulse(0 {vdd} 12.035u 1n 1n 4.969u {period})
vp1b p1b 0 pulse({vdd} 0 12.035u 1n 1n 4.969u {period})
vp2 p2 0 pulse({vdd} 0 12.005u 1n 1n 5.029u {period})
vp2b p2b 0 pulse(0 {vdd} 12.005u 1n 1n 5.029u {period})

* detector as in the whole-circuit fixture; the step lands a third into a t1 at 103.3 us
vdetector detector_source 0 pwl(0 0 103.3u 0 250u 0.3528)
rdetector detector_source detector 10k
cdetector detector in 1.25p
cshunt in 0 5p

xdut vdd 0 in vo vcm vcmf ib p1 p1b p2 p2b range pd hold core

* the output filter's network with ideal switches and capacitors (25 fF units, as the 3.4 um MIM
* units of scf's schematic); the buffer is a single-pole amplifier of gain 10^4 and 10 MHz unity gain, whose pole gives its
* output a state of its own (a gain with no pole there stalled the time step at ss_cold)
.model phase_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
s31 vo st p1 0 phase_switch
s32 st g p2 0 phase_switch
s33 d1 vcm p1 0 phase_switch
s34 d2 vcm p1 0 phase_switch
s35 d1 g p2 0 phase_switch
s36 d2 ob p2 0 phase_switch
sout ob out p1 0 phase_switch
csample st 0 450f
cdamp d1 d2 450f
chold g ob 50f
coutput out 0 250f
egain gain vcm vcm g 1e4
rpole gain pole 1meg
cpole pole vcm 160p
ebuffer ob vcm pole vcm 1
cload out 0 2p

* KLU factors these decks about 15% faster than the default solver
.option klu

.control
set num_threads=1
save v(out) v(vo) i(vsupply)
tran 20n 250u 0 200n
let idd = -i(vsupply)
wrdata step.dat v(out) v(vo) idd
.endc
.end
