# Layout: gaps between MIM bottom plates

In `vdiba_bias` the capacitors XCB5, XCBT, XCC1 and XCC2 sit over the bias devices. Their bottom plates are all on vss, so we joined them on metal3 to the plate of XCB5, which is taken down to the vss rail. The first layout joined them with metal3 strips only as wide as the plate above each strip. Magic's rules passed, but the kit's KLayout deck reported two capm.2b errors at the ends of those strips (`signoff run` with a configuration for `vdiba_bias` alone in a run folder, not kept, `--only drc,lvs`).

The deck takes a bottom plate as the MIM layer grown by 0.14 um, and wants 1.2 um between two such plates wherever the gap between them is not metal3. Neighbouring units must therefore either keep 1.48 um between their MIM edges, or have the whole gap filled with metal3, its corners included. The cell now covers the gap with one metal3 rectangle across the width of all the capacitors, and both decks are clean.

Two more limits apply to metal3 that belongs to no plate, such as the landing of a top-plate connection. It must keep 1.2 um from a grown plate (capm.2b_a in the KLayout deck) and 1.34 um from the MIM layer (capm.11 in Magic's rules). Each top plate therefore leaves its unit on a short metal4 stub and comes down to metal3 beside the unit.

The same rules hold for the 2x2 arrays of 24.33 um units for C1, C2 and the comparator's reference.
