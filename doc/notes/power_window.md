# Whole bench: power read over part of a tone period

The `whole` bench takes `power_mw` from the calibration transient after `cal_done`, with the 20 MHz calibration tone still on `vin2`, and adds the 40 uA that stands in for the controller's logic. It used to average the supply current from cal_done + 100 ns to the end of the transient at 2.0 us. That is 100 to 140 ns depending on when reset is released, and not a whole number of tone periods. The supply current follows the tone, so the figure moved with the phase of the release by 6%.

## Window

The window is now four tone periods, 200 ns, from cal_done + 100 ns. The calibration transient runs to 2.15 us instead of 2.0 us, so the window fits for a release up to 125 ns.

| Reset release | `power_mw` over 100 to 140 ns | `power_mw` over four periods |
|---|---|---|
| 43.3 ns | 1.228 mW | 1.208 mW |
| 55.8 ns | 1.164 mW | 1.208 mW |
| 68.3 ns | 1.157 mW | 1.210 mW |
| 80.8 ns | 1.216 mW | 1.210 mW |
| spread | 0.071 mW, 6.0% | 0.0019 mW, 0.16% |

Both columns are at tt from `signoff sim signoff/lowbiq.toml whole --corner tt --samples 0 --at release=43.3n,55.8n,68.3n,80.8n -j 3`, the first with the bench of commit 7579b07 and the second with the bench of this change. The found code is 30 in all eight runs, and `thd_db` is -45.26 dBc in all eight.

## Idle

`power_idle_mw` is the same sum with no signal. The THD transient's 5 MHz tone starts at 100 ns, and the bench averages the supply current from 50 to 100 ns, by which time the current has settled from the operating point. It reads 1.110 mW at tt at all four releases, so the 100 mV calibration tone adds about 0.10 mW. The figure is printed for reading and no row holds it.

## Effect on the lag

`lp_phase_deg` and `cal_shift_pct` come from the last four tone periods of the calibration transient, which now start 186 ns after `cal_done` rather than 36 ns. The controller takes one code off when it finishes, and vc follows the DAC's step through the 200 kOhm bridge resistor with a time constant of about 200 ns, so the lag read later is closer to that of the final code.

| Figure at tt, release 43.3 ns | Transient to 2.0 us | Transient to 2.15 us |
|---|---|---|
| mean of vc over the lag window | 1511.9 mV | 1510.4 mV |
| `lp_phase_deg` | 94.32 deg | 94.99 deg |
| `cal_shift_pct` | 1.35% | 1.91% |

Over the four releases `cal_shift_pct` is 1.33 to 1.64% before and 1.83 to 1.99% now. At ss_cold it reads 5.36% (`signoff sim signoff/lowbiq.toml whole --corner ss_cold --samples 0`), within the `cal_shift` row's 6.6%. The mean of vc is taken per tone period from `whole_calibration.txt` of the runs above.

## Cost

Run together on the shared machine, one `whole` run at tt took 101 s of wall time with the old bench and 106 s with this one (`/usr/bin/time signoff sim ... whole --corner tt --samples 0`). The longer calibration transient and the 100 ns added before the THD tone make the difference.

## With the class AB VDIBA

The same four releases on the class AB VDIBA, with the controller's longer first two trials, its added code and its 8 cycles on the final code (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 0 --at release=43.3n,55.8n,68.3n,80.8n -j 4`), give `power_mw` of 1.0808, 1.0855, 1.0836 and 1.0832 mW, a spread of 0.44%. The release at 55.8 ns calibrates to code 29 and the others to code 30, so part of that spread is the code. `power_idle_mw` reads 0.910 mW at all four. The calibration transient now runs to 2.35 us, because `cal_done` comes 200 ns later than before.
