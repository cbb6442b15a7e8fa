f0 against code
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
xbcmpen 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbbridge 0 0 0 vdd vdd vc_bridge sky130_fd_sc_hd__buf_2
xbpark 0 0 0 vdd vdd boot_park sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_1

xdut vin1 vin2 vin3 out vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd 0 lowbiq
cload out 0 0.2p

.control
option numdgt=8

* PINS AT CODE 0
* current into the vcm pin, positive when the pin sinks it
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let vcm_pin_ua = -1e6*i(vcmsrc)
let ibias_pin_v = v(ibias)
echo "vcm_pin_ua = $&vcm_pin_ua"
echo "ibias_pin_v = $&ibias_pin_v"
save v(out)

* SWEEP
* Loop vectors live in the const plot, which outlasts the analyses, and each AC plot is destroyed
* after its line is written, so that 64 plots of the extracted core do not pile up.
setplot const
let code = 0
let lowest = 1e12
let highest = 0
while code < 64
  foreach bit 5 4 3 2 1 0
    let level = $supply*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vbit{$bit} dc = $&level
  end
  ac dec 100 2meg 100meg
  let lag = -cph(v(out))*180/pi
  meas ac f0_hz when lag=90
  set f0 = "$&f0_hz"
  setplot const
  echo "$&code $f0" >> datasheet_codes.txt
  if $f0 < lowest
    let lowest = $f0
  end
  if $f0 > highest
    let highest = $f0
  end
  destroy all
  let code = code + 1
end

* SUMMARY
let f0_lowest_mhz = lowest/1e6
let f0_highest_mhz = highest/1e6
let step_pct = 100*((highest/lowest)^(1/63) - 1)
echo "codes_swept = $&code"
echo "f0_lowest_mhz = $&f0_lowest_mhz"
echo "f0_highest_mhz = $&f0_highest_mhz"
echo "step_pct = $&step_pct"
.endc
.end
