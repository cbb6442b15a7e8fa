Design review
=============

The plan was read against the specification before the first circuit, and the built design was read twice more, for three cases each time. The class AB input stage that replaced the doublet had a review of its own. Each finding below keeps its failing case, its severity, what the design does about it and the bench or run that covers it here. Figures come from ``signoff run signoff/lowbiq.toml`` on the schematic unless a row names another run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The vcr's even harmonic puts 8 to 14 mV on ``out`` at both decision edges, a dead band of 4 to 7% of f0.
     - fatal
     - Gate bootstrap from ``out`` and ``wn`` to ``vc``, with the DAC feeding ``vc`` through 200 kOhm bridged only while a code settles.
     - ``whole`` prints ``decision_mean_mv`` at every corner, over the last two decision pairs of the last trial: 2.6 to 8.0 mV over the six corners and 2.3 to 10.3 mV over the ten mismatch samples at tt. The first pair of each trial is decided before the bootstrap plates return and still sees the filter without a bootstrap (note on vc at the decision edges). The f0 mismatch row is met, 19.30 to 20.13 MHz (``signoff sim signoff/lowbiq.toml whole --corner tt --samples 10``).
   * - R2
     - Rectification in the vcr moves the calibration point by about 3%.
     - serious
     - The same bootstrap.
     - ``whole`` prints ``cal_shift_pct``, the large-signal against small-signal f0 difference. The ``swing`` bench runs the filter loop with the vcr and with a linear resistor side by side. With the bootstrap the vcr still expands, by 2.5 to 7.3 degrees of lag at 100 mV with an ideal VDIBA in exploratory runs, most at low capacitance, and the VDIBA is sized to cancel it (see R5 and the compression note).
   * - R3
     - Veff at 20 MHz does not cancel over corners, so code 63 misses 24 MHz at slow-hot and code 0 misses 16 MHz at fast-cold.
     - fatal
     - Five corners, a geometric string in channel conductance and a bottom tap near Vt.
     - ``span`` at the six corners: code 0 gives 15.0 MHz at ff_cold and code 63 gives 24.8 MHz at ss_hot. ``make crossings`` runs ``span`` and ``whole`` at six crossings of the supply, temperature and passive ranges as well (Range crossings).
   * - R4
     - An nfet_01v8 pair leaves no tail headroom at ss_cold.
     - fatal
     - nfet_01v8_lvt pair. The class AB pair has no tail, and its sources sit on the followers' outputs.
     - ``vdiba_op`` prints ``source_v``, the lower of the two follower outputs: 0.20 V at ss_cold, 0.27 V at tt. The q row.
   * - R5
     - gm compression at 141 mV differential makes the small-signal f0 land high.
     - serious
     - The single pair and then a doublet of crossed pairs compressed, but the inverting buffer compresses more and the vcr expands (S3, R2). The input stage is now a class AB pair with flipped voltage followers, sized to expand at the calibration swing as much as the buffer compresses, and the bootstrap's plate switches are lvt (T1).
     - ``whole`` prints ``cal_shift_pct``: -0.85% to 0.48% at the five corners and 3.2% at ss_low_rc_cold, against -1.6% to 5.1% and 11.8% with the doublet. The project's ``cal_shift`` row holds it within 2% and is open at ss_low_rc_cold. ``swing`` at eleven corners: the lag at 100 mV is within 1.5 degrees of its 10 mV value except at ss_low_rc_cold (3.5 degrees).
   * - R6
     - A pfet_01v8 buffer's M5 cannot be biased at ss_cold.
     - fatal
     - M5 and M6 matched pfet_01v8_lvt in their own n-wells, M5's gate from a replica on vcm sunk by a wide nfet.
     - ``vdiba_op`` prints ``m5_gate_v`` and ``buffer_ua``: 71 mV and 200 uA at ss_cold, where the sink is near its edge.
   * - R7
     - Unequal mirror drains give 4 to 8 mV of OTA offset.
     - serious
     - M3 and M4 pfet_01v8_lvt at M6's length and current density, so that ``z`` rests at the diode voltage.
     - ``vdiba_op`` prints ``ota_offset_mv`` (0.28 mV or less) and ``z_minus_diode_mv`` (15.6 mV or less) at the six corners (``signoff sim signoff/lowbiq.toml vdiba_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold``). With ten mismatch samples at tt the offset's sigma is 1.28 mV (``signoff sim signoff/lowbiq.toml vdiba_op --corner tt --samples 10``), against 2.6 mV with the doublet.
   * - R8
     - A clock gate before the comparator delays its aperture by up to 200 ps.
     - serious
     - Clocked from ``clk`` through two sized inverters, enable on the tail. The controller adds two codes to the code it finds, worked out from the clock leaf and the aperture delay with the search's half step (W5).
     - ``comparator`` bench prints ``aperture_ps``: 264 ps at tt, 367 ps at ss_cold, 369 ps at ss_hot and ``ss_low_rc_cold``, 180 ps at ff_cold and 206 ps at ff_hot (``signoff sim signoff/lowbiq.toml comparator --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold``). With the clock leaf the delay lowers f0 by 1.3 to 3.6%.
   * - R9
     - Kickback on ``out`` leaves a residue at the next decision.
     - serious
     - The comparator fires only on decision edges after acquisition, and its reference gate carries 4.8 pF behind 0.49 kOhm.
     - ``comparator`` bench prints ``kick_in_mv``, ``kick_ref_mv``, ``kick_residue_mv`` (-0.76 to +0.32 mV) and ``kick_residue_next_edge_mv``.
   * - R10
     - The controller reads the comparator at the edge that fires it again.
     - serious
     - The comparator is read on the falling edge after each firing.
     - The locked ``logic`` bench, in Icarus and Verilator (also ``make logic-cases``): late comparator and race cases. ``whole`` at ff_hot.
   * - R11
     - Counting the decision phase from reset release fails with a synchroniser, a mid-calibration reset or a missing sine.
     - fatal
     - Phase acquisition from the comparator, ``cal_err`` with code 100000 when no phase is found, and a reset restarts.
     - The locked ``logic`` bench, in Icarus and Verilator (also ``make logic-cases``): release at each of the four phases, mid-calibration reset, synchroniser, missing sine.
   * - R12
     - AC and noise after the transient run at the reset code.
     - minor
     - ``cal_en`` low puts ``trim`` on ``code`` combinationally. ngspice does not evaluate d_cosim in an operating point, so the bench holds the found code at the output cells for the operating points after calibration, and releases it 5 ns into the THD transient, which then takes the code through the controller (note on AC and noise at code 0).
     - ``whole`` prints ``code_found``, and ``code_thd_min``, ``code_thd_max`` and ``code_ac``, the code at the output cells over and at the end of the unheld THD transient. All are equal at every corner, 30 at tt and 42 at ss_cold (``signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold``). ``make logic-cases``, case ``cal_en low``. ``make cosim-rerun``.
   * - R13
     - A buffer sized for 150 Ohm loads ``z`` so much that Q falls.
     - minor
     - M5 and M6 at 90 um and 300 uA, a lighter load on ``z`` than a 150 Ohm buffer.
     - q row: 0.93 to 1.17 over the six corners (``signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold``).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - At code 100000 a lag of 110 degrees reads 0,0,1,1 and a lag of 70 degrees reads 0,1,1,0, the same repeating pattern, so a fixed choice takes the peaks for decision edges at one extreme corner.
     - fatal
     - Acquisition runs at code 111111, where f0 is above 20 MHz at every corner. The first edge reading 1 after one reading 0 is the first decision edge. The span_high row guards the premise; a narrower input pair that lowered the top of the span to 19.9 MHz at ss_hot made acquisition fail there (``cal_err`` = 1).
     - ``make logic-cases`` with f0 at code 100000 of 15 and 25 MHz. The project's ``acquisition`` row holds ``cal_err`` of ``whole`` at 0 at every corner.
   * - S2
     - Opening the vc bridge at a signal peak leaves the bootstrap capacitors' charge 40 mV or more off, about 6% of f0 during the decisions.
     - serious
     - The capacitors' signal plates sit at vcm while the bridge is closed and return to ``out`` and ``wn`` one clock after it opens (``boot_park``).
     - ``whole`` prints ``vc_decision_mv``, vc against the trial code's DAC voltage at the last two decision pairs of the last trial, and the project's ``bootstrap_charge`` row holds it within 5 mV. It is 0.95 to 4.5 mV at five corners and 7.5 mV at ff_cold, where the row is open, and 3.1 to 7.0 mV over the ten mismatch samples at tt. ``vc_decision_worst_mv`` gives the worst of the six trials, the first at every corner, 15.1 mV at ss_cold (T5). ``make logic-cases`` checks the ``boot_park`` timing.
   * - S3
     - The inverting buffer nearly cuts off at the calibration amplitude, so the small-signal f0 lands about 6% high.
     - serious
     - Exploratory runs with an ideal transconductor in place of the OTA showed the buffer compressing by 1.0 to 9.7 degrees of lag at 100 mV, most at ss_low_rc_cold, against 1.1 to 2.9 degrees for the doublet. A buffer with a forced-current output and 450 uA in place of 300 uA both did too little, because M6's current runs from a few uA to several hundred over the swing. The class AB pair of R5 expands by about as much, and does so more at -40 C like the buffer. The buffer carries 300 uA.
     - ``whole`` prints ``cal_shift_pct`` at every corner, and the project's ``cal_shift`` row holds it within 2%. ``swing`` prints the lag with the vcr and with a linear resistor at 10, 30 and 100 mV.

Cases from the third review
---------------------------

The third review read the netlists and the calibration waveforms of a fresh-clone CI run, and reran ``whole`` and ``swing`` at corners outside the locked five and with reset released at other phases of the tone. Two more cases, T4 and T5, came up while its repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - Slow transistors with low R and C, -40 C, 1.71 V: the doublet VDIBA compressed at the calibration swing, so ``whole`` calibrated to code 34 with ``cal_shift_pct`` 11.8 and f0 21.52 MHz.
     - serious
     - The crossing is kept as the corner ``ss_low_rc_cold``. The input stage is a class AB pair on flipped voltage followers, sized to expand as much as the buffer compresses, and the plate switches are lvt (R5, S3). The controller no longer takes a code off for compression, and adds one for the comparator's aperture delay instead (R8). The ``cal_shift`` row is tightened to 2%.
     - ``whole`` at ``ss_low_rc_cold``: f0 20.58 MHz and ``cal_shift_pct`` 3.2%, the one corner where ``cal_shift`` is open (note on the calibration point against the small-signal f0). f0 19.12 to 20.58 MHz at the six corners and 19.48 to 20.58 MHz at the six crossings (``make crossings``).
   * - T2
     - ``power_mw`` averaged 100 to 140 ns of the 20 MHz tone, so it read 1.157 to 1.228 mW at tt with reset released at the four clock phases of the tone.
     - serious
     - The window is four whole tone periods after ``cal_done``, and ``power_idle_mw`` gives the same sum with the tone stopped.
     - ``signoff sim signoff/lowbiq.toml whole --corner tt --samples 0 --at release=43.3n,55.8n,68.3n,80.8n``: 1.0808 to 1.0855 mW, a spread of 0.44%, and 0.910 mW idle (note on the power window).
   * - T3
     - ``code_ac`` was read after the bench had set its hold sources from ``code_found``, so the two agreed by construction.
     - minor
     - The THD transient runs with the hold released at 5 ns, ``cal_en`` low and ``trim`` at the found code through the co-simulated controller. The hold stays only for the operating points, which d_cosim does not evaluate (R12).
     - ``whole`` prints ``code_thd_min``, ``code_thd_max`` and ``code_ac`` from the unheld transient, equal to ``code_found`` at the six corners. ``make cosim-rerun``.
   * - T4
     - tt, reset released 12.5 and 25 ns later: ``vc_decision_mv`` read 6.6 and 6.1 mV, outside the ``bootstrap_charge`` row, because the first decision of a trial can fire before the bootstrap plates return and the six-edge mean kept a sixth of the missing tone.
     - minor
     - ``whole_post.tcl`` takes ``vc`` and ``out`` at the last two pairs of the last trial, which come 36 ns or more after the plates return.
     - ``tests/measure/whole_post.test``, with a run on the real trial schedule that the old script fails. The four releases at tt now read -0.71 to 1.63 mV on the doublet design (note on vc at the decision edges).
   * - T5
     - The first trial steps the DAC from the acquisition code by about 280 mV. Loaded by the 1.7 pF on ``vc``, the string had not settled when the bridge opened, and ``vc`` decided 20 mV high at ss_cold (28 mV on the class AB design), which cleared the most significant bit. One mismatch sample landed at 18.94 MHz this way.
     - serious
     - The first two trials keep the bridge closed for 12 cycles, which makes calibration 144 cycles long (152 with V8). A 2 um bridge switch was tried and did not move the codes, because the string itself is slow.
     - ``whole`` prints ``vc_decision_worst_mv``, the worst trial: 15.1 mV at ss_cold. ``make logic-cases`` counts ``cal_done`` at the new edge. The f0 mismatch row is met, 19.30 to 20.13 MHz.

Review of the class AB stage
----------------------------

The class AB input stage was reviewed before it was merged, by a reader who had no part in it and was given only the specification, the plan and ``cells/vdiba.spice`` with the blocks around it. The reader ran the project's benches and decks of their own through ``signoff sim``. Those decks and their configurations stayed in the reader's build folder and are not part of the project, so the runs named below as exploratory cannot be repeated from this tree. The stage was reviewed with the controller as it then was, taking one code off the code it found.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - tt, ss_cold and ss_hot: f0 after calibration 18.90, 18.45 and 18.89 MHz, because the controller still took off one code for a compression the stage no longer has. Without that code ss_cold still read 18.79 MHz.
     - fatal
     - The controller adds one code for the comparator's aperture delay instead (T1), keeps the bridge closed longer in its first two trials (T5), and holds vc on the final code before ``cal_done`` (V8).
     - ``whole`` at the six corners, the f0 row, and the f0 mismatch row.
   * - V2
     - ``ss_low_rc_cold``: the large-signal shift is 2.5% at the calibration tone. The stage's expansion moves with temperature (Gm at 141 mV against 5 mV is 12% up at -40 C, 3.8% at 27 C and within 0.4% at 85 C), so it cancels the buffer's compression only where the two happen to match.
     - serious
     - None in this change. The reader proposes a pair in strong inversion, linear in square law over the whole swing, and a buffer made linear on its own. The ``cal_shift`` row stays open at ``ss_low_rc_cold``.
     - ``whole`` prints ``cal_shift_pct``, 3.2% at ``ss_low_rc_cold``. Exploratory ``shift`` and ``buffer`` decks at ten corners and crossings.
   * - V3
     - Every corner: the even-order error of ``out`` at the decision edges grew by 1.4 to 5.5 mV against the doublet, 0.7 to 2.7% of f0 of extra dead band. At ff_hot the stage rectifies 3.2 uA, which shifts the output by 4.3 mV.
     - serious
     - None yet. Keeping the mirror saturated (V4) should lower it, and deciding on the difference of ``out`` at the two decision edges, the plan's fallback, would cancel it.
     - ``whole`` prints ``decision_mean_mv``: 2.6 to 8.0 mV at the six corners over the settled pairs. The f0 mismatch row is met.
   * - V4
     - ff_hot, 1.89 V, 85 C: the mirror's output device XM4 leaves saturation by 84 mV at the crest of ``z``, which rests at 1.379 V and swings about 190 mV.
     - serious
     - None yet. Doubling XM3 and XM4 gains only 15 mV and breaks the match of ``z`` to the diode (2.7 mV of offset). The reader proposes a lower rest voltage of ``z``, with more |Vgs| on M5 and M6, keeping the mirror's density matched.
     - Exploratory operating-point deck at the crest. The rows at ff_hot are met (f0 19.97 MHz, ``cal_shift_pct`` -0.85%).
   * - V5
     - ss_cold, ss_hot and the low-RC crossings: the follower sinks XMS1 and XMS2 leave saturation by 26 to 113 mV at the peak of the swing.
     - minor
     - Accepted. 9 um sinks moved the shift by 0.2 to 0.4 points and raised the follower's peaking at the class AB extreme from 2.5 to 3.0 dB.
     - Exploratory operating-point and ``shift`` decks.
   * - V6
     - tt and ss_cold, ten mismatch samples: the worst OTA offset is 3.1 and 3.9 mV, 1.6 to 1.9% of f0 of dead band, beyond the plan's 3 mV for offsets, kickback and even terms together.
     - minor
     - None. It is about half the doublet's worst (5.5 and 6.2 mV), and f0 holds in the ten whole-circuit samples. A larger mirror at the same density would lower it.
     - ``signoff sim signoff/lowbiq.toml vdiba_op --corner tt --samples 10`` (sigma 1.28 mV) and the f0 mismatch row.
   * - V7
     - ``vdiba_op`` measures the followers' peaking at rest only (0 to 0.15 dB). At the class AB extreme it reaches 2.5 dB near 600 MHz at ``ss_low_rc_cold``.
     - minor
     - None. The followers stay stable at every input from -160 to +160 mV at eight corners, and the filter loop's phase margin is 46.3 degrees or more.
     - Exploratory follower decks, and ``loop`` at the six corners.
   * - V8
     - tt: ``whole`` read the lag for ``cal_shift_pct`` while ``vc`` still settled through 200 kOhm onto the final code, 4.9 mV off at 1.80 us and 2.35 mV at 1.95 us against a code step of 4.2 mV, so the figure moved by about 2% with the last code step.
     - minor
     - The controller holds the bridge closed on the final code for 8 cycles and raises ``cal_done`` as it opens. Calibration takes 152 cycles, 1.92 us. Without this, ``vc`` would also take about 1 us after ``cal_done`` to reach the code's voltage in the product.
     - ``whole`` prints ``cal_time_us`` and ``cal_shift_pct`` at every corner. ``make logic-cases`` counts ``cal_done`` at edge 154.

Cases from the fourth review
----------------------------

The fourth review read the landed core, its layout, the model and the controller, with the waveforms and logs of a fresh-clone CI run and reruns of single benches. Its cases on the buffer, the notch, the decision and the main command are below. Those on the layout and the controller's clock are for later work and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - ss_cold: M5's gate, the drain of the replica sink XMB5, sits 5 mV above the sink's saturation voltage. The buffer carries 200 uA where fifteen times ``ibias`` is 233 uA, 14% short, so its current is set by headroom where compression is worst.
     - serious
     - Open. The push-pull stage below repeats the ``ibias`` diode's fingers in every sink and made the diode an lvt device in weak inversion, which brought ss_cold within 1% of its target with 36 mV on the sink, but its replicas run at unequal drain voltages and tt and the fast corners read 7.4 to 12.5% over (X7). The stage is not merged, because it lost the span's top (note on the push-pull buffer).
     - ``vdiba_op`` prints ``buffer_target_ua``, ``buffer_error_pct`` and ``sink_headroom_mv``: -14.2% and 5.4 mV at ss_cold, +4.0% and 167 mV at tt (``signoff sim signoff/lowbiq.toml vdiba_op --corner tt,ss_cold``). The crossings' rows ``buffer_current`` and ``buffer_sink_headroom`` (Range crossings).
   * - W2
     - The class AB pair is sized to expand as much as the inverting buffer compresses, so the calibration point holds by balancing two errors, and ``cal_shift_pct`` reads 3.1% at ``ss_low_rc_cold`` on the extracted core.
     - serious
     - Open. A push-pull buffer of two matched pairs with the OTA sized for linearity was drawn up, drawn in layout and reviewed (X1 to X10). On the extracted core it read ``cal_shift_pct`` from -1.82 to 2.30%, but code 63 reached only 22.22 MHz at ss_hot and f0 landed at 21.04 MHz at ff_hot, two locked rows that this tree meets, so it is not merged. With an ideal linear VDIBA in place of ours, ``whole`` on the schematic gives ``cal_shift_pct`` of -2.59% at tt and -3.92% at ff_hot, so the vcr's own expansion alone lies outside the row's 2% and the gate feed must change with the buffer (note on the push-pull buffer).
     - ``whole`` prints ``cal_shift_pct`` and the project's ``cal_shift`` row holds it, open in ``signoff/pending``. ``swing`` prints ``lag_vcr_shift_deg``, judged at the crossings by ``swing_growth``.
   * - W3
     - tt: ``power_mw`` is 1.21 mW with the 100 mV calibration tone and 1.39 mW with a 150 mV tone, over the specification's 1.3 mW, because M6's current swings from 15 to 1216 uA.
     - serious
     - Open, with W2. The push-pull stage read 1.217 and 1.417 mW on the extracted core, because its followers in weak inversion draw more with the swing.
     - ``whole`` prints ``power_150mv_mw`` beside ``power_mw`` and ``power_idle_mw``.
   * - W4
     - Band-reject notch 17.4 dB at ff_hot, against the stretch row's 30 dB, made of four residues of one sign: M5's gate following ``wn`` through XCB5's corner near 50 MHz, the 50 Ohm sources, the conductance at ``z`` and the bootstrap capacitors across R.
     - serious
     - Each residue was measured alone on both netlists at the six corners. Holding M5's gate is worth 6.6 to 9.0 dB on the extracted core, the sources 4.5 to 48.7 dB, the conductance at ``z`` 1.9 to 2.4 dB, and the plates with the vcr's gate 2.3 to 3.3 dB. No change in the gate feed deepened the notch without raising ``cal_shift_pct``, ``vc_decision_mv`` or lowering the span, and the gate's hold belongs to the buffer's redesign. The push-pull stage, whose gates had about 3 pF each, read 27.2 to 50.5 dB on the extracted core. With M5's gate held the top of the span at ss_hot falls from 24.29 to 22.67 MHz, which the redesign must win back (note on the notch's residues).
     - ``whole`` prints ``notch_db`` at every corner, 17.4 to 24.8 dB on the extracted core. The stretch row ``notch``.
   * - W5
     - Before ``CODE_OFFSET`` the code found put f0 from 2.6% low (``ss_low_rc_cold``) to 6.5% low (ss_cold). Two codes centred a spread made of the aperture delay, ``cal_shift`` and the dead band, and a pair reading (1, 1) or (0, 0) kept the trial bit, which raised the code by about 0.5% of f0 per mV of decision mean.
     - serious
     - A tie ends the search at the tied code, and each trial's first pair, which fires as the bootstrap plates return, is not counted. ``CODE_OFFSET`` stays 2, now worked out beside it from the clock leaf and ``aperture_ps``, 234 to 516 ps or 0.66 to 2.26 codes with 1.5 in the middle, plus the half step by which a search without a tie lands under the crossing. The delay alone rounds to 1 or 2, and 1 would have put ss_cold under 19 MHz. Deciding on the held difference of the two samples, the plan's fallback, was not taken here (note on the calibration decision).
     - ``make logic-cases`` and the locked ``logic`` bench, 25 cases in Icarus and Verilator: the two dead-band cases of +5 and -5 mV now both land on code 32, in the band's middle half, where the old rule gave 33, and three cases run the shipped offset. ``whole`` prints ``first_pair_mean_mv`` beside ``decision_mean_mv``. The f0 rows and the stretch row ``f0_tight`` in ``signoff run signoff/lowbiq.toml``.
   * - W6
     - On a fresh clone with an empty HOME, ``make whole``, the README's first command, stopped with no file ``build/layout/lowbiq_core.gds``, because the target built the controller alone. CI ran ``make test``, which builds the layout first, so it never saw this.
     - serious
     - ``make whole`` builds the layout and the DAC's netlist with the controller, and ``.ci/run`` runs ``make whole`` and then ``make test`` on its clean checkout.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - W7
     - ``doc/crossings.tcl`` read the configurations by pattern and judged the block benches itself, against ranges taken from the five corners, so its block verdicts were the project's own and not signoff's.
     - minor
     - The block figures are rows of ``signoff/crossings/lowbiq.toml``, each with a bound that says what the filter needs of the block, and ``make crossings`` runs ``signoff run`` on that configuration. The page is written from signoff's ``report.json`` alone, read with tcllib's ``json``.
     - ``make crossings`` (Range crossings). ``tests/measure/crossings.test`` gives the page's script a report with a met and a missed row in both orders, a missing, a garbled and an empty report, and a row without its status.

Review of the push-pull buffer
------------------------------

A stage that replaces the inverting buffer was drawn up on the schematic: two matched pairs on ``wn``, a pfet pair as before (XM6 common source on ``z``, XM5 a follower) and an nfet pair (XM6N common source on a rail held by a flipped voltage follower, XM5N a follower in an isolated p-well on ``wn``), each pair carrying one current so that its gain is -1, with the followers' conductances adding as a class AB pair. The OTA's pair ran at higher density for a gm that holds at the calibration swing. A reader who had no part in the stage got the specification, the plan and the stage's cells, and ran the project's benches on the schematic with decks of their own beside them. Those decks stayed in the reader's build folder and are not part of the project. The reader saw the cells at one point of their sizing, slightly before the sizes of the note on the push-pull buffer. No finding is fixed, and the stage is not merged.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - ``ss_low_rc_cold``: f0 after calibration 21.46 MHz, outside 19 to 21 MHz. ``out`` sits 8.75 mV above vcm at the decision edges, 3.6 mV of it rectified by the OTA (X5).
     - serious
     - Open. Remove the OTA's rectification, then bring the vcr's even-order residue under the plan's 3 mV or decide on the difference of the two samples.
     - ``signoff sim signoff/lowbiq.toml whole --corner ss_low_rc_cold --schematic --samples 0`` on the stage's cells.
   * - X2
     - ff_cold: Q 1.428 against 1.33, and the loop's phase margin 38.4 degrees at ff_cold and 39.2 at ``ss_low_rc_cold`` against 40. The OTA's gm is 765 uS at tt and 827 uS at ff_cold, 15 to 28% over its ``ibias`` ratio.
     - serious
     - Open. Bring gm to 600 to 650 uS at tt.
     - ``loop`` at the six corners and ``whole`` at ff_cold, on the schematic.
   * - X3
     - ff_cold: ``cal_shift_pct`` -2.95%, outside 2%. The VDIBA alone adds 2.2 degrees of lag at 100 mV with a linear resistor, and the vcr's expansion takes away 3.7 degrees.
     - serious
     - Open, with W2.
     - ``whole`` and ``swing`` at ff_cold on the schematic.
   * - X4
     - tt and ss_cold, 20 mismatch samples: the OTA's offset has a sigma of 3.1 and 3.2 mV and reaches 7.0 and 7.4 mV, against the plan's 3 mV for every random offset together. The follower pair XMF1 and XMF2 at 5 um by 1 um weighs most.
     - serious
     - Open. Four times the area of the followers and the pair at the same density, and a longer mirror.
     - The reader's mismatch operating-point deck.
   * - X5
     - ss_cold: the follower sinks XMS1 and XMS2 fall 97 mV under saturation at the 100 mV tone's peak and 213 mV at 150 mV, and the OTA rectifies the tone by 3.1 to 3.25 mV at ``out``.
     - serious
     - Open. Wider sinks, or a smaller class AB peak ratio.
     - The reader's swing decks.
   * - X6
     - ff_hot: the rail's follower XMRA sits 85 mV in triode at rest, its loop gain at 20 MHz falls to 5.6 dB and the rail's impedance rises to 196 Ohm, so the buffer's gain with ``wn`` open falls to 0.755.
     - serious
     - Open. Keep XMRB's gate above the rail by XMRA's saturation voltage at every corner.
     - ``vdiba_op`` at ff_hot (loaded buffer gain 0.717) and the reader's rail decks.
   * - X7
     - Every corner: the two pairs carry unequal currents and a current circulates between them, 15 to 31 uA, because the replica sinks run at unequal drain voltages (6.85 uA at 0.10 V against 8.25 uA at 0.87 V at ss_cold), and XMPN sits in triode at ss_cold and ss_hot. The buffer's gain runs from 0.985 to 1.053.
     - serious
     - Open. Equal drain voltages for the replica sinks, and room for XMPN.
     - The reader's bias operating-point deck.
   * - X8
     - The layout did not yet draw the new devices, so the extracted core would have simulated the old stage and the core's LVS would fail.
     - serious
     - The stage is not merged.
     - ``signoff run signoff/core.toml``.
   * - X9
     - tt: 1.241 mW with the 100 mV tone and 1.455 mW with a 150 mV tone, the supply current of the stage growing with the square of the tone.
     - minor
     - Open, with X7.
     - ``whole`` at tt on the schematic, ``power_mw`` and ``power_150mv_mw``.
   * - X10
     - The stage's description given to the reader did not match its cells in several sizes and currents.
     - minor
     - The note on the push-pull buffer gives the cells' sizes.
     - Reading the note against the cells.

Cases from later runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - ss_cold, 0.1 pF on ``vout``: f0 18.71 MHz. Regular park switches left the plates floating, carrying a fifth of each code step onto ``vc``.
     - serious
     - lvt park switches, ``CODE_OFFSET`` 3.
     - ``f0_load_phase``, 19.60 to 20.71 MHz.
   * - L2
     - The datasheet let a stored code be reused anywhere and aligned the tone to the clock without saying where.
     - minor
     - Reuse only at the supply and temperature of calibration. Tone aligned at the clock leaf's input, 0.63% of f0 per 100 ps.
     - Datasheet, Calibration.
   * - L3
     - ff_cold, schematic with estimated wire loads, no load: code 0 at 16.24 MHz. The DAC's bottom was set on the extracted core, whose C1 and C2 read 4.5% high.
     - serious
     - The string sized for 140 uS at code 0, not 155 uS.
     - ``lowbiq_schematic``'s ``span_low``, 15.42 MHz.
