Calibration from reset, then f0 at the code found
.include cells/lowbiq_core.spice
.include cells/lowbiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/whole_circuit.spice

.save v(vdd) v(out) v(rst_n) v(cal_done) v(cal_err) v(lc5) v(lc4) v(lc3) v(lc2) v(lc1) v(lc0)

.control
option numdgt=8

* CALIBRATION FROM RESET
* 2.1 us holds cal_done with reset released up to 125 ns
tran 100p 2.1u 0 250p
let supply = v(vdd)[0]
let half = supply/2
set half = "$&half"
meas tran release_at when v(rst_n)=half rise=1
meas tran done_at when v(cal_done)=half rise=1
let cal_time_us = (done_at - release_at)*1e6
echo "cal_time_us = $&cal_time_us"
let last = length(time) - 1
let b5 = v(lc5)[last] gt half
let b4 = v(lc4)[last] gt half
let b3 = v(lc3)[last] gt half
let b2 = v(lc2)[last] gt half
let b1 = v(lc1)[last] gt half
let b0 = v(lc0)[last] gt half
let code_found = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let err_found = v(cal_err)[last] gt half
echo "code_found = $&code_found"
echo "cal_err = $&err_found"

* HOLD THE FOUND CODE
alter vcalen dc = 0
alter vhold dc = 1
foreach bit 5 4 3 2 1 0
  let t = b{$bit}*supply
  alter vheld{$bit} dc = $&t
end

* LOW-PASS F0
alter vin2 acmag = 1
ac dec 200 1meg 100meg
let lp_lag = -cph(v(out))*180/pi
meas ac f0_hz when lp_lag=90
let f0_mhz = f0_hz/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
