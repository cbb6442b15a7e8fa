Start-up from a supply ramp with reset held
.include cells/lowbiq_core.spice
.include cells/lowbiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP
* 100 ns from zero, with vcm and ibias following the supply as a board reference would
.param ramp=100n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
bvcm vcmi 0 v=v(vdd)/2
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15*min(v(vdd)/{vdd}, 1)

* LOW-PASS TIE, NO SIGNAL
vin1 in1 0 0
rin1 in1 vin1 50
rin2 vcmi vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CLOCK
vclksrc clksrc 0 pulse(0 {vdd} {-50p} 100p 100p 6.15n 12.5n)
xclkbuf clksrc 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* CONTROLLER IN RESET
vrst rst_n 0 0
vcalen cal_en 0 pwl(0 0 {ramp} {vdd})
aadc [clk rst_n cal_en cmp_in 0 0 0 0 0 0] [dclk drst dcalen dcmp dt5 dt4 dt3 dt2 dt1 dt0] adc_in
adut [dclk drst dcalen dcmp dt5 dt4 dt3 dt2 dt1 dt0] [dc5 dc4 dc3 dc2 dc1 dc0 dcmpen dbridge dpark ddone derr] controller
adac [dc5 dc4 dc3 dc2 dc1 dc0 dcmpen dbridge dpark] [lc5 lc4 lc3 lc2 lc1 lc0 lcmpen lbridge lpark] dac_out
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model controller d_cosim simulation="$ROOT/build/cosim/lowbiq_cal_cosim.so"
xb5 lc5 0 0 vddd vddd c5 sky130_fd_sc_hd__buf_2
xb4 lc4 0 0 vddd vddd c4 sky130_fd_sc_hd__buf_2
xb3 lc3 0 0 vddd vddd c3 sky130_fd_sc_hd__buf_2
xb2 lc2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_2
xb1 lc1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_2
xb0 lc0 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_2
xbcmpen lcmpen 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
xbbridge lbridge 0 0 vddd vddd vc_bridge sky130_fd_sc_hd__buf_2
xbpark lpark 0 0 vddd vddd boot_park sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vddd vddd cmp_in sky130_fd_sc_hd__buf_1

xdut vin1 vin2 vin3 out vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd 0 lowbiq
cload out 0 0.2p

.save v(out) v(vcm) v(vdd)
.control
tran 100p 1.5u 0 1n
let deviation = abs(v(out) - v(vcm))
meas tran last_out when deviation=5m fall=last
let settle_us = (last_out - 100n)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let end_mv = deviation[length(time)-1]*1e3
echo "final_deviation_mv = $&end_mv"
.endc
.end
