# Gate feed and filter capacitors: what the extraction changed

## Gate resistor

`XRB` was sized as the generic `sky130_fd_pr__res_high_po` with w = 0.35 um and l = 215 um. Magic extracts the drawn snake as `sky130_fd_pr__res_high_po_0p35`, whose model has its own sheet and contact resistance. An ngspice operating point on one resistor of each model, with the kit's `.lib` at tt and 27 C, gave 209.9 kOhm for the generic model at 215 um and 239.6 kOhm for the 0p35 model at the same length. Keeping 215 um would have raised the resistor by 14% and moved the bootstrap corner down with it.

We kept the value instead of the length. The 0p35 model gives 209.9 kOhm at 188.13 um, and agrees with the generic model within 0.2% at -40 C and 85 C. The snake has 16 fingers of 11.9 um, which `signoff extract` reports as l = 188.19 um (on a configuration for the gate feed alone in a run folder, not kept, and again in the core's extraction by `signoff run signoff/core.toml`), and `cells/lowbiq_core.spice` now holds that device and length.

## MIM wiring capacitance

Magic's extraction puts the MIM layer on a plane of its own, above the metals, so it does not shield metal3 from metal4. Every unit's top plate metal4 is counted again as metal4 over metal3 on top of the MIM device.

| Unit | Extra top to bottom plate capacitance | Share of the unit |
|---|---|---|
| 24.33 um (C1, C2, Cref) | 54 fF, 217 fF for each array of four | 4.5% |
| 14.14 um (XCBO, XCBW) | 18.6 fF | 4.5% |

The figures are the `Cw` lines of `signoff run CONFIG --only drc,lvs,pex` on a configuration for the two blocks alone in a run folder, not kept. It gave 795 fF of wiring in `filter_capacitors`, of which 651 fF is this term. In silicon the capacitor's top plate lies between the two metals, so we read the term as an extraction artefact. Simulations on the extracted core will see C1 and C2 about 4.5% high, so f0 about 4.3% low before calibration and the span shifted by as much.
