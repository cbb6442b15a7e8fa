# Verilog-A model of the filter

`model/lowbiq.va` is the biquad of "New resistorless tunable voltage-mode universal filter using single VDIBA" (Section 2, Eq. (6)) with the non-ideal terms that the extracted core shows at 10 to 30 MHz. `make model` compiles it with OpenVAF into `build/model/lowbiq.osdi`, and decks load it with `pre_osdi`. The `model` bench of `signoff/lowbiq.toml` characterises it afresh at each corner and compares it with the transistor filter.

## Design

The module has the product's filter pins and the DAC's code pins. It drives `vc` itself from the code, so that a deck can read the gate voltage the code gives.

| Port | Direction | Description |
|---|---|---|
| vin1, vin2, vin3 | input | filter inputs, tied as in the product's table of responses |
| out | output | node `out` |
| vcm | input | common mode, a reference only (no current flows into it) |
| vc | output | the vcr's gate voltage from the DAC's law |
| c5 to c0 | input | code, each bit high above vdd/2 |
| vdd, vss | supply | the DAC's top tap, and the return of every current |

The equations follow the circuit node by node.

- OTA: a current gm (out - vin2) into `z`, through one pole `gm_tau`.
- `z`: C2 to vin3, `c_z` to ground and the output conductance `g_z`.
- Inverting buffer: M6 sinks `buffer_gm` times `z` (one pole `buffer_tau`) from `wn`. M5 loads `wn` with `buffer_g_low` at low frequency, falling to `buffer_g_high` above `1/buffer_gate_tau` as its gate follows `wn` through its gate-source capacitance, and `c_wn` loads it too. The buffer's gain is `buffer_gm/buffer_g_low` and its output resistance `1/buffer_g_low`.
- vcr: a conductance between `wn` and `out`, set by `vc - vcm`, with the bootstrap capacitors' bridge `c_bridge` across it. The law is EKV's interpolation at zero drain-source voltage, g = slope u / (1 + theta u) with u = knee ln(1 + e^x) / (1 + e^-x) and x = (vgs - vt) / knee.
- `out`: C1 to vin1, the OTA's input capacitance `c_in` to vin2, and `c_out` to ground. The bench's 0.2 pF load is not part of the model.
- DAC: the taps are the equations of the geometric string that `cells/tune_dac.tcl` sized, geometric in the conductance of its own tt law between the bottom replica's overdrive and vdd's. Tap k sits at vbot + (vdd - vbot) times its fraction of that overdrive span, and vbot is `dac_bottom` above vcm. The bench reads the string's constants from the generator, so a new string reaches the model.
- Large signal: the OTA's current is gm (x + `ota_k2` x^2 + `ota_k3` x^3) within 0.25 V of its input and straight beyond. M6 loses current by the square law as `z` rises and is off `buffer_overdrive` above rest, and M5 likewise as `wn` falls, off `follower_overdrive` below rest. The vcr's current about a fixed channel mean is g v (1 + `vcr_k1` |v| + `vcr_k3` v^2), and g moves by `vcr_mean` per volt of the channel's mean above vcm. The small-signal f0 does not depend on any of them.

OpenVAF takes no array parameters, so the taps are equations and not a table. The model is continuous-time, and the calibration logic stays in the controller.

## Characterisation

`benches/model.tcl` writes its decks into the run's folder, each including the corner's header and netlist, and runs them with ngspice. Everything comes from the extracted core and the DAC's schematic at that corner. Nothing is fitted to the filter's f0.

| Parameter | From |
|---|---|
| C1, C2 | the MIM units and the wiring that the extraction puts across each, copied from the netlist onto a source |
| gm, `gm_tau`, `c_z`, `g_z` | the core in its low-pass tie, driven in turn on vin2, on vin3 and by a current into `out`, at 10, 20 and 30 MHz. The three excitations give the three unknowns of the `z` node's equation, with C2 known |
| `c_out`, `c_in`, `c_bridge` | the same runs, from the equation of `out` with C1 known |
| `buffer_gm`, the output admittance | the same runs, from the equation of `wn`, then a one-pole fit of the admittance over the three frequencies |
| vcr law | a 1 kHz current into `out` while the gate source steps from 20 mV below vbot to vdd. The loop holds `out`, so the current crosses the vcr alone, with its body on vcm and its channel at vcm |
| `dac_bottom`, taps | the DAC's operating point |
| `ota_k2`, `ota_k3` | the schematic VDIBA with `z` held at its operating point, `out` swept 0.25 V either side of vin2 |
| `buffer_overdrive`, `follower_overdrive` | the same cell with `z` and `wn` held, each swept in turn. The current in the source on `wn` is M6's less M5's |
| `vcr_k1`, `vcr_k3` | a copy of the vcr at code 32's gate voltage, drain and source moved 0.15 V apart either side of vcm |
| `vcr_mean` | a second copy with 10 mV across it, its channel moved 0.1 V either side of vcm with the gate at a fixed drive above it (the body effect), plus the law's slope times the part of the channel's mean that does not reach `vc` in the core's vin2 runs (0.958 to 0.971 reaches it) |

The large-signal sweeps use the schematic cells, because the extraction adds only capacitance and they are DC. The vcr's copy is 16 um wide whatever the core holds, and only its shape is used.

## Results

From the model bench's runs in `make model-records` (`signoff sim signoff/lowbiq.toml model --corner C`). One run at tt took 40 s of wall time on an idle machine. The f0 error is the worst over codes 0, 16, 32, 48 and 63.

| Corner | f0 error | gm | Cz | R_MOS at code 32 | buffer output resistance | f0 at code 32, model | f0 at code 32, transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.18% | 723 uS | 262 fF | 1.197 kOhm | 394 Ohm | 20.26 MHz | 20.27 MHz |
| ss_cold | 0.52% | 665 uS | 215 fF | 1.443 kOhm | 424 Ohm | 15.89 MHz | 15.92 MHz |
| ss_hot | 0.17% | 700 uS | 271 fF | 1.872 kOhm | 397 Ohm | 14.93 MHz | 14.94 MHz |
| ff_cold | 0.49% | 747 uS | 243 fF | 0.728 kOhm | 391 Ohm | 27.31 MHz | 27.35 MHz |
| ff_hot | 0.25% | 752 uS | 285 fF | 1.072 kOhm | 394 Ohm | 24.23 MHz | 24.24 MHz |
| ss_low_rc_cold | 0.50% | 665 uS | 215 fF | 1.320 kOhm | 424 Ohm | 20.44 MHz | 20.50 MHz |

The model's taps are within 0.8 mV of the DAC's at every code and corner (`dac_tap_error_mv`). The vcr law fits its sweep within 0.9% (`vcr_fit_worst_pct`, worst at ff_cold), and that is most of the f0 error at the cold corners.

The large-signal figures vary over corners. `ota_k3` runs from -1.7/V^2 at ss_hot to 5.2/V^2 at ff_cold, the two overdrives of the buffer agree within 1% at each corner (0.155 V at ss_cold to 0.288 V at ff_hot), and `vcr_k1` runs from 0.38/V at ff_cold to 1.17/V at ss_hot.

The buffer's output resistance is about 400 Ohm, twice the plan's 200 Ohm, so it is a third of the loop resistance at code 32 and more at code 63. Its gain at low frequency is 0.92, and it rises to about 1.0 at 20 MHz as M5's gate follows `wn`. A model with the plan's ideal buffer would not come near 1%.

## Planted fault

The circuit fault `vcr_narrow` draws and netlists the vcr 14 um wide, as the first landing had it. `signoff run signoff/lowbiq.toml --only faults` catches it with `span_high`, code 63 reading 23.47 MHz at ss_hot, and took 788 s, most of it in signoff's clean run of every row. On a patched copy, the model bench's R_MOS at code 32 moves with it, and the model still follows the transistors.

| Corner | R_MOS at code 32, 16 um | R_MOS at code 32, 14 um | f0 error, 14 um | code 63, model and transistors, 14 um |
|---|---|---|---|---|
| tt | 1.197 kOhm | 1.371 kOhm (+14.5%) | 0.19% | 29.13 and 29.18 MHz |
| ss_hot | 1.872 kOhm | 2.147 kOhm (+14.7%) | 0.18% | 23.43 and 23.47 MHz |

## Records

`make model-records` runs the model bench and the comparator's bench at each corner, then f0 against every code, the low-pass THD at 5 MHz from 10 to 200 mV, and the calibration from the four tone phases on the model, and writes the page Model records. The last run took 5 min 50 s, two corners at a time, and every step finished.

- The calibration found the same code from all four phases at every corner, with `cal_err` low and 1.920 us from reset release. The model's f0 at that code is 20.09 to 21.84 MHz. The controller adds two codes for the comparator's aperture and for the charge that `vc` carries during the trials, and the model's `vc` carries no charge, so we expect it to land high, but we have not separated the causes.
- The model reads less distortion than the transistors. The transistor figures below are `whole.thd_db` from the clean run of every row that `signoff run signoff/lowbiq.toml --only faults` made, at 50 mV and the calibrated code.

| Corner | THD at 50 mV, model | THD at 50 mV, transistors |
|---|---|---|
| tt | -50.3 dBc | -44.6 dBc |
| ss_cold | -45.7 dBc | -40.5 dBc |
| ss_hot | -51.7 dBc | -47.2 dBc |
| ff_cold | -48.4 dBc | -37.9 dBc |
| ff_hot | -50.7 dBc | -42.9 dBc |
| ss_low_rc_cold | -45.4 dBc | -40.9 dBc |

The large-signal terms come from DC sweeps, and the buffer's output admittance and the bootstrap's phase at 5 MHz are linear in the model. We have not found which missing term accounts for the 4.5 to 10.5 dB, so the distortion record shows the trend with amplitude and not the product's THD.

## Loading the model

Decks load the library with `pre_osdi build/model/lowbiq.osdi` in their `.control` block and instantiate it as an N device:

    nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
    .model lowbiq_model lowbiq gm=723e-6 ...

`make model` must run before the bench.
