VDIBA operating point
.include cells/vdiba.spice
.include cells/bias.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* DUT WITH THE FILTER LOOP CLOSED THROUGH A VCR AT ITS 20 MHZ GATE VOLTAGE
xbias ibias vcm vb5 vdd 0 bias
xv out vin2 z wn ibias vb5 vdd 0 vdiba
xvcr wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
vvc vc vcm 0.63
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
rin2 vcmi vin2 50

.control
op
let offset = 1000*(v(out) - v(vin2))
let zdia = 1000*(v(z) - v(xv.dia))
let tail = min(v(xv.tail), v(xv.tail_b))
let gate = v(vb5)
let buffer = 1e6*@m.xv.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_current = 1e6*(@m.xv.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xv.xm7b.msky130_fd_pr__nfet_01v8[id])
* DOUBLET GM
* each pair gives 2 ga gb / (ga + gb) into the mirror, and the two pairs add
let ga = @m.xv.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gb = @m.xv.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gc = @m.xv.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gd = @m.xv.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm = 1e6*(2*ga*gb/(ga + gb) + 2*gc*gd/(gc + gd))
echo "ota_offset_mv = $&offset"
echo "z_minus_diode_mv = $&zdia"
echo "tail_v = $&tail"
echo "m5_gate_v = $&gate"
echo "buffer_ua = $&buffer"
echo "tail_ua = $&tail_current"
echo "pair_gm_us = $&gm"
.endc
.end
