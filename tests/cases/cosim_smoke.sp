lowbiq_cal through d_cosim, smoke test

* SOURCES
* The comparator is a 20 MHz square wave locked to the clock, so every trial reads f0 too high.
vclk clk_a 0 pulse(0 1.8 0 100p 100p 6.15n 12.5n)
vrst rst_a 0 pwl(0 0 20n 0 20.1n 1.8)
vcal cal_a 0 1.8
vcmp cmp_a 0 pulse(0 1.8 9.375n 100p 100p 24.9n 50n)
vtrim trim_a 0 0

abridge_in [clk_a rst_a cal_a cmp_a trim_a trim_a trim_a trim_a trim_a trim_a]
+ [clk rst_n cal_en cmp t5 t4 t3 t2 t1 t0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* CONTROLLER
* Both vectors are listed most significant bit first.
adut [clk rst_n cal_en cmp t5 t4 t3 t2 t1 t0]
+ [c5 c4 c3 c2 c1 c0 cmp_en vc_bridge boot_park cal_done cal_err] controller
.model controller d_cosim simulation="./build/cosim/lowbiq_cal_cosim.so" delay=300p

abridge_out [c5 c4 c3 c2 c1 c0 cmp_en vc_bridge boot_park cal_done cal_err]
+ [code5 code4 code3 code2 code1 code0 cmp_en_a vc_bridge_a boot_park_a cal_done_a cal_err_a]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
save code5 code4 code3 code2 code1 code0 cmp_en_a vc_bridge_a boot_park_a
tran 0.1n 600n

* A failed meas keeps the value set here.
let bridge_open = -1
let park_open = -1
let first_fire = -1
let fourth_fire = -1
meas tran bridge_open when v(vc_bridge_a)=0.9 fall=1
meas tran park_open when v(boot_park_a)=0.9 fall=1
meas tran first_fire when v(cmp_en_a)=0.9 rise=1
meas tran fourth_fire when v(cmp_en_a)=0.9 rise=4

let code_value = 32 * (v(code5) gt 0.9) + 16 * (v(code4) gt 0.9) + 8 * (v(code3) gt 0.9)
+ + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
let code_reset = -1
let code_start = -1
let code_trial = -1
meas tran code_reset find code_value at=15n
meas tran code_start find code_value at=300n
meas tran code_trial find code_value at=560n

let bridge_open_ns = bridge_open * 1e9
let park_open_ns = park_open * 1e9
let first_fire_ns = first_fire * 1e9
let fourth_fire_ns = fourth_fire * 1e9
echo bridge_open_ns = $&bridge_open_ns
echo park_open_ns = $&park_open_ns
echo first_fire_ns = $&first_fire_ns
echo fourth_fire_ns = $&fourth_fire_ns
echo code_reset = $&code_reset
echo code_start = $&code_start
echo code_trial = $&code_trial

* Release at 20 ns, synchronised at 37.5 ns, bridge open 8 cycles later
let ok = abs(bridge_open_ns - 138) lt 1 and abs(park_open_ns - 150.5) lt 1
let ok = ok and first_fire gt 0 and fourth_fire gt first_fire
let ok = ok and code_reset eq 63 and code_start eq 32 and code_trial eq 16
if ok
  echo cosim_smoke PASS
  quit 0
else
  echo cosim_smoke FAIL
  quit 1
end
.endc

.end
