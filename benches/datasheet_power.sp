Supply current of each block
.include cells/vdiba.spice
.include cells/bias.spice
.include cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* one source for each block, so that each current is read on its own
vddvdiba vdd_vdiba 0 {vdd}
vddibias vdd_ibias 0 {vdd}
vdddac vdd_dac 0 {vdd}
vddcmp vdd_cmp 0 {vdd}
vddgate vdd_gate 0 {vdd}
vddcells vdd_cells 0 {vdd}
vddclock vdd_clock 0 {vdd}

* REFERENCES
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm_source 50
ccm vcm_source 0 10p
vvcm vcm_source vcm 0
bibias vdd_ibias ibias i=20u*(temper+273.15)/300.15

* LOW-PASS TIE WITH THE CALIBRATION SINE
* The second sine cancels the first from 500 ns, ten whole periods in, which leaves the input at vcm.
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 sin(0 0.1 20meg 0)
vtoneoff in2 in2_tone 0 sin(0 0.1 20meg 500n)
rin2 in2_tone vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CLOCK AND CONTROL PINS THROUGH KIT CELLS
* the comparator is enabled for the first 250 ns and fires on every clock edge, as during acquisition
vclksrc clksrc 0 pulse(0 {vdd} {-50p} 100p 100p {6.25n-100p} 12.5n)
xbclk clksrc 0 0 vdd_clock vdd_clock clk sky130_fd_sc_hd__clkbuf_4
venable enable 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
xbcmpen enable 0 0 vdd_cells vdd_cells cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd_cells vdd_cells vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd_cells vdd_cells boot_park sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vdd_cells vdd_cells cmp_in sky130_fd_sc_hd__buf_1
vbit5 bit5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbit4 bit4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit0 bit0 0 {vdd*(code - 2*floor(code/2))}
xb5 bit5 0 0 vdd_cells vdd_cells c5 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vdd_cells vdd_cells c4 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vdd_cells vdd_cells c3 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vdd_cells vdd_cells c2 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vdd_cells vdd_cells c1 sky130_fd_sc_hd__buf_2
xb0 bit0 0 0 vdd_cells vdd_cells c0 sky130_fd_sc_hd__buf_2

* CORE ON SPLIT SUPPLIES
* The instances of the core's schematic, with each block's vdd on its own source. The estimated wire
* loads that the core had before it was drawn are left out, as in the loop bench.
xbias ibias vcm vb5 vdd_vdiba 0 bias
xvdiba out vin2 z wn ibias vb5 vdd_vdiba 0 vdiba
XC1A out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1B out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1C out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1D out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2A z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2B z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2C z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2D z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XMR wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRB vdac vc 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=188.19
XSBN vdac vc_bridge vc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP vdac bridge_b vc vdd_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBO vc plate_out sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCBW vc plate_wn sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XSON out park_b plate_out 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOP out boot_park plate_out vdd_gate sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWN wn park_b plate_wn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP wn boot_park plate_wn vdd_gate sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPON vcm boot_park plate_out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOP vcm park_b plate_out vdd_gate sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPWN vcm boot_park plate_wn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWP vcm park_b plate_wn vdd_gate sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBN bridge_b vc_bridge 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP bridge_b vc_bridge vdd_gate vdd_gate sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPN park_b boot_park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPP park_b boot_park vdd_gate vdd_gate sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp out vcm clk cmp_en cmp vdd_cmp 0 comparator

* DAC
xdac c5 c4 c3 c2 c1 c0 vdac vcm vdd_dac 0 tune_dac
Cwvdac vdac 0 50f
cload out 0 0.2p

.save v(vdd_vdiba) v(out) v(vcm) i(vddvdiba) i(vddibias) i(vdddac) i(vddcmp) i(vddgate) i(vddcells) i(vddclock) i(vvcm)

.control
option numdgt=8

* WINDOWS
* calibration: tone on, comparator firing, 50 to 250 ns; after calibration with the tone still on,
* 300 to 500 ns; idle, 550 to 750 ns. Each is four tone periods.
tran 100p 750n 0 250p
let supply = v(vdd_vdiba)[0]
let vdiba_ua = -i(vddvdiba)*1e6
let ibias_ua = -i(vddibias)*1e6
let dac_ua = -i(vdddac)*1e6
let comparator_ua = -i(vddcmp)*1e6
let gate_ua = -i(vddgate)*1e6
let cells_ua = -i(vddcells)*1e6
let clock_ua = -i(vddclock)*1e6
let vcm_pin_ua = i(vvcm)*1e6
let total_calibration = 0
let total_tone = 0
let total_idle = 0
* Each measurement has a name of its own, so that one that fails leaves no earlier block's value behind
foreach block vdiba ibias dac comparator gate cells clock
  meas tran {$block}_during avg {$block}_ua from=50n to=250n
  meas tran {$block}_after avg {$block}_ua from=300n to=500n
  meas tran {$block}_quiet avg {$block}_ua from=550n to=750n
  let calibration = {$block}_during
  let tone = {$block}_after
  let idle = {$block}_quiet
  echo "{$block}_calibration_ua = $&calibration"
  echo "{$block}_tone_ua = $&tone"
  echo "{$block}_idle_ua = $&idle"
  let total_calibration = total_calibration + calibration
  let total_tone = total_tone + tone
  let total_idle = total_idle + idle
end
let power_calibration_mw = total_calibration*supply/1e3
let power_tone_mw = total_tone*supply/1e3
let power_idle_mw = total_idle*supply/1e3
echo "power_calibration_mw = $&power_calibration_mw"
echo "power_tone_mw = $&power_tone_mw"
echo "power_idle_mw = $&power_idle_mw"

* VCM PIN
* current into the pin, positive when the pin sinks it
meas tran vcm_during avg vcm_pin_ua from=50n to=250n
meas tran vcm_during_max max vcm_pin_ua from=50n to=250n
meas tran vcm_during_min min vcm_pin_ua from=50n to=250n
meas tran vcm_quiet avg vcm_pin_ua from=550n to=750n
meas tran vcm_quiet_max max vcm_pin_ua from=550n to=750n
meas tran vcm_quiet_min min vcm_pin_ua from=550n to=750n
echo "vcm_pin_calibration_ua = $&vcm_during"
echo "vcm_pin_calibration_max_ua = $&vcm_during_max"
echo "vcm_pin_calibration_min_ua = $&vcm_during_min"
echo "vcm_pin_idle_ua = $&vcm_quiet"
echo "vcm_pin_idle_max_ua = $&vcm_quiet_max"
echo "vcm_pin_idle_min_ua = $&vcm_quiet_min"
.endc
.end
