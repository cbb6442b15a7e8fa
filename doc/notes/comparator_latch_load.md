# Comparator: offset that remembered the last decision

The first cell drove a NAND set-reset latch straight from the StrongARM's two latch nodes. The NAND whose output was low held an inverted channel under the input that the latch node drove, so the two latch nodes carried different loads depending on the stored `q`. With `q` preset to 0 the bench found 1.9 mV of offset at tt with no mismatch, and the falling decision with 1 mV of overdrive did not happen at all (`signoff sim signoff/lowbiq.toml comparator --corner tt`).

Each latch node now drives one minimum inverter, and the inverters set and clear a NOR latch. Both latch nodes see the same load whatever `q` holds, and the offset without mismatch dropped to 0.02 mV with the same input pair.
