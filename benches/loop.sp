Filter loop phase margin
.include cells/vdiba.spice
.include cells/bias.spice
.include cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* LOW-PASS TIE
vin2 in2 vcmi 0 ac 1
rin2 in2 vin2 50

* FILTER AS IN THE CORE, AFTER CALIBRATION
* the series source at the vp gate opens the loop for AC and keeps it closed at DC
xbias ibias vcm vb5 vdd 0 bias
xvdiba vp vin2 z wn ibias vb5 vdd 0 vdiba
vbreak vp out 0 ac 0
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
xmr wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrb vdac vc 0 sky130_fd_pr__res_high_po w=0.35 l=215
xcbo vc out sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcbw vc wn sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcmp out vcm clk 0 cmp vdd 0 comparator
vclk clk 0 0
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_1
* estimated wire loads as in the core
cwout out 0 30f
cwz z 0 20f
cwwn wn 0 20f

* VC SOURCE
* stands in for the DAC, so that a search can set the loop to 20 MHz
vdac vdac vcm 0.63

.control
* SET VC FOR A -90 DEGREE LOW-PASS PHASE AT 20 MHZ
let lo = 0.45
let hi = 0.95
let n = 0
while n < 14
  let mid = (lo + hi)/2
  alter vdac dc = mid
  ac lin 1 20meg 20meg
  let ph = cph(v(out))*180/pi
  if ph < -90
    let lo = mid
  else
    let hi = mid
  end
  destroy
  let n = n + 1
end
echo "vc_minus_vcm_v = $&mid"

* LOOP GAIN
alter vin2 acmag = 0
alter vbreak acmag = 1
ac dec 100 100k 10g
let loopgain = -v(out)/v(vp)
let mag = db(loopgain)
let phase = cph(loopgain)*180/pi
meas ac unity when mag=0
meas ac phase_unity find phase at=unity
let pm = 180 + phase_unity
let unity_mhz = unity/1e6
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm"
.endc
.end
