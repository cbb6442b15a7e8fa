Extracted core alone, f0 and Q at the gate voltage that sets 20 MHz
.include cells/lowbiq_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* GATE VOLTAGE
* The DAC's place is taken by a source behind the string's tap resistance, stepped by the search below.
vgate gate 0 1.5
rgate gate vdac 10k
cgate vdac 0 50f

* LOW-PASS TIE
vin1 in1 0 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 ac 1
rin2 in2 vin2 50
vin3 in3 0 0
rin3 in3 vin3 50

* CONTROL PINS THROUGH KIT CELLS
* the comparator off, the bridge open and the plates on out and wn, as after calibration
xbcmpen 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd vdd vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd vdd boot_park sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1

xcore vin1 vin2 vin3 out vcm ibias vdac clk cmp_en vc_bridge boot_park cmp vdd 0 lowbiq_core
cload out 0 0.2p

.control
* GATE SEARCH
* The lag at 20 MHz falls as the gate voltage rises, and stays found where a low gate voltage leaves no
* -90 degree point in range, so halve the interval on the side where it is 90 degrees.
let low = 1.2
let high = 1.8
let step = 0
while step < 14
  let middle = (low + high)/2
  alter vgate dc = $&middle
  ac lin 3 19meg 21meg
  let lag = -cph(v(out))*180/pi
  meas ac lag_20mhz find lag at=20e6
  set lag_now = "$&lag_20mhz"
  setplot const
  if $lag_now > 90
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* FINAL POINT
let gate_v = (low + high)/2
alter vgate dc = $&gate_v
ac dec 200 100k 100meg
let lag = -cph(v(out))*180/pi
let gain = abs(v(out))
meas ac f0_hz when lag=90
meas ac gain_dc find gain at=100k
meas ac gain_f0 find gain at=f0_hz
let f0_mhz = f0_hz/1e6
let q = gain_f0/gain_dc
echo "gate_v = $&gate_v"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
