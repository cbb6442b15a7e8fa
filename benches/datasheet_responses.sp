Five responses and noise at a held code
.include cells/lowbiq_core.spice
.include cells/lowbiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU gives wrong .noise results, so the whole deck uses the sparse solver
.option sparse

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* INPUTS
* vin1 and vin3 rest at ground and vin2 at vcm in every tie, so the ties differ only in their AC sources.
* The source resistance is in series with C1 and C2 and moves f0 and Q, so it can be set (--at source_ohm=R).
.param source_ohm=50
vin1 in1 0 0 ac 0
rin1 in1 vin1 {source_ohm}
vin2 in2 vcmi 0 ac 0
rin2 in2 vin2 {source_ohm}
vin3 in3 0 0 ac 0
rin3 in3 vin3 {source_ohm}

* CODE AND CONTROL PINS THROUGH KIT CELLS
* code comes from the command line (--at code=N); after calibration the comparator is off,
* the bridge open and the plates on out and wn
vbit5 bit5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbit4 bit4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit0 bit0 0 {vdd*(code - 2*floor(code/2))}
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
set wr_singlescale
set wr_vecnames
option numdgt=8

* CODE AT THE DAC
op
let half = v(vdd)/2
let code_held = 32*(v(c5) gt half) + 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
echo "code_held = $&code_held"

* PINS
* current into the vcm pin, positive when the pin sinks it; vin2 is a gate, so none of it is vin2's
let vcm_pin_ua = -1e6*i(vcmsrc)
let ibias_pin_v = v(ibias)
let vdac_v = v(xdut.vdac)
echo "vcm_pin_ua = $&vcm_pin_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "vdac_v = $&vdac_v"

* LOW-PASS
alter vin2 acmag = 1
ac dec 100 100k 300meg
let gain_db = db(v(out))
let phase_deg = cph(v(out))*180/pi
let lag = -phase_deg
meas ac lp_f0_hz when lag=90
meas ac lp_gain_db find gain_db at=100k
meas ac lp_f0_db find gain_db at=$&lp_f0_hz
let lp_f0_mhz = lp_f0_hz/1e6
let lp_q = 10^((lp_f0_db - lp_gain_db)/20)
echo "lp_gain_db = $&lp_gain_db"
echo "lp_f0_mhz = $&lp_f0_mhz"
echo "lp_q = $&lp_q"
wrdata datasheet_lowpass.txt gain_db phase_deg

* BAND-PASS
* inverting, so the lag runs from 90 through 180 at f0 to 270 degrees
alter vin2 acmag = 0
alter vin3 acmag = 1
ac dec 100 100k 300meg
let gain_db = db(v(out))
let phase_deg = cph(v(out))*180/pi
meas ac bp_peak_db max gain_db
let bp_edge = bp_peak_db - 3.0103
meas ac bp_low_hz when gain_db=bp_edge rise=1
meas ac bp_high_hz when gain_db=bp_edge fall=1
let bp_f0_hz = sqrt(bp_low_hz*bp_high_hz)
let bp_f0_mhz = bp_f0_hz/1e6
let bp_q = bp_f0_hz/(bp_high_hz - bp_low_hz)
echo "bp_peak_db = $&bp_peak_db"
echo "bp_f0_mhz = $&bp_f0_mhz"
echo "bp_q = $&bp_q"
wrdata datasheet_bandpass.txt gain_db phase_deg

* HIGH-PASS
* pass-band gain at 200 MHz, ten times f0, where an ideal Q = 1 section is 0.08 dB above unity
alter vin3 acmag = 0
alter vin1 acmag = 1
ac dec 100 100k 300meg
let gain_db = db(v(out))
let phase_deg = cph(v(out))*180/pi
let inverted_lag = -cph(-v(out))*180/pi
meas ac hp_f0_hz when inverted_lag=90
meas ac hp_gain_db find gain_db at=200meg
meas ac hp_f0_db find gain_db at=$&hp_f0_hz
let hp_f0_mhz = hp_f0_hz/1e6
let hp_q = 10^((hp_f0_db - hp_gain_db)/20)
echo "hp_gain_db = $&hp_gain_db"
echo "hp_f0_mhz = $&hp_f0_mhz"
echo "hp_q = $&hp_q"
wrdata datasheet_highpass.txt gain_db phase_deg

* BAND-REJECT
alter vin2 acmag = 1
ac dec 100 100k 300meg
let gain_db = db(v(out))
let phase_deg = cph(v(out))*180/pi
meas ac br_gain_db find gain_db at=100k
let br_edge = br_gain_db - 3.0103
meas ac br_low_hz when gain_db=br_edge fall=1
meas ac br_high_hz when gain_db=br_edge rise=1
let br_q = sqrt(br_low_hz*br_high_hz)/(br_high_hz - br_low_hz)
echo "br_gain_db = $&br_gain_db"
echo "br_q = $&br_q"
set br_gain = "$&br_gain_db"
wrdata datasheet_bandreject.txt gain_db phase_deg

* NOTCH
* 10 kHz steps, because the notch is narrower than the logarithmic sweep's steps;
* the phase rises through zero across it
ac lin 3001 10meg 40meg
let notch_gain_db = db(v(out))
let notch_phase_deg = cph(v(out))*180/pi
meas ac br_floor_db min notch_gain_db
meas ac br_f0_hz when notch_phase_deg=0 rise=1
let br_f0_mhz = br_f0_hz/1e6
let br_notch_db = $br_gain - br_floor_db
echo "br_f0_mhz = $&br_f0_mhz"
echo "br_notch_db = $&br_notch_db"

* ALL-PASS
* the lag reaches 180 degrees at f0, and 90 and 270 degrees at the band-pass edges
alter vin3 acmag = 1
ac dec 100 100k 300meg
let gain_db = db(v(out))
let phase_deg = cph(v(out))*180/pi
let lag = -phase_deg
meas ac ap_gain_db find gain_db at=100k
meas ac ap_f0_hz when lag=180
meas ac ap_low_hz when lag=90
meas ac ap_high_hz when lag=270
meas ac ap_ripple_db pp gain_db from=100k to=100meg
let ap_f0_mhz = ap_f0_hz/1e6
let ap_q = ap_f0_hz/(ap_high_hz - ap_low_hz)
echo "ap_gain_db = $&ap_gain_db"
echo "ap_f0_mhz = $&ap_f0_mhz"
echo "ap_q = $&ap_q"
echo "ap_ripple_db = $&ap_ripple_db"
wrdata datasheet_allpass.txt gain_db phase_deg

* LOW-PASS NOISE
alter vin1 acmag = 0
alter vin3 acmag = 0
save all
noise v(out) vin2 dec 20 10k 100meg
* the noise command leaves the total in the current plot and the spectrum in the one before
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
setplot previous
let density_nv = onoise_spectrum*1e9
wrdata datasheet_noise.txt density_nv
* 20 points a decade from 10 kHz put 1 MHz at index 40 and 19.95 MHz at index 66
let density_1mhz_nv = density_nv[40]
let density_20mhz_nv = density_nv[66]
echo "noise_density_1mhz_nv = $&density_1mhz_nv"
echo "noise_density_20mhz_nv = $&density_20mhz_nv"
.endc
.end
