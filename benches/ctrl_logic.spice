* ctrl as its RTL, run by Icarus inside ngspice (make ctrl-vvp builds the image)
* the bridges read the pins at half the supply and drive READY, OVR and CRANGE rail to rail; an
* XSPICE device makes ngspice lower trtol to 1 unless xtrtol is set, which signoff/picoamp.toml does
.subckt ctrl VDD VSS CLK PD BIASOK RANGE LOST OVER READY OVR CRANGE
aread [CLK PD BIASOK RANGE LOST OVER] [clk_d pd_d biasok_d range_d lost_d over_d] ctrl_read
.model ctrl_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
alogic [clk_d pd_d biasok_d range_d lost_d over_d] [ready_d ovr_d crange_d] ctrl_rtl
* every output is scheduled 200 ns after the input that moves it, as long as the decks' step
* ceiling, so that d_cosim never cuts back a step that the analog solver has taken: with the default
* 1 ns, a cut at the clock-loss flag failed to converge, the analog time fell behind Icarus's, and
* the run ended in a time reversal error
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=200n
adrive [ready_d ovr_d crange_d] [READY OVR CRANGE] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends ctrl
