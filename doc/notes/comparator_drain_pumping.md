# Comparator: drains pumped above vdd by a long input pair

The first input pair was 8 um by 3 um. When the tail switched on, the pair's drains rose from 1.8 V to 2.7 V before they fell, and forward-biased the reset devices' drains. The kit's models are quasi-static with a 40/60 charge partition (xpart = 0), so the drain is handed 40% of the channel charge that forms as the tail falls, and the step grows with L. A real 3 um channel takes on the order of a nanosecond to form, so the step is mostly a model artefact, but it delays the decision in simulation.

The pair is now 32 um by 1 um in eight fingers, with the same offset budget. The drains still rise to about 2.35 V at tt, which is part of the 270 ps clk-to-aperture delay.
