Untrimmed span at the end codes
.include cells/lowbiq_core.spice
.include cells/lowbiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* LOW-PASS TIE
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 ac 1
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CODE AND CONTROL PINS THROUGH KIT CELLS
* after calibration the comparator is off, the bridge open and the plates on out and wn
vcode code 0 0
xb5 code 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 code 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 code 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 code 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 code 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 code 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbcmpen 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd vdd vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd vdd boot_park sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1

xdut vin1 vin2 vin3 out vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd 0 lowbiq
* the ADC input, 0 to 0.2 pF. Each end code is read at the load that moves it towards its limit.
cload out 0 0

.control
* CODE 000000 WITHOUT LOAD
ac dec 100 2meg 100meg
let lag = -cph(v(out))*180/pi
meas ac f0_low_hz when lag=90
let f0_code_min_mhz = f0_low_hz/1e6
echo "f0_code_min_mhz = $&f0_code_min_mhz"

* CODE 111111 WITH 0.2 PF
op
let high = v(vdd)
alter vcode dc = $&high
alter cload = 0.2p
ac dec 100 2meg 100meg
let lag = -cph(v(out))*180/pi
meas ac f0_high_hz when lag=90
let f0_code_max_mhz = f0_high_hz/1e6
echo "f0_code_max_mhz = $&f0_code_max_mhz"
.endc
.end
