* supply through 1 ohm, ramped over 10 us from vdd_start
vsupply vdd_source 0 pwl(0 {vdd_start} 10u {vdd})
rsupply vdd_source vdd 1

* reference from the host buffer
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 1k

* bench clock, high time is t1
vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})
rclock clk_source clk 500

* control pins
rpd pd_source pd 500
rrange range_source range 500

* detector: a voltage ramp into 1.25 pF makes the current
rdetector detector_source detector 10k
cdetector detector in 1.25p
cshunt in 0 5p

* output loads
cload out 0 2p
cready ready 0 1p

xdut vdd 0 in out vcm clk range pd ready picoamp

* KLU factors the transient decks that share this fixture about 15% faster than the default
* solver; the noise and pm decks do not include the fixture, and KLU breaks .noise
.option klu
