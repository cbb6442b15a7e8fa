# Whole bench: vc at the decision edges moved with the release phase

The vcr's gate `vc` is bootstrapped from `out` and `wn` through two 0.4 pF MIM capacitors and fed from the DAC through 200 kOhm. In each trial the controller closes the bridge across the 200 kOhm for steps 0 to 7, so that `vc` settles on the trial code. The bridge opens at the clock edge into step 8, and the capacitors' signal plates, parked at vcm while the bridge is closed, return to `out` and `wn` at the edge into step 9 (`boot_park`). The comparator fires alone on six alternate edges, starting at the edge into step 8 or into step 9. Which of the two it is depends on the quadrant found at acquisition, and so on the phase at which reset is released. D1 and D2 lie half a tone period apart and alternate.

`vc_decision_mv` was the mean of `vc` minus `vdac` at the last six decision edges, those of the last trial. With the plates back, the bootstrap puts about 38 mV of the tone on `vc` at the decision edges (tt), with opposite signs at D1 and D2, and the mean of balanced pairs removes it. `decision_mean_mv` took `out` minus vcm at the same six edges.

## What moved

At tt, with reset released at the four clock phases of the tone, the two figures read:

| Release | First decision of the trial | `vc` - `vdac` at the six edges (mV) | `vc_decision_mv` | `decision_mean_mv` |
|---|---|---|---|---|
| 43.3 ns | bridge still closed, plates parked | 1.9, -11.6, 36.6, -37.8, 40.4, -37.9 | -1.41 mV | 6.28 mV |
| 55.8 ns | 1.2 ns before the plates return | -4.7, 37.7, -37.5, 41.2, -37.6, 40.5 | 6.58 mV | 6.51 mV |
| 68.3 ns | bridge still closed, plates parked | -2.0, 41.5, -39.9, 38.0, -38.9, 37.9 | 6.11 mV | 7.28 mV |
| 80.8 ns | 1.2 ns before the plates return | 5.4, -38.3, 38.0, -38.6, 38.3, -38.6 | -5.61 mV | 2.89 mV |

The runs are `signoff sim signoff/lowbiq.toml whole --corner tt --samples 0 --at release=43.3n,55.8n,68.3n,80.8n -j 3`, and the edge values are read from their `whole_calibration.txt` at the clock's rising edges, as the post-processing reads them. The code found is 30 in all four. `vc_bridge` and `boot_park` fall 1.2 ns after their clock edges (a copy of the bench that also saves them, run at tt and not kept).

The first edge of the six carries none of the bootstrap's tone, because the plates are still parked. A mean over six edges then keeps a sixth of the missing 38 mV, about 6.3 mV, with the sign of the edge that misses it. At a release of 43.3 ns the second edge, 11.3 ns after the plates return, also carries only part of the tone (-11.6 mV instead of -38 mV), which brings the figure back to -1.4 mV. At 68.3 ns the same edge carries all of it. The figure therefore measured where the first decision fell against the plates' return, not charge on the capacitors.

## Measurement

`whole_post.tcl` now takes both figures over the last two pairs of the last trial. Their edges come 36 ns or more after the plates return, and each pair has one D1 and one D2 edge. The decision edges must also come in whole trials of six, or the script fails. The same runs, post-processed again, give:

| Release | `vc_decision_mv` | `decision_mean_mv` |
|---|---|---|
| 43.3 ns | 0.33 mV | 2.23 mV |
| 55.8 ns | 1.63 mV | 2.11 mV |
| 68.3 ns | -0.71 mV | 2.10 mV |
| 80.8 ns | -0.20 mV | 2.26 mV |

The spread of `vc_decision_mv` over the release phase falls from 12.2 mV to 2.3 mV. Codes 30 and 31 lie 4.5 mV apart at the DAC and 1.72% apart in f0 at tt, so the remaining spread is 0.9% of f0.

At the corners, with the deck's own release of 43.3 ns (`signoff sim signoff/lowbiq.toml whole --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold --samples 0 -j 3`):

| Corner | `vc_decision_mv` before | after | `decision_mean_mv` before | after |
|---|---|---|---|---|
| tt | -1.41 mV | 0.33 mV | 6.28 mV | 2.23 mV |
| ss_cold | -3.33 mV | -1.52 mV | 4.40 mV | 2.48 mV |
| ss_hot | -2.13 mV | 0.76 mV | 3.70 mV | 1.80 mV |
| ff_cold | 0.37 mV | 3.10 mV | 8.18 mV | 2.64 mV |
| ff_hot | -1.79 mV | 1.84 mV | 7.51 mV | 2.71 mV |
| ss_low_rc_cold | -3.00 mV | -1.17 mV | 10.85 mV | 6.95 mV |

Over the ten mismatch samples at tt (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 10 -j 3`), `decision_mean_mv` was 0.83 to 9.07 mV and is now -2.34 to 4.78 mV, and `vc_decision_mv` was -4.08 to 0.94 mV and is now -2.06 to 2.06 mV. The `bootstrap_charge` row holds at every corner and in every sample either way.

The tests in `tests/measure/whole_post.test` gain a run with the trial schedule, in which `vc` carries no tone and `out` lags by another angle while the plates are parked. The old script read `vc` 6.7 mV low and `out` 4.2 mV low on it.

## What is left of the phase dependence

The 2.3 mV that remain are a real error of `vc`. The plates return at a point of the tone that the release sets, and the 200 kOhm path then pulls the gate back to the DAC with a time constant of about 190 ns (the mean of `vc` - `vdac` after the final code step falls by 0.77 per tone period). So a step left at the return decays only partly before the last two pairs.

The bootstrap's even harmonic and the DAC node's own ripple also enter the edge samples, but neither moves with the release. The second harmonic of `vc` - `vdac` over the last tone period reads -3.4 to -3.7 mV at the decision edges for the four releases, and `vdac` carries 7.5 to 8.4 mV of the tone, which cancels within each pair. The even harmonic does make the edge figure differ from the mean of `vc` - `vdac` over that period at some corners:

| Corner | mean of the last pair | mean over the last tone period |
|---|---|---|
| tt | 1.25 mV | 1.19 mV |
| ss_cold | -0.73 mV | -6.50 mV |
| ff_cold | 4.73 mV | 0.74 mV |

The row is written for the decision edges, so the script keeps to them. The period mean also holds the gate's share of the channel's own DC shift under the tone, so neither figure is charge alone.

## The first pair of every trial

The first decision pair sees the filter as it runs with the plates parked. At tt, release 43.3 ns, `out` minus vcm reads:

| Edges | tone at +100 mV | tone at -100 mV | half difference | mean |
|---|---|---|---|---|
| last tone period with the bridge closed | -2.4 mV | 32.7 mV | 17.5 mV | 15.2 mV |
| first pair | -1.1 mV | 29.8 mV | 15.4 mV | 14.4 mV |
| last pair | -1.8 mV | 6.9 mV | 4.3 mV | 2.5 mV |

The half difference is the lag beyond 90 degrees. At the specification's 0.5% of f0 per mV, the first pair decides as if f0 were 5.6% lower than the settled pairs see it. Its mean, the even harmonic that sets the dead band, is the 14 to 15 mV of the filter without a bootstrap, which the plan's review put at 8 to 14 mV (design review, R1). At 55.8 and 68.3 ns the first pair holds the same 31.6 mV at its -100 mV edge. At 80.8 ns its -100 mV edge comes 25 ns after the return and reads 8.8 mV, against 7.8 mV settled.

The first pair does not move the code in these runs. The two settled pairs of a trial read alike, so whenever they vote they outvote it. When they fall in the dead band, the first pair, which sees a lag beyond 90 degrees, either falls in its own dead band or votes to keep the bit, and a tied tally keeps the bit too. Only when noise splits the settled pairs can the first pair turn a cleared bit into a kept one, never the reverse.

Closing the bridge for steps 0 to 4 only, so that the plates return at the edge into step 6, puts the first decision 25 or 37.5 ns after the return. An edited copy of the controller, run at the four releases at tt and not kept, gave a first pair within 1.5 mV of the settled pairs, `vc_decision_mv` of -1.04 to 1.15 mV and code 30. It also left the first trial's `vc` 15.8 to 19.5 mV above the DAC instead of 5.8 to 7.8 mV, because the DAC then has 62.5 ns to settle from the acquisition code. We do not propose it on its own.

## The first trial

`vc_decision_worst_mv` is the largest of the six trials' figures, each over its last two pairs. It is the first trial at every corner:

| Corner | `vc_decision_worst_mv` | DAC step a code at code 32 | f0 step a code | error in codes | error in f0 |
|---|---|---|---|---|---|
| tt | 7.20 mV | 4.70 mV | 1.69% | 1.5 | 2.6% |
| ss_cold | 20.35 mV | 3.55 mV | 1.93% | 5.7 | 11.1% |
| ss_hot | 14.28 mV | 4.45 mV | 1.87% | 3.2 | 6.0% |
| ff_cold | 8.06 mV | 4.85 mV | 1.44% | 1.7 | 2.4% |
| ff_hot | 5.52 mV | 5.65 mV | 1.49% | 1.0 | 1.5% |
| ss_low_rc_cold | 11.07 mV | 3.45 mV | 1.75% | 3.2 | 5.6% |

The code steps come from a copy of the `span` deck that sets the code bit by bit and reads `vdac` and f0 at codes 31 to 33, run at each corner and not kept. At the four releases at tt the first trial reads 5.8 to 7.8 mV.

Trial 0 starts from the acquisition code 111111, and the DAC steps by 283 mV at tt (1.801 V to 1.518 V). Through the tap, the switch tree and the closed bridge it settles with about 27 ns, and when the bridge opens 100 ns later `vc` is still 10.3 mV above the voltage that code 32 settles to (20.0 mV at ss_cold, after a 210 mV step). The gate then follows only through 200 kOhm, so the first trial decides with `vc` several codes high. The second trial makes the next largest step, 16 codes, and is the next worst, at -2.8 mV at tt and -12.2 mV at ss_cold.

The error pushes the most significant bit towards "f0 high", which clears it. At tt the trials run through codes 32, 16, 24, 28, 30 and 31, the first trial clears the bit and every later one keeps its bit, so the calibration decides 31 and ends at 30 (19.54 MHz). Seven of the ten mismatch samples end at 30 the same way, and sample 7 among them lands at 18.94 MHz, the one sample outside the f0 limit. There, the first trial's pairs sat within about 1 mV of a lag of 90 degrees with `vc` 8.4 mV high, where the comparator's own offset decides, and they cleared a bit that a settled gate would have kept.

## Proposal

The smallest mend we see is in the controller's schedule. The first two trials, which make the DAC's two largest steps, each get one more tone period with the bridge closed: they run 24 cycles with the bridge closed for steps 0 to 11 and the comparator firing from the edge into step 12 or 13, and trials 2 to 5 stay as they are. Calibration then takes 144 cycles. Lengthening the first trial alone is not enough, because at ss_cold the second trial then flips at code 48 and the code ends two higher. Edited copies of the controller, built with vlnggen into the build folder and not kept, gave these codes and f0 values with the bench as it is otherwise:

| Run | as built | first trial lengthened | first two trials lengthened |
|---|---|---|---|
| tt | 30, 19.54 MHz | 31, 19.88 MHz | 31, 19.88 MHz |
| ss_cold | 45, 20.44 MHz | 47, 21.13 MHz | 45, 20.44 MHz |
| ss_hot | 46, 19.57 MHz | 47, 19.91 MHz | 46, 19.57 MHz |
| ff_cold | 17, 20.86 MHz | 17, 20.86 MHz | 17, 20.86 MHz |
| ff_hot | 21, 20.11 MHz | 21, 20.11 MHz | 21, 20.11 MHz |
| ss_low_rc_cold | 34, 21.52 MHz | 34, 21.52 MHz | 34, 21.52 MHz |
| ten mismatch samples at tt | 18.94 to 20.74 MHz | 19.35 to 20.74 MHz | 19.35 to 20.74 MHz |
| `cal_time_us` at tt | 1.72 | 1.77 | 1.82 |

With the first two trials lengthened, `vc_decision_worst_mv` reads 2.1 to 6.6 mV over the mismatch samples and 3.6 to 10.6 mV over the corners, the largest still the first trial at ss_cold. At ss_low_rc_cold f0 stays outside its limit for the compression of the first landing's review (L1, `cal_shift_pct` 11.6%), which the schedule does not touch. The Icarus cases in `make logic-cases` count `cal_done` at edge 138 and would need the new count.

The schedule buys time for a slow DAC rather than speeding it up. A faster tap and switch tree, or a wider bridge switch, would shorten the 27 ns at tt and the longer settling at ss_cold, but the bridge switches were kept small for charge injection on `vc`, and we have not run either. The first pair of every trial, which fires before the plates return, is left as it is.

## Fix

The controller now runs the first two trials for 24 cycles with the bridge closed for steps 0 to 11. Together with the 8 cycles that now hold `vc` on the final code before `cal_done`, calibration takes 152 cycles (1.92 us). We first tried a wider bridge switch on the class AB design, a 2 um pfet in place of the 0.42 um one, in an edited copy that was not kept. It brought `vc` onto the DAC node before the bridge opened, but the DAC node itself was still falling. At ss_cold `vdac` moved from 1.557 V to 1.505 V between 10 and 90 ns after the step, so the string, loaded by the 1.7 pF on `vc`, is the slow part. The first trial's `vc_decision_worst_mv` at ss_cold went from 27.8 to 22.3 mV with the wider switch and to 15.1 mV with the longer trials and the switch as it was, and the codes found did not change in either (`signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_low_rc_cold -j 3`, on each variant). We kept the switch small and the longer trials. The f0 mismatch row is met with them, 19.30 to 20.13 MHz over the ten samples at tt, together with the class AB VDIBA and the controller's added code (note on the calibration point against the small-signal f0).

On the class AB design `bootstrap_charge` reads 7.5 mV at ff_cold, outside its 5 mV, while f0 after calibration there is 19.94 MHz. With the doublet and regular plate switches the same figure was 3.1 mV. The even harmonic of the bootstrap at the decision edges enters the figure as well as charge, as the table above shows for ff_cold, and we have not separated the two on the new design. The row is listed as open.
