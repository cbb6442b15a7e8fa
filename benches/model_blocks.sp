VDIBA and vcr at large signal, for the model's compression terms
.include @HEADER@
.include @ROOT@/cells/vdiba.spice
.include @ROOT@/cells/bias.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcm 0 {vdd/2}
bibias vdd ibias i=20u*(temper+273.15)/300.15

* FILTER LOOP FOR THE OPERATING POINT
* as the VDIBA's operating point bench closes it, with the vcr at the gate voltage of code 32
xbias ibias vcm vb5 vdd 0 bias
xv out vcm z wn ibias vb5 vdd 0 vdiba
xvcr wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vvc vc vcm @GATE@
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* OTA WITH Z HELD
* z at its operating point, so the current in vz is the OTA's output current as out_ota moves
bibias_ota vdd ibias_ota i=20u*(temper+273.15)/300.15
xbias_ota ibias_ota vcm vb5_ota vdd 0 bias
xv_ota out_ota vcm z_ota wn_ota ibias_ota vb5_ota vdd 0 vdiba
xvcr_ota wn_ota vc out_ota vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vz z_ota 0 0.9
vd out_ota vcm 0

* BUFFER WITH Z AND WN HELD
* The current in vwb is M6's less M5's, so sweeping z gives M6's law and sweeping wn gives M5's.
* The sine on wn is off until the transient for M5's gate charge.
bibias_buffer vdd ibias_buffer i=20u*(temper+273.15)/300.15
xbias_buffer ibias_buffer vcm vb5_buffer vdd 0 bias
xv_buffer vcm vcm z_buffer wn_buffer ibias_buffer vb5_buffer vdd 0 vdiba
vzb z_buffer 0 0.9
vwb wn_buffer 0 dc 0.9 sin(0.9 0 5meg 0)

* VCR ABOUT A FIXED CHANNEL MEAN
* drain and source move apart about vcm with the gate fixed above it, which the bootstrap aims at
vds drain vcm 0
ehalf source vcm drain vcm -1
xvcr_alone drain vc source vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* VCR WITH ITS CHANNEL MOVED ABOUT VCM
* 10 mV across the channel, and the gate at a fixed drive above the channel's mean, with the body on vcm
vmean mean vcm 0
vdrain_mean drain_mean mean 5m
vsource_mean mean source_mean 5m
vgate_mean gate_mean mean @GATE@
xvcr_mean drain_mean gate_mean source_mean vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.control
set num_threads=1
op
let z0 = v(z)
let wn0 = v(wn)
set z0 = "$&z0"
echo "block_z_v = $&z0"
echo "block_wn_v = $&wn0"
let zlow = z0 - 0.25
let zhigh = z0 + 0.25
let wnlow = wn0 - 0.25
let wnhigh = wn0 + 0.25
set zlow = "$&zlow"
set zhigh = "$&zhigh"
set wn0 = "$&wn0"
set wnlow = "$&wnlow"
set wnhigh = "$&wnhigh"
alter vz dc = $z0
alter vzb dc = $z0
alter vwb dc = $wn0
@SWEEPS@

* BUFFER ABOUT REST IN Z AND WN
* Both moved 50 mV either side, for the part of M6's gain that moves with its drain
let zcross_low = $z0 - 0.05
let zcross_high = $z0 + 0.05
let wncross_low = $wn0 - 0.05
let wncross_high = $wn0 + 0.05
dc vzb $&zcross_low $&zcross_high 0.05 vwb $&wncross_low $&wncross_high 0.05
let n = 0
while n < length(v(z_buffer))
  let zn = v(z_buffer)[n] - $z0
  let wnn = v(wn_buffer)[n] - $wn0
  let in = i(vwb)[n]
  echo "crossing = $&zn $&wnn $&in"
  let n = n + 1
end
destroy $curplot
alter vzb dc = $z0
alter vwb dc = $wn0

* M5'S GATE AT 5 MHZ
* wn swings 50 mV with z held, and the gate's harmonics come from the last two periods.
set wr_singlescale
set wr_vecnames
option numdgt=8
alter @vwb[sin] = [ $wn0 0.05 5meg 0 ]
tran 100p 700n 0 250p
linearize v(wn_buffer) v(vb5_buffer)
wrdata model_gate_charge.txt v(wn_buffer) v(vb5_buffer)
destroy $curplot
.endc
.end
