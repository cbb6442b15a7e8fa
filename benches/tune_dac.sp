Tune DAC transfer, code steps and settling
.include cells/tune_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
* the DAC has its own supply source so that the string current reads alone
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p

* CODE FROM CONTROLLER CELLS
* v(code) carries the code as a number and each bit is decoded from it, then driven by a kit buffer
vcode code 0 dc 0 pulse(0 63 10n 10p 10p 1 2)
bbit5 in5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor(floor((v(code) + 0.5) / 32) / 2))
bbit4 in4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor(floor((v(code) + 0.5) / 16) / 2))
bbit3 in3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor(floor((v(code) + 0.5) / 8) / 2))
bbit2 in2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor(floor((v(code) + 0.5) / 4) / 2))
bbit1 in1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor(floor((v(code) + 0.5) / 2) / 2))
bbit0 in0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
xbuf5 in5 0 0 vddl vddl c5 sky130_fd_sc_hd__buf_2
xbuf4 in4 0 0 vddl vddl c4 sky130_fd_sc_hd__buf_2
xbuf3 in3 0 0 vddl vddl c3 sky130_fd_sc_hd__buf_2
xbuf2 in2 0 0 vddl vddl c2 sky130_fd_sc_hd__buf_2
xbuf1 in1 0 0 vddl vddl c1 sky130_fd_sc_hd__buf_2
xbuf0 in0 0 0 vddl vddl c0 sky130_fd_sc_hd__buf_2

* DUT
xdac c5 c4 c3 c2 c1 c0 vdac vcm vdda 0 tune_dac

* VC LOAD
* bridge switch closed as during settling, across the 200 kOhm feed resistor
xbridgep vc 0 vdac vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbridgen vc vdda vdac 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed vdac vc 0 sky130_fd_pr__res_high_po_0p35 l=200
* bootstrap capacitance, returned to ground because the channel it hangs on sits still at vcm
xboot vc 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvcr vcm vc vcm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* THRESHOLD REPLICA
* vcr device at 10 mV drain-source, gate swept, for Vt by linear extrapolation of the conductance
vdsvt dvt vcm 10m
vgvt gvt 0 dc 0
xvt dvt gvt vcm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* CONDUCTANCE REPLICA
* vcr device at 10 mV with its gate copied from vc, so the load above stays as drawn
egate gg 0 vc 0 1
vdsg dg vcm 10m
xg dg gg vcm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.control
set num_threads=1

* STRING CURRENT AND BOTTOM
op
let string_ua = -1e6 * i(vdda)
let vbot_v = v(xdac.vbot)
let vcm_v = v(vcm)
echo "string_ua = $&string_ua"
echo "vbot_v = $&vbot_v"
echo "vcm_v = $&vcm_v"
set vbot = "$&vbot_v"

* THRESHOLD
* Vt is the gate voltage at which the tangent to the channel conductance at its steepest point
* reaches zero, less half the drain-source voltage
dc vgvt 1.1 1.9 2m
let gch = -i(vdsvt) / 10m
let slope = deriv(gch)
let npoints = length(slope)
let steepest = 0
let k = 0
while k < npoints
  if slope[k] > slope[steepest]
    let steepest = k
  end
  let k = k + 1
end
let vt_v = v(gvt)[steepest] - gch[steepest] / slope[steepest] - v(vcm)[steepest] - 5m
echo "vt_v = $&vt_v"
set vt = "$&vt_v"

* TRANSFER OVER ALL CODES
* The string is geometric in channel conductance, which is what sets f0. Where the lowest codes sit
* at or below Vt (slow corners) the Veff ratios lose their meaning and the conductance steps apply.
dc vcode 0 63 1
let vdac_v = v(vc)
let veff = v(vc) - v(vcm) - $vt
let gcode = -i(vdsg) / 10m
let lsb = vdac_v[1,63] - vdac_v[0,62]
let step_ratio = 100 * (veff[1,63] / veff[0,62] - 1)
let g_step = 100 * (gcode[1,63] / gcode[0,62] - 1)
let monotonic = vecmin(lsb) gt 0
let step_ratio_min_pct = vecmin(step_ratio)
let step_ratio_max_pct = vecmax(step_ratio)
let g_step_min_pct = vecmin(g_step)
let g_step_max_pct = vecmax(g_step)
let vdac_code0_v = vdac_v[0]
let vdac_code63_v = vdac_v[63]
let veff_code0_v = veff[0]
let veff_code63_v = veff[63]
let g_code0_us = 1e6 * gcode[0]
let g_code63_us = 1e6 * gcode[63]
let lsb_code0_mv = 1000 * lsb[0]
let lsb_code63_mv = 1000 * lsb[62]
echo "vdac_code0_v = $&vdac_code0_v"
echo "vdac_code63_v = $&vdac_code63_v"
echo "veff_code0_v = $&veff_code0_v"
echo "veff_code63_v = $&veff_code63_v"
echo "g_code0_us = $&g_code0_us"
echo "g_code63_us = $&g_code63_us"
echo "lsb_code0_mv = $&lsb_code0_mv"
echo "lsb_code63_mv = $&lsb_code63_mv"
echo "step_ratio_min_pct = $&step_ratio_min_pct"
echo "step_ratio_max_pct = $&step_ratio_max_pct"
echo "g_step_min_pct = $&g_step_min_pct"
echo "g_step_max_pct = $&g_step_max_pct"
echo "monotonic = $&monotonic"

* ENDS OF THE STRING
let code0_over_vbot_mv = 1000 * (vdac_code0_v - $vbot)
let code63_from_vdd_mv = 1000 * (vdac_code63_v - v(vdda)[63])
echo "code0_over_vbot_mv = $&code0_over_vbot_mv"
echo "code63_from_vdd_mv = $&code63_from_vdd_mv"

* SETTLING
* Each step starts from the operating point at the old code and changes code at 10 ns. The band
* is a quarter of the step below the new code (above it for code 0), taken from the sweep above.
* Steps are coded as old * 100 + new.
set sweep = $curplot
set worst = 0
foreach step 3132 3216 63 6300
  let old = floor($step / 100)
  let new = $step - 100 * old
  let target = {$sweep}.vdac_v[new]
  let band = ({$sweep}.vdac_v[new + (new eq 0)] - {$sweep}.vdac_v[new - (new gt 0)]) / 4
  set old = "$&old"
  set new = "$&new"
  set target = "$&target"
  set band = "$&band"
  alter vcode dc = $old
  alter @vcode[pulse] = [ $old $new 10n 10p 10p 1 2 ]
  tran 50p 200n
  let outside = abs(v(vc) - $target) gt $band
  let settle = 1e9 * (vecmax(time * outside) - 10n)
  echo "settle_{$old}_to_{$new}_ns = $&settle"
  if settle > $worst
    set worst = "$&settle"
  end
  destroy $curplot
end
echo "settle_ns = $worst"
.endc
.end
