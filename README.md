# LOWBIQ

LOWBIQ is a self-calibrating 20 MHz, Q = 1 universal biquad on SKY130 at 1.8 V, meant as the anti-alias and channel filter ahead of the ADC in a network PHY's auxiliary receiver. It is the resistorless single-VDIBA filter of "New resistorless tunable voltage-mode universal filter using single VDIBA" (Section 2, Fig. 3): one voltage differencing inverting buffered amplifier, two 4.8 pF MIM capacitors and an nfet_01v8_lvt in triode as the resistor. A 6-bit res_high_po string DAC sets the resistor's gate, and a StrongARM comparator and a SystemVerilog successive-approximation controller trim f0 against a phase-locked 20 MHz sine after reset.

```
  vin1 --||C1--+ out ---------------------+-------------------> vout
  vin2 -> vn   |                          +-> comparator <-- vcm (through 0.49 kOhm and 4.8 pF)
  out  -> vp --+ OTA -> z --+-- buffer(-1) -> wn -- vcr -- out         | cmp
  vin3 --||C2---------------+                       | vc               v
        ibias -> bias -> followers, buffer    bootstrap and bridge <-- tune_dac <-- code[5:0] <-- lowbiq_cal
```

| Response | vin1 | vin2 | vin3 |
|---|---|---|---|
| Low-pass | ground | signal | ground |
| Band-pass (inverting) | ground | vcm | signal |
| High-pass | signal | vcm | ground |
| Band-reject | signal | signal | ground |
| All-pass | signal | signal | signal |

vin2 is a gate and sits at vcm. vin1 and vin3 drive 4.8 pF directly and need a low-impedance source (the benches use 50 Ohm).

The datasheet for an integrator, with the pins, the five responses, the calibration's use, the power by block and the main curves, is `doc/datasheet.md`.

## Layout

The core (`lowbiq_core`: the VDIBA, the bias, the vcr with its gate feed and bootstrap, C1, C2 and the comparator) is drawn in Magic from the kit's device generators. The tune DAC stays a schematic with its estimated wire loads. Each block has its own script under `layout/`, and `layout/lowbiq_core.tcl` places them and types the wires between them.

![lowbiq_core](doc/lowbiq_core_layout.png)

The three filter arrays sit in a row along the top, each as a 2 x 2 array of the same 24.33 um MIM unit: C2, C1 and the comparator's reference. Under them, from the left, are the VDIBA with its bias, the gate feed and the comparator, each under the array it connects to. The channel between the two rows carries `out`, `wn`, `vcm` and `vdd` on metal3 and metal2, and the risers cross it on metal4.

- The OTA's input devices and followers are common-centroid rows (A B B A) with dummies at both ends, in a guard ring. The mirror is interdigitated and the follower current sources share one centroid.
- The buffer's two devices sit side by side in the same orientation, each in its own n-well tied to its source.
- The vcr sits in an isolated p-well on `vcm`, a deep n-well with its n-well ring on `vdd`, between the two bootstrap capacitors.
- The comparator's input pair is common-centroid between dummies, its latch mirrored about the pair's axis inside a guard ring, and its clock logic along the bottom edge, away from `out` and the reference.

The core measures 172 x 125 um, 21,504 um2 (`lowbiq_core.area_um2` of `signoff run signoff/core.toml`). That run finds no DRC error in Magic's full rules or the kit's KLayout deck, matches 80 devices and 14 ports in LVS, and extracts 1,582 fF of wiring. The picture is rendered from the built GDS by `make layout-png` (`layout/render.py`, KLayout through `$PYTHON_EXE`). Magic counts the metal4 over each MIM unit's top plate again as metal4 over metal3, so the extracted C1 and C2 read about 4.5% high (note on the gate feed and filter capacitors).

`signoff/core.toml` holds the core alone. Its bench (`benches/core.sp`) drives the gate feed from a source behind 10 kOhm, searches the gate voltage that puts the low-pass lag at 90 degrees at 20 MHz, and reads f0 and Q there. Its two planted faults are a layout slip (the deep n-well left out under the vcr, caught by LVS as `vcm` shorted to the substrate) and a circuit slip drawn alike in layout and schematic (the buffer's XM5 well on `vdd`, caught by `core_f0`, 12.35 MHz at ss_cold).

## Model

`model/lowbiq.va` is the filter of Eq. (6) with the terms the extracted core shows: the OTA's gm with one pole, the `z` node's capacitance and conductance, the inverting buffer's gain and output admittance, the vcr's triode law against its gate voltage, the parasitic capacitances at `out`, and the DAC's geometric string as equations, so that a code gives `vc` and `vc` gives f0. `make model` compiles it with OpenVAF. It also carries large-signal terms, taken from DC sweeps of the blocks, a 5 MHz transient of the buffer, and the bootstrap's response read from the core between 0.5 and 30 MHz.

The locked `model` bench (`benches/model.tcl`) characterises the model afresh at each corner through signoff's header and netlist. It drives the extracted core in its low-pass tie on each input in turn at 10, 20 and 30 MHz and solves each node's equation for the blocks' parameters, reads the vcr's conductance against gate voltage from a 1 kHz current into `out`, copies C1 and C2 from the netlist, and reads the DAC's taps. It then compares the model's f0 with the transistor filter's at codes 0, 16, 32, 48 and 63 and prints the worst error. No parameter is fitted to the filter's f0 (note on the Verilog-A model).

Records too long for CI run on the model with `make model-records` and are written to the page Model records: f0 against every code at every corner, THD against amplitude from 10 to 200 mV, and calibration from the four tone phases through the controller. The page also runs the transistor filter once at each corner at the model's code, 50 mV and 5 MHz, and lists the model's THD with each of its large-signal terms removed. The model's THD at 50 mV reads within 1.6 dB of the transistors at the same code at every corner (Model records, Distortion against the transistors).

## Controller

`rtl/lowbiq_cal.sv` is synthesised and routed by the stock OpenROAD flow on sky130hd at 80 MHz. The locked `flow` bench (`benches/flow.tcl`, with `flow/config.mk` and `flow/lowbiq_cal.sdc`) runs it in a folder of its own with the slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`) Liberty and a 5% derate in the SDC, then times the routed design with its parasitics at both corners and reports its power at typical. The kit has no Liberty at 1.71 V and 85 C, so the slow corner is the next slower one. The controller is 280 cells, 40 of them registers, in the final netlist of the last run.

The locked `logic` bench (`benches/logic.tcl`) runs the controller's 25 cases around a behavioural filter and comparator in Icarus and again in Verilator from the same sources, and then the Icarus reset test, which counts every output bit that is unknown after reset (note on the logic bench).

The controller's power after `cal_done` is 215.3 uW at tt, 119.6 uA at 1.8 V, with only the clock running. The `whole` bench adds that current to the analog supplies' for `power_mw` (note on the controller's layout, timing and power).

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy, and each must turn a passing check into a failing one.

| Fault | Kind | Configuration | Caught by |
|---|---|---|---|
| `vcr_without_deep_nwell`, the vcr drawn without its deep n-well | layout | `signoff/core.toml` | LVS, `vcm` shorted to the substrate |
| `buffer_well_on_vdd`, XM5's well on vdd in layout and schematic alike | circuit | `signoff/core.toml` | `core_f0`, 12.35 MHz at ss_cold |
| `vcr_narrow`, the vcr drawn and netlisted 14 um wide | circuit, moves the model's R_MOS by 14.5% at tt | `signoff/lowbiq.toml` | `span_high`, 23.47 MHz at ss_hot |
| `pair_second_decision_not_inverted`, the vote compares only the low bit of the quadrant | logic | `signoff/lowbiq.toml` | `logic_bench`, 20 of the 25 cases fail in each simulator |

## Results

The corners are the five of the locked limits (tt at 1.8 V and 27 C, ss at 1.71 V with high R and C at -40 C and 85 C, ff at 1.89 V with low R and C at -40 C and 85 C) and `ss_low_rc_cold`, slow transistors with low R and C at 1.71 V and -40 C, a crossing of the ranges that we keep as a corner. Every bench that instantiates the core simulates its extraction, with the DAC as a schematic. `loop` opens the filter at the OTA's `vp` gate, which is inside the core, so it keeps the schematic of the blocks, now without their estimated wire loads. The runs that made the figures are `signoff run signoff/lowbiq.toml`, `signoff run signoff/lowbiq_schematic.toml` and `signoff run signoff/core.toml`, as `make test` calls them. signoff's own table of the first run (`build/signoff/lowbiq/spec/table.md`) marks its rows "on the schematic", because the DAC and the kit's logic cells that drive the pins stay netlists. The core in those runs is its extraction: the run's inputs in `report.json` list `build/layout/lowbiq_core.gds`, and its notes name only the DAC and the kit's cells as simulated without a layout.

| Row | Limit | Result | Where | From | Status |
|---|---|---|---|---|---|
| function_tt, low-pass lag at 20 MHz after calibration | 80 to 100 deg at tt | 87.9 deg | tt | extracted core | met |
| function, the same over corners | 80 to 100 deg | 87.8 to 90.7 deg | ff_hot, ss_cold | extracted core | met |
| f0 after calibration | 19 to 21 MHz | 19.76 to 20.49 MHz | ss_cold, ss_low_rc_cold | extracted core | met |
| f0 with mismatch, ten fixed samples | 19 to 21 MHz | 19.88 to 20.45 MHz | tt | extracted core | met |
| f0 at code 0 without load (span_low) | 16 MHz at most | 14.78 MHz | ff_cold | extracted core | met |
| f0 at code 63 with 0.2 pF (span_high) | 24 MHz at least | 24.29 MHz | ss_hot | extracted core | met |
| the same code 0 (lowbiq_schematic's span_low) | 16 MHz at most | 15.42 MHz | ff_cold | schematic with estimated wire loads | met |
| the same code 63 (lowbiq_schematic's span_high) | 24 MHz at least | 25.22 MHz | ss_hot | schematic with estimated wire loads | met |
| Q | 0.75 to 1.33 | 0.87 to 1.11 | ss_cold, ff_cold | extracted core | met |
| THD at 5 MHz | -30 dBc at most | -38.1 dBc | ff_cold | extracted core | met |
| output noise | 250 uV at most | 124 uV | ff_hot | extracted core | met |
| calibration time | 2 us at most | 1.92 us | all | extracted core | met |
| total power | 1.3 mW at most, tt | 1.21 mW | tt | extracted core, and the routed controller's power report | met |
| loop phase margin (stability) | 40 deg at least | 46.4 deg | ff_cold | schematic, the break point is inside the core | met |
| start-up | 1 us at most | 0.093 us | ss_cold | extracted core | met |
| notch depth (stretch) | 30 dB at least | 17.5 dB | ff_hot | extracted core | missed, does not gate |
| f0 tight (stretch) | 19.4 to 20.6 MHz | 19.76 to 20.49 MHz | ss_cold, ss_low_rc_cold | extracted core | met, does not gate |
| model f0 against the transistors (model_f0), worst of five codes | 3% at most | 0.17 to 0.54% | ss_hot, ss_cold | model against the extracted core | met |
| controller bench failures (logic_bench), Icarus and Verilator | 0 | 0 | | RTL | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | | RTL | met |
| setup slack (slack_setup), slow and fast with 5% derate | 0 ns at least | 0.327 ns | slow | routed controller | met |
| hold slack (slack_hold), slow and fast with 5% derate | 0 ns at least | 0.117 ns | fast | routed controller | met |
| routing violations (route) | 0 | 0 | | routed controller | met |
| acquisition (our own row), `cal_err` after calibration | 0 | 0 | all | extracted core | met |
| f0_load_phase (our own row), f0 after calibration with 0, 0.1 and 0.2 pF on `vout` and reset released in each quarter of the tone | 19 to 21 MHz | 19.60 to 20.71 MHz | ss_cold, ss_low_rc_cold | extracted core | met |
| acquisition_load_phase (our own row), `cal_err` in the same cases | 0 | 0 | ss_cold, ss_low_rc_cold | extracted core | met |
| bootstrap_charge (our own row), vc against the DAC at the decision edges | -5 to 5 mV | 3.62 to 6.94 mV | ss_hot, ff_cold | extracted core | open |
| cal_shift (our own row), large against small-signal f0 | -2 to 2% | -0.54 to 2.33% | tt, ss_low_rc_cold | extracted core | open |
| core_q (core alone), Q where the gate sets 20 MHz | 0.75 to 1.33 | 0.84 to 1.10 | ss_cold, ff_cold | extracted core | met |
| core_f0 (core alone), f0 at the end of the gate search | 19 to 21 MHz | 20.00 MHz | all | extracted core | met |

The span is a schematic row in the specification. `signoff/lowbiq_schematic.toml` holds it on the schematic with the estimated wire loads that `make schematic` adds to copies of the core's blocks, and the locked rows hold it on the extracted core as well, which reads about 4% lower because Magic counts the metal4 over the MIM plates again. Both read code 0 without output load and code 63 with 0.2 pF. The DAC's bottom tap is set for code 0 on the schematic at ff_cold, and the vcr is 16 um wide so that code 63 reaches 24 MHz at ss_hot on the extracted core (note on code 0 over 16 MHz on the schematic at ff_cold, and note on the span on the extracted core).

Calibration takes 152 cycles of the 80 MHz clock rather than the plan's 136. The first two trials keep the vc bridge closed for 12 cycles while the DAC settles from its largest steps, and the bridge holds vc on the final code for 8 cycles before `cal_done` rises. Each trial counts its last two decision pairs, since the first fires as the bootstrap plates return, and a trial that ties ends the search at its code. The controller adds three codes to the code it finds. The clock leaf and the comparator's aperture delay cost 0.7 to 2.3 codes over the corners, `vc` sits 3.6 to 6.9 mV above the DAC during the trials, which costs about half a code at the slow corners and two at ff_cold, and a search without a tie lands half a step under the crossing (note on the calibration decision, and note on f0 under 19 MHz with other loads and release phases).

The `whole` bench calibrates with 0.2 pF on `vout` and reset released at one phase of the tone. Our own row `f0_load_phase` runs the `calibration` bench, which builds the same circuit (`benches/whole_circuit.spice`), calibrates and reads f0 at the code found, with 0, 0.1 and 0.2 pF and with reset released in each quarter of the tone's period, at ss_cold and `ss_low_rc_cold`, where f0 lands nearest the two limits. The same cases at tt, ss_hot, ff_cold and ff_hot, run once outside CI, are in the note on f0 under 19 MHz with other loads and release phases.

Power is averaged over four tone periods after `cal_done`, with the 100 mV calibration tone still on. The controller's logic is not simulated, so the bench adds the 119.6 uA that the flow's power report gives for it after `cal_done`. With the tone stopped the same sum reads 1.06 mW at tt (`power_idle_mw`, a figure no row holds). With a 150 mV tone at the found code it reads 1.39 mW (`power_150mv_mw`, which no row holds either), over the specification's 1.3 mW, because the buffer's M6 draws more with the swing. We list that as open with the buffer.

Two of our own rows are open. `cal_shift` misses at `ss_low_rc_cold`, where the inverting buffer compresses more than the class AB pair expands, with 2.33% on the extracted core (note on the calibration point against the small-signal f0). f0 still lands at 20.49 MHz there. `bootstrap_charge` misses at ff_cold with 6.94 mV and at `ss_low_rc_cold` with 5.66 mV, while f0 after calibration is 20.15 and 20.49 MHz there. Most of it is the channel's even harmonic and DC shift under the calibration tone, which the bootstrap carries onto `vc` by design, rather than charge (note on bootstrap charge at the fast corners, with three recorded attempts). At ff_cold it already missed on the schematic. At `ss_low_rc_cold` the lvt park switches bring the plates to `vcm` in every trial, so the channel's DC shift under the tone reaches `vc` whole (note on f0 under 19 MHz with other loads and release phases).

The inverting buffer is the part that is still open. Its current is set by headroom rather than by `ibias` (`vdiba_op` reads 14.2% under fifteen times `ibias` at ss_cold and 11.0% over at ff_hot), it is not linear at the calibration swing by itself, and the phase lead of M5's gate takes most of the notch (note on the notch's residues). A push-pull buffer that mended the bias at ss_cold, the linearity and the notch was drawn and reviewed, but it lowered the top of the span to 22.22 MHz at ss_hot and put f0 at 21.04 MHz at ff_hot, so it is not merged (note on the push-pull buffer, and Design review, Review of the push-pull buffer).

Rows marked open, and the buffer's open items, are listed with their reasons in `signoff/pending`, which `make test` prints at its end. The six crossings of the specification's ranges are run outside CI by `make crossings`, which runs `signoff run` on `signoff/crossings/lowbiq.toml`. That configuration adds the crossings as corners and rows of our own for the blocks, and the page Range crossings is written from the run's `report.json`. The last run took 16 min 51 s. It met every locked row at the eleven corners, missed our own `cal_shift` and `bootstrap_charge` as at the corners, and missed the buffer's current and the lag's growth from 10 to 100 mV (3.69 degrees at `ss_low_rc_cold`), both open with the buffer.

## Running

The project needs `signoff`, the sign-off command installed on the chip machine (it is not part of this tree), together with ngspice 45, Magic, Verilator, Icarus Verilog, Yosys, OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl with tcllib and Python 3, and the sky130A kit under `$PDK_ROOT`. The datasheet's plots also need matplotlib, which `make datasheet-plots` installs into a virtual environment under `build/`. `signoff` judges what the benches print against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it runs |
|---|---|
| `make whole` | the main job: the whole circuit at tt from reset, calibration through d_cosim, then AC, noise and THD at the found code |
| `make layout` | the core's layout: each block's Magic script, then the core's, into `build/layout/` |
| `make layout-png` | `doc/lowbiq_core_layout.png`, rendered from the built GDS with KLayout |
| `make schematic` | copies of the core's blocks with their estimated wire loads in `build/schematic/`, written by `cells/wire_loads.tcl` |
| `make model` | the Verilog-A model, compiled by OpenVAF into `build/model/lowbiq.osdi` |
| `make logic` | the locked logic bench: the controller's cases in Icarus and Verilator and the reset test |
| `make flow` | the locked flow bench: the controller through the stock OpenROAD flow into `build/flow`, then its slack, routing violations and power |
| `make test` | the tests: the layout, the model, the blocks' copies with wire loads, the measurement scripts' tests, the controller's Icarus cases and reset test, a synthesis read, then `signoff run` on each configuration in `signoff/` and the pending list |
| `make blocks` | the block benches at every corner: VDIBA operating point, large-signal swing, comparator (also with 10 mismatch samples) and tune DAC |
| `make crossings` | `signoff run` on the crossings' configuration, every row at the five corners and the six crossings of the specification's ranges with rows for the blocks, then `doc/crossings.rst` from its report. `make test` does not run it |
| `make model-records` | the model's records at every corner (f0 against code, THD against amplitude, calibration from the four tone phases), then `doc/model_records.rst`. `make test` does not run it |
| `make datasheet-plots` | the datasheet's runs (`whole` at tt, f0 against code at the six corners, the responses, noise, source resistance and power at the code found) and its plots in `doc/`. `make test` does not run it |

One `whole` run at tt on the extracted core takes 136 s of wall time on one core (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 0`, timed with `/usr/bin/time` on an idle machine), with its 150 mV power transient. `make crossings` took 16 min 51 s on the 8 cores, while three other simulations shared the machine. One `model` run at tt takes 38 s (`signoff sim signoff/lowbiq.toml model --corner tt`, timed on an idle machine), and the `flow` bench 2 min 40 s on two cores. The whole of CI, `.ci/run` on a fresh clone with an empty HOME and a copy of the shared folder beside it, took 10 min 40 s on the machine's 8 cores on the final code. That holds `make whole` first, then `make test`, with 7 min 14 s in the spec check of `signoff run signoff/lowbiq.toml`. A run before it, without the shared folder, took 11 min 23 s.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `vdiba`, `bias`, `tune_dac` (typed out by `tune_dac.tcl`), `comparator`, `lowbiq_core`, `lowbiq`, and `wire_loads.tcl`, which writes the blocks' copies with estimated wire loads |
| `layout/` | the Magic scripts of the core's blocks (`filter_capacitors`, `gate_feed`, `vdiba_bias`, `comparator`) and of the core, the procedures they share (`draw.tcl`) and the renderer of the layout's picture |
| `rtl/` | `lowbiq_cal.sv` and its d_cosim wrapper |
| `model/` | `lowbiq.va`, the Verilog-A filter |
| `flow/` | the controller's flow configuration, SDC and timing and power report script |
| `benches/` | ngspice decks for the locked rows (`whole`, `span`, `loop`, `startup`) and for our own row `f0_load_phase` (`calibration`), the circuit that `whole` and `calibration` share (`whole_circuit.spice`), the command benches `model`, `logic` and `flow`, the core's own bench (`core`), the block benches and the datasheet's benches, with the Tcl measurements they use |
| `signoff/` | `lowbiq.toml`, the locked `lowbiq.limits.toml` copied from the specification's lock, `core.toml` for the drawn core alone, `lowbiq_schematic.toml` for the span on the schematic, `pending`, `crossings/lowbiq.toml`, which adds the crossings as corners outside CI's reach, and `datasheet/lowbiq.toml`, which adds the datasheet's benches, also outside it |
| `tests/` | tests of the measurement scripts, the controller's Icarus benches, the inputs they read, and the planted faults (`faults/`) |
| `doc/` | the datasheet and its plots (written by `datasheet_plots.py`), the design review table, the crossings' table (`crossings.rst`, written by `crossings.tcl`), the model's records (`model_records.rst`, written by `model_records.tcl`), the layout's picture (written by `make layout-png`) and one note for each design failure |

## Departures from the specification's device list

The plan's review moved the OTA's input pair to nfet_01v8_lvt (tail headroom at ss_cold) and its mirror to pfet_01v8_lvt (so that `z` rests at the mirror's diode voltage with the buffer's pfet_01v8_lvt devices). The input stage is a class AB pair whose sources are driven by flipped voltage followers from the opposite input, rather than a pair on a tail, because a tailed pair compressed gm at the calibration swing. It is sized to expand there by about as much as the inverting buffer compresses (Design review, Findings on the plan, R5, and the second review's S3). The bootstrap's plate switches are lvt devices, because regular ones barely conduct near mid-supply at the slow, cold corners. The DAC's switch tree uses pfets alone, because every tap sits between about 1.34 V and vdd, where an nfet with its gate at vdd stays off.
