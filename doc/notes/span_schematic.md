# Span: code 0 over 16 MHz on the schematic at ff_cold

The specification holds the untrimmed span, code 0 at 16 MHz or less and code 63 at 24 MHz or more at every corner, on the schematic, and it asks that schematics be simulated with estimated wire loads. Once the core was drawn, every bench that instantiates it simulated its extraction, and the blocks gave up their estimated loads, so no run judged the span on the schematic. The vcr's 16 um and the DAC's bottom tap had been set against the extracted core (note on the span on the extracted core), whose C1 and C2 read about 4.5% high because Magic counts the metal4 over each MIM unit's top plate again as metal4 over metal3.

## The row

`signoff/lowbiq_schematic.toml` lists the core without its layout, from copies of `lowbiq_core`, `vdiba` and `comparator` that carry estimated wire loads (`make schematic`). `cells/wire_loads.tcl` adds to each net its wiring in the extraction of the drawn core at tt, lumped to vss and rounded to 5 fF, less the metal4 over the MIM units. The largest are 85 fF on `wn`, 75 fF on `out`, 60 fF on the follower bias and 35 fF on `z`. The drawn core's LVS still reads `cells/`, because signoff refuses ideal elements in the schematic of a drawn cell.

The span bench now reads code 0 with no output load and code 63 with 0.2 pF, the end of the datasheet's 0 to 0.2 pF that moves each code towards its limit. The locked rows on the extracted core use the same bench.

| Corner | code 0, schematic without wire loads | code 0, with them | code 63, without | code 63, with |
|---|---|---|---|---|
| tt | 12.02 MHz | 11.80 MHz | 32.28 MHz | 31.20 MHz |
| ss_cold | 9.22 MHz | 9.08 MHz | 26.94 MHz | 26.14 MHz |
| ss_hot | 8.91 MHz | 8.78 MHz | 25.96 MHz | 25.22 MHz |
| ff_cold | 16.60 MHz | 16.24 MHz | 39.96 MHz | 38.37 MHz |
| ff_hot | 15.04 MHz | 14.72 MHz | 37.06 MHz | 35.68 MHz |
| ss_low_rc_cold | 12.79 MHz | 12.54 MHz | 33.87 MHz | 32.63 MHz |

The first column is `signoff sim signoff/lowbiq.toml span --schematic`, the second `signoff run signoff/lowbiq_schematic.toml`, both with the DAC as it was. Code 0 missed at ff_cold by 1.5% with the wire loads and by 3.8% without.

## Fix

Code 63 is the top tap, `vdd` itself, so only the bottom of the string had to move. The DAC's generator now sizes the string for a conductance of 140 uS at code 0 (`code0_g`, on the 14 um device of its fit at tt), where it took 155 uS, and its taps stay geometric in conductance up to `vdd`. We tried three values on the schematic with its wire loads (`signoff sim` of the span on edited copies of the generator's output, not kept):

| `code0_g` | f0 at code 0, ff_cold | ff_hot | tt |
|---|---|---|---|
| 155 uS | 16.24 MHz | 14.72 MHz | 11.80 MHz |
| 145 uS | 15.70 MHz | 14.28 MHz | 11.44 MHz |
| 140 uS | 15.42 MHz | 14.05 MHz | 11.26 MHz |
| 135 uS | 15.14 MHz | 13.82 MHz | 11.07 MHz |

140 uS leaves 3.6% under 16 MHz at ff_cold. Tap 0 now sits 24.6 mV below the vcr's threshold at tt, 15.8 mV above the bottom replica, and the conductance step at tt rises from 4.67% to 4.84% a code. The vcr stays 16 um wide, since code 63 keeps 5% over 24 MHz on the schematic and 1.2% on the extracted core. The model takes the string's constants from the generator, and its own default follows.

## Results

`signoff run signoff/lowbiq_schematic.toml` then meets both rows, with code 0 at 15.42 MHz at ff_cold and code 63 at 25.22 MHz at ss_hot. On the extracted core `signoff run signoff/lowbiq.toml` reads code 0 at 14.78 MHz at ff_cold without load, and code 63 at 24.29 MHz at ss_hot, unchanged. No locked row misses on the extracted core, so the double count needs no row of its own here. With 0.2 pF, as in the datasheet's f0 against code, the mean step grows from 1.59% to 1.66% of f0 at tt and spans 1.49 to 1.80% over the corners.

The lower taps move the codes that calibration finds up by one or two, to 33 at tt where it was 31. In the same run f0 after calibration lands at 19.76 to 20.49 MHz, 19.88 to 20.45 MHz over the ten mismatch samples, and 19.60 to 20.71 MHz over the 24 cases of `f0_load_phase`, none with `cal_err`. `cal_shift_pct` reads -0.54 to 2.33%, against 2.54% before at `ss_low_rc_cold`. `vc_decision_mv` reads 6.94 mV at ff_cold and 5.66 mV at `ss_low_rc_cold`, against 6.77 and 5.21 mV, and 4.91 mV at ff_hot, now inside the `bootstrap_charge` row.
