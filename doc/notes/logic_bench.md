# Controller: the locked logic bench in Icarus and Verilator

The locked `logic` bench (`tclsh benches/logic.tcl`, also `make logic`) runs the controller's 25 cases around the behavioural filter and comparator in Icarus and again in Verilator, and then the Icarus reset test. The cases use `CODE_OFFSET(0)`, so that the code found compares with the model's ideal code. Copies of the controller that see the same comparator carry other offsets, one of them the shipped one, and the cases check their codes too. The bench prints the misses of both simulators added together, so that a case that fails in either one counts.

| Figure | Row | Source |
|---|---|---|
| `failures` | `logic_bench` | FAIL lines of both runs of the cases |
| `failures_icarus`, `failures_verilator` | none | each simulator alone |
| `unknown_outputs` | `logic_reset` | the reset test's count of unknown output bits |

The bench fails, and prints no figure, when a build or a simulation exits with an error, when a log lacks its tally or its count, when the tally disagrees with the FAIL lines, or when fewer or more than 25 cases ran.

## Verilator

The bench builds in Verilator 5.046 with `--binary --timing`, and its sources are the same files that Icarus reads. Nothing in the bench had to change. The `real` delays, the `#` delays in the model and the bench, the forced synchroniser and the `$display` formats behave as in Icarus. Verilator's lint stops the build on the two delays whose value is a variable, the controller's clock skew and the comparator's delay (`ZERODLY`), since it can't tell whether they are zero. The skew is zero in most cases, so the build passes `--sched-zero-delay`, which lets such a delay take the value zero.

With the current RTL both simulators pass all 25 cases (`tclsh benches/logic.tcl`, 14 s with the Verilator build). The case in which the comparator changes after the next rising edge counts the reads that a rising-edge read would take wrong, 40 of 44 in Icarus and 41 of 44 in Verilator. The case needs only a count above zero, and we have not traced which event order makes the difference.

## Planted fault

`tests/faults/pair_second_decision_not_inverted.patch` compares only the low bit of the read's quadrant with D1's. D1 and D2 share that bit, so the second decision of each pair is counted as a first one. The reset test still reads no unknown output, while 20 of the 25 cases fail in each simulator.
