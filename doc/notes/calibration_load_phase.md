# Calibration: f0 under 19 MHz at ss_cold with other loads and release phases

The `whole` bench calibrates with 0.2 pF on `vout` and releases reset at one phase of the tone. The datasheet allows 0 to 0.2 pF, and the phase at which reset is released sets where in the tone each trial's bridge opens and its bootstrap plates return. At ss_cold, with 0.1 pF on `vout`, calibration found code 41 and put f0 at 18.71 MHz, under the specification's 19 MHz.

## The row

`signoff/lowbiq.toml` now holds the row `f0_load_phase`. Its bench, `benches/calibration.sp`, builds the circuit of the `whole` bench (`benches/whole_circuit.spice`, which both decks include), calibrates from reset and reads the low-pass f0 at the code found. The row runs it with 0, 0.1 and 0.2 pF on `vout` and with reset released at 43.3, 55.8, 68.3 and 80.8 ns, one clock period apart, so that acquisition finds each of the four quadrants. It runs at ss_cold and `ss_low_rc_cold`, where calibration lands nearest the lower and the upper limit.

Before the change, `signoff sim signoff/lowbiq.toml calibration --corner ss_cold,ss_low_rc_cold --at cload=0,0.1p,0.2p --at release=43.3n,55.8n,68.3n,80.8n -j 7` gave:

| Corner | 0 pF | 0.1 pF | 0.2 pF |
|---|---|---|---|
| ss_cold | 18.87 MHz at all four | 18.71 to 19.17 MHz | 19.01 to 19.33 MHz |
| ss_low_rc_cold | 20.26 to 20.42 MHz | 20.04 to 20.72 MHz | 19.99 to 20.51 MHz |

Eight of the twelve cases at ss_cold were under 19 MHz. Over the two corners f0 spread from 18.71 to 20.72 MHz, 10.1% of 20 MHz, so no change of `CODE_OFFSET` alone could hold both.

## Cause

We read each trial from a copy of the calibration deck that also wrote `out`, `vc`, `vdac`, the comparator's filtered reference and the plate nodes, run through a configuration of our own in a run folder (not kept). At ss_cold, with no load and reset at 43.3 ns, the third trial tried code 40, where `out` at the comparator's aperture read 1.65 mV on the high side of the reference. The pairs voted to clear the bit, and the search ended on 39 plus the offset, code 41. At that trial `vc` sat 9.2 mV above the DAC, about one and a half codes. Over the trials of that run `vc` minus `vdac` at the decision edges followed the step into each trial:

| Trial | step of `vdac` into the trial | `vc` - `vdac` at the decision edges |
|---|---|---|
| 2 | -41.7 mV | 9.21 mV |
| 3 | -17.1 mV | 5.63 mV |
| 4 | +7.8 mV | -1.14 mV |
| 5 | +4.3 mV | -1.34 mV |

That is about 1.4 mV plus a fifth of the step, with the sign that holds `vc` back at the previous code. While the bridge was closed `vc` came within 2 to 3 mV of the DAC. The rest appeared when the plates returned.

The park switches were regular devices, an nfet_01v8 of 1 um and a pfet_01v8 of 2 um on `vcm`. At ss, 1.71 V and -40 C, with source and drain near mid-supply, neither conducts much, so the parked plates did not reach `vcm`. They sat 2 to 15 mV (`plate_out`) and 9 to 30 mV (`plate_wn`) above it and followed `vc` through the 0.4 pF capacitors as the bridge moved it. On their return they then carried part of the previous trial's state back to `vc`, which decayed only through the 200 kOhm feed. The plates' signal switches had been made lvt for the same reason (note on the calibration point against the small-signal f0).

## Attempts

| # | Change | Result |
|---|---|---|
| 1 | DAC string at 20 and 40 uA (its total resistance halved and quartered, with 4 and 8 bottom replicas to keep `vbot`) | `vc` settled within 0.9 and 0.5 mV of a 43 mV step in 100 ns at ss_cold in a bench of the DAC, bridge and `vc` load, against 2.3 mV. In the whole circuit at ss_cold f0 rose to 18.87 to 19.50 and 18.94 to 19.45 MHz, still under 19 MHz, because the plates kept their charge |
| 2 | the four park switches lvt, nfet_01v8_lvt 1 um by 0.15 um and pfet_01v8_lvt 2 um by 0.35 um | the parked plates sit within 3.2 mV of `vcm` at ss_cold whatever the step, and `vc` minus `vdac` no longer follows it. f0 over the 24 cases of the row moved to 18.87 to 19.35 MHz at ss_cold and 19.59 to 20.38 MHz at `ss_low_rc_cold` |
| 3 | as 2, with `CODE_OFFSET` 3 | below |

Attempt 1 used edited copies of the DAC's generator in run folders, which are not kept, and would have cost 18 or 54 uW. Attempt 2's runs are `signoff sim signoff/lowbiq.toml calibration --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold --at cload=0,0.1p,0.2p --at release=43.3n,55.8n,68.3n,80.8n`, with the controller at two codes.

With the plates parked, the remaining error of each trial is the same at every trial. The bootstrap carries the channel's DC shift under the tone onto `vc`, so `vc` sits 3.7 to 6.8 mV above the DAC at the last decisions (`vc_decision_mv`, from `signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold`). In codes that is about half a code at the slow corners and two at ff_cold, where the taps lie closest, while the comparator's delay costs 2.26 codes at ss_cold and 0.66 at ff_cold. The two add to 2.4 to 3.1 codes over the corners, and with the half step of a search that ends without a tie the controller now adds 3 codes.

## Results

With the lvt park switches and `CODE_OFFSET` at 3, `signoff run signoff/lowbiq.toml` meets `f0_load_phase` in all 24 cases:

| Corner | release | 0 pF | 0.1 pF | 0.2 pF |
|---|---|---|---|---|
| ss_cold | 43.3 ns | 19.33 MHz | 19.35 MHz | 19.65 MHz |
| ss_cold | 55.8, 68.3 and 80.8 ns | 19.52 MHz | 19.81 MHz | 19.65 MHz |
| ss_low_rc_cold | 43.3 ns | 20.26 MHz | 20.38 MHz | 20.17 MHz |
| ss_low_rc_cold | 55.8 ns | 19.93 MHz | 20.05 MHz | 20.17 MHz |
| ss_low_rc_cold | 68.3 ns | 20.26 MHz | 20.38 MHz | 20.51 MHz |
| ss_low_rc_cold | 80.8 ns | 20.60 MHz | 20.72 MHz | 20.51 MHz |

The same run gives f0 of 19.65 to 20.41 MHz in `whole` at the six corners, 19.92 to 20.48 MHz over the ten mismatch samples at tt, so the stretch row `f0_tight` is now met, and `cal_shift_pct` of -0.58 to 2.54%, against 3.22% at `ss_low_rc_cold` before. `signoff run signoff/core.toml` stays clean in DRC and LVS with the lvt devices drawn, and `core_q` and `core_f0` do not move.

The cost is in `vc_decision_mv`, which the `bootstrap_charge` row holds within 5 mV. It reads 6.77 mV at ff_cold, 5.21 mV at `ss_low_rc_cold` and 5.15 mV at ff_hot, against 6.60, 1.47 and 5.09 mV before. With regular park switches the parked plates at ss_cold sat 2 to 30 mV above `vcm`, nearer the level of the signal they returned to, so less of the channel's DC shift under the tone reached `vc`. With the plates at `vcm` it reaches `vc` whole. We have not split the figure at `ss_low_rc_cold` further. The row stays open in `signoff/pending` with its best figure, now 6.77 mV.

The same twelve cases at the other four corners, run once outside CI (`signoff sim signoff/lowbiq.toml calibration --corner tt,ss_hot,ff_cold,ff_hot --at cload=0,0.1p,0.2p --at release=43.3n,55.8n,68.3n,80.8n -j 5`, 34 min 48 s while other simulations shared the machine), all land inside 19 to 21 MHz:

| Corner | f0 over the twelve cases | codes found |
|---|---|---|
| tt | 19.81 to 20.33 MHz | 30 to 32 |
| ss_hot | 20.12 to 20.46 MHz | 48 to 50 |
| ff_cold | 19.85 to 20.46 MHz | 12 to 14 |
| ff_hot | 19.94 to 20.63 MHz | 19 to 21 |

Over the six corners f0 after calibration spans 19.33 to 20.72 MHz, 7.0% of 20 MHz, where ss_cold and ss_low_rc_cold alone spanned 10.1% before.

## Since then

The DAC's string now starts lower (note on code 0 over 16 MHz on the schematic at ff_cold), which moves every code found by one or two and widens the steps a little. `signoff run signoff/lowbiq.toml` on that DAC gives `f0_load_phase` 19.60 to 20.71 MHz, with no `cal_err` in the 24 cases, and the same twelve cases at the other four corners (`signoff sim signoff/lowbiq.toml calibration --corner tt,ss_hot,ff_cold,ff_hot --at cload=0,0.1p,0.2p --at release=43.3n,55.8n,68.3n,80.8n -j 6`, 33 min 10 s while the datasheet's runs shared the machine) give:

| Corner | f0 over the twelve cases | codes found |
|---|---|---|
| tt | 19.92 to 20.30 MHz | 31 to 33 |
| ss_hot | 20.13 to 20.46 MHz | 49 to 50 |
| ff_cold | 19.78 to 20.37 MHz | 13 to 15 |
| ff_hot | 19.98 to 20.61 MHz | 20 to 23 |

None of those 48 runs raised `cal_err`, and over the six corners f0 after calibration spans 19.60 to 20.71 MHz.
