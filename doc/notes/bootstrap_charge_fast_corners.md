# Bootstrap charge at the fast corners

`bootstrap_charge` holds `vc_decision_mv`, the mean of `vc` minus `vdac` at the last two decision pairs of the last trial, within 5 mV. On the extracted core it reads 6.60 mV at ff_cold and 5.09 mV at ff_hot, and 1.09 to 4.42 mV at the other corners. f0 after calibration is 20.01 and 20.07 MHz at the two fast corners, so the code is not harmed. This note splits the figure into its parts and records three attempts to bring it inside the row.

## What the figure holds

The bootstrap puts the channel's mean signal on `vc` by design, about 115 mV of the tone at ff_cold. A decision pair samples it half a tone period apart, so the pair's mean cancels the fundamental and keeps any even harmonic at the edges' phase, together with the DC offset of `vc` that the row is meant to catch. We split the figure by taking the mean of `vc` minus `vdac` over the two whole tone periods that hold the last two pairs. That period mean is the DC offset, and the rest is harmonic.

| Run | `vc_decision_mv` | period mean | rest, at the edges | second harmonic of `vc` - `vdac` | `out` - vcm, pair mean |
|---|---|---|---|---|---|
| ff_cold, extracted core | 6.59 mV | 2.31 mV | 4.28 mV | 10.7 mV | 6.71 mV |
| ff_hot, extracted core | 5.09 mV | 3.11 mV | 1.97 mV | 4.9 mV | 7.69 mV |
| tt, extracted core | 4.42 mV | 2.75 mV | 1.67 mV | 5.2 mV | 4.66 mV |
| ff_cold, schematic | 6.86 mV | 0.73 mV | 6.12 mV | 11.7 mV | 6.96 mV |

The extracted rows come from `signoff sim signoff/lowbiq.toml whole --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold --samples 0`, whose figures equal those of the fresh-clone CI, and the schematic row from `signoff sim signoff/lowbiq.toml whole --corner ff_cold --samples 0 --schematic`. The split was read from each run's `whole_calibration.txt` with a short script that was not kept.

At ff_cold most of the figure is the second harmonic of the channel's mean, which the bootstrap copies onto `vc` as it is meant to. The DC offset there is 2.3 mV on the extracted core and 0.7 mV on the schematic. At ff_hot the two parts are closer in size.

## Attempts

Each attempt is an edited copy of the design, run with `signoff sim signoff/lowbiq.toml whole --corner ff_cold --samples 0 --schematic` (about 1 min 45 s each), and not kept.

| Attempt | Change | `vc_decision_mv` | period mean | rest | Other figures at ff_cold |
|---|---|---|---|---|---|
| none | the design as built | 6.87 mV | 0.73 mV | 6.12 mV | THD -36.31 dBc, `cal_shift_pct` 0.29%, 1.101 mW, code 10 |
| 1 | bootstrap capacitors 0.8 pF each instead of 0.4 pF | 7.29 mV | 3.01 mV | 4.26 mV | THD -39.45 dBc, code 9 |
| 2 | buffer current 25% higher (the replica sink `XMB5` 30 um instead of 24 um) | 5.06 mV | 0.14 mV | 4.92 mV | THD -35.31 dBc, `cal_shift_pct` -1.85%, 1.234 mW, code 9 |
| 3 | last trial one tone period longer, its decisions starting four cycles later | 9.63 mV | 0.94 mV | 8.68 mV | `cal_time_us` 1.97 |

- Attempt 1 made `vc` follow the channel more closely, which lowered THD by 3 dB and took the channel's even harmonic onto `vc` more fully, so the figure rose.
- Attempt 2 came nearest. The buffer then compresses less under the calibration tone, which lowers both the DC shift of `wn` and its second harmonic. It costs THD and moves `cal_shift_pct` towards its lower bound. At tt it would add about 0.14 mW, to about 1.21 mW against the 1.3 mW limit. A further step, to 50% more current, would pass the power limit at tt (note on the calibration point against the small-signal f0, which tried it for the cal_shift row).
- Attempt 3 let the DC offset decay longer through the 200 kOhm gate resistor before the last pairs, but the harmonic at the later edges was larger, and the figure rose.

## Where this leaves the row

The row is open with its best figure on the extracted core, 6.60 mV at ff_cold. What remains at the fast corners is mostly the inverting buffer's even harmonic and DC shift under the 100 mV calibration tone, which `vc` carries by design. It is the same large-signal behaviour of the buffer that keeps `cal_shift` open at ss_low_rc_cold. A buffer that stays linear at the calibration swing without more current would mend both, and needs a redrawn VDIBA. The decisions themselves use `out`, whose pair mean at ff_cold is 6.7 mV, and f0 lands within 0.4% of 20 MHz at both fast corners.
