# Calibration: an unbiased decision and an offset for the aperture delay

The controller decides each bit of the code from the comparator's reads at the two decision edges, D1 and D2, half a tone period apart. At f0 = 20 MHz `out` crosses vcm at both. A pair reads (r1, r2) and votes r1 - r2, so a pair that reads (1, 0) says f0 is high and clears the trial bit, and (0, 1) keeps it. A pair that reads the same at both edges says nothing. That happens inside the dead band, where the mean of `out` at the two edges (`decision_mean_mv`) and the comparator's offset outweigh the tone's part.

Before this change two things biased the code upward. A tie kept the trial bit, so the search climbed to the top of the dead band, about 0.5% of f0 per mV of decision mean. And the first pair of each trial, which fires as the bridge opens and the bootstrap plates return, leaned the same way. `CODE_OFFSET` = 2 then centred a spread that moved with the corner (Design review, Review of the landed core, M5).

## The vote

Each trial still fires the comparator on six alternate edges, but only the last two pairs are counted. The first pair fires so that every counted read follows a firing two edges earlier and carries the same kickback residue.

The first pair's second read comes a few nanoseconds after the plates return, while `out` still moves. A copy of the `whole` bench that also saved `cmp`, run at the six corners with the new controller and not kept, shows that read as 1 in 33 of the 36 trials. It is D2 there, so the first pair voted to keep the bit in 18 trials, to clear it in 3 and tied in 15, whatever the code. `whole_post.tcl` now prints `first_pair_mean_mv`, the mean of `out` against vcm at the last trial's first pair, beside `decision_mean_mv` of the two counted pairs.

| Corner | `first_pair_mean_mv` | `decision_mean_mv` |
|---|---|---|
| tt | 17.06 | 4.66 |
| ss_cold | 9.41 | 2.26 |
| ss_hot | 8.49 | 3.33 |
| ff_cold | 24.52 | 6.71 |
| ff_hot | 22.26 | 7.69 |
| ss_low_rc_cold | 19.57 | 4.14 |

Which edge of the first pair is D1 depends on the quadrant found at acquisition, and so on the release phase (note on vc at the decision edges). The runs above all release reset at 43.3 ns, so we have not seen the first pair's bias with the other sign.

## The tie

A tally of zero over the two counted pairs says that the trial code lies inside the dead band. The search then ends there. The trial bit is kept and no lower bit is tried, so the code stays at the tied code, and the later trials only hold it. The code lands inside the band whichever sign the band's offset has, and over a spread of f0 it lands on the band's middle on average.

We compared three tie rules on the search alone, with a dead band of half-width w codes and the crossing spread evenly over codes 8 to 56 (a short script, not kept). Each entry is the mean of the code found minus the crossing, with its range.

| w | keep the bit | alternate from tie to tie | end the search at the tie |
|---|---|---|---|
| 0 | -0.50 (-1.00 to 0) | -0.50 (-1.00 to 0) | -0.50 (-1.00 to 0) |
| 0.6 | +0.10 (-0.40 to +0.59) | 0.00 (-0.60 to +0.59) | 0.00 (-0.60 to +0.59) |
| 1.3 | +0.80 (+0.30 to +1.29) | +0.15 (-0.70 to +1.29) | 0.00 (-1.30 to +1.29) |
| 2.0 | +1.50 (+1.00 to +2.00) | +0.50 (-1.00 to +1.99) | 0.00 (-2.00 to +1.99) |

Keeping the bit moves the mean with the band, as the review found. Alternating still keeps the bit at the first tie and drifts upward once the band is wider than a code. Ending the search holds the mean at the crossing for any band wider than about half a code, and spreads the code over the band itself. With no band the search ends on the highest code that reads f0 low, half a step under the crossing on average, as before.

## The offset

`CODE_OFFSET` now covers the delay from the clock's edge to the instant the comparator samples `out`, and the half step by which a search without a tie lands under the crossing. It no longer covers `vc`'s charge, the large-signal shift or the dead band. That delay is the clock leaf (the `clkbuf_4` that the `whole` bench puts in front of the core, read from `v(clk)` against the tone in its runs) and the comparator's `aperture_ps` (`signoff sim signoff/lowbiq.toml comparator --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 2`).

Sampled late by t, the lag read at 20 MHz is short by 2 pi 20 MHz t, 0.72 degrees per 100 ps. The low-pass lag turns by 2Q radians per unit of f/f0 at f0, so f0 lands low by 0.628% per 100 ps divided by Q. Solving the lag of the second-order low-pass exactly gives 0.626% per 100 ps at Q = 1. The step per code is read from f0 against code on the extracted core (`signoff sim signoff/datasheet/lowbiq.toml datasheet_codes --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 2`) between the two codes either side of 20 MHz. Q is the `whole` bench's.

| Corner | clock leaf | `aperture_ps` | delay | Q | f0 low | step a code | codes |
|---|---|---|---|---|---|---|---|
| tt | 85 ps | 264 ps | 349 ps | 1.02 | 2.13% | 1.65% | 1.29 |
| ss_cold | 147 ps | 367 ps | 514 ps | 0.88 | 3.60% | 1.59% | 2.26 |
| ss_hot | 147 ps | 369 ps | 516 ps | 0.91 | 3.52% | 1.62% | 2.17 |
| ff_cold | 55 ps | 180 ps | 234 ps | 1.13 | 1.29% | 1.95% | 0.66 |
| ff_hot | 58 ps | 206 ps | 264 ps | 1.11 | 1.48% | 1.72% | 0.86 |
| ss_low_rc_cold | 147 ps | 369 ps | 516 ps | 1.00 | 3.19% | 1.68% | 1.90 |

The delay costs 0.66 to 2.26 codes, 1.5 in the middle. Without a tie the search lands half a step under the crossing on average, so we add 2 codes. The comparator bench runs the schematic. The drawn comparator decided 56 ps later at tt (note on f0 landing low on the extracted core), about 0.2 code more there. A fixed offset leaves the spread of the delay itself, about 0.8 code either way.

## Logic bench

The logic bench's cases run the search alone at `CODE_OFFSET` 0 with a behavioural filter and comparator. The two dead-band cases (offset of +5 and -5 mV, band from code 30.63 to 33.30) now land on code 32 in both signs, in the band's middle half (31.30 to 32.63), where the old rule gave 33. New cases run a copy of the controller at the shipped offset:

- the comparator sampling 0.35 ns late, as at tt, where the search alone finds 30 and the shipped offset gives 32, the model's ideal code
- found codes 0 and 62 at the ends of the range, where the shipped offset gives 2 and, clamped, 63
- the dead band off its middle (f0 18.9 MHz at code 100000), where both signs end on code 36, inside the band from 33.64 to 36.30 but not in its middle

`tclsh benches/logic.tcl` passes all 25 cases in Icarus and Verilator, and `make logic-reset` reads no unknown output. With the planted fault `pair_second_decision_not_inverted` applied to a copy of the tree, the same bench fails 20 of the 25 cases in each simulator, and signoff's own fault run read `logic_bench` 40 on its planted copy.

The tie needs one more register, 40 in all. The routed controller still meets timing at 80 MHz (`signoff sim signoff/lowbiq.toml flow`), with a setup slack of 1.421 ns at the slow corner, a hold slack of 0.100 ns at the fast one and no routing violation. It draws 215.3 uW (119.6 uA) at typical after `cal_done`.

## Extracted core

On the extracted core, `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 2` gave the figures below. The f0 before the offset is f0 at the code found minus 2, from the same `datasheet_codes` runs, whose f0 at the shipped code agrees with the `whole` bench's within 0.03 MHz.

| Corner | code | f0 | f0 before the offset | against 20 MHz | `decision_mean_mv` | `cal_shift_pct` | `vc_decision_mv` |
|---|---|---|---|---|---|---|---|
| tt | 30 | 19.62 MHz | 18.96 MHz | -5.20% | 4.66 | -0.63 | 4.42 |
| ss_cold | 43 | 19.33 MHz | 18.68 MHz | -6.58% | 2.26 | 0.42 | 2.63 |
| ss_hot | 49 | 20.12 MHz | 19.48 MHz | -2.62% | 3.33 | 0.81 | 3.20 |
| ff_cold | 12 | 19.64 MHz | 18.90 MHz | -5.48% | 6.71 | 0.27 | 6.60 |
| ff_hot | 20 | 20.07 MHz | 19.38 MHz | -3.08% | 7.69 | -0.54 | 5.09 |
| ss_low_rc_cold | 32 | 20.51 MHz | 19.83 MHz | -0.87% | 4.14 | 3.22 | 1.47 |

f0 stays within the 19 to 21 MHz limit at every corner. The stretch row `f0_tight` (19.4 to 20.6 MHz) misses at ss_cold with 19.33 MHz. Against the codes of the old rule (note on f0 landing low on the extracted core) only ff_cold moved, from code 13 (20.01 MHz) to 12 (19.64 MHz). Its last trial, at code 11, read the pairs (0, 1), (0, 0) and (1, 0). The old vote counted all three, tied and kept the bit, and the new vote counts +1 and clears it. At ss_hot the last trial tied, and at ss_low_rc_cold the fifth, where the search ended on code 30.

The delay and the half step explain 2.3 to 4.4% of the error before the offset. What is left runs from -3.2% at ff_cold to +3.2% at ss_low_rc_cold, give or take half a step, since one run lands anywhere within its step. It is largest where `vc_decision_mv` (6.6 mV at ff_cold) or `cal_shift_pct` (3.2% at ss_low_rc_cold) are, and the offset no longer covers it.

With ten mismatch samples at tt (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 10 -j 2`) f0 lands between 19.63 and 20.21 MHz, inside `f0_tight`. The samples have no f0 against code, so their f0 before the offset is not known.

| Sample | code | f0 | `decision_mean_mv` | `first_pair_mean_mv` | `cal_shift_pct` | `vc_decision_mv` |
|---|---|---|---|---|---|---|
| 1 | 31 | 19.79 MHz | 4.60 | 16.46 | -0.72 | 4.34 |
| 2 | 32 | 19.85 MHz | 6.99 | 19.40 | -0.93 | 5.53 |
| 3 | 32 | 19.66 MHz | 3.76 | 15.09 | -0.77 | 3.76 |
| 4 | 31 | 19.80 MHz | 6.83 | 19.10 | -0.57 | 5.68 |
| 5 | 30 | 19.98 MHz | 0.80 | 13.77 | 0.43 | 2.27 |
| 6 | 31 | 20.21 MHz | 0.23 | 12.78 | 0.06 | 2.20 |
| 7 | 29 | 19.92 MHz | 5.90 | 19.68 | -0.05 | 4.58 |
| 8 | 30 | 19.83 MHz | 5.15 | 17.61 | -0.58 | 4.82 |
| 9 | 31 | 19.80 MHz | 5.80 | 18.11 | -0.66 | 5.00 |
| 10 | 30 | 19.63 MHz | 4.63 | 16.65 | -0.62 | 4.26 |

## Since then

The bootstrap's park switches are now lvt devices, so the plates reach `vcm` in every trial at the slow, cold corners too, and `vc` then sits 3.6 to 6.9 mV above the DAC at the decision edges at every corner. That costs about half a code at the slow corners and two at ff_cold, against the delay's 2.26 and 0.66 codes, so `CODE_OFFSET` is now 3. The figures above are from the controller and core before that change (note on f0 under 19 MHz with other loads and release phases).
