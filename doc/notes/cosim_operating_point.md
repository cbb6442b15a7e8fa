# Whole bench: AC and noise ran at code 0

The first `whole` run calibrated to code 38 at tt, but its AC gave f0 = 10 MHz, the figure of code 0. ngspice 45 does not evaluate a d_cosim instance in an operating point, so its outputs read low there.

A small deck with the controller alone also read code 000000 in a second transient with `cal_en` low and `trim` set, and we first took this to mean that the instance stops answering after the first transient. It does answer. The Verilator shim reports an output bit only when it differs from the last value it reported, and it keeps those values from one analysis to the next, while ngspice starts the digital nodes low again. A bit that ends the first transient at the value it takes in the next is never reported, so it reads low. That deck's `trim` matched the code at the end of its first transient, so every bit read low.

`tests/cases/cosim_rerun.sp` shows it with `cal_en` low and `trim` at 45 (`make cosim-rerun`):

| Transient | trim | code read |
|---|---|---|
| first | 101101 | 45 |
| second | 101101 | 0 |
| third | 010010, then 101101 from 1 ns | 45 from 2.2 ns |

## What the bench does

- The operating points after calibration (the `op`, AC, noise and the THD transient's initial point) hold the found code at the inputs of the controller's output cells, through a bench-only selector on each code line.
- The THD transient releases the hold at 5 ns. Its `trim` starts at the complement of the found code and steps to the code at 1 ns, so that every bit is reported, and from the release on the code reaches the output cells through the controller.
- The bench prints the code found (`code_found`), the lowest and highest code at the output cells from 6 ns to the end of the THD transient (`code_thd_min`, `code_thd_max`), and the code there at its end (`code_ac`).

AC and noise have no transient, so they still run on the held code. All four figures agree at each of the six corners (`signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold`). The controller's own path from `trim` to `code` with `cal_en` low is also shown by the Icarus bench (`make logic-cases`, case `cal_en low`).
