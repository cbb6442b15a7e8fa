# VDIBA: f0 high after calibration at the cold corners

Calibration finds the code at which the filter lags 90 degrees with 141 mV across the OTA's inputs. The first VDIBA had one nfet_01v8_lvt pair, 12 um by 0.5 um, on a 150 uA tail. Near weak inversion its gm falls by about 20% at that swing at -40 C, so the small-signal f0 at the found code came out 8 to 13% high at the cold corners. The `swing` bench showed the cause. At ff_cold the lag at 20 MHz grew from 88 to 101 degrees between 10 and 100 mV with the vcr, and from 89 to 105 degrees with a linear resistor in its place, so the VDIBA and not the vcr made the shift.

## Attempts

| Attempt | Change | Result (`signoff sim signoff/lowbiq.toml whole span --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`) |
|---|---|---|
| 1 | single pair, 150 uA tail, 360 uA buffer | f0 21.69 MHz at ss_cold and 22.62 MHz at ff_cold, `cal_shift_pct` 10.6% and 11.5% |
| 2 | pair 6 um wide, 200 uA tail, 280 uA buffer, on edited copies that were not kept | f0 21.08 MHz at ff_cold, but code 63 reached only 19.9 MHz at ss_hot, acquisition failed there (`cal_err` 1) and Q fell to 0.78 at ss_cold |
| 3 | multi-tanh doublet, vcr 14 um, one code taken off the found code | every corner between 19.5 and 20.9 MHz, see below |

## Fix

The input stage is now two crossed lvt pairs with 7:1 widths, each on its own 120 uA tail. Their built-in offsets of opposite sign flatten the summed gm over the calibration swing. At ff_cold the `swing` bench now shows the lag growing from 88 to 95 degrees with the vcr between 10 and 100 mV, against 88 to 101 degrees before. The doublet's gm is lower than the single pair's, about 730 uS at tt, so the vcr went from 8.7 to 14 um (with the DAC's bottom replicas) to keep code 0 under 16 MHz at ff_cold and code 63 over 24 MHz at ss_hot. The buffer went to 300 uA and its gate decoupling to 1 pF.

What compression is left puts the small-signal f0 up to 5% high at ss_cold and 1.6% low at ff_hot. The controller takes one code off the code it finds (`CORRECTION` in `lowbiq_cal`). The string is geometric in conductance, so one code lowers f0 by nearly the same ratio at every corner, 1.5 to 1.8% in the `span` bench.

## Offset

With the doublet at L = 0.5 um the OTA offset over ten mismatch samples at tt rose to 4.4 mV sigma (`signoff sim signoff/lowbiq.toml vdiba_op --corner tt --samples 10`), and four of ten whole-circuit samples missed f0. Doubling the pair's L and W and moving the mirror to L = 1 um brought it to 2.6 mV. See the mirror density note for how the mirror was then sized.

The f0 mismatch row still misses at one sample of ten. The decision pairs do not vote while the fundamental at the decision edges is smaller than the even harmonic plus the offsets there, and a tie keeps the trial bit. The code therefore lands at one edge of a dead band whose width follows the OTA and comparator offsets (2.6 mV and 0.9 mV sigma). Across the ten samples `decision_mean_mv` runs from 0.8 to 9.1 mV and f0 from 18.9 to 20.7 MHz, the low values of f0 going with the wide dead bands.
