Large-signal lag of the filter loop
.include cells/vdiba.spice
.include cells/bias.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* LOW-PASS INPUT
vin2 in2 vcmi 0 ac 1 sin(0 0.1 20meg 0)
rin2 in2 vin2 50

* FILTER WITH THE VCR, AS IN THE CORE AFTER CALIBRATION
xbias ibias vcm vb5 vdd 0 bias
xvdiba out vin2 z wn ibias vb5 vdd 0 vdiba
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
xmr wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrb vdac vc 0 sky130_fd_pr__res_high_po w=0.35 l=215
xcbo vc plate_out sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcbw vc plate_wn sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
vdac vdac vcm 0.63

* PLATE SWITCHES AS IN THE CORE, PARKING OFF
* their resistance shows in the large-signal lag at the slow, cold corners, so the bench keeps them
xson out vdd plate_out 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsop out 0 plate_out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn wn vdd plate_wn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp wn 0 plate_wn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon vcm 0 plate_out 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop vcm vdd plate_out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwn vcm 0 plate_wn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp vcm vdd plate_wn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwpo plate_out 0 5f
cwpw plate_wn 0 5f

* THE SAME FILTER WITH A LINEAR RESISTOR
* separates the VDIBA's large-signal shift from the vcr's
xbias_linear ibias_linear vcm vb5_linear vdd 0 bias
bibias_linear vdd ibias_linear i=20u*(temper+273.15)/300.15
xvdiba_linear out_linear vin2 z_linear wn_linear ibias_linear vb5_linear vdd 0 vdiba
xc1_linear out_linear 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
xc2_linear z_linear 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
rlinear wn_linear out_linear r={rlinear}
.param rlinear=1400

.control
* SET BOTH FILTERS TO A -90 DEGREE LOW-PASS PHASE AT 20 MHZ
let lo = 0.3
let hi = 0.95
let low_r = 300
let high_r = 4000
let n = 0
while n < 14
  let mid = (lo + hi)/2
  let mid_r = (low_r + high_r)/2
  alterparam rlinear = $&mid_r
  reset
  alter vdac dc = mid
  ac lin 1 20meg 20meg
  let phase = cph(v(out))*180/pi
  let phase_linear = cph(v(out_linear))*180/pi
  if phase < -90
    let lo = mid
  else
    let hi = mid
  end
  if phase_linear < -90
    let high_r = mid_r
  else
    let low_r = mid_r
  end
  destroy
  let n = n + 1
end
echo "vc_minus_vcm_v = $&mid"
echo "r_linear_ohm = $&mid_r"

* the last reset restored vdac
alter vdac dc = $&mid

* TRANSIENTS AT THREE AMPLITUDES
* Each record is put on the 50 ps grid before it is written. On the solver's own time points the window
* missed whole periods by up to a step, and the 0.9 V of DC leaked into the 10 mV tone's phase.
set wr_singlescale
set wr_vecnames
alter @vin2[sin] = [ 0 0.01 20meg 0 ]
tran 50p 600n 400n 100p
linearize v(vin2) v(out) v(out_linear)
wrdata swing_10mv v(vin2) v(out) v(out_linear)
alter @vin2[sin] = [ 0 0.03 20meg 0 ]
tran 50p 600n 400n 100p
linearize v(vin2) v(out) v(out_linear)
wrdata swing_30mv v(vin2) v(out) v(out_linear)
alter @vin2[sin] = [ 0 0.1 20meg 0 ]
tran 50p 600n 400n 100p
linearize v(vin2) v(out) v(out_linear)
wrdata swing_100mv v(vin2) v(out) v(out_linear)
.endc
.end
