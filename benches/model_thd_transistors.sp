Transistor filter at the model's code, low-pass distortion at 5 MHz and 50 mV
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/cells/lowbiq.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* LOW-PASS TIE
* the tone as the whole bench's distortion transient has it, from 100 ns
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 sin(0 0.05 5meg 100n)
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CODE AND CONTROL PINS THROUGH KIT CELLS
* after calibration the comparator is off, the bridge open and the plates on out and wn
vbit5 bit5 0 @BIT5@
vbit4 bit4 0 @BIT4@
vbit3 bit3 0 @BIT3@
vbit2 bit2 0 @BIT2@
vbit1 bit1 0 @BIT1@
vbit0 bit0 0 @BIT0@
xb5 bit5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 bit0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbcmpen 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd vdd vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd vdd boot_park sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1

xdut vin1 vin2 vin3 out vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd 0 lowbiq
cload out 0 0.2p
.save v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 100p 700n 0 250p
linearize v(out)
wrdata model_thd_transistors.txt v(out)
echo "written = 1"
.endc
.end
