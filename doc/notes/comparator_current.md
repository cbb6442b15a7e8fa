# Comparator: current above the plan's 10 uA

Firing on every edge at 80 MHz the comparator draws 33 uA at tt, 27 uA at ss_cold and 39 uA at ff_hot, against 10 uA in the plan's power table. Most of it is the input pair's channel charge. Each firing ends with both input devices in triode at the tail's potential, and the reset returns that charge to vdd, about 2 x 8.3 fF/um2 x 32 um2 x 0.35 V, or 15 uA at 80 MHz. An offset sigma of 1 mV needs about 30 um2 of nfet_01v8 gate per side, so the pair cannot shrink. The drains, the latch and the clock inverters take the rest.

After phase acquisition the comparator fires only on decision edges, which halves the firing part. With `en` low it still draws about 4 uA, because the clock inverters keep driving the tail switch and the reset gates.
