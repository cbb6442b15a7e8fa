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
xvcr wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vvc vc vcm 0.63
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
rin2 vcmi vin2 50

* COPY FOR THE TRANSCONDUCTANCE
* The same loop sets its operating point, and 1 uF holds z for AC, so the current through vgm is the
* OTA's short-circuit output current for a signal on vn alone.
bibias_gm vdd ibias_gm i=20u*(temper+273.15)/300.15
xbias_gm ibias_gm vcm vb5_gm vdd 0 bias
xv_gm out_gm vin2_gm z_gm wn_gm ibias_gm vb5_gm vdd 0 vdiba
xvcr_gm wn_gm vc_gm out_gm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vvc_gm vc_gm vcm 0.63
xc1_gm out_gm 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
vgm z_gm z_held 0
chold z_held 0 1u
vin2_gm in2_gm vcmi 0 ac 1
rin2_gm in2_gm vin2_gm 50

.control
op
let offset = 1000*(v(out) - v(vin2))
let zdia = 1000*(v(z) - v(xv.dia))
let source = min(v(xv.source_p), v(xv.source_n))
let gate = v(vb5)
let input = 1e6*@m.xv.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let ota = 1e6*(@m.xv.xm3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xv.xm4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xv.xmb1.msky130_fd_pr__pfet_01v8[id] + @m.xv.xmb2.msky130_fd_pr__pfet_01v8[id] + @m.xv.xmbr.msky130_fd_pr__pfet_01v8[id])
let buffer = 1e6*@m.xv.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
echo "ota_offset_mv = $&offset"
echo "z_minus_diode_mv = $&zdia"
echo "source_v = $&source"
echo "m5_gate_v = $&gate"
echo "input_ua = $&input"
echo "ota_ua = $&ota"
echo "buffer_ua = $&buffer"

* BUFFER CURRENT AGAINST IBIAS
* M5 is fifteen replicas, and the replica's sink copies the ibias diode
let reference = 1e6*@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let target = 15*reference
let buffer_error = 100*(buffer/target - 1)
let sink = 1000*(v(vb5) - @m.xbias.xmb5.msky130_fd_pr__nfet_01v8[vdsat])
echo "buffer_target_ua = $&target"
echo "buffer_error_pct = $&buffer_error"
echo "sink_headroom_mv = $&sink"

* TRANSCONDUCTANCE AND FOLLOWER PEAKING
* the follower from vn to XM1's source, against its own gain at 1 MHz
ac dec 20 1meg 5g
let gm = 1e6*mag(i(vgm)[0])/mag(v(vin2_gm)[0] - v(out_gm)[0])
let gm_lag = 180 - cph(i(vgm)/(v(vin2_gm) - v(out_gm)))*180/pi
meas ac gm_lag_deg find gm_lag at=20meg
let follower = mag(v(xv_gm.source_p)/v(vin2_gm))
let peak = db(vecmax(follower)/follower[0])
echo "gm_us = $&gm"
echo "follower_peak_db = $&peak"
.endc
.end
