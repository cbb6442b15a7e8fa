.subckt lowbiq vin1 vin2 vin3 vout vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd vss
xcore vin1 vin2 vin3 vout vcm ibias vdac clk cmp_en vc_bridge boot_park cmp vdd vss lowbiq_core
xdac c5 c4 c3 c2 c1 c0 vdac vcm vdd vss tune_dac
* estimated wire load, the DAC sits outside the drawn core
Cwvdac vdac vss 50f
.ends lowbiq
