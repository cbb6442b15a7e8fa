# LOWBIQ

LOWBIQ is a self-calibrating 20 MHz, Q = 1 universal biquad on SKY130 at 1.8 V, meant as the anti-alias and channel filter ahead of the ADC in a network PHY's auxiliary receiver. It is the resistorless single-VDIBA filter of "New resistorless tunable voltage-mode universal filter using single VDIBA" (Section 2, Fig. 3): one voltage differencing inverting buffered amplifier, two 4.8 pF MIM capacitors and an nfet_01v8_lvt in triode as the resistor. A 6-bit res_high_po string DAC sets the resistor's gate, and a StrongARM comparator and a SystemVerilog successive-approximation controller trim f0 against a phase-locked 20 MHz sine after reset.

```
  vin1 --||C1--+ out ---------------------+-------------------> vout
  vin2 -> vn   |                          +-> comparator <-- vcm (through 0.6 kOhm and 4.8 pF)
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

## Results

Every figure below is from the schematic, with kit devices, junction areas and estimated wire loads. None is from an extracted layout yet, because the core is not drawn. The corners are the five of the locked limits (tt at 1.8 V and 27 C, ss at 1.71 V with high R and C at -40 C and 85 C, ff at 1.89 V with low R and C at -40 C and 85 C) and `ss_low_rc_cold`, slow transistors with low R and C at 1.71 V and -40 C, a crossing of the ranges that we keep as a corner. The run that made them is `signoff run signoff/lowbiq.toml`, as `make test` calls it.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| function_tt, low-pass lag at 20 MHz after calibration | 80 to 100 deg at tt | 91.5 deg | tt | met |
| function, the same over corners | 80 to 100 deg | 89.1 to 95.1 deg | ff_hot, ss_cold | met |
| f0 after calibration | 19 to 21 MHz | 19.12 to 20.58 MHz | ss_cold, ss_low_rc_cold | met |
| f0 with mismatch, ten fixed samples | 19 to 21 MHz | 19.30 to 20.13 MHz | tt | met |
| f0 at code 0 (span_low) | 16 MHz at most | 15.00 MHz | ff_cold | met |
| f0 at code 63 (span_high) | 24 MHz at least | 24.81 MHz | ss_hot | met |
| Q | 0.75 to 1.33 | 0.91 to 1.14 | ss_cold, ff_cold | met |
| THD at 5 MHz | -30 dBc at most | -37.6 dBc | ff_cold | met |
| output noise | 250 uV at most | 123 uV | ff_hot | met |
| calibration time | 2 us at most | 1.92 us | all | met |
| total power | 1.3 mW at most, tt | 1.08 mW | tt | met |
| loop phase margin (stability) | 40 deg at least | 46.3 deg | ff_cold | met |
| start-up | 1 us at most | 0.088 us | ss_cold | met |
| notch depth (stretch) | 30 dB at least | 15.9 dB | ff_hot | missed, does not gate |
| f0 tight (stretch) | 19.4 to 20.6 MHz | 19.12 MHz | ss_cold | missed, does not gate |
| model f0, logic bench, reset test, setup and hold slack, routing | | | | not built yet |
| acquisition (our own row), `cal_err` after calibration | 0 | 0 | all | met |
| bootstrap_charge (our own row), vc against the DAC at the decision edges | -5 to 5 mV | 0.95 to 7.51 mV | ss_low_rc_cold, ff_cold | open |
| cal_shift (our own row), large against small-signal f0 | -2 to 2% | -0.85 to 3.20% | ff_hot, ss_low_rc_cold | open |

Calibration takes 152 cycles of the 80 MHz clock rather than the plan's 136. The first two trials keep the vc bridge closed for 12 cycles while the DAC settles from its largest steps, and the bridge holds vc on the final code for 8 cycles before `cal_done` rises. The controller adds one code to the code it finds, about 2.3% of f0, for the comparator's aperture delay (Design review, Cases from the third review, T1 and T5, and Review of the class AB stage, V8).

Power is averaged over four tone periods after `cal_done`, with the 100 mV calibration tone still on and 40 uA added for the controller's logic, which is not simulated. With the tone stopped the same sum reads 0.91 mW at tt (`power_idle_mw`, a figure no row holds).

Two of our own rows are open. `cal_shift` misses at `ss_low_rc_cold`, where the inverting buffer compresses more than the class AB pair expands, and its best figure after the recorded attempts is 3.2% (note on the calibration point against the small-signal f0). f0 still lands at 20.58 MHz there. `bootstrap_charge` misses at ff_cold with 7.5 mV. There the figure rose with the class AB stage and the lvt plate switches, while f0 after calibration is 19.94 MHz, and we have not separated how much of it is charge and how much the bootstrap's even harmonic at the decision edges (note on vc at the decision edges).

Rows marked open are listed with their reasons in `signoff/pending`, which `make test` prints at its end. The six crossings of the specification's ranges are run once, outside CI, by `make crossings`, whose results are on the page Range crossings.

## Running

The project needs `signoff`, the sign-off command installed on the chip machine (it is not part of this tree), together with ngspice 45, Verilator, Icarus Verilog, Yosys and Tcl. `signoff` judges what the benches print against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it runs |
|---|---|
| `make whole` | the main job: the whole circuit at tt from reset, calibration through d_cosim, then AC, noise and THD at the found code |
| `make test` | the tests: the measurement scripts' tests, the controller's Icarus cases and reset test, a synthesis read, then `signoff run` on each configuration in `signoff/` and the pending list |
| `make blocks` | the block benches at every corner: VDIBA operating point, large-signal swing, comparator (also with 10 mismatch samples) and tune DAC |
| `make crossings` | every bench once at the six crossings of the specification's ranges and the block benches at the five corners, then `doc/crossings.rst`. `make test` does not run it |

One `whole` run at tt takes 87 s of wall time on one core (`signoff sim signoff/lowbiq.toml whole --corner tt --samples 0`, timed with `/usr/bin/time`). `make crossings` took 10 min 14 s, three runs at a time. The whole of CI, `.ci/run` on a fresh clone with an empty HOME, took 5 min 23 s on the machine's 8 cores, 5 min 3 s of it in the spec check of `signoff run`.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `vdiba`, `bias`, `tune_dac` (typed out by `tune_dac.tcl`), `comparator`, `lowbiq_core`, `lowbiq` |
| `rtl/` | `lowbiq_cal.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks for the locked rows (`whole`, `span`, `loop`, `startup`) and the block benches, with the Tcl measurements they use |
| `signoff/` | `lowbiq.toml`, the locked `lowbiq.limits.toml` copied from the specification's lock, `pending`, and `crossings/lowbiq.toml`, which adds the crossings as corners outside CI's reach |
| `tests/` | tests of the measurement scripts, the controller's Icarus benches, and the inputs they read |
| `doc/` | the design review table, the crossings' table (`crossings.rst`, written by `crossings.tcl`) and one note for each design failure |

## Departures from the specification's device list

The plan's review moved the OTA's input pair to nfet_01v8_lvt (tail headroom at ss_cold) and its mirror to pfet_01v8_lvt (so that `z` rests at the mirror's diode voltage with the buffer's pfet_01v8_lvt devices). The input stage is a class AB pair whose sources are driven by flipped voltage followers from the opposite input, rather than a pair on a tail, because a tailed pair compressed gm at the calibration swing. It is sized to expand there by about as much as the inverting buffer compresses (Design review, Findings on the plan, R5, and the second review's S3). The bootstrap's plate switches are lvt devices, because regular ones barely conduct near mid-supply at the slow, cold corners. The DAC's switch tree uses pfets alone, because every tap sits between about 1.34 V and vdd, where an nfet with its gate at vdd stays off.
