# Controller: layout, timing and power from the stock flow

`lowbiq_cal` goes through the stock OpenROAD flow on sky130hd at 80 MHz (12.5 ns), from `rtl/lowbiq_cal.sv` read by `read_slang` to a routed and filled layout with its extracted parasitics. The locked `flow` bench (`tclsh benches/flow.tcl`, also `make flow`) runs the flow in a folder of its own, then times the routed design and reports its power in a second OpenROAD session (`flow/report.tcl`). The product's `CODE_OFFSET` of 3 is synthesised.

## Settings

| Setting | Value | Why |
|---|---|---|
| Slow corner | `ss_100C_1v60` | the kit has no Liberty at 1.71 V and 85 C, so the next slower one is taken |
| Fast corner | `ff_n40C_1v95` | fastest cells, for hold |
| Derate | 0.95 early, 1.05 late | in the SDC, so the flow repairs with it too |
| `cmp` input delay | 4 ns after the rising edge | the latest comparator that the logic bench passes |
| Other ports | 20% of the period in and out | |
| Floorplan | `CORE_UTILIZATION` 40 | 78 um square die, 48% used after repair |
| Clock tree | `clkbuf_4` only | see below |
| `HOLD_SLACK_MARGIN` | 0.1 ns | |
| Seed | `OR_SEED` 1 | |

The bench sets `TMPDIR=/tmp` and `TERM=xterm` for yosys-abc, and passes `NUM_CORES` on from the environment (2 when unset). The reads of the comparator on the falling edge make half-period paths, and the worst setup path runs from the `fire` register, clocked on the falling edge, to the `cmp_en` port.

## Results

From `tclsh benches/flow.tcl` with `NUM_CORES=2`, which took 2 min 40 s of wall time. Two runs gave the same figures.

| Figure | Value |
|---|---|
| `setup_slack_ns`, worst of slow and fast | 1.457 ns (slow) |
| `hold_slack_ns`, worst of slow and fast | 0.110 ns (fast) |
| `route_violations`, detailed router | 0 |
| `power_uw`, typical, after `cal_done` | 208.2 uW |
| `current_ua` at 1.8 V | 115.7 uA |
| Cells, fill and taps aside | 341, 39 of them registers |

The register that ends the search at a tie brought the controller to 40 registers. Its one run since (`signoff sim signoff/lowbiq.toml flow`, 2 min 18 s) gave a setup slack of 1.421 ns (slow), a hold slack of 0.100 ns (fast), no routing violation, and 215.3 uW (119.6 uA) at typical after `cal_done`. Its final report counts 285 cells besides fill and taps. `benches/whole.sp` now adds that 119.6 uA to `power_mw`, `power_idle_mw` and `power_150mv_mw`. With `CODE_OFFSET` at 3 (note on f0 under 19 MHz with other loads and release phases), the flow bench in `signoff run signoff/lowbiq.toml` gave a setup slack of 0.327 ns at the slow corner, a hold slack of 0.117 ns at the fast one, no routing violation and the same 215.3 uW. Its final netlist holds 280 cells besides fill, taps and decaps, 40 of them registers.

Slack is `sta::worst_slack_scene` on `6_final.odb` with `6_final.spef`, the flow's own extraction. The router's count is `detailedroute__route__drc_errors` from its metrics, after the last iteration.

## Power after calibration

Power is `report_power` at the typical corner (`sky130_fd_sc_hd__tt_025C_1v80`) on the routed design and its parasitics at 80 MHz. After `cal_done` the controller holds every register and the comparator is off, so the activity of every input is set to zero and only the clock toggles. Of the 208.2 uW, the registers' clock pins take 126 uW and the clock tree 82 uW. Leakage is 0.1 uW.

The plan's budget held 40 uA for the controller. The flow gives 115.7 uA, which `benches/whole.sp` now adds to `power_mw` and `power_idle_mw` in place of the 40 uA. `signoff sim signoff/lowbiq.toml whole --corner tt --samples 0` (2 min 38 s) reads `power_mw` 1.209 mW against the specification's 1.3 mW, and `power_idle_mw` 1.049 mW.

The controller has no clock gate, so its registers draw clock power for as long as the clock runs. A gate that stops the clock after `cal_done` would remove most of the 208 uW. That is an RTL change.

## Clock tree

With the flow's own choice of buffers, the tree for 39 registers took five `clkbuf_16`, and the clock tree drew 140 uW of a total of 267 uW at typical. With `CTS_BUF_LIST` set to `clkbuf_4` it takes five `clkbuf_4` and draws 82 uW, with setup slack of 1.46 ns instead of 1.55 ns at the slow corner.
