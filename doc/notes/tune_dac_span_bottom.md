# Tune DAC: code 0 too high at ff_cold

The first string was geometric in Veff from a bottom 10 mV above Vt (one diode replica of the vcr device) up to vdd. At ff_cold its code 0 gave the vcr device 268 uS, about what 16 MHz allows with low C, so the span's lower end had no margin. The cause is the conductance tail near threshold: at Veff of 20 mV the channel conducts about 40% more than the straight line through its strong-inversion slope, and a Veff-geometric string also put 2.2% conductance steps at the bottom against 4.1% in the middle.

We now make the taps geometric in conductance, using a fit of the vcr device's conductance at tt (g = k m ln(1 + exp((Veff - 6 mV)/m)), m = 45 mV, within 0.8% from -60 to 400 mV). The bottom replica is two copies of the vcr device, which puts vbot about 16 mV below Vt so that code 0 can sit just above Vt. Code 0 now gives 228 uS at ff_cold, and the conductance steps stay between 3.3% and 4.5% over the five corners (`benches/tune_dac.sp`, figures `g_code0_us` and `g_step_max_pct`).
