# VDIBA: calibration point against the small-signal f0

Calibration finds the code at which the low-pass lags 90 degrees at 20 MHz with a 100 mV tone. That puts 141 to 160 mV across the OTA's inputs and about 150 mV at `z`, and asks the OTA for about 90 uA peak into C2. Whatever the loop does differently at that swing moves the calibration point away from the small-signal f0, which `whole` prints as `cal_shift_pct`. One percent of f0 is about 1.2 degrees of lag near Q = 1.

## Design

The OTA is now a class AB pair. XM1 (gate `vp`) and XM2 (gate `vn`) have their sources driven by flipped voltage followers from the opposite input, so each device sees the whole input difference and I1 - I2 is not bounded by a tail. The followers use the same fingers as the input devices and carry 25 uA at tt from a pfet mirror of `vtail`, so the pair rests at the follower current at every corner. The mirror XM3/XM4 runs at XM6's current density, so `z` rests within 16 mV of the diode. A 50 fF capacitor on each follower's high-impedance node keeps its response flat, and without it the response peaked by 11 to 16 dB near 1.7 GHz. The buffer is unchanged.

The pair is deliberately not square-law linear. It runs at about 1.9 uA/um, where it expands a little at the calibration swing, more at -40 C than at 85 C. At that swing the buffer compresses, also most at -40 C, and the vcr expands. The pair's density is chosen so that the three cancel over corners to within the figures below.

The core's bootstrap plate switches are now lvt devices (see below), and `swing` now includes them.

| Figure at tt (`signoff sim signoff/lowbiq.toml vdiba_op --corner tt`) | Doublet | Class AB |
|---|---|---|
| `gm_us`, measured at 1 MHz | 734 uS | 723 uS |
| `gm_lag_deg`, lag of gm at 20 MHz | 3.1 deg | 2.4 deg |
| `ota_ua`, OTA quiescent current | 231 uA | 120 uA |
| `ota_offset_mv` sigma, `--samples 10` | 2.64 mV | 1.28 mV |

The doublet's gm and lag come from the same measurement run on an exploratory copy of the bench, because the bench now names the new devices.

## Cause as measured

The `swing` bench printed lags from the solver's own time points. The four-period window then missed whole periods by up to a step, and the 0.9 V of DC leaked into the phase, by about 1.4 degrees at 10 mV and 0.2 degrees at 100 mV. The bench now linearizes each record first. With that change, and with the doublet, the lag at 100 mV minus 90 degrees was +8.5 degrees at `ss_low_rc_cold` and -0.5 to +5.4 degrees at the other corners.

We then took the loop apart with exploratory copies of the cell, run with ngspice on the decks that `signoff sim` writes and not kept. An ideal transconductor or an ideal inverting buffer stood in for one half of the VDIBA at a time, and an ideal VDIBA for both. The figures are the 100 mV lag minus 90 degrees, and for the switches the change they make to it.

| Part alone | `ss_low_rc_cold` | other corners |
|---|---|---|
| doublet OTA, linear resistor | +1.7 deg | +1.1 to +2.9 deg (tt, ss_cold, ff_hot) |
| inverting buffer, linear resistor | +9.7 deg | +1.0 to +7.2 deg |
| vcr with its bootstrap, ideal VDIBA | -5.7 deg | -2.5 to -7.3 deg |
| plate switches, doublet | +8.3 deg | +0.1 to +2.4 deg |

- The buffer, not the OTA, compresses most. M6's gate swings about 175 mV at moderate inversion, so its current runs from 13 to 760 uA at `ss_low_rc_cold`. Near the low end M5 carries the vcr's current too, and the output resistance rises with it. A buffer that forced M5's current to a copy of M6's through a follower loop did no better (+9.4 degrees there), because the loop itself starves at that end. More buffer current helps slowly, 450 uA in place of 300 uA took it from +9.2 to +6.9 degrees.
- The vcr expands. With its gate held at a fixed voltage above the channel's mean, the kit's model gives a conductance that rises linearly with |Vds|, 12% at 100 mV at every corner. It is largest at low capacitance, where the vcr runs at the lowest overdrive. With an ideal VDIBA, `whole` gave `cal_shift_pct` of -5.2% at tt and -7.9% at `ff_hot`, so a linear VDIBA alone would not meet the target.
- The regular-Vt plate switches barely conduct near mid-supply at ss, 1.71 V and -40 C. Their resistance against the 0.4 pF plates made `vc` lag the channel. `swing` did not have them, which is why it read +8.5 degrees at `ss_low_rc_cold` where `whole` read 11.8%.

## Attempts

Exploratory rows used edited copies as above, which were not kept.

| # | Change | Result | Run |
|---|---|---|---|
| 1 | single pair, 150 uA tail, 360 uA buffer | f0 21.69 MHz at ss_cold and 22.62 MHz at ff_cold, `cal_shift_pct` 10.6% and 11.5% | `signoff sim signoff/lowbiq.toml whole span --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| 2 | pair 6 um wide, 200 uA tail, 280 uA buffer | f0 21.08 MHz at ff_cold, but code 63 reached only 19.9 MHz at ss_hot, acquisition failed there and Q fell to 0.78 at ss_cold | the same, on edited copies that were not kept |
| 3 | multi-tanh doublet, vcr 14 um, one code taken off the found code | `cal_shift_pct` -1.6% to +5.1% over the five corners, 11.8% at `ss_low_rc_cold` | `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 3` |
| 4 | class AB pair at 42 uA, 8 um by 1 um, gm 778 uS | `swing` at 100 mV 102.6 degrees at `ss_low_rc_cold`, worse than the doublet, because the higher gm raised Q and the buffer's swing | exploratory |
| 5 | class AB pair at 22 uA, 16 um by 1 um | -1.4 to -6.6 degrees at the eleven corners. Over-expanding, but the spread fell to 5 degrees from 9, because the pair's expansion follows the buffer's compression with temperature | exploratory |
| 6 | pair 24 um by 2 um, buffer at 420 uA | `swing` -3.2 to +0.8 degrees, yet `whole` gave 8.9% at `ss_low_rc_cold`, which showed the plate switches | exploratory cell in place, `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_low_rc_cold,ff_cold -j 3` |
| 7 | forced-current buffer, or an lvt sink for M5's replica | neither changed the buffer's compression or its current at ss_cold | exploratory |
| 8 | lvt plate switches, 2 um nfet and 4 um by 0.35 um pfet | the doublet's 100 mV lag at `ss_low_rc_cold` went from 106.8 to 98.9 degrees with the switches in the bench | exploratory |
| 9 | pair 24 um by 2 um, 1 um mirror, lvt switches | `cal_shift_pct` -1.95% to +3.46% over the six corners, but code 63 gave 22.5 MHz at ss_hot. The pair's gate capacitance on `out` and 7.7 degrees of gm lag at 21 MHz lowered the top of the span | that step's cells in place, `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 3` and `signoff sim build/gm/crossings.toml span` |
| 10 | pair 14 um by 1 um, followers of the same size, 3 um by 0.15 um sinks, 0.5 um mirror, 50 fF on each follower loop | as below | below |

## Results

Lag at 20 MHz from `signoff sim build/gm/crossings.toml swing --corner CORNER`, where `crossings.toml` is a temporary configuration that includes `signoff/lowbiq.toml` and adds the five crossings (ss at 1.89 V and -40 C with high R and C, ff at 1.71 V and 85 C with low R and C, ss at 1.71 V and 85 C with low R and C, ff at 1.89 V with high R and C at -40 C and 85 C). The doublet's column is from the bench before this change.

| Corner | doublet, vcr, 10 to 100 mV | class AB, vcr, 10 to 100 mV | class AB, linear resistor |
|---|---|---|---|
| tt | 88.09 to 92.28 | 89.47 to 89.15 | 89.93 to 90.31 |
| ss_cold | 88.44 to 94.98 | 89.80 to 89.52 | 89.89 to 88.28 |
| ss_hot | 88.36 to 91.95 | 89.78 to 90.67 | 89.95 to 91.20 |
| ff_cold | 87.86 to 95.23 | 89.18 to 89.87 | 89.87 to 90.36 |
| ff_hot | 87.56 to 89.37 | 89.00 to 88.92 | 89.96 to 91.90 |
| ss_low_rc_cold | 88.16 to 98.34 | 89.48 to 92.99 | 89.90 to 91.22 |
| ss_cold_high_supply | 88.26 to 94.44 | 89.72 to 89.36 | 89.89 to 88.34 |
| ff_hot_low_supply | 87.77 to 89.78 | 89.14 to 89.19 | 89.95 to 91.74 |
| ss_low_rc_hot | 87.83 to 90.62 | 89.27 to 89.30 | 89.96 to 92.45 |
| ff_high_rc_cold | 88.21 to 93.60 | 89.64 to 88.52 | 89.88 to 87.43 |
| ff_high_rc_hot | 88.17 to 91.30 | 89.68 to 90.18 | 89.94 to 90.83 |

From `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 3`:

| Corner | `cal_shift_pct` doublet | `cal_shift_pct` class AB | f0 (MHz) | Q | noise (uV) | THD (dBc) | `power_analog_mw` |
|---|---|---|---|---|---|---|---|
| tt | 1.35 | -2.11 | 18.90 | 1.06 | 106.6 | -42.8 | 1.033 |
| ss_cold | 5.06 | -1.15 | 18.45 | 0.93 | 75.1 | -41.4 | 0.730 |
| ss_hot | 0.83 | -1.97 | 18.89 | 0.96 | 115.8 | -47.9 | 1.029 |
| ff_cold | 3.29 | -2.21 | 19.14 | 1.17 | 90.2 | -35.9 | 1.066 |
| ff_hot | -1.58 | -2.10 | 19.27 | 1.15 | 121.6 | -40.9 | 1.318 |
| ss_low_rc_cold | 11.83 | 2.58 | 19.87 | 1.05 | 79.2 | -39.4 | 0.802 |

The analog supply at tt falls from 1.153 to 1.033 mW. The loop's phase margin is 46.3 degrees or more, code 0 stays under 15.0 MHz and code 63 over 24.8 MHz at the eleven corners, and `vdiba_op` with ten samples at tt gives an offset sigma of 1.28 mV (2.64 mV before, 1.5 to 1.9 mV with seeds 2 to 4 against 1.4 to 2.2 mV before).

## Controller after the change

With the compression gone, the code found put f0 low at every corner. The comparator decides 210 to 380 ps after its clock edge (design review, R8), which lowers f0 by 1.4 to 2.4%, and the first trial decided with `vc` up to 28 mV above the DAC at ss_cold (note on vc at the decision edges). With both, `whole` gave f0 of 19.24 MHz at tt and 18.79 MHz at ss_cold. The controller now keeps the bridge closed for 12 cycles in its first two trials, adds one code to the code it finds (`CODE_OFFSET` in `lowbiq_cal`), where it used to take one off, and holds `vc` on the final code for 8 cycles before `cal_done`. The string is geometric, so the added code raises f0 by about 2.3% at every corner.

| Corner | code | f0 (MHz) | `cal_shift_pct` | `lp_phase_deg` |
|---|---|---|---|---|
| tt | 30 | 19.58 | -0.81 | 91.5 |
| ss_cold | 42 | 19.12 | 0.48 | 95.1 |
| ss_hot | 47 | 19.57 | 0.41 | 92.8 |
| ff_cold | 13 | 19.94 | 0.25 | 90.7 |
| ff_hot | 20 | 19.97 | -0.85 | 89.1 |
| ss_low_rc_cold | 32 | 20.58 | 3.20 | 90.4 |

These come from `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 4`. The ten mismatch samples at tt (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 10 -j 4`) give f0 from 19.30 to 20.13 MHz, against 18.94 to 20.74 MHz with the doublet, so the f0 mismatch row is met. Across them `cal_shift_pct` runs from -1.90 to 0.16%.

## What is left

`ss_low_rc_cold` still lags 3.5 degrees more at 100 mV than at 10 mV, and `cal_shift_pct` there is 3.2%, outside the 2% of the `cal_shift` row. There ss, 1.71 V and -40 C leave the buffer least current, and low capacitance raises Q and the swing, and the buffer's compression grows faster with swing than the pair's expansion. A denser or sparser pair moves every corner together and leaves this gap near 3.5 degrees (attempts 4, 5 and 10), and 50% more buffer current took only 2.3 of the buffer's 9.2 degrees away (cause as measured, above). The row stays open with 3.2% as its best figure. A buffer that stays linear down to a few uA of M6 current, or more buffer current at the cold corners alone, are the ways we see.
