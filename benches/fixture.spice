* supply through 1 ohm, ramped from vdd_start over the deck's ramp time
vsupply vdd_source 0 pwl(0 {vdd_start} {ramp} {vdd})
rsupply vdd_source vdd 1

* reference from the host's buffer, on the same supply
vreference vcm_source 0 pwl(0 {vdd_start/2} {ramp} {vdd/2})
rreference vcm_source vcm 1k

* clock, PD and RANGE through 500 ohm from sources in each deck; the clock's high time is t1
rclock clk_source clk 500
rpd pd_source pd 500
rrange range_source range 500

* detector: a voltage ramp into 1.25 pF makes the current
rdetector detector_source detector 10k
cdetector detector in 1.25p
cshunt in 0 5p

* output loads
cload out 0 2p
cready ready 0 1p
covr ovr 0 1p

xdut vdd 0 in out vcm clk range pd ready ovr picoamp

* KLU factors the transient decks that share this fixture about 15% faster than the default
* solver; the noise and pm decks do not include the fixture, and KLU breaks .noise
.option klu
