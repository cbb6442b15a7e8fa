# OpenVAF and contributions split by a conditional

When M5's square law went into the model, its contribution to the branch from `wn` to `vss` followed an if-else that sets its value, while two other contributions to the same branch came before that if-else. The new term has zero slope at the operating point, where `wn` sits at vcm, so it cannot move the small-signal response. It did. With the parameters of one tt run of the model bench, code 0 read 11.079 MHz against 11.112 MHz from the previous build of the module, and the bench's worst error rose from 0.18% to 0.24% (`signoff sim signoff/lowbiq.toml model --corner tt`). Large-signal parameters set so that every new term vanished gave the same 11.079 MHz.

## Cause

The operating point was right: `ngspice` printed `wn`, `z` and `out` at vcm. Setting `c_wn` to zero left a difference of the same size (11.104 against 11.138 MHz), so the capacitor alone is not what went astray. We did not find the cause inside OpenVAF.

## Fix

Each conditional assignment now comes first, and every contribution to a branch follows it in consecutive statements. The OTA's and the buffer's branches were already written so and are unchanged. With that order the module gives 11.1115 MHz at code 0 again, and the bench's worst error at tt is back to 0.18%. We keep to this order in the model.
