# vcr law at the cold corners

With the DAC's own conductance law for the vcr, g = slope u / (1 + theta u) and u = knee ln(1 + e^x), the model's f0 missed the transistors' by 1.01% at ss_cold and 0.72% at `ss_low_rc_cold`, against 0.24 to 0.27% at the other corners (`signoff sim signoff/lowbiq.toml model --corner C`).

## Cause

The law fitted the 1 kHz conductance sweep within 2.0% at ss_cold, with a systematic error that changed sign three times over the sweep. At -40 C the channel goes from weak to strong inversion over a narrower range of gate voltage than a plain softplus can follow with one knee, and theta came out near zero, so it gave no help.

## Fix

u is now knee ln(1 + e^x) / (1 + e^-x), which is EKV's interpolation of the conductance at zero drain-source voltage. It has the same four parameters. The sweep is fitted within 0.73% at ss_cold and 0.17% at tt, and the worst f0 error over the six corners fell to 0.52% (note on the Verilog-A model). The DAC's taps keep their own law, because that law is what the string was sized with.
