ota: the main amplifier's open-loop gain at 10 Hz against its output level, biased by the bias cell
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
vpd pd 0 0
xbias vdd 0 pd vcm vcmf vcmfb ibm ibb 0 biasok bias

* the dc loop holds inn at vcmf, so out sits at vcmf + v(shift)
vin inp vcmf dc 0 ac 1
lfb out fb 1g
vshift fb inn dc 0
cfb inn vcmf 1
xamp vdd 0 inp inn out ibm pd ota
cl out 0 2.5p

.control
set num_threads=1
let steps = 35
let level = vector(steps)*0.05 - 0.85
let gain = vector(steps)
let k = 0
while k < steps
  alter vshift dc = level[k]
  ac lin 1 10 10
  let gain[k] = mag(v(out))
  destroy
  let k = k + 1
end

* gain at vcmf, and the output range as in benches/blocks/ota_swing.sp: the outermost levels
* with at least 70 dB
let k_main = gain[17]
let vo_low = 0
let vo_high = 0
let k = 0
while k < steps
  if gain[k] >= 3162
    if level[k] < vo_low
      let vo_low = level[k]
    end
    if level[k] > vo_high
      let vo_high = level[k]
    end
  end
  let k = k + 1
end
echo "k_main = $&k_main"
echo "vo_low = $&vo_low"
echo "vo_high = $&vo_high"
.endc
.end
