# Span on the extracted core

Once `lowbiq_core` was drawn, every bench that instantiates it simulates the extraction. The span's top end then missed at ss_hot. Code 63 gave 23.47 MHz on the extracted core against 25.06 MHz on the schematic, and code 0 at ff_cold fell from 15.23 to 14.31 MHz (`signoff sim signoff/lowbiq.toml span --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold`, and the same with `--schematic`).

The extraction lowers f0 by about 6% at both ends. About 4.5% of it is C1 and C2 read 4.5% high, because Magic counts the metal4 over each MIM unit's top plate again as metal4 over metal3 (note on the gate feed and filter capacitors). The rest is the wiring on `out`, `z` and `wn`, which the schematic's estimated loads had put lower. Code 63 is already the DAC's top tap at vdd, so only the vcr can raise the top end.

We widened the vcr and left the DAC's taps alone. The string stays geometric in conductance, since every tap's conductance scales with the width. The DAC's two bottom replicas stay at 14 um, because they only set vbot, and its conductance fit is kept for a 14 um device.

| vcr width | code 63 at ss_hot | code 0 at ff_cold |
|---|---|---|
| 14 um (schematic) | 25.06 MHz | 15.23 MHz |
| 14 um (extracted) | 23.47 MHz | 14.31 MHz |
| 15.4 um (extracted) | 24.06 MHz | 14.96 MHz |
| 16 um (extracted) | 24.29 MHz | 15.23 MHz |

The top end gains less than the bottom, because at code 63 the vcr's channel is already a fraction of the loop resistance and the buffer's output resistance is the rest. At 16 um both ends keep some margin, 1.2% at the top and 4.8% at the bottom. The block benches' own copies of the vcr (`loop`, `swing`, `vdiba_op`, `tune_dac`) follow it.
