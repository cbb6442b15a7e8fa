# Tune DAC: code 0 too high at ff_cold

The first string was geometric in Veff from a bottom 10 mV above Vt (one diode replica of the vcr device) up to vdd. At ff_cold its code 0 gave the vcr device 268 uS, about what 16 MHz allows with low C, so the span's lower end had no margin. The cause is the conductance tail near threshold: at Veff of 20 mV the channel conducts about 40% more than the straight line through its strong-inversion slope, and a Veff-geometric string also put 2.2% conductance steps at the bottom against 4.1% in the middle.

We now make the taps geometric in conductance, using a fit of the vcr device's conductance at tt (g = k m ln(1 + exp((Veff - 6 mV)/m)), m = 45 mV, within 0.8% from -60 to 400 mV). The bottom replica is two copies of the vcr device, which puts vbot about 16 mV below Vt so that code 0 can sit just above Vt. Code 0 now gives 228 uS at ff_cold, and the conductance steps stay between 3.3% and 4.5% over the five corners (`benches/tune_dac.sp`, figures `g_code0_us` and `g_step_max_pct`).

When the vcr went from 8.7 to 14 um, its two bottom replicas went with it, and at 5 uA each they now sit 40 mV below Vt at tt instead of 16 mV. The generator still held the old vbot and the old device's conductance fit, so it spaced the taps for a string bottom that was no longer there. Code 0 landed at -14 mV instead of the +9 mV it was designed for. We now give the generator the measured vbot (`vbot_v - vcm_v - vt_v` of the `tune_dac` bench at tt) and the fit scaled to 14 um. The bench's own vcr copies are 14 um too. The conductance steps are now 3.9 to 5.4% over the five corners.
