# Whole bench: AC and noise ran at code 0

The first `whole` run calibrated to code 38 at tt, but its AC gave f0 = 10 MHz, the figure of code 0. ngspice 45 does not evaluate a d_cosim instance in an operating point, so its outputs read low, and after the first transient the instance no longer answers at all. A small deck with the controller alone showed both: with `cal_en` low and `trim` set, `code` read 000000 in `op` and in a second `tran`.

`cal_en` low with `trim` therefore cannot carry the code into the analyses that follow calibration in the same session. The bench now holds the found code at the inputs of the controller's output cells for those analyses (a bench-only selector on each code line), and prints both the code found (`code_found`) and the code read at the DAC's pins in the AC operating point (`code_ac`). The controller's own path from `trim` to `code` with `cal_en` low is shown by the Icarus bench (`make logic-cases`, case `cal_en low`).
