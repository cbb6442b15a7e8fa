# LOWBIQ datasheet

LOWBIQ is a second-order universal filter for SKY130 at 1.8 V, set to f0 = 20 MHz and Q = 1 by an on-chip calibration. It is meant as the anti-alias and channel filter ahead of the ADC in a network PHY's auxiliary receiver. The filter is the resistorless single-VDIBA biquad of "New resistorless tunable voltage-mode universal filter using single VDIBA" (Section 2, Fig. 3). One voltage differencing inverting buffered amplifier, two 4.8 pF MIM capacitors and an nfet_01v8_lvt in triode as the resistor make up the filter. Low-pass, band-pass, high-pass, band-reject and all-pass responses are chosen by how the three inputs are tied.

A 6-bit string DAC sets the triode device's gate, and so f0. After reset a StrongARM comparator and a successive-approximation controller (`lowbiq_cal`) trim the code against a phase-locked 20 MHz tone. A code can also be stored and applied again without a calibration, but it holds f0 within the specification only at the supply and temperature at which it was found. After a change of either, calibrate again with a low pulse on `rst_n`. A code found at one end of the temperature range and used at the other fails f0 (Calibration).

Every figure below names the command that made it, and `make datasheet-plots` runs all of them again and redraws the plots, in 13 min 45 s of wall time on the 8-core machine while six other simulations shared it. Figures marked "extracted" come from the drawn core's extraction with the DAC and the kit's logic cells as netlists. Figures marked "schematic" come from the blocks' netlists without layout parasitics.

## Design

```
  vin1 --||C1--+-- out ---------------------------+------------------------------> vout
               |                                  |
  vin2 ------> vn                                 +--> comparator <-- vcm (0.49 kOhm, 4.8 pF inside)
  out -------> vp  OTA --> z --+--> buffer (-1) --> wn -- vcr -- out       | cmp
  vin3 --||C2------------------+                          | gate vc         v
                                        bootstrap and 200 kOhm feed      lowbiq_cal <-- clk, rst_n, cal_en, trim[5:0]
  ibias --> bias --> followers, buffer gate       ^                         |  --> cal_done, cal_err
                                                  +------ tune_dac <--------+ code[5:0]
```

The OTA's current charges C2 at node `z`. The inverting buffer copies `z` to `wn`, and the triode device (`vcr`) closes the loop from `wn` to `out`, where C1 and the OTA's non-inverting input meet. The filter follows Eq. (6) of the paper,

    vout = (s^2 C1 C2 R vin1 - s C2 vin3 + gm vin2) / (s^2 C1 C2 R + s C2 + gm)

with w0 = sqrt(gm/(C1 C2 R)) and Q = sqrt(C1 gm R / C2), where R is the vcr's channel plus the buffer's output resistance. The OTA's gm follows a PTAT bias current, so that Q stays near 1 once calibration has set w0.

- The OTA is a class AB pair of nfet_01v8_lvt devices whose sources are driven by flipped voltage followers from the opposite input, with a pfet_01v8_lvt mirror. It stays linear at the calibration swing.
- The inverting buffer is two matched pfet_01v8_lvt devices, each in its own n-well tied to its source.
- The vcr is 16 um by 0.5 um in an isolated p-well on `vcm`. Its gate `vc` is bootstrapped from `out` and `wn` by two 0.4 pF capacitors, so that it follows the channel's mean voltage. The DAC reaches `vc` through 200 kOhm, which a switch bridges while a new code settles during calibration.
- The DAC is a res_high_po string whose taps are geometric in the vcr's conductance, with a pfet switch tree. Each code step moves f0 by about the same ratio (f0 against code, below).
- The comparator is a StrongARM latch with an SR latch, comparing `out` against `vcm` through an internal 0.49 kOhm and 4.8 pF, so that its kickback is common mode.

The core (`lowbiq_core`: VDIBA, bias, vcr with its gate feed and bootstrap, C1, C2 and the comparator) is drawn in Magic and measures 172 x 125 um, 21,504 um2 (`lowbiq_core.area_um2` of `signoff run signoff/core.toml`). The DAC and the controller are placed outside it.

![lowbiq_core layout](lowbiq_core_layout.png)

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V | 0.44 mA at tt without signal and 0.56 mA during calibration, not counting `ibias` or the controller's 0.12 mA (Power) |
| `vin1` | input | capacitive input, the testbenches hold its DC at 0 V | 4.8 pF (C1) to `out`. The source resistance moves f0 and Q (Source resistance), 50 Ohm in the testbenches |
| `vin2` | input | DC at `vcm`, 100 mV peak during calibration, THD specified at 50 mV peak | gate of the OTA's inverting input |
| `vin3` | input | capacitive input, the testbenches hold its DC at 0 V | 4.8 pF (C2) to `z`. The source resistance moves f0 and Q (Source resistance), 50 Ohm in the testbenches |
| `vout` | output | DC at the DC of `vin2` | node `out`, high impedance (about R), load 0.2 pF or less |
| `vcm` | input | vdd/2 | draws 8.2 uA at tt, 1.4 to 13.6 uA over the six corners. During calibration the current swings from 11 uA returned to 34 uA drawn. Source impedance 50 Ohm or less with 10 pF at the pin |
| `ibias` | input | 20 uA PTAT into the pin (20 uA x T/300.15 K) | pin at 0.643 V at tt, 0.607 to 0.686 V over the six corners |
| `clk` | input | 80 MHz, phase-locked to the calibration tone, its rising edges on the tone's zero crossings and peaks at the input of the chip's clock leaf buffer (Calibration, step 1). About 0.63% of f0 per 100 ps of skew, so a few hundred picoseconds fail f0 | the comparator's clock inverters and the controller |
| `rst_n` | input | active low | restarts calibration |
| `cal_en` | input | high: calibrate after reset. Low: `code` = `trim` | |
| `trim[5:0]` | input | stored code | |
| `code[5:0]` | output | code in use | the DAC |
| `cal_done`, `cal_err` | output | calibration finished, no tone phase found | |

Most of the `vcm` current is the bias's buffer gate replica, which draws a 20 uA copy of `ibias` from `vcm`, less the DAC string's 10.8 uA, which returns into `vcm` through the string's bottom replica. A source impedance on `vcm` turns this current into an offset between the comparator's reference and the DC of `out`, which follows `vin2`. At 0.5% of f0 per millivolt at the decision edges, 50 Ohm costs at most 0.34% of f0 at the worst corner (13.6 uA at ss_hot).

The DC current of `vcm` and the voltage of `ibias` at the six corners are the figures `vcm_pin_ua` and `ibias_pin_v` of `signoff sim signoff/datasheet/lowbiq.toml datasheet_codes --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 1` (extracted, at the operating point). The current during calibration is the range of `vcm_pin_calibration_min_ua` and `vcm_pin_calibration_max_ua` from `signoff sim signoff/datasheet/lowbiq.toml datasheet_power --corner tt --at code=33` (schematic), with the comparator firing on every clock edge and the 100 mV tone on `vin2`.

## Operation

### Filter modes

Each response is chosen by tying the inputs. "Signal" is the filter's input, "vcm" holds `vin2` at the common mode, and "ground" is the signal ground of `vin1` or `vin3`.

| Response | `vin1` | `vin2` | `vin3` | Eq. (6) with D(s) = (s/w0)^2 + s/(w0 Q) + 1 |
|---|---|---|---|---|
| Low-pass | ground | signal | ground | 1 / D(s) |
| Band-pass (inverting) | ground | vcm | signal | -(s/(w0 Q)) / D(s) |
| High-pass | signal | vcm | ground | (s/w0)^2 / D(s) |
| Band-reject | signal | signal | ground | ((s/w0)^2 + 1) / D(s) |
| All-pass | signal | signal | signal | ((s/w0)^2 - s/(w0 Q) + 1) / D(s) |

All five share the denominator, so a code calibrated in the low-pass tie sets f0 for every response.

### Calibration

Calibration runs with the filter tied as a low-pass. The steps are:

1. Apply `vcm`, `ibias` and the 80 MHz clock. Drive `vin2` with vcm + 100 mV sin(2 pi 20 MHz t), phase-locked to the clock with four rising edges per tone period, one on each zero crossing and peak. The testbenches align the tone with the clock at the input of the clock leaf buffer (the kit's `clkbuf_4`, which stands for the chip's clock leaf), so `clk` at the pin lags the tone by the leaf's delay, and the controller's offset allows for that delay. A skew between tone and clock at that point moves the calibrated f0 by about 0.63% per 100 ps, divided by Q (note on the calibration decision, The offset), and a tone early against the clock puts f0 low. Calibration lands as low as 19.60 MHz at ss_cold and as high as 20.71 MHz at ss_low_rc_cold (Results, the row over load and release phase), 3.1% and 1.4% inside the limits, so a skew of a few hundred picoseconds either way fails f0.
2. Hold `cal_en` high and release `rst_n`. A two-stage synchroniser follows the release.
3. For the first 16 cycles the comparator fires on every clock edge, and the controller finds the two edges where `out` crosses `vcm` when f0 is 20 MHz. Six trials, one for each bit from the most significant, follow, each with the `vc` bridge closed while the trial code settles and then three pairs of decisions, of which the last two are counted. A trial whose two pairs tie ends the search at its code. The controller adds three codes to the code it finds, for the comparator's sampling delay, for `vc` sitting a few millivolts above the DAC during the trials and for the half step by which the search lands under the crossing.
4. `cal_done` rises 1.92 us after `rst_n` at tt, 152 clock cycles plus the synchroniser. The comparator is then disabled, the bridge is open and `code` holds the result.
5. Retie the inputs for the wanted response.

If no consistent tone phase is found, `cal_err` rises together with `cal_done` and `code` stays at 100000. A missing or unlocked tone is the usual cause. A low pulse on `rst_n` starts a new calibration.

To reuse a code, store `code` after `cal_done` and later hold `cal_en` low with that code on `trim`, at the supply and temperature at which the code was found. The filter does not track supply or temperature after calibration, so a stored code holds f0 within the specification only there, and after a change of either it must be found again with a low pulse on `rst_n`. A code found at one end of the temperature range and used at the other fails f0. The codes found at -40 C and 85 C lie 5 codes apart at ss and 7 at ff (`code_found` of `whole` in `signoff run signoff/lowbiq.toml`), about 9% and 11% of f0 at the mean steps of f0 against code. With `cal_en` low the controller is held in reset, `code` follows `trim` without a clock, and the comparator and the bridge stay off. `vc` then follows the new code through the 200 kOhm feed in about 1 us (Design review, Review of the class AB stage, V8). Raising `cal_en` again starts a calibration. `trim` also sets f0 directly, for example to move it off 20 MHz by whole codes (f0 against code, below).

| `cal_en` | `rst_n` | Controller | `code` | Comparator and `vc` bridge |
|---|---|---|---|---|
| low | either | held in reset, `cal_done` low | `trim` | off, open |
| high | low | in reset | 111111 | off, closed |
| high | high, before `cal_done` | calibrating | 111111 during phase acquisition, then the trial codes | fires on every edge during acquisition and then on decision edges, closed while each code settles |
| high | high, after `cal_done` | done | the code found, or 100000 with `cal_err` | off, open |

![Calibration from reset](datasheet_calibration.png)

The plot shows a calibration from reset at tt. The upper panel is the tone and `out` about `vcm` with the comparator's enable shaded, and the lower panel is the DAC's output and `vc`, which carries the bootstrap's copy of the signal. Reset is released at 43.35 ns, `cal_done` rises at 1.96 us and the code found is 33, whose small-signal f0 is 20.26 MHz. `signoff sim signoff/lowbiq.toml whole --corner tt --samples 0` (extracted), figures `release_at`, `done_at`, `cal_time_us` and `code_found`, waveforms from the run's `whole_calibration.txt`.

## Responses at the calibrated code

The table sets each response at code 33, the code calibration finds at tt, beside Eq. (6). Eq. (6) gives every response unit gain and one f0 and Q, from its shared denominator. Each measured figure below is read from that response's own curve.

| Response | Eq. (6) gain | Measured gain | f0 | Q | How f0 and Q are read |
|---|---|---|---|---|---|
| Low-pass | 0 dB | -0.17 dB at 100 kHz | 20.25 MHz | 0.98 | f0 at 90 degrees of lag, Q as the gain at f0 over the pass-band gain |
| Band-pass | 0 dB peak, inverting | -1.31 dB peak | 20.20 MHz | 1.00 | f0 as the geometric mean of the -3 dB edges, Q as f0 over their distance |
| High-pass | 0 dB | -1.12 dB at 200 MHz | 19.31 MHz | 1.02 | f0 at 90 degrees of lead, Q as the gain at f0 over the gain at 200 MHz |
| Band-reject | 0 dB, no gain at f0 | -0.17 dB at 100 kHz, notch 20.8 dB deep | 20.58 MHz | 0.89 | f0 where the phase rises through zero across the notch, Q from the -3 dB edges |
| All-pass | 0 dB | -0.17 dB at 100 kHz, 2.24 dB peak to peak up to 100 MHz | 20.53 MHz | 1.10 | f0 at 180 degrees of lag, Q as f0 over the distance between 90 and 270 degrees |

`signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code=33` (extracted), with the code held at the DAC through the kit's buffers and 50 Ohm sources on the inputs, as in the calibration testbench.

The low-pass and band-reject follow Eq. (6) closely in gain. The band-pass peak is 1.3 dB below it, the high-pass 1.1 dB below it at 200 MHz, and the all-pass is lowest just above f0, 2.4 dB down. The high-pass reads f0 5% below the low-pass. Most of that difference comes from the 50 Ohm sources, and 1.7% of it remains with 1 Ohm sources (Source resistance). The low-pass has a zero near 185 MHz, above which its stop band rises again to -42 dB at 300 MHz.

![Magnitude of the five responses](datasheet_responses_magnitude.png)

![Phase of the five responses](datasheet_responses_phase.png)

The dotted curves are Eq. (6) with each response's own measured f0 and Q.

### Source resistance

A source resistance behind `vin1` or `vin3` sits in series with C1 or C2, which are part of the filter's loop even where that input carries no signal. With 50 Ohm the zero it adds lies at 663 MHz and leads each capacitor's current by 1.7 degrees at 20 MHz, which lowers Q and raises f0. Calibration trims f0 with whatever resistance is present during calibration, but Q, the notch and the gains follow the resistance in use. The table holds code 33 and varies the resistance of all three sources together.

| Source resistance | Low-pass f0 | Low-pass Q | Band-pass Q | High-pass f0 | Notch depth | All-pass ripple | Noise |
|---|---|---|---|---|---|---|---|
| 1 Ohm | 19.95 MHz | 1.05 | 1.05 | 19.62 MHz | 29.4 dB | 1.00 dB | 113 uV |
| 25 Ohm | 20.09 MHz | 1.02 | 1.03 | 19.47 MHz | 24.0 dB | 1.61 dB | 111 uV |
| 50 Ohm | 20.25 MHz | 0.98 | 1.00 | 19.31 MHz | 20.8 dB | 2.24 dB | 109 uV |
| 100 Ohm | 20.64 MHz | 0.91 | 0.95 | 18.99 MHz | 16.9 dB | 3.52 dB | 106 uV |

`signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code=33 --at source_ohm=1,25,50,100 -j 2` (extracted). The specification's filter rows (f0, span, Q, notch, THD and noise) are judged with the testbenches' 50 Ohm, so a drive of 1 Ohm raises Q by about 8% and deepens the notch by 8.7 dB at tt against those figures.

## f0 against code

![f0 against code at the six corners](datasheet_codes.png)

f0 is read at the low-pass's 90 degree lag for each of the 64 codes at each corner, with 0.2 pF on `vout`. The span runs from 10.6 to 30.0 MHz at tt, and every corner covers 16 to 24 MHz. The mean step is 1.66% of f0 at tt and 1.49 to 1.80% over the corners. `signoff sim signoff/datasheet/lowbiq.toml datasheet_codes --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold -j 1` (extracted), figures `f0_lowest_mhz`, `f0_highest_mhz` and `step_pct`.

| Corner | Code 0 | Code 63 | Mean step |
|---|---|---|---|
| tt | 10.60 MHz | 29.99 MHz | 1.66% |
| ss_cold | 8.19 MHz | 25.16 MHz | 1.80% |
| ss_hot | 7.96 MHz | 24.29 MHz | 1.79% |
| ff_cold | 14.46 MHz | 36.80 MHz | 1.49% |
| ff_hot | 13.16 MHz | 34.17 MHz | 1.53% |
| ss_low_rc_cold | 11.20 MHz | 31.13 MHz | 1.64% |

The span's rows read each end at the load that moves it towards its limit, code 0 without load and code 63 with 0.2 pF. Code 0 then reaches 14.78 MHz at ff_cold and code 63 24.29 MHz at ss_hot on the extracted core (`signoff run signoff/lowbiq.toml`). On the schematic with its estimated wire loads they reach 15.42 and 25.22 MHz (`signoff run signoff/lowbiq_schematic.toml`). The extracted core reads lower than the schematic because Magic counts the metal4 over each MIM unit of C1 and C2 again, about 4.5% of each.

## Noise

![Low-pass output noise density](datasheet_noise.png)

The low-pass output noise at code 33 and tt is 109 uV rms from 10 kHz to 100 MHz. Its density is 10.4 nV/rtHz at 1 MHz and 22.6 nV/rtHz at 19.95 MHz, and it peaks just below f0. ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an estimate from `.noise` with the comparator off and the code held. `signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code=33` (extracted), figures `noise_uv`, `noise_density_1mhz_nv` and `noise_density_20mhz_nv`.

## Power

The breakdown is taken at tt and code 33 from a testbench that builds the core from its blocks' netlists, with one supply source for each block, so its figures are schematic. The kit's buffers that drive the code, control and clock pins in the testbenches stand in for the controller's output cells and the chip's clock leaf. It averages each supply current over four tone periods in three states: during calibration, with the 100 mV tone on and the comparator firing on every clock edge as it does during phase acquisition, after calibration with the tone still on, and idle with no signal.

| Block | Calibration | After calibration, tone on | Idle |
|---|---|---|---|
| VDIBA (OTA, followers and inverting buffer) | 510.4 uA | 508.4 uA | 428.5 uA |
| Bias, the `ibias` current | 20.0 uA | 20.0 uA | 20.0 uA |
| DAC string and switch tree | 10.8 uA | 10.8 uA | 10.8 uA |
| Comparator | 32.5 uA | 3.9 uA | 3.8 uA |
| `vc` feed and bootstrap switches | 0.0 uA | 0.0 uA | 0.0 uA |
| Kit cells at the code and control pins | 0.1 uA | 0.0 uA | 0.0 uA |
| Kit clock buffer on `clk` | 1.9 uA | 1.9 uA | 1.9 uA |
| Total without the controller | 1.036 mW | 0.981 mW | 0.837 mW |
| Controller logic, from the flow's power report | | 119.6 uA | 119.6 uA |
| Total with the controller | | 1.196 mW | 1.052 mW |

`signoff sim signoff/datasheet/lowbiq.toml datasheet_power --corner tt --at code=33` (schematic), figures `*_calibration_ua`, `*_tone_ua`, `*_idle_ua` and `power_*_mw`.

The VDIBA's class AB stage draws 80 uA more with the calibration tone than without it. After calibration the comparator's enable is low and its clock inverters still draw 3.8 uA from the 80 MHz clock. The bias's replica also draws 20 uA from `vcm`, which the reference supplies rather than `vdd` (Pins).

The extracted core agrees with these figures within 1%. The analog supply's share of the sum (VDIBA, bias, DAC, comparator and switches) is 0.978 mW after calibration with the tone on and 0.834 mW idle. The whole circuit draws 0.987 mW (`power_analog_mw`) and 0.841 mW (`power_idle_mw` less the controller's current that the testbench adds) in the same states, from `signoff sim signoff/lowbiq.toml whole --corner tt --samples 0` (extracted). With a 150 mV tone at the found code, the same bench's total with the controller reads 1.39 mW (`power_150mv_mw`), over the specification's 1.3 mW, because the inverting buffer's M6 draws more with the swing. That figure is open with the buffer's redesign.

The controller's logic is not simulated in the testbenches. Its current is `current_ua` of the `flow` bench, `report_power` at tt on the routed controller with its parasitics at 80 MHz, with every input static and every register holding as after `cal_done`, so that only the clock toggles. It is 215.3 uW, and `whole` adds it to `power_mw` and `power_idle_mw`. During calibration the controller's registers also switch, which the report does not cover. The controller has no clock gate, so it draws this for as long as `clk` runs.

## Model

A Verilog-A model of the filter, `model/lowbiq.va`, is compiled with OpenVAF for system simulation. It holds Eq. (6) with the OTA's gm and pole, the `z` node's capacitance and conductance, the buffer's gain and output admittance, the vcr's conductance against its gate voltage, the parasitic capacitances at `out` and the DAC's string as equations, so that the code pins set f0 as they do on the chip. Its parameters are characterised at each corner from the extracted core and the DAC by the `model` bench, and its f0 agrees with the transistors within 0.54% at codes 0, 16, 32, 48 and 63 at the six corners. Its THD at 5 MHz and 50 mV reads within 1.6 dB of the transistors at the same code at every corner (note on the Verilog-A model, Distortion). The model and its parameters at each corner are described in the note on the Verilog-A model, and its long records (f0 against every code, THD against amplitude and calibration from the four tone phases) on the page Model records.

## Results

The figures below come from the two sign-off runs that CI makes, named in each row, at the six corners (tt, ss_cold, ss_hot, ff_cold, ff_hot and ss_low_rc_cold) and with ten fixed mismatch samples at tt where the row asks for them. "Extracted" is the drawn core's extraction with the DAC and the kit's cells as netlists. signoff's own table of the first run marks its rows "on the schematic", because the DAC and the kit's cells have no layout, while the core in it is the extraction. The controller's figures come from its RTL and its routed layout.

| Row | Limit | Result | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| f0 after calibration | 19 to 21 MHz | 19.76 to 20.49 MHz | ss_cold, ss_low_rc_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| f0 after calibration, 0 to 0.2 pF on `vout`, reset released in each quarter of the tone (our own row) | 19 to 21 MHz | 19.60 to 20.71 MHz | ss_cold, ss_low_rc_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| f0 after calibration, ten mismatch samples | 19 to 21 MHz | 19.88 to 20.45 MHz | tt | extracted | `signoff run signoff/lowbiq.toml` | met |
| f0 at code 0, no output load | 16 MHz at most | 14.78 MHz | ff_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| f0 at code 63, 0.2 pF | 24 MHz at least | 24.29 MHz | ss_hot | extracted | `signoff run signoff/lowbiq.toml` | met |
| f0 at code 0, no output load | 16 MHz at most | 15.42 MHz | ff_cold | schematic with estimated wire loads | `signoff run signoff/lowbiq_schematic.toml` | met |
| f0 at code 63, 0.2 pF | 24 MHz at least | 25.22 MHz | ss_hot | schematic with estimated wire loads | `signoff run signoff/lowbiq_schematic.toml` | met |
| Q after calibration | 0.75 to 1.33 | 0.87 to 1.11 | ss_cold, ff_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| Low-pass THD, 5 MHz, 50 mV peak | -30 dBc at most | -38.1 dBc | ff_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| Low-pass output noise, 10 kHz to 100 MHz | 250 uV at most | 124 uV | ff_hot | extracted, from `.noise` | `signoff run signoff/lowbiq.toml` | met |
| Calibration time from reset release | 2 us at most | 1.92 us | every corner | extracted | `signoff run signoff/lowbiq.toml` | met |
| Total power | 1.3 mW at most, tt | 1.21 mW | tt | extracted, with the controller's power report | `signoff run signoff/lowbiq.toml` | met |
| Model f0 against the transistors, worst of five codes | 3% at most | 0.54% | ss_cold | model against extracted | `signoff run signoff/lowbiq.toml` | met |
| Low-pass lag at 20 MHz after calibration, tt | 80 to 100 deg | 87.9 deg | tt | extracted | `signoff run signoff/lowbiq.toml` | met |
| The same at every corner | 80 to 100 deg | 87.8 to 90.7 deg | ff_hot, ss_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| Loop phase margin | 40 deg at least | 46.4 deg | ff_cold | schematic, the loop's break point is inside the core | `signoff run signoff/lowbiq.toml` | met |
| Start-up after the supply ramp | 1 us at most | 0.093 us | ss_cold | extracted | `signoff run signoff/lowbiq.toml` | met |
| Controller bench failures, Icarus and Verilator | 0 | 0 | | RTL | `signoff run signoff/lowbiq.toml` | met |
| Unknown controller outputs after reset | 0 | 0 | | RTL | `signoff run signoff/lowbiq.toml` | met |
| Controller setup slack, slow and fast, 5% derate | 0 ns at least | 0.327 ns | slow | routed controller | `signoff run signoff/lowbiq.toml` | met |
| Controller hold slack, slow and fast, 5% derate | 0 ns at least | 0.117 ns | fast | routed controller | `signoff run signoff/lowbiq.toml` | met |
| Controller routing violations | 0 | 0 | | routed controller | `signoff run signoff/lowbiq.toml` | met |
| Band-reject notch depth (stretch) | 30 dB at least | 17.5 dB | ff_hot | extracted | `signoff run signoff/lowbiq.toml` | missed, gates nothing |
| f0 within 3% after calibration (stretch) | 19.4 to 20.6 MHz | 19.76 to 20.49 MHz | ss_cold, ss_low_rc_cold | extracted | `signoff run signoff/lowbiq.toml` | met, gates nothing |
| `cal_err` after calibration (our own row) | 0 | 0 | every corner, and every case of the row over load and release phase | extracted | `signoff run signoff/lowbiq.toml` | met |
| `vc` against the DAC at the decision edges (our own row) | -5 to 5 mV | 3.62 to 6.94 mV | ss_hot, ff_cold | extracted | `signoff run signoff/lowbiq.toml` | open, best figure 6.94 mV |
| Large-signal calibration point against the small-signal f0 (our own row) | -2 to 2% | -0.54 to 2.33% | tt, ss_low_rc_cold | extracted | `signoff run signoff/lowbiq.toml` | open, best figure 2.33% |
| Q of the core alone where its gate sets 20 MHz | 0.75 to 1.33 | 0.84 to 1.10 | ss_cold, ff_cold | extracted | `signoff run signoff/core.toml` | met |
| f0 of the core alone at the end of its gate search | 19 to 21 MHz | 20.00 MHz | every corner | extracted | `signoff run signoff/core.toml` | met |

The two open rows are our own. `vc` against the DAC misses at ff_cold and at ss_low_rc_cold, where most of it is the channel's even harmonic and DC shift that the bootstrap carries onto `vc` by design, and f0 after calibration there is within 2.5% of 20 MHz. The calibration point misses at ss_low_rc_cold, where the inverting buffer compresses under the 100 mV tone, and f0 there is 20.49 MHz. Both are listed with their recorded attempts in `signoff/pending`. The notch is read with the testbenches' 50 Ohm sources, and reaches 29.4 dB at tt with 1 Ohm sources (Source resistance).
