Whole LOWBIQ circuit from reset
.include cells/lowbiq_core.spice
.include cells/lowbiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/whole_circuit.spice

* CONTROLLER SUPPLY CURRENT
* The controller's logic is not simulated, so its current after cal_done is added to the power figures.
* 215.3 uW at tt and 80 MHz is report_power on the routed controller in the flow bench (make flow), with
* only the clock running, which is 119.6 uA at 1.8 V.
.csparam controller_current=119.6u

.save v(vdd) v(out) v(vin2) v(vcm) v(clk) v(cmp_en) v(rst_n) v(cal_done) v(cal_err) i(vdd) i(vddd)
.save v(lc5) v(lc4) v(lc3) v(lc2) v(lc1) v(lc0) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xdut.vdac) v(xdut.xcore.vc)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* CALIBRATION FROM RESET
* 2.35 us leaves room for the power window after cal_done with reset released up to 125 ns
tran 100p 2.35u 0 250p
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

* POWER AFTER CALIBRATION
* the controller's own logic is not simulated here, so its current from the flow is added
* the supply current follows the tone, so the window spans four whole tone periods from cal_done + 100 ns
let after = done_at + 100n
let until = after + 200n
meas tran analog_ua avg i(vdd) from=$&after to=$&until
meas tran cells_ua avg i(vddd) from=$&after to=$&until
let power_mw = (-analog_ua - cells_ua + controller_current)*supply*1e3
let power_analog_mw = -analog_ua*supply*1e3
echo "power_analog_mw = $&power_analog_mw"
echo "power_mw = $&power_mw"

* WAVEFORMS FOR THE PHASE AND DECISION MEASUREMENTS
linearize v(vin2) v(out) v(vcm) v(clk) v(cmp_en) v(xdut.xcore.vc) v(xdut.vdac)
wrdata whole_calibration.txt v(vin2) v(out) v(vcm) v(clk) v(cmp_en) v(xdut.xcore.vc) v(xdut.vdac)
setplot tran1

* HOLD THE FOUND CODE
* cal_en low puts trim on code without a clock. d_cosim does not run in these operating points,
* so trim is set only for the THD transient below.
alter vcalen dc = 0
alter vhold dc = 1
foreach bit 5 4 3 2 1 0
  let t = b{$bit}*supply
  alter vheld{$bit} dc = $&t
end
op
print v(xdut.vdac) v(xdut.xcore.vc) v(vcm)

* LOW-PASS
alter vin2 acmag = 1
ac dec 200 1meg 100meg
let lp_lag = -cph(v(out))*180/pi
meas ac f0_hz when lp_lag=90
meas ac lag_ac find lp_lag at=20meg
meas ac lag_below find lp_lag at=19.9meg
meas ac lag_above find lp_lag at=20.1meg
let f0_mhz = f0_hz/1e6
echo "f0_mhz = $&f0_mhz"
let lag_slope = (lag_above - lag_below)
echo "lp_phase_ac_deg = $&lag_ac"
echo $&lag_ac $&lag_slope > whole_ac.txt

* BAND-PASS
alter vin2 acmag = 0
alter vin3 acmag = 1
ac dec 200 1meg 100meg
let bp = db(v(out))
meas ac bp_peak max bp
let bp_edge = bp_peak - 3.0103
meas ac f_low when bp=bp_edge rise=1
meas ac f_high when bp=bp_edge fall=1
let q = sqrt(f_low*f_high)/(f_high - f_low)
echo "q = $&q"

* BAND-REJECT
alter vin3 acmag = 0
alter vin1 acmag = 1
alter vin2 acmag = 1
ac lin 1 1meg 1meg
let pass_db = db(v(out))
set pass_db = "$&pass_db"
ac lin 3001 10meg 40meg
let br = db(v(out))
meas ac br_min min br
let notch_db = $pass_db - br_min
echo "notch_db = $&notch_db"

* NOISE
alter vin1 acmag = 0
save all
noise v(out) vin2 dec 20 10k 100meg
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"

* DISTORTION AT 5 MHZ, 50 MV, THROUGH THE CONTROLLER
* The hold releases at 5 ns. The co-simulation reports an output bit only when it changes, and keeps
* the last bits it reported from one analysis to the next while ngspice starts them low again, so trim
* begins at the complement of the found code and steps to it at 1 ns, which makes every bit report.
setplot tran1
alter vin2 acmag = 0
alter @vin2[sin] = [ 0 0.05 5meg 100n ]
alter @vhold[pwl] = [ 0 1 5n 1 5.1n 0 ]
foreach bit 5 4 3 2 1 0
  let t = b{$bit}*supply
  let u = supply - t
  alter @vtrim{$bit}[pwl] = [ 0 $&u 1n $&u 1.1n $&t ]
end
save v(out) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd) i(vddd)
tran 100p 700n 0 250p

* CODE AT THE OUTPUT CELLS
* from just after the hold releases to the end
let code_cells = 32*(v(c5) gt $half) + 16*(v(c4) gt $half) + 8*(v(c3) gt $half) + 4*(v(c2) gt $half) + 2*(v(c1) gt $half) + (v(c0) gt $half)
meas tran code_thd_min min code_cells from=6n to=700n
meas tran code_thd_max max code_cells from=6n to=700n
let last = length(time) - 1
let code_ac = code_cells[last]
echo "code_ac = $&code_ac"

* IDLE POWER
* the 5 MHz tone starts at 100 ns, so the four clock periods before it carry no signal
meas tran idle_analog_ua avg i(vdd) from=50n to=100n
meas tran idle_cells_ua avg i(vddd) from=50n to=100n
let power_idle_mw = (-idle_analog_ua - idle_cells_ua + controller_current)*tran1.supply*1e3
echo "power_idle_mw = $&power_idle_mw"

linearize v(out)
wrdata whole_distortion.txt v(out)

* POWER WITH A 150 MV TONE
* The same sum as power_mw, at the found code through the controller as in the distortion run, with the
* calibration tone raised to 150 mV. The supply current settles within 200 ns, and the window is the four
* tone periods after that.
setplot tran1
alter @vin2[sin] = [ 0 0.15 20meg 0 ]
save i(vdd) i(vddd)
tran 100p 400n 0 250p
meas tran loud_analog_ua avg i(vdd) from=200n to=400n
meas tran loud_cells_ua avg i(vddd) from=200n to=400n
let power_150mv_mw = (-loud_analog_ua - loud_cells_ua + controller_current)*tran1.supply*1e3
echo "power_150mv_mw = $&power_150mv_mw"
.endc
.end
