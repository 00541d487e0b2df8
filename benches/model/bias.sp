bias: BIASOK's delay after the PD release, the bias cell alone with the amplifiers' bias diodes as loads
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
xbias vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias

* the main and buffer amplifiers' bias inputs, and BIASOK's two gates with their wire
xloadm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibm ibm 0 10f
cw_ibb ibb 0 10f
cw_biasok biasok 0 10f

.control
set num_threads=1
save v(biasok)
tran 10n 60u 0 100n
meas tran biasok_pd max v(biasok) from=0 to=1u
meas tran biasok_at when v(biasok)=@HALF_VDD@ rise=1
* from the 50% point of PD's fall
let bias_start = biasok_at - 1.0025u
let biasok_pd_v = biasok_pd
echo "bias_start = $&bias_start"
echo "biasok_pd_v = $&biasok_pd_v"
.endc
.end
