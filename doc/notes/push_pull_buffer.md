# VDIBA: a push-pull inverting buffer, tried and not merged

The inverting buffer is still the matched pfet pair M6 and M5, and the OTA is still sized to expand by as much as that pair compresses (note on the calibration point against the small-signal f0). We drew up, sized, drew in layout and reviewed a buffer that is linear by itself. It fixed the bias at ss_cold, the linearity and the notch, but it missed two locked rows on the extracted core, so it is not in this tree. This note keeps what it was, what it did and why it stopped, for the next attempt. Its cells and layout were kept on a working branch outside this tree, and every figure below comes from runs on them.

## The stage

Two matched pairs drive `wn` together.

| Pair | Common source on `z` | Follower on `wn` | Rest current at tt |
|---|---|---|---|
| p | XM6, pfet_01v8_lvt 50/0.5 um, source on vdd | XM5, the same device, drain on vss, n-well on `wn` | 108 uA |
| n | XM6N, nfet_01v8_lvt 30/0.5 um, source on a rail | XM5N, the same device, drain on vdd, isolated p-well on `wn` | 160 uA |

Within a pair both devices obey one law, so while they carry one current the pair's gain is -1 whatever the law. When `z` rises XM5 turns down and XM5N turns up, so the followers' conductances add as a push-pull output and neither runs out of current at the calibration swing.

- XM5's gate came from XMR5, one finger of XM5 as a diode on `vref`, sunk by XMB5. XM5N's gate came from XMRN, one finger of XM5N as a diode on `vref`, fed from the follower mirror. `vref` was a copy of `vcm` through 3 kOhm of poly resistor. Each gate had about 3 pF of MOS capacitance, so that at 20 MHz `wn` reached it in phase.
- The rail under XM6N was held by a flipped voltage follower one XM6N gate voltage below the gate voltage of one XM6 finger at 10 uA, so XM6N rested near XM5N's current.
- The `ibias` diode became an nfet_01v8_lvt of 6 um fingers at l = 2 um, repeated by every sink, in weak inversion so that its copies hold their current down to about 60 mV at -40 C.
- The OTA kept its class AB pair, at 10/1 um and 30 uA, with followers of half the width at half the current, so that its gm at the calibration's 141 mV stays within 4.1% of small signal at every corner.

## What it did

On the extracted core (`signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 3` and `span` at the same corners, on the stage's cells), against this tree's design:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_low_rc_cold |
|---|---|---|---|---|---|---|
| `cal_shift_pct` | 0.21 | -0.11 | 2.30 | -1.82 | 1.09 | 0.01 |
| `cal_shift_pct`, this tree | -0.63 | 0.42 | 0.81 | 0.26 | -0.54 | 3.11 |
| `f0_mhz` | 19.98 | 20.10 | 20.23 | 20.53 | 21.04 | 20.57 |
| `notch_db` | 32.2 | 29.4 | 27.2 | 41.6 | 50.5 | 27.8 |
| `notch_db`, this tree | 20.2 | 24.8 | 23.6 | 18.3 | 17.4 | 22.4 |
| `power_mw` | 1.217 | 0.953 | 1.161 | 1.351 | 1.438 | 1.077 |
| `power_150mv_mw` | 1.417 | 1.183 | 1.263 | 1.735 | 1.528 | 1.446 |
| `vc_decision_mv` | within -1.57 to 3.55 at the six corners | | | | | |

- `vdiba_op` read the buffer current within 1% of its `ibias` target at ss_cold, with 36 mV on the sink above saturation, where this tree reads -14.2% and 5.4 mV. At tt and the fast corners it read 7.4 to 12.5% over, because each follower's drain sits at a rail while its replica's drain sits one gate voltage from its source, and the 0.5 um lvt devices lose that much to drain-induced barrier lowering. XM5's drain on the n pair's rail met 4.5% at every corner, but raised the lag change at ff_hot to 5.1 degrees and code 0 at ff_cold to 16.99 MHz on the schematic.
- The buffer's gain at 100 mV stayed within 1.5% of its gain at 10 mV with the vcr and C1 as its load, and the gates' share of `wn` in quadrature was 0.8% or less.
- Q was 0.83 to 1.23, THD -32.9 dBc at worst, noise 178 uV at worst, the loop's phase margin 42.3 degrees or more, start-up within 0.33 us, and `model_f0` 0.14% at tt and 0.42% at ss_cold. `signoff run signoff/core.toml` passed with the stage drawn, its well fault then caught by `core_q`.

## Why it is not merged

- The top of the span fell to 22.22 MHz at ss_hot against the specification's 24 MHz, a locked row met in this tree. Part of this tree's margin there is the phase lead of M5's gate: holding the old gate with 30 pF took code 63 at ss_hot from 25.96 to 24.21 MHz on the schematic (`span --corner ss_hot,ff_cold --schematic` on an exploratory copy). The new OTA's gm also fell more from ff_cold to ss_hot (736 to 641 uS against 746 to 699 uS). A wider vcr cannot mend it, because the span's top over its bottom was 1.478 where 1.5 is needed.
- f0 after calibration landed at 21.04 MHz at ff_hot, outside the specification's 19 to 21 MHz, with the controller's offset of two codes.
- `cal_shift_pct` read 2.30% at ss_hot, and power with a 150 mV tone 1.417 mW at tt, so neither the row nor the power figure that the stage was for was met.
- Its review found ten faults (Design review, Review of the push-pull buffer): on the schematic the loop's phase margin fell to 38.4 degrees at ff_cold and Q rose to 1.43 there with the OTA's gm 15 to 28% over its ratio, the OTA's offset sigma was 3.1 mV in 20 mismatch samples, its follower sinks left saturation at the tone's peak at ss_cold, the rail's follower left saturation at ff_hot, and a current circulated between the two pairs.

## What the work showed

- With an ideal linear VDIBA (gm 720 uS, 400 Ohm out) in `whole` on the schematic, `cal_shift_pct` reads -2.59% at tt, -3.92% at ff_hot and -1.68% at `ss_low_rc_cold` (an exploratory configuration with that cell, not kept). The vcr's own expansion is outside the `cal_shift` row at two corners, so a VDIBA that is linear by itself needs a change in the gate feed beside it.
- A matched pair of CMOS inverters, the second diode-connected (attempt 1 below), found no operating point with `wn` at vcm, and its rest current followed vdd - Vtn - |Vtp|, where the lvt pfet's threshold alone runs from 0.31 to 0.72 V over the corners.
- Holding the buffer's gate bias at 20 MHz is worth 6.6 to 8.9 dB of notch on the extracted core (note on the notch's residues), and it costs the span's top the margin above.

| # | Stage | Result |
|---|---|---|
| 1 | matched nfet and pfet inverters, the second diode-connected, on a rail fed from `ibias` | no operating point with `wn` at vcm |
| 2 | one nfet pair in class A | compressed more than the pfet pair, +6 degrees of lag at tt with a linear resistor |
| 3 | a follower that carries no load current | no gate headroom at ss_cold |
| 4 | two matched pairs, first sizing | `cal_shift_pct` -2.15 to +1.41% on the schematic |
| 5 | two matched pairs, replicas in their copies' finger widths, 8 um current units | the stage above |
| 6 | as 5, XM5's drain on the n pair's rail | buffer current within 4.5%, but the span and ff_hot lost, as above |
| 7 | as 5, buffer at 10 or 15 times `ibias` | at 10 times 0.16 mW less with a 150 mV tone and the lag change at ff_cold from -3.5 to -4.0 degrees; at 15 times the span's ratio up by 1.9% |
