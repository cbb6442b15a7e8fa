comparator block bench
.include cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm={vdd/2}
.param diff=0 amp=0 phase=0 q_start=0
.param en_level={vdd} en_delay=14.4n en_width=12.5n en_period=1u

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
rclock clock_source clock_in 50
xclock_buffer clock_in 0 0 logic logic clk sky130_fd_sc_hd__buf_4
cclock_route clk 0 10f

* ENABLE
venable enable_source 0 pulse(0 {en_level} {en_delay} 100p 100p {en_width} {en_period})
xenable_buffer enable_source 0 0 logic logic en sky130_fd_sc_hd__buf_1

* OUT NODE
* Seen from out, the closed loop is C1 in parallel with R and with L = C2 R/gm
* (13.2 uH at f0 = 20 MHz, Q = 1), so a kick rings at f0 instead of decaying as RC.
vdrive drive 0 dc {vcm+diff} sin({vcm+diff} {amp} 20meg 0 0 {phase})
rloop drive in 1.66k
lloop drive in 13.2u
xc1 in 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* COMMON MODE
vcm vcm_source 0 {vcm}
rcm vcm_source ref 50

xdut in ref clk en q vdd 0 comparator
xcontroller_input q 0 0 logic logic controller_load sky130_fd_sc_hd__inv_1
.ic v(q)={q_start*vdd}

.control

* OFFSET
set low = -0.01
set high = 0.01
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam diff = $middle
  reset
  tran 5p 26n
  let supply = v(vdd)[0]
  set supply = "$&supply"
  meas tran q_end find v(q) at=25.5n
  if q_end > $supply/2
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let offset = ($low + $high)/2
set offset = "$&offset"
let offset_mv = 1000*offset
if abs(offset) < 0.0099
  echo "offset_mv = $&offset_mv"
else
  echo "offset beyond the search range of 10 mV"
end

* APERTURE
* The in node crosses vcm rising near the third clk edge, which alone fires. 70.7 mV at the drive
* is 100 mV at out, as during calibration.
alterparam diff = $offset
alterparam amp = 70.7m
alterparam en_delay = 26.9n
set low = 128
set high = 248
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam phase = $middle
  reset
  tran 5p 37n
  meas tran q_end find v(q) at=36.5n
  if q_end > $supply/2
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let phase = ($low + $high)/2
set phase = "$&phase"
alterparam phase = $phase
alterparam en_level = 0
reset
tran 5p 37n
meas tran clock_edge when v(clk)=$supply/2 rise=3
let input_difference = v(in) - v(ref)
meas tran crossing when input_difference=$offset rise=1 td=20n
let aperture_ps = 1e12*(crossing - clock_edge)
if abs($phase - 188) < 59
  echo "aperture_ps = $&aperture_ps"
else
  echo "aperture beyond the search range of 8 ns"
end
destroy all

* DECISION
alterparam amp = 0
alterparam en_level = $supply
alterparam en_delay = 14.4n
let rising_input = $offset + 1m
set rising_input = "$&rising_input"
alterparam diff = $rising_input
alterparam q_start = 0
reset
tran 5p 25n
meas tran clock_edge when v(clk)=$supply/2 rise=2
meas tran q_rise when v(q)=0.9*$supply rise=1 td=17n
let decision_rise = q_rise - clock_edge
set decision_rise = "$&decision_rise"
destroy all
let falling_input = $offset - 1m
set falling_input = "$&falling_input"
alterparam diff = $falling_input
alterparam q_start = 1
reset
tran 5p 25n
meas tran clock_edge when v(clk)=$supply/2 rise=2
meas tran q_fall when v(q)=0.1*$supply fall=1 td=17n
let decision_fall = q_fall - clock_edge
let decision_ps = 1e12*max($decision_rise, decision_fall)
echo "decision_ps = $&decision_ps"
destroy all

* KICKBACK, FIRING ON DECISION EDGES
* Fires on every other edge from the second and reads the residue at the sixth. The reference kick is
* taken at the gate behind the cell's RC, since the ref pin itself hardly moves.
alterparam diff = $rising_input
alterparam q_start = 0
alterparam en_period = 25n
reset
tran 5p 143n
meas tran base_in find v(in) at=17n
meas tran base_ref find v(xdut.ref_filtered) at=17n
meas tran in_max max v(in) from=17n to=30n
meas tran in_min min v(in) from=17n to=30n
meas tran ref_max max v(xdut.ref_filtered) from=17n to=30n
meas tran ref_min min v(xdut.ref_filtered) from=17n to=30n
meas tran residue_in find v(in) when v(clk)=$supply/2 rise=12
meas tran residue_ref find v(xdut.ref_filtered) when v(clk)=$supply/2 rise=12
let kick_in_mv = 1000*max(in_max - base_in, base_in - in_min)
let kick_ref_mv = 1000*max(ref_max - base_ref, base_ref - ref_min)
let kick_residue_mv = 1000*((residue_in - residue_ref) - (base_in - base_ref))
echo "kick_in_mv = $&kick_in_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "kick_residue_mv = $&kick_residue_mv"
destroy all

* KICKBACK AND CURRENT, FIRING ON EVERY EDGE
alterparam en_period = 1u
alterparam en_width = 500n
reset
tran 5p 143n
meas tran base_in find v(in) at=17n
meas tran base_ref find v(xdut.ref_filtered) at=17n
meas tran residue_in find v(in) when v(clk)=$supply/2 rise=12
meas tran residue_ref find v(xdut.ref_filtered) when v(clk)=$supply/2 rise=12
meas tran window_start when v(clk)=$supply/2 rise=4
meas tran window_end when v(clk)=$supply/2 rise=12
meas tran supply_firing avg i(vsupply) from=window_start to=window_end
let kick_residue_next_edge_mv = 1000*((residue_in - residue_ref) - (base_in - base_ref))
let supply_ua_firing = -1e6*supply_firing
echo "kick_residue_next_edge_mv = $&kick_residue_next_edge_mv"
echo "supply_ua_firing = $&supply_ua_firing"
destroy all

* CURRENT, DISABLED
alterparam en_level = 0
reset
tran 5p 143n
meas tran window_start when v(clk)=$supply/2 rise=4
meas tran window_end when v(clk)=$supply/2 rise=12
meas tran supply_disabled avg i(vsupply) from=window_start to=window_end
let supply_ua_disabled = -1e6*supply_disabled
echo "supply_ua_disabled = $&supply_ua_disabled"

.endc
.end
