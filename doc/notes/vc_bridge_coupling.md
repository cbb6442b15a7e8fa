# Gate feed: the bridge's complement next to vc

The first extraction of the core raised `vc_decision_mv` at tt from 4.09 mV on the schematic to 5.37 mV (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 0`, with and without the layout). Among the wiring capacitances on `vc` in the extracted netlist, two come from nets that switch while `vc` floats on its 0.85 pF:

| Net | first layout | now |
|---|---|---|
| `bridge_b` | 1.38 fF | 0.19 fF |
| `park_b` | 0.54 fF | 0.45 fF |

`bridge_b` rises by the supply when the bridge opens, and 1.38 fF of it puts about 2.8 mV on `vc` that the 200 kOhm path only slowly removes. In the gate feed's first layout the `vc` track ran between the `vdac` and `bridge_b` tracks over the device row, and `vc`'s riser ran beside `bridge_b`'s.

To check that this coupling was the cause, we removed the two capacitors from a copy of the extracted netlist in a run folder and ran the same deck and post-processing by hand. `vc_decision_mv` fell to 2.98 mV, while the code found stayed 32 and f0 19.26 MHz. That run is not kept.

The `vc` and `vdac` tracks have swapped places, so that `vc` lies between the quiet `vdd` and `vdac` tracks, and `vc`'s riser has moved to the far side of `vdac`'s. `vc` now leaves the gate resistor on metal2, crossing `vdac`'s riser. DRC and LVS stay clean (`signoff run signoff/core.toml --only drc,lvs,pex`).

With the fix, the extracted core still reads `vc_decision_mv` 0.2 to 3.2 mV above the schematic at four of the six corners and 0.3 to 0.9 mV below it at the other two, and the `bootstrap_charge` row, already open at ff_cold on the schematic, now misses at ff_hot too. The remaining couplings of the gate feed's wiring, such as the 0.45 fF from `park_b`, which puts about 0.9 mV on `vc` when the plates return, are of that size. We have not traced the 3.2 mV at ss_cold further. The figures are from `signoff sim signoff/lowbiq.toml whole --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold --samples 0`, with and without `--schematic`, both with two codes added by the controller.

| Corner | schematic | extracted core |
|---|---|---|
| tt | 3.61 mV | 4.42 mV |
| ss_cold | -0.56 mV | 2.63 mV |
| ss_hot | 3.00 mV | 3.20 mV |
| ff_cold | 6.87 mV | 6.60 mV |
| ff_hot | 3.93 mV | 5.09 mV |
| ss_low_rc_cold | 1.97 mV | 1.09 mV |
