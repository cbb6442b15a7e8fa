Verilog-A filter, f0 at every code
.include @HEADER@
.include @CARD@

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

* CODE PINS
vbit5 c5 0 0
vbit4 c4 0 0
vbit3 c3 0 0
vbit2 c2 0 0
vbit1 c1 0 0
vbit0 c0 0 0

nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
cload out 0 0.2p

.control
set num_threads=1
pre_osdi @OSDI@
@CODES@
.endc
.end
