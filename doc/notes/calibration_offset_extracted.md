# Calibration: f0 lands low on the extracted core

The controller adds `CODE_OFFSET` codes to the code that its decisions find, because the comparator decides some hundreds of picoseconds after its clock edge and so reads the filter's lag short. On the schematic one code centred f0. On the extracted core, with the vcr at 16 um, every corner landed below 20 MHz (`signoff sim signoff/lowbiq.toml whole --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold --samples 0`):

| Corner | code | f0, one code added | code | f0, two codes added |
|---|---|---|---|---|
| tt | 29 | 19.29 MHz | 30 | 19.62 MHz |
| ss_cold | 42 | 19.01 MHz | 43 | 19.33 MHz |
| ss_hot | 48 | 19.80 MHz | 49 | 20.12 MHz |
| ff_cold | 12 | 19.64 MHz | 13 | 20.01 MHz |
| ff_hot | 19 | 19.73 MHz | 20 | 20.07 MHz |
| ss_low_rc_cold | 31 | 19.99 MHz | 32 | 20.51 MHz |

Two effects of the layout add to the delay that the one code was for.

- The drawn comparator decides later. On the comparator cell alone, its extraction gave an aperture delay of 320 ps at tt against 264 ps for its schematic, both with the reference's four capacitor units outside the cell. That run used a copy of the comparator bench in a run folder and is not kept. The 56 ps are 0.4 degrees at 20 MHz, about 0.35% of f0.
- `vc` sits higher during the trials. `vc_decision_mv` reads 1.1 to 6.6 mV over the corners, so the filter runs faster during a trial than after it, where `vc` settles on the DAC. The gate feed's wiring added part of this (note on the bridge's complement next to `vc`).

With a step of 1.4 to 1.8% a code, f0 also lands anywhere within one step of where the decisions place it, which is as large as either effect. `CODE_OFFSET` went to 2, and the ten mismatch samples at tt then gave 19.66 to 20.62 MHz (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 10`).

## Since then

The two codes above centred the spread of several errors, and the vote's ties pushed the code upward. The controller now leaves each trial's first pair out of its vote and ends the search at a tie, and `CODE_OFFSET` is worked out from the comparator's aperture delay and the clock leaf alone. It is still 2, but it no longer covers the higher `vc` during the trials, which stays with the gate feed. With the new vote ff_cold lands on code 12 (19.64 MHz) instead of 13, and the other corners keep the codes in the table (note on the calibration decision and the offset for the aperture delay).
