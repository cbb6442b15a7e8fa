Extracted core in place, small-signal parts of the model
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* GATE VOLTAGE
* The DAC's place is taken by a source behind the string's tap resistance, as in the core's own bench.
* No DC current flows in the gate feed, so vc sits at the source's voltage.
vgate gate 0 @GATE@
rgate gate vdac 10k
cgate vdac 0 50f

* LOW-PASS TIE WITH EVERY INPUT AS AN EXCITATION
vin1 in1 0 0 ac 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 ac 0
rin2 in2 vin2 50
vin3 in3 0 0 ac 0
rin3 in3 vin3 50
iout 0 out dc 0 ac 0

* CONTROL PINS THROUGH KIT CELLS
* the comparator off, the bridge open and the plates on out and wn, as after calibration
xbcmpen 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd vdd vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd vdd boot_park sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1

xcore vin1 vin2 vin3 out vcm ibias vdac clk cmp_en vc_bridge boot_park cmp vdd 0 lowbiq_core

* DAC ON ITS OWN
* at code 0, since its taps do not depend on the code
xdac 0 0 0 0 0 0 tap vcm vdd 0 tune_dac

* FILTER CAPACITOR COPIES
* the units and wiring that the extraction put between out and vin1 (C1) and between z and vin3 (C2)
vc1 c1_top 0 0 ac 1
vc2 c2_top 0 0 ac 1
@CAPACITORS@

.control
set num_threads=1
op
foreach node vcm vdd xdac.vbot xcore.vc out xcore.wn @TAPS@
  let level = v($node)
  echo "dc_$node = $&level"
end
let vcm = v(vcm)
set vcm = "$&vcm"
let start = v(xdac.vbot) - 0.02
let stop = v(vdd)
set start = "$&start"
set stop = "$&stop"

* CAPACITORS AND EXCITATIONS
* At each frequency the copies of C1 and C2, then vin2, vin3 and a current into out one at a time,
* each probing the nodes of the model
@EXCITATIONS@

* VCR CONDUCTANCE AGAINST GATE VOLTAGE
* At 1 kHz the loop holds out and C1 carries nothing, so a current into out crosses the vcr alone.
alter iout ac = 1u
let n = 0
while n < @POINTS@
  let gate = $start + ($stop - $start)*n/(@POINTS@ - 1)
  alter vgate dc = $&gate
  let vgs = gate - $vcm
  set vgs = "$&vgs"
  ac lin 1 1k 1k
  let g = real(1u/(v(out) - v(xcore.wn)))
  echo "vcr = $vgs $&g"
  destroy $curplot
  let n = n + 1
end
.endc
.end
