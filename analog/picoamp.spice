.subckt picoamp VDD VSS IN OUT VCM CLK RANGE PD READY OVR
xbias VDD VSS PD VCM vcmf vcmfb ibm ibb itim biasok bias
xclk VDD VSS CLK PD biasok itim p1 p1b p2 p2b hold lost clkgen
xcore VDD VSS IN vo VCM vcmf ibm p1 p1b p2 p2b crange PD hold core
xscf VDD VSS vo OUT VCM vcmfb ibb p1 p1b p2 p2b PD hold READY scf
xover VDD VSS vo p2 p2b PD hold over overrange
xctrl VDD VSS CLK PD biasok RANGE lost over READY OVR crange ctrl

* estimated top-level routing
cw_vo vo VSS 10f
cw_vcmf vcmf VSS 10f
cw_vcmfb vcmfb VSS 10f
cw_ibm ibm VSS 5f
cw_ibb ibb VSS 5f
cw_itim itim VSS 5f
cw_p1 p1 VSS 20f
cw_p1b p1b VSS 20f
cw_p2 p2 VSS 20f
cw_p2b p2b VSS 20f
cw_hold hold VSS 10f
cw_lost lost VSS 5f
cw_biasok biasok VSS 5f
cw_over over VSS 5f
cw_crange crange VSS 5f
.ends picoamp
