Verilog-A filter, low-pass distortion at 5 MHz against amplitude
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
vin2 in2 vcmi 0 sin(0 0.01 5meg 100n)
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CODE PINS
vbit5 c5 0 @BIT5@
vbit4 c4 0 @BIT4@
vbit3 c3 0 @BIT3@
vbit2 c2 0 @BIT2@
vbit1 c1 0 @BIT1@
vbit0 c0 0 @BIT0@

nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
cload out 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
pre_osdi @OSDI@
foreach amplitude @AMPLITUDES@
  alter @vin2[sin] = [ 0 $amplitude 5meg 100n ]
  tran 50p 900n 0 50p
  linearize v(out)
  wrdata model_thd_{$amplitude}.txt v(out)
  echo "written = $amplitude"
  destroy all
end
.endc
.end
