Verilog-A filter at static codes, f0 at the 90 degree low-pass lag
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p

* LOW-PASS TIE
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 ac 1
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CODE PINS THROUGH KIT CELLS
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
xb5 bit5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 bit0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2

nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
.model lowbiq_model lowbiq
@PARAMETERS@
cload out 0 0.2p

.control
set num_threads=1
pre_osdi @OSDI@
@CODES@
.endc
.end
