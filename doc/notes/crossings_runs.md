# Crossings: runs on the doublet and the class AB VDIBA

We ran every bench once at the six crossings of the specification's ranges with `make crossings`, on the design with the multi-tanh doublet VDIBA. The tables are in `doc/crossings.rst`, and the figures below are from that run (`signoff sim signoff/crossings/lowbiq.toml BENCH --corner CORNER --out build/crossings/BENCH/CORNER`, with `--samples 0` for `whole`).

Apart from the VDIBA's compression at one crossing, every block still does its job at every crossing. The comparator decides within 1.6 ns, the tune DAC is monotonic and settles within 68 ns, calibration acquires the tone's phase (`cal_err` 0) and lands on codes 26 to 38, and the bootstrap charge stays within its row. One crossing misses rows, and three comparator figures sit just outside the range that the corners print.

## Slow transistors, low R and C, cold

`whole` at `ss_low_rc_cold` gives f0 = 21.52 MHz and `cal_shift_pct` = 11.83, so the f0 and cal_shift rows miss. The `swing` bench there shows the cause. From 10 to 100 mV the lag at 20 MHz grows by 10.18 degrees with the vcr and by 10.52 degrees with a linear resistor, against at most 7.37 degrees at the corners (ff_cold). The VDIBA compresses at the calibration swing, as the note on f0 high after calibration at the cold corners describes. We did not mend it here, because the next change to the VDIBA replaces its input stage with one that stays linear at that swing. The crossing is already a corner of `signoff/lowbiq.toml`, so CI holds both rows there.

## Least f0 margin at slow transistors, low R and C, hot

`whole` at `ss_low_rc_hot` gives f0 = 19.02 MHz, 0.1% inside the limit and the lowest f0 of any corner or crossing. The large-signal shift is only 0.17% there, so nothing balances the code that the controller takes off the code it finds (about 1.6% of f0, chosen for the compression at the cold corners). `decision_mean_mv` is 8.83 mV here and 8.75 mV at `ff_hot_low_supply`, against 3.7 to 8.2 mV at the corners, so calibration may stop up to about 4.4% of f0 away from 20 MHz, and here it stopped on the low side.

No row is missed, so we changed nothing. The one-code correction belongs with the VDIBA's compression and should be reviewed together with the new stage. If the rerun after that change misses f0 at `ss_low_rc_hot`, the crossing should become a corner of `signoff/lowbiq.toml` as `ss_low_rc_cold` did.

## Comparator

The clk-to-aperture delay is 378.4 ps at `ss_low_rc_cold` and 378.7 ps at `ss_low_rc_hot`, against at most 376.9 ps at the corners (ss_hot), and 184.2 ps at `ff_high_rc_cold`, against at least 185.0 ps (ff_cold). The bench's phase search resolves about 1 ps (120 degrees of the 20 MHz tone in 14 halvings), and 1.8 ps moves f0 by 0.011% at 0.63% per 100 ps. The table marks these as outside the range because that is the rule, but they need no mend.

The offset without mismatch is 0.58 mV and 0.66 mV at the two slow crossings with low R and C, against 0.24 to 0.32 mV at the corners. The extra 0.34 mV widens the dead band by about 0.17% of f0, and `whole` meets f0 at both crossings with it included. The kickback residue stays between -0.46 and +0.20 mV, inside the corners' -0.76 to +0.32 mV.

## Tune DAC

Every tap is monotonic, code 0 sits 16 to 27 mV above the bottom replica and code 63 at vdd. The conductance steps run from 3.67% (`ss_low_rc_hot`) to 5.76% (`ff_high_rc_cold`), against 3.95% to 5.38% at the corners, so the largest f0 step is 2.8%. The calibrated codes at the crossings stay far from both ends of the string, and the `span` bench still gives 9.98 to 12.31 MHz at code 0 and 27.75 to 32.63 MHz at code 63.

## VDIBA operating point

`vdiba_op` has no resistor or capacitor that sets a DC figure, so the crossings with the passives against the transistors repeat the MOS corners exactly. The two supply crossings fall inside the corners' range. The tail drain sits at 0.277 V and M5's gate at 0.151 V at `ss_cold_high_supply`, and at 0.265 V and 0.344 V at `ff_hot_low_supply`, against 0.199 V and 0.071 V at ss_cold.

## Rerun

`make crossings` reruns every bench and rewrites `doc/crossings.rst`, judging each block against the corners of the same run. The block rules name the figures they read (`source_v`, `m5_gate_v`, `lag_vcr_shift_deg`, `aperture_ps`, `kick_residue_mv`, `decision_ps` and the DAC's figures) in `doc/crossings.tcl`. A bench that stops printing one of them shows as "no" that figure in the table, and the rule must then name its successor.

## Second run, on the class AB VDIBA

`make crossings` ran again after the VDIBA's input stage became the class AB pair and the controller took its longer first two trials and its added code. The block benches and the other row benches ran in that `make crossings` (10 min 14 s, three at a time). The six `whole` runs were repeated once the controller also held `vc` on the final code before `cal_done` and `cal_shift` had its 2% band, with `make -j 3 -O crossing/whole/CROSSING ...` for the six crossings and then `make crossings-table`.

| Crossing | code | f0 (MHz) | Q | `cal_shift_pct` | `vc_decision_mv` | THD (dBc) | noise (uV) |
|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 32 | 19.48 | 0.95 | -0.53 | 2.91 | -43.2 | 86.6 |
| ff_hot_low_supply | 27 | 19.73 | 1.11 | -0.76 | 4.85 | -42.7 | 123.7 |
| ss_low_rc_cold | 32 | 20.58 | 1.02 | 3.20 | 0.95 | -40.7 | 80.1 |
| ss_low_rc_hot | 33 | 19.64 | 1.09 | -0.50 | 3.66 | -42.2 | 119.8 |
| ff_high_rc_cold | 28 | 20.18 | 0.98 | -1.50 | 5.67 | -44.8 | 90.1 |
| ff_high_rc_hot | 36 | 20.21 | 0.98 | -0.03 | 4.96 | -52.6 | 121.9 |

f0 now lies between 19.48 and 20.58 MHz at every crossing, and `ss_low_rc_hot`, which came within 0.1% of the limit on the doublet, reads 19.64 MHz. Calibration takes 1.92 us at each. Two of our own rows miss:

- `cal_shift` at `ss_low_rc_cold` (3.2% against 2%), which is already a corner of `signoff/lowbiq.toml` and open there. The `swing` bench shows the same case, 3.5 degrees of lag growth with the vcr.
- `bootstrap_charge` at `ff_high_rc_cold` (5.67 mV against 5 mV). The same row misses at the ff_cold corner (7.5 mV), and both are listed in `signoff/pending`.

The table also marks `swing` at `ss_cold_high_supply` and `ff_high_rc_cold`, where the lag grows by -0.36 and -1.13 degrees against at least -0.32 degrees at the corners. Both are expansion of about 1% of f0 or less, and `cal_shift_pct` is -0.53% and -1.50% there. The comparator's clk-to-aperture delay sits 1.5 to 1.8 ps outside the corners' range at three crossings, as in the first run, which moves f0 by about 0.01%. Neither is a row, and we changed nothing for them.

## Third run, on the extracted core

`make crossings` ran again once the core was drawn, so `whole`, `span` and `startup` simulate its extraction at every crossing. The controller adds two codes to the code it finds and the vcr is 16 um wide. The run took 13 min 58 s, three at a time.

| Crossing | code | f0 (MHz) | Q | `cal_shift_pct` | `vc_decision_mv` | THD (dBc) | noise (uV) |
|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 33 | 19.60 | 0.93 | -1.31 | 3.03 | -42.7 | 86.4 |
| ff_hot_low_supply | 28 | 20.14 | 1.09 | -0.32 | 5.38 | -44.0 | 124.7 |
| ss_low_rc_cold | 32 | 20.51 | 1.00 | 3.11 | 1.09 | -40.9 | 79.9 |
| ss_low_rc_hot | 34 | 19.99 | 1.06 | 0.05 | 4.19 | -43.3 | 120.6 |
| ff_high_rc_cold | 27 | 19.81 | 0.97 | -1.75 | 5.56 | -44.3 | 89.2 |
| ff_high_rc_hot | 36 | 20.18 | 0.96 | 0.04 | 5.23 | -51.8 | 121.5 |

f0 lies between 19.60 and 20.51 MHz at every crossing, and the span, loop and start-up rows are met at all six. `cal_shift` still misses at `ss_low_rc_cold`, and `bootstrap_charge` now misses at three fast crossings, `ff_hot_low_supply`, `ff_high_rc_cold` and `ff_high_rc_hot`, by 0.23 to 0.56 mV, as it does at the ff corners. The gate feed's wiring adds part of it (note on the bridge's complement next to `vc`). The `swing` and `comparator` marks are those of the earlier runs, within a degree and a few picoseconds of the corners' range.
