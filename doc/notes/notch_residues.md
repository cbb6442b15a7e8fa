# Band-reject notch: its residues one by one

The `notch` stretch row asks 30 dB at every corner. `whole` reads 17.4 dB at ff_hot on the extracted core and 20.2 to 24.8 dB at the other corners. This note measures what makes up that figure, records what we tried in the gate feed and bootstrap, and gives the figures that the VDIBA and the source driver would need to reach the row.

## How the notch forms

With `vin1` and `vin2` driven together and `vin3` grounded, the numerator of the response is Y1(Y2 + Yz) + A gm Yr, where Y1 and Y2 are the admittances of C1 and C2 with their sources, Yz the `z` node's own admittance, A the buffer's gain and Yr the admittance from `wn` to `out` through the vcr and the bootstrap. Its real part crosses zero at the notch frequency. What is left there is its imaginary part, and the depth is that imaginary part against the denominator's, about w0^2 C1 C2 / Q at f0. Every term that gives the numerator an imaginary part at f0 is a residue.

| Residue | Term in the numerator | Estimate at f0 = 20 MHz |
|---|---|---|
| M5's gate coupled to `wn` | A with a phase lead | a lead of the buffer in rad |
| 50 Ohm sources behind C1 and C2 | Y1 and Y2 each with a zero at 663 MHz | 2 w0 Rs C, 6% |
| conductance at `z` | gz in Yz | gz / (w0 C2), 2 to 3% |
| bootstrap plates across R | Cbo Cbw / Ct in Yr | 0.19 pF against C1, 4% |
| phase lag in the loop | A and gm with a lag | the opposite sign |

The first four have the same sign, as the design review reads them (Design review, Review of the landed core, M4). The last has the opposite sign and is as large as the largest of the four, so taking all four out overshoots.

## Measurements

Each figure comes from a copy of a `whole` run folder at its corner, which holds the code found there and runs only the deck's AC analyses. The band-reject analysis is the deck's own. Ideal elements are then added to the core's netlist one at a time. The copies reproduce the bench's `notch_db` within 0.01 dB and are not kept. The run folders are those of `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 2`, with and without `--schematic`, whose codes are 30, 43, 49, 13, 20 and 32 on the extracted core and 27, 41, 45, 10, 17 and 29 on the schematic.

| Variant | What is added or changed |
|---|---|
| M5's gate held | 1 F from `vb5` to vss |
| sources at 0 Ohm | the three 50 Ohm source resistors at 1 mOhm |
| `z` conductance cancelled | a negative resistor of -1/gz behind 1 F from `z` to vss, gz the sum of gds at `z` at the operating point |
| vcr's gate held | 1 F from `vc` to vss |
| plates removed | the two 0.4 pF bootstrap capacitors deleted, their switches and wiring kept |
| plates removed, gate held | both of the above |
| 0.4 pF on `wn` | an ideal 0.4 pF from `wn` to vss |

Notch depth in dB on the extracted core:

| Variant | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| as built | 20.2 | 24.8 | 23.6 | 18.3 | 17.4 | 22.4 |
| M5's gate held | 28.4 | 31.4 | 32.5 | 25.6 | 25.5 | 30.7 |
| sources at 0 Ohm | 28.1 | 73.5 | 44.7 | 23.6 | 21.9 | 33.3 |
| `z` conductance cancelled | 22.2 | 27.2 | 25.8 | 20.2 | 19.7 | 24.8 |
| vcr's gate held | 25.3 | 30.6 | 28.9 | 23.2 | 21.8 | 28.8 |
| plates removed | 22.6 | 26.8 | 25.5 | 20.8 | 19.7 | 25.1 |
| plates removed, gate held | 22.9 | 27.2 | 25.9 | 21.2 | 20.0 | 25.7 |
| 0.4 pF on `wn` | 21.6 | 26.8 | 25.3 | 19.6 | 18.5 | 24.5 |
| all four removed | 20.5 | 22.4 | 21.4 | 20.1 | 19.2 | 20.7 |
| M5's gate and vcr's gate held | 44.9 | 62.0 | 44.2 | 50.1 | 48.0 | 39.1 |
| M5's gate held, plates removed | 37.5 | 36.9 | 40.5 | 34.9 | 34.9 | 43.1 |
| M5's gate held, sources at 0 Ohm | 33.1 | 30.0 | 28.6 | 42.4 | 44.0 | 31.2 |
| M5's gate held, `z` conductance cancelled | 35.3 | 38.0 | 41.8 | 31.5 | 34.7 | 40.1 |

The same on the schematic:

| Variant | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| as built | 18.1 | 22.4 | 20.6 | 16.3 | 15.6 | 19.7 |
| M5's gate held | 24.5 | 27.3 | 27.2 | 22.1 | 22.1 | 25.4 |
| sources at 0 Ohm | 23.2 | 33.9 | 29.0 | 19.9 | 18.7 | 25.6 |
| `z` conductance cancelled | 19.8 | 24.3 | 22.4 | 17.9 | 17.5 | 21.5 |
| vcr's gate held | 22.3 | 26.8 | 24.7 | 20.4 | 19.3 | 24.4 |
| plates removed | 20.3 | 24.2 | 22.4 | 18.7 | 17.7 | 22.1 |
| plates removed, gate held | 20.5 | 24.3 | 22.6 | 18.8 | 17.9 | 22.2 |
| 0.4 pF on `wn` | 19.3 | 23.9 | 21.9 | 17.3 | 16.5 | 21.2 |
| all four removed | 22.1 | 24.1 | 22.9 | 21.8 | 20.7 | 22.9 |
| M5's gate and vcr's gate held | 39.5 | 37.9 | 41.0 | 35.7 | 36.2 | 40.8 |
| M5's gate held, plates removed | 30.7 | 31.0 | 32.0 | 28.7 | 28.8 | 31.5 |
| M5's gate held, sources at 0 Ohm | 58.0 | 37.2 | 36.5 | 33.4 | 33.2 | 63.0 |
| M5's gate held, `z` conductance cancelled | 28.8 | 31.1 | 31.6 | 26.0 | 27.7 | 29.7 |

The conductance at `z` reads 13.2, 11.7, 12.9, 13.5, 17.9 and 11.7 uS on the extracted core at the six corners, in the order of the tables.

## Shares

Read as the fall of 10^(-notch/20) when each residue is removed, in percent of the denominator, on the extracted core:

| Residue | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| M5's gate | 5.9 | 3.1 | 4.3 | 7.0 | 8.2 | 4.7 |
| 50 Ohm sources | 5.8 | 5.8 | 6.1 | 5.6 | 5.5 | 5.4 |
| `z` conductance | 2.0 | 1.4 | 1.5 | 2.4 | 3.2 | 1.9 |
| bootstrap plates and vcr's gate | 2.6 | 1.4 | 1.6 | 3.5 | 3.6 | 2.4 |
| remainder, of the opposite sign | -6.6 | -5.9 | -6.8 | -6.3 | -6.9 | -6.8 |
| as built | 9.7 | 5.8 | 6.6 | 12.2 | 13.5 | 7.6 |

- The bootstrap's share is taken from the plates removed with the vcr's gate held. Holding the gate alone with the plates in place reads 1.4 to 1.8 points more, because the plates then load `wn` with 0.4 pF, which lags the buffer as much as the ideal 0.4 pF on `wn` does.
- The remainder is what the four leave. Removing all four overshoots, and adding source resistance back deepens the notch again (tt, all four removed: 22.7 dB with 15 Ohm, 25.5 dB with 30 Ohm, 31.2 dB with 50 Ohm), so it is a lag. Most of it is the buffer's. At tt on the extracted core the buffer's gain from `z` to `wn` reads 0.87 with 4.8 degrees of lag beyond the inversion at 20 MHz, against 0.92 at 1 MHz, and 0.81 with 8.2 degrees once M5's gate is held. The remainder is about 2 points larger on the extracted core than on the schematic. The wiring on `wn` accounts for little of that, since removing its 62 fF to the supplies and vcm moves the notch at tt by 0.2 dB.
- Shares are linear readings of runs in which Q also moves, so their sum matches the figure only roughly.

## Gate feed and bootstrap

The plates put Cbo Cbw / Ct, about 0.19 pF, across R. That capacitance is the price of a gate that follows the channel's mean, since the gate's coupling to `wn` is what a plate on `out` turns into a current at `out`. Smaller plates or a different source for them lower it, but the gate then follows the mean less well, 0.91 to 0.95 at 20 MHz against 0.97 at tt on the extracted core. Every such change moved `cal_shift_pct` up, by 0.05 to 2.7 points. We tried the following on edited copies of the core's netlist, ran `whole` on them by hand with the bench's post-processing, and kept none.

| Attempt | Corner | `notch_db` | `thd_db` | `vc_decision_mv` | `cal_shift_pct` |
|---|---|---|---|---|---|
| as built | tt | 20.22 | -44.63 | 4.42 | -0.63 |
| | ff_cold | 18.27 | -37.86 | 6.60 | 0.26 |
| | ff_hot | 17.36 | -42.88 | 5.09 | -0.54 |
| | ss_low_rc_cold | 22.38 | -40.85 | 1.09 | 3.11 |
| plates 0.2 pF, gate resistor twice as long (376 um) | tt | 21.53 | -45.99 | 5.40 | -0.50 |
| | ff_cold | 19.40 | -38.26 | 7.71 | 0.78 |
| | ff_hot | 18.38 | -43.08 | 6.19 | -0.37 |
| | ss_low_rc_cold | 23.55 | -41.46 | 3.12 | 3.31 |
| plates 0.1 pF, gate resistor four times as long (753 um) | tt | 22.13 | -46.73 | 6.60 | -0.28 |
| | ff_cold | 20.07 | -38.47 | 8.61 | 1.85 |
| | ss_low_rc_cold | 24.30 | -42.43 | 4.69 | 3.16 |
| both plates on the midpoint of two 25 kOhm poly resistors across the vcr | tt | 23.00 | -46.73 | 4.99 | 0.65 |
| | ff_cold | 21.44 | -39.38 | 6.86 | 2.94 |
| | ss_low_rc_cold | 25.23 | -41.18 | 4.06 | 3.96 |

- The gate resistor was lengthened with the plates so that the bootstrap's corner stays near 1 MHz.
- `vc_decision_mv` rises with smaller plates on the extracted core. On the schematic, which carries no wiring, the 0.1 pF plates read 3.82 mV at tt against 3.61 mV and 5.79 mV at ff_cold against 6.87 mV, so the rise comes with the wiring around `vc`, where the switching nets `park_b` and `bridge_b` then move a smaller capacitance. `cal_shift_pct` at ff_cold rose on the schematic as well, from 0.29% to 2.63%.
- The divider removes the plates' capacitance across R, but its midpoint is a 12.5 kOhm source loaded by the plates and the gate resistor, so the gate follows the mean by 0.91 at 20 MHz instead of 0.97. It also adds 20 uS across the vcr, which raises f0 at every code.
- Plate switches of half and twice the width move the notch by less than 0.05 dB at tt and ff_hot.

Two other ways of cancelling the plates' capacitance work on the notch and fail the span. A capacitor from `out` to `z` of 0.1 pF deepens the notch at tt from 20.2 to 22.5 dB and lowers f0 at the same code by 3.0%, because it loads both filter nodes. The 0.4 pF on `wn` above lowers f0 at tt by 1.0% for 1.4 dB. Code 63 at ss_hot has 1.2% of margin (note on the span on the extracted core). A vcr split into two halves in series, each 30 um wide and 0.25 um long, with the plates on their junction, takes the plates' share away as well (20.3 against 18.1 dB at tt on the schematic), but it moves the calibration point to `cal_shift_pct` 3.3% at tt and 9.5% at ff_cold. It is outside the gate feed, and we did not pursue it.

The gate feed and bootstrap are therefore unchanged.

## What the VDIBA would need

Holding M5's gate is the largest single step, 6.6 to 9.0 dB on the extracted core and 4.9 to 6.6 dB on the schematic. The 1 pF at `vb5` against the replica's resistance holds it only partly. Added at `vb5` on the extracted core:

| Added at `vb5` | tt | ff_hot |
|---|---|---|
| nothing | 20.2 | 17.4 |
| 1 pF, 2 pF in all | 23.4 | 20.7 |
| 4 pF, 5 pF in all | 26.9 | 24.1 |
| 9 pF, 10 pF in all | 27.9 | 25.1 |
| 1 kOhm to vss at AC | 25.5 | 22.7 |
| 300 Ohm to vss at AC | 27.3 | 24.4 |
| ideal hold | 28.4 | 25.5 |

The coupling also raises the buffer's gain at 20 MHz, with the lead it gives, and the span's top end relies on both. With the ideal hold, code 63 at ss_hot reads 22.67 MHz against 24.29 MHz, and code 0 at ff_cold 14.47 against 15.23 MHz, both read as `span` reads them. A VDIBA that holds `vb5` loses 6.6% at the top of the span, where the margin is 1.2%.

With M5's gate held, the extracted core still misses 30 dB at ff_cold and ff_hot (25.6 and 25.5 dB). Cancelling the conductance at `z` as well gives 31.5 to 41.8 dB at every corner, and halving it gives 28.0 dB at ff_cold and 28.9 dB at ff_hot. Removing the plates' share instead gives 34.9 to 43.1 dB. On the schematic neither combination reaches 30 dB at the fast corners.

## Source resistance

The sources behind C1 and C2 take 5.4 to 6.1 points at every corner. With the design as built no source resistance gives 30 dB at ff_cold and ff_hot. Even 0 Ohm gives 23.6 and 21.9 dB there. Notch depth in dB on the extracted core, the three sources set together:

| Source resistance | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| 0 Ohm | 28.1 | 73.5 | 44.7 | 23.6 | 21.9 | 33.3 |
| 10 Ohm | 25.7 | 38.4 | 34.6 | 22.2 | 20.7 | 29.6 |
| 20 Ohm | 23.9 | 32.4 | 30.2 | 21.0 | 19.7 | 27.1 |
| 30 Ohm | 22.5 | 29.0 | 27.3 | 20.0 | 18.8 | 25.2 |
| 50 Ohm | 20.2 | 24.8 | 23.6 | 18.3 | 17.4 | 22.4 |
| 75 Ohm | 18.1 | 21.5 | 20.5 | 16.6 | 15.9 | 19.9 |
| 100 Ohm | 16.5 | 19.2 | 18.4 | 15.3 | 14.7 | 18.1 |

With M5's gate held ideally, the source resistance has to balance the lag that remains, and the notch holds 30 dB at every corner for sources between 10 and 30 Ohm:

| Source resistance | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| 0 Ohm | 33.1 | 30.0 | 28.6 | 42.4 | 44.0 | 31.2 |
| 10 Ohm | 40.4 | 34.3 | 32.3 | 45.9 | 44.2 | 36.1 |
| 20 Ohm | 51.1 | 42.7 | 38.4 | 35.2 | 34.7 | 47.9 |
| 30 Ohm | 36.6 | 47.3 | 75.3 | 30.6 | 30.4 | 42.7 |
| 50 Ohm | 28.4 | 31.4 | 32.5 | 25.6 | 25.5 | 30.7 |
| 100 Ohm | 20.7 | 22.0 | 22.2 | 19.5 | 19.5 | 21.9 |

## What remains

The stretch row stays missed at its present figure, 17.4 dB at ff_hot on the extracted core. None of its residues can be taken out in the gate feed and bootstrap without moving the calibration point, `vc` at the decision edges or the span. Reaching 30 dB on the extracted core needs M5's gate held to within about half a decibel of an ideal hold, which takes about 10 pF at `vb5` or an AC resistance near 100 Ohm. It then needs one more residue of the first sign taken out, the conductance at `z`, the plates' share or part of the source resistance (a driver of 10 to 30 Ohm), and the span won back at its top end.
