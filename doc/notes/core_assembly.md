# Core assembly: what DRC found in the top cell

`layout/lowbiq_core.tcl` places the four blocks and types the channel between them. Its first run was LVS clean, with 80 devices and 14 ports, and failed DRC in three ways (`signoff run signoff/core.toml --only drc,lvs,pex`):

- **Wide metal2.** The channel's vdd bus lay against the gate feed's vdd rail along its whole width, which made the rail and bus one metal2 shape more than 3 um wide. Such a shape needs 0.28 um to other metal2, and the gate feed's own wiring under its rail keeps only the normal spacing (m2.3ab, met2.3b). The bus now keeps clear of every rail, and each block's rail climbs to it at both ends of the block.
- **Stacked via3.** The arrays' top plate pins already carry their own metal4 and via3. A second via3 from the top cell over them gave cuts that overlapped but did not coincide (via3.1, via3.2). The risers to the arrays now only overlap the pins' metal4.
- **Metal4 spacing.** Two 1 um risers, the gate feed's vcm and C1's out, came 0.27 um apart (m4.2). The risers are 0.8 um wide.

We also met one trap of Magic's Tcl. `findlabel` leaves the box where it was when it finds no label, and the first call after a `load` found none even though the label was there. The script selects the whole cell before each search and stops with an error when the box has not moved.
