Verilog-A filter calibrated by the controller through d_cosim
.include @HEADER@
.include @CARD@

* TIMING
* reset is released 3.3 ns after a rising clock edge plus the phase's whole clock periods
.param period=12.5n
.param release={43.3n + @PHASE@*period}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p

* LOW-PASS TIE WITH THE CALIBRATION SINE
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 sin(0 0.1 20meg 0)
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CLOCK AND CONTROL PINS
vclk clk 0 pulse(0 {vdd} {-50p} 100p 100p {period/2-100p} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release+100p} {vdd})
vcalen cal_en 0 {vdd}

* COMPARATOR MODEL
* The sign of out - vcm, less the comparator's offset, is taken at each rising clock edge delayed by
* the comparator's clk-to-aperture time, while cmp_en is high. Its output then holds until the next
* firing, as the StrongARM's latch does.
bsign sign 0 v = v(out) - v(vcm) - @OFFSET@ > 0 ? {vdd} : 0
aclk [clk sign] [dclk dsign] adc_in
aenable [dclk dcmpen] dfire and_aperture
afire dsign dfire dzero dzero dcmp dcmp_bar dff_model
.model and_aperture d_and(rise_delay=@APERTURE@ fall_delay=@APERTURE@)
.model dff_model d_dff(clk_delay=100p set_delay=100p reset_delay=100p)

* CONTROLLER
* bit order is most significant first in both vectors, as in the whole-circuit bench
arst [rst_n cal_en] [drst dcalen] adc_in
adut [dclk drst dcalen dcmp dzero dzero dzero dzero dzero dzero] [dc5 dc4 dc3 dc2 dc1 dc0 dcmpen dbridge dpark ddone derr] controller
azero dzero pulldown
.model pulldown d_pulldown
adac [dc5 dc4 dc3 dc2 dc1 dc0 ddone derr] [c5 c4 c3 c2 c1 c0 cal_done cal_err] dac_out
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model controller d_cosim simulation="@COSIM@"

* FILTER
nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
cload out 0 0.2p

.control
set num_threads=1
pre_osdi @OSDI@
tran 100p 2.35u 0 250p
let supply = v(vdd)[0]
let half = supply/2
set half = "$&half"
meas tran release_at when v(rst_n)=half rise=1
meas tran done_at when v(cal_done)=half rise=1
let cal_time_us = (done_at - release_at)*1e6
echo "cal_time_us = $&cal_time_us"
let last = length(time) - 1
let code_found = 32*(v(c5)[last] gt half) + 16*(v(c4)[last] gt half) + 8*(v(c3)[last] gt half) + 4*(v(c2)[last] gt half) + 2*(v(c1)[last] gt half) + (v(c0)[last] gt half)
let err_found = v(cal_err)[last] gt half
echo "code_found = $&code_found"
echo "cal_err = $&err_found"
.endc
.end
