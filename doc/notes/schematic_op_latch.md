# Supply current at an operating point on the schematic core

The datasheet's response testbench first printed the supply current at its operating point. At tt and code 30 it read 459.5 uA on the extracted core and 482.3 uA on the schematic (`signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code=30`, and the same with `--schematic`). Extraction adds only capacitance, so the two should agree at DC.

The schematic's operating point leaves the comparator's SR latch in its balanced state. `cmp` and the latch's other output both sit at 0.863 V, and the latch's four stacked inverters conduct from `vdd` to ground. There is no clock edge in an operating point to push it to either side, and the gmin stepping that ngspice needs for the core ends at the balanced point. The difference, about 20 uA, is that current.

A transient does not keep the balanced state, because the first clock edge that fires the comparator sets the latch. The power testbench reads every supply current from a transient, and its sum agrees with the extracted whole circuit within 1%. The response testbench no longer prints a supply current. The AC and noise analyses of the schematic core keep the same operating point, which we have not compared against one with the latch set.
