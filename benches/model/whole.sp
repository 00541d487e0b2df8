whole: the whole circuit at 3 nA DC on the 100 MOhm range, woken at 9 us, for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/picoamp.spice
.include ctrl_logic.spice
.param period=10u duty=0.5 clock_start=2u vdd_start={vdd} ramp=10u
.include @ROOT@/benches/fixture.spice

vclock clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n {duty*period-5n} {period})
vpd pd_source 0 pwl(0 {vdd} 9u {vdd} 9.005u 0)
vrange range_source 0 0

* 3 nA: 2400 V/s into 1.25 pF
vdetector detector_source 0 pwl(0 0 @STOP@ @RAMP_END@)

.control
set num_threads=1
set xtrtol=2
save v(out) v(vcm)
tran 20n @STOP@ 0 200n
wrdata whole.dat v(out) v(vcm)
.endc
.end
