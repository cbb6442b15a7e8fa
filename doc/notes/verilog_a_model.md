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
- Inverting buffer: M6 sinks `buffer_gm` times `z` (one pole `buffer_tau`) from `wn`. M5 loads `wn` with `buffer_g_low` at low frequency, falling to `buffer_g_high` above `1/buffer_gate_tau` as its gate follows `wn` through its gate-source capacitance, and `c_wn` loads it too. The gate's part of `wn` is (1 - `buffer_g_high/buffer_g_low`) times the high-pass of `wn`. The buffer's gain is `buffer_gm/buffer_g_low` and its output resistance `1/buffer_g_low`.
- vcr: a conductance between `wn` and `out`, set by the gate's drive above the channel's mean, with the bootstrap capacitors' bridge `c_bridge` across it. `vc` is the gate's DC, and the bootstrap adds `bootstrap_fraction` of the channel's mean above the gate feed's corner `1/bootstrap_tau` and none of it at DC. The law is EKV's interpolation at zero drain-source voltage, g = slope u / (1 + theta u) with u = knee ln(1 + e^x) / (1 + e^-x) and x = (vgs - vt) / knee.
- `out`: C1 to vin1, the OTA's input capacitance `c_in` to vin2, and `c_out` to ground. The bench's 0.2 pF load is not part of the model.
- DAC: the taps are the equations of the geometric string that `cells/tune_dac.tcl` sized, geometric in the conductance of its own tt law between the bottom replica's overdrive and vdd's. Tap k sits at vbot + (vdd - vbot) times its fraction of that overdrive span, and vbot is `dac_bottom` above vcm. The bench reads the string's constants from the generator, so a new string reaches the model.
- Large signal: the OTA's current is gm (x + `ota_k2` x^2 + `ota_k3` x^3) within 0.25 V of its input and straight beyond. M6 loses current by the square law as `z` rises and is off `buffer_overdrive` above rest, and M5 likewise as its source-gate voltage u falls, off `follower_overdrive` below rest. M6's gain moves with its drain, a current `buffer_cross` z wn. The charge on M5's gate-source capacitance is Cgs (u + `follower_gate_charge` u^2), so its gate carries a second harmonic of `wn`. The vcr's current about a fixed channel mean is g v (1 + `vcr_k1` |v| + `vcr_k3` v^2), with g the triode law at the gate's drive above that mean, and the body effect raises the threshold by `vcr_body` per volt of the mean. The small-signal f0 does not depend on any of them.

OpenVAF takes no array parameters, so the taps are equations and not a table. The model is continuous-time, and the calibration logic stays in the controller.

## Characterisation

`benches/model.tcl` writes its decks into the run's folder, each including the corner's header and netlist, and runs them with ngspice. Everything comes from the extracted core and the DAC's schematic at that corner. Nothing is fitted to the filter's f0 or to its distortion.

| Parameter | From |
|---|---|
| C1, C2 | the MIM units and the wiring that the extraction puts across each, copied from the netlist onto a source |
| gm, `gm_tau`, `c_z`, `g_z` | the core in its low-pass tie, driven in turn on vin2, on vin3 and by a current into `out`, at 10, 20 and 30 MHz. The three excitations give the three unknowns of the `z` node's equation, with C2 known |
| `c_out`, `c_in`, `c_bridge` | the same runs, from the equation of `out` with C1 known |
| `buffer_gm`, the output admittance | the same runs, from the equation of `wn`, then a one-pole fit of the admittance over the three frequencies |
| vcr law | a 1 kHz current into `out` while the gate source steps from 20 mV below vbot to vdd. The loop holds `out`, so the current crosses the vcr alone, with its body on vcm and its channel at vcm |
| `dac_bottom`, taps | the DAC's operating point |
| `ota_k2`, `ota_k3` | the schematic VDIBA with `z` held at its operating point, `out` swept 0.25 V either side of vin2 |
| `buffer_overdrive`, `follower_overdrive` | the same cell with `z` and `wn` held, each swept in turn. The current in the source on `wn` is M6's less M5's, and the square law is fitted within 50 mV of rest |
| `buffer_cross` | the same cell with `z` and `wn` held 50 mV either side of rest together, the mixed difference of the current at the four corners |
| `follower_gate_charge` | the same cell with `z` held and a 50 mV sine at 5 MHz on `wn`. The gate's fundamental gives its own high-pass, and its second harmonic the square term |
| `vcr_k1`, `vcr_k3` | a copy of the vcr at code 32's gate voltage, drain and source moved 0.15 V apart either side of vcm |
| `vcr_body` | a second copy with 10 mV across it, its channel moved 0.1 V either side of vcm with the gate at a fixed drive above it, the conductance's slope divided by the law's slope at that drive |
| `bootstrap_fraction`, `bootstrap_tau` | `vc` against the channel's mean in the core's vin2 runs at 0.5, 1, 2 and 5 MHz and at the three identification frequencies, fitted as a one-pole high-pass |

The large-signal sweeps use the schematic cells, because the extraction adds only capacitance and they are DC. The gate charge's transient uses the schematic buffer too, and takes the corner of M5's gate from its own fundamental, so that only the charge's square term passes to the model. The vcr's copy is 16 um wide whatever the core holds, and only its shape is used.

## Results

From the model bench's runs in `make model-records` (`signoff sim signoff/lowbiq.toml model --corner C`). One run at tt took 42 s of wall time on an idle machine, and all six corners two at a time took 1 min 52 s (`signoff sim signoff/lowbiq.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 2`). The f0 error is the worst over codes 0, 16, 32, 48 and 63, and the distortion terms below left it unchanged at every corner.

| Corner | f0 error | gm | Cz | R_MOS at code 32 | buffer output resistance | f0 at code 32, model | f0 at code 32, transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.18% | 723 uS | 262 fF | 1.197 kOhm | 394 Ohm | 20.26 MHz | 20.27 MHz |
| ss_cold | 0.52% | 665 uS | 215 fF | 1.443 kOhm | 424 Ohm | 15.89 MHz | 15.92 MHz |
| ss_hot | 0.17% | 700 uS | 271 fF | 1.872 kOhm | 397 Ohm | 14.93 MHz | 14.94 MHz |
| ff_cold | 0.49% | 747 uS | 243 fF | 0.728 kOhm | 391 Ohm | 27.31 MHz | 27.35 MHz |
| ff_hot | 0.25% | 752 uS | 285 fF | 1.072 kOhm | 394 Ohm | 24.23 MHz | 24.24 MHz |
| ss_low_rc_cold | 0.50% | 665 uS | 215 fF | 1.320 kOhm | 424 Ohm | 20.44 MHz | 20.50 MHz |

The model's taps are within 0.8 mV of the DAC's at every code and corner (`dac_tap_error_mv`). The vcr law fits its sweep within 0.9% (`vcr_fit_worst_pct`, worst at ff_cold), and that is most of the f0 error at the cold corners.

The large-signal figures vary over corners. `ota_k3` runs from -1.7/V^2 at ss_hot to 5.2/V^2 at ff_cold, the two overdrives of the buffer agree within 1.6% at each corner (0.139 V at ss_cold to 0.281 V at ff_hot), and `vcr_k1` runs from 0.38/V at ff_cold to 1.17/V at ss_hot.

| Corner | bootstrap corner | bootstrap fraction | `vcr_body` | `buffer_cross` | `follower_gate_charge` |
|---|---|---|---|---|---|
| tt | 0.826 MHz | 0.973 | 0.175 | 506 uA/V^2 | 1.04/V |
| ss_cold | 0.641 MHz | 0.969 | 0.177 | 664 uA/V^2 | 1.92/V |
| ss_hot | 0.617 MHz | 0.973 | 0.177 | 442 uA/V^2 | 0.76/V |
| ff_cold | 1.055 MHz | 0.967 | 0.172 | 630 uA/V^2 | 1.65/V |
| ff_hot | 1.047 MHz | 0.973 | 0.174 | 413 uA/V^2 | 0.60/V |
| ss_low_rc_cold | 1.055 MHz | 0.963 | 0.177 | 664 uA/V^2 | 1.92/V |

These are the figures `bootstrap_corner_mhz`, `bootstrap_fraction`, `vcr_body`, `buffer_cross_ua_per_v2` and `follower_gate_charge_per_v` of the same runs. The gate's second harmonic fits the charge's form within 6% at every corner (`follower_gate_quadrature`, the share of the fitted term that is out of its phase).

The buffer's output resistance is about 400 Ohm, twice the plan's 200 Ohm, so it is a third of the loop resistance at code 32 and more at code 63. Its gain at low frequency is 0.92, and it rises to about 1.0 at 20 MHz as M5's gate follows `wn`. A model with the plan's ideal buffer would not come near 1%.

## Planted fault

The circuit fault `vcr_narrow` draws and netlists the vcr 14 um wide, as the first landing had it. `signoff run signoff/lowbiq.toml --only faults` catches it with `span_high`, code 63 reading 23.47 MHz at ss_hot, and took 788 s, most of it in signoff's clean run of every row. On a patched copy, the model bench's R_MOS at code 32 moves with it, and the model still follows the transistors.

| Corner | R_MOS at code 32, 16 um | R_MOS at code 32, 14 um | f0 error, 14 um | code 63, model and transistors, 14 um |
|---|---|---|---|---|
| tt | 1.197 kOhm | 1.371 kOhm (+14.5%) | 0.19% | 29.13 and 29.18 MHz |
| ss_hot | 1.872 kOhm | 2.147 kOhm (+14.7%) | 0.18% | 23.43 and 23.47 MHz |

## Records

`make model-records` runs the model bench and the comparator's bench at each corner, then f0 against every code, the low-pass THD at 5 MHz from 10 to 200 mV, the transistor filter's THD at the same code and 50 mV, the model's THD with each large-signal term removed, and the calibration from the four tone phases on the model, and writes the page Model records. The last run took 5 min 42 s, two corners at a time, and every step finished.

- The calibration found the same code from all four phases at every corner but ff_cold, where the fourth phase found 18 and the others 17, always with `cal_err` low and 1.920 us from reset release. The model's f0 at the codes found is 20.41 to 22.19 MHz. The controller adds two codes for the comparator's aperture and for the charge that `vc` carries during the trials, and the model's `vc` carries no charge, so we expect it to land high, but we have not separated the causes. With the distortion terms below the codes found rose by one to three (code 33 at tt, where it was 32). We take that to be the channel's even harmonic at the decision edges, which the model now carries more fully, but we have not checked it.
- The model's THD now follows the transistors'. The transistor figures below are `whole.thd_db` from the last fresh-clone CI (`signoff run signoff/lowbiq.toml`), at 50 mV and the code the controller found there, and the model's are at the code whose model f0 is nearest 20 MHz. The two codes can differ by one. `signoff sim signoff/lowbiq.toml whole --corner C --samples 0` found 30 at tt and 13 at ff_cold, where the model takes 31 and 13.

| Corner | THD at 50 mV, model | THD at 50 mV, transistors (`whole.thd_db`) | model before the distortion terms |
|---|---|---|---|
| tt | -44.68 dBc | -44.6 dBc | -50.3 dBc |
| ss_cold | -41.57 dBc | -40.5 dBc | -45.7 dBc |
| ss_hot | -48.71 dBc | -47.2 dBc | -51.7 dBc |
| ff_cold | -38.07 dBc | -37.9 dBc | -48.4 dBc |
| ff_hot | -41.69 dBc | -42.9 dBc | -50.7 dBc |
| ss_low_rc_cold | -40.79 dBc | -40.9 dBc | -45.4 dBc |

At the same code, the page's comparison with the transistor filter (the extracted core and the DAC's schematic, with the `whole` bench's tone) puts the model within 1.6 dB of the transistors at every corner. It reads 0.6 dB more at tt and 1.2 dB more at ff_hot, 0.2 dB less at ff_cold and 0.6 dB less at ss_low_rc_cold, and 1.3 dB and 1.6 dB less at ss_cold and ss_hot.

## Distortion

The second harmonic sets the THD at 50 mV at every corner. The model's third harmonic lies between 0.2 dB above and 3.3 dB below the transistors', and 7 to 17 dB below its second. To find which term was missing we ran the transistor filter as `benches/model_thd_transistors.sp` holds it, at the codes the `whole` bench's calibration found (30 at tt, 13 at ff_cold), and the model at the same codes. From the harmonics of `out`, `z` and `wn` at 10 MHz, the model's linear node equations give the current that each block adds at the second harmonic beyond its linear part: the OTA into `z`, the buffer into `wn`, and the vcr from `wn` to `out`. The split was made with a short script that was not kept. Phases are against twice the fundamental's at `out`.

| Run | THD | OTA | buffer | vcr |
|---|---|---|---|---|
| tt, transistors | -44.63 dBc | 0.03 uA | 1.40 uA at 103 degrees | 0.67 uA at -119 degrees |
| tt, model before | -49.79 dBc | 0.01 uA | 0.89 uA at 57 degrees | 0.46 uA at -85 degrees |
| tt, model now | -43.93 dBc | 0.02 uA | 1.37 uA at 104 degrees | 0.68 uA at -118 degrees |
| ff_cold, transistors | -37.91 dBc | 0.03 uA | 1.75 uA at 105 degrees | 0.97 uA at -122 degrees |
| ff_cold, model before | -48.43 dBc | 0.01 uA | 1.21 uA at 54 degrees | 0.38 uA at -84 degrees |
| ff_cold, model now | -37.90 dBc | 0.03 uA | 1.80 uA at 105 degrees | 0.98 uA at -121 degrees |
| ss_cold, transistors, code 45 | -40.25 dBc | 0.03 uA at -4 degrees | 2.27 uA at 97 degrees | 0.57 uA at -115 degrees |
| ss_cold, model now, code 45 | -41.63 dBc | 0.02 uA at -155 degrees | 2.24 uA at 98 degrees | 0.56 uA at -113 degrees |

The OTA's class AB pair adds little at 5 MHz at either corner. The vcr and the buffer each fell short, in size and in phase, and their currents partly cancel at `out`, so a small error in either moves the THD by several dB. We found five causes.

- The bootstrap's phase. At 5 MHz the tone passes `wn` and `out` nearly in phase, so the channel carries about 50 mV of mean and 10 mV across it, and the vcr's even harmonic is the conductance's change with the mean. The gate feed's 200 kOhm puts the bootstrap's corner at 0.62 to 1.06 MHz, and at 5 MHz `vc` follows the mean by 0.957 at a lead of 9.5 degrees at tt (an AC run of the deck of `benches/model_filter.sp` at code 30, probing `vc`, `out` and `wn`), where the model had 0.970 with no phase. The shortfall that the channel sees is then 0.17 of the mean, not 0.03. The model now carries the mean through the corner to the gate.
- The drive at the code in use. The shortfall and the body effect were slopes of the conductance at code 32's gate voltage. At ff_cold the code is 13, whose drive is smaller and whose conductance moves more per volt. The model now evaluates the triode law at the gate's drive above the mean, with the body effect as a shift of the threshold. With the bootstrap's corner alone, the vcr's current at ff_cold was 0.59 uA against the transistors' 0.94 uA over the same window.
- M6's drain. The buffer's even harmonic is the small difference of M6's square law in `z` and M5's in `wn`, about 7 uA each at 50 mV. M6's gain moves with its drain voltage, a term in z wn of about 0.5 mA/V^2 that the sweeps of `z` and `wn` one at a time do not see.
- M5's gate. At 5 MHz M5's gate follows `wn` by 4% at a lead of 75 degrees, which the output admittance's high-pass already holds. The square law acts on the source-gate voltage, so it now takes the gate's share off `wn`. The gate also carries a second harmonic of its own, 0.10 mV at tt with `wn` a pure 50 mV sine, from the gate-source capacitance growing with the source-gate voltage.
- The square laws' curvature at rest. Fitted through the whole 0.25 V sweep, where both devices approach turning off, the square laws curved 6% less than the devices do within 50 mV of rest at tt and 13% less at ss_cold. The buffer's current at ss_cold was 12% short until the fit was confined to 50 mV about rest. The turn-off points the model now has are those of the curvature at rest, so its THD at 150 and 200 mV is less certain than at 50 mV.

The page's table of removed terms shows the size of each at every corner. Without the bootstrap's corner the model reads 8 to 9.5 dB less THD at tt, at the fast corners and at ss_low_rc_cold, and without M6's drain term 3 to 5 dB less there. At ss_cold and ss_hot the terms nearly cancel, and removing any one of them moves the THD by 3.4 dB or less.

At ss_cold the buffer's and the vcr's currents now agree within 2%, and what is left sits in the OTA's current into `z`, 0.02 to 0.03 uA in both runs but of opposite phase. That size is near what the linear equation of `z` resolves, and we have not pursued it.

The bootstrap's corner is also a design lever, since the gate's lead over the channel's mean at 5 MHz is most of the vcr's even harmonic. On copies of the records' cards with `bootstrap_tau` five times larger, which were not kept, the model read -51.21 dBc at tt (code 31) and -45.12 dBc at ff_cold (code 13), against -44.61 and -37.90 dBc with the cards as characterised, and 1.5 dB less at ss_hot. A slower gate feed is a change to the core that this note does not weigh against the calibration's settling.

## Loading the model

Decks load the library with `pre_osdi build/model/lowbiq.osdi` in their `.control` block and instantiate it as an N device:

    nfilter vin1 vin2 vin3 out vcm vc c5 c4 c3 c2 c1 c0 vdd 0 lowbiq_model
    .model lowbiq_model lowbiq gm=723e-6 ...

`make model` must run before the bench.
