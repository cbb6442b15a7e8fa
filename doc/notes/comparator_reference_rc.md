# Comparator: kick residue with a reference RC equal to the loop

The plan matched the reference gate's RC to `out`, with 1.66 kOhm and 4.8 pF. In the comparator bench `out` is modelled as the closed loop sees it, C1 in parallel with R and with L = C2 R/gm, so a kick on `out` rings at f0 and is back near vcm 25 ns later. The RC on the reference gate only decays, and the kick returned at reset, 6.25 ns after firing, is still there at the next decision edge. At tt the residue of (in - ref) at the next decision edge was -1.7 mV, a dead band of about 0.85% of f0.

No RC network can match the loop both during the decision and 25 ns later, because its response to a kick never changes sign. We kept the 4.8 pF, so the kick is common mode while the latch decides, and lowered the resistor to 2.85 by 3 um of high-resistance poly. We first wrote it down as 0.6 kOhm, but the kit's model gives it 0.49 kOhm at tt (an operating point on the lone resistor), and the figures below are for the drawn device. At tt the offset without mismatch rises from 0.03 mV to 0.3 mV and the residue falls to -0.07 mV. At ss_cold they are 0.26 mV and 0.32 mV, and at ff_hot, where the kick is largest, 0.32 mV and -0.76 mV.

Firing on every edge, as during phase acquisition, now leaves 2.3 to 6.3 mV at the next edge, which the 40 mV acquisition margin covers.
