# Comparator layout: drain buses at two heights

The first drawing of `layout/comparator.tcl` ran the two drain buses straight across the input pair, drain_in 1.5 um below the row of gate contacts and drain_ref 2.7 um below it. The extracted wiring put 12.85 fF on drain_in and 12.38 fF on drain_ref. Most of the difference was drain_in's coupling to the in gates and their bus above the pair, 2.64 fF against 2.20 fF from drain_ref to the ref gates. While the pair integrates, a difference in drain capacitance acts as an offset, and the 0.47 fF was 3.7% of the wiring on each node.

The buses now swap heights at the axis. drain_in takes the upper track over the left half and the lower one over the right half, drain_ref the opposite, and drain_ref passes under drain_in on a short metal1 piece between the two ref halves, now 1.86 um apart to make room for it. The drain nodes now carry 13.45 fF and 13.59 fF of wiring. The 0.13 fF left is the crossing itself, which sits nearer the tail columns on the drain_ref side. The latch nodes carry 5.39 fF and 5.37 fF.

We also met a floating n-well. A tap strip 0.45 um high left its contact 0.15 um wide, under the 0.17 um cut, so Magic wrote no cut and the logic well was tied to nothing. LVS reported the well as an extra net holding six pfet bodies. The tap procedure now insets the contact by 0.14 um, which keeps a cut in every strip of 0.45 um or more.

The figures come from `signoff run CONFIG --only drc,lvs,pex` on a configuration that lists the cell alone against the comparator's devices without the reference capacitor, read from the extracted netlist that the pex check writes.
