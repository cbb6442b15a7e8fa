Design review
=============

The plan was read against the specification before the first circuit, and again later for three more cases. Each finding below keeps its failing case, its severity, what the design does about it and the bench or run that covers it here. Figures come from ``signoff run signoff/lowbiq.toml`` on the schematic unless a row names another run.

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
     - ``whole`` prints ``decision_mean_mv`` at every corner, over the last two decision pairs of the last trial. With the bootstrap it is 1.8 to 2.7 mV over the five corners, 7.0 mV at ss_low_rc_cold and -2.3 to 4.8 mV over the ten mismatch samples. The first pair of each trial is decided before the bootstrap plates return and still sees the 14 mV of the filter without a bootstrap (``doc/notes/decision_edges_bootstrap.md``). The f0 mismatch row is open, and its low sample comes from the first trial's vc (S2).
   * - R2
     - Rectification in the vcr moves the calibration point by about 3%.
     - serious
     - The same bootstrap.
     - ``whole`` prints ``cal_shift_pct``, the large-signal against small-signal f0 difference. The ``swing`` bench runs the filter loop with the vcr and with a linear resistor side by side. With the bootstrap the vcr still expands, by 2.5 to 7.3 degrees of lag at 100 mV with an ideal VDIBA in exploratory runs, most at low capacitance, and the VDIBA is sized to cancel it (see R5 and the compression note).
   * - R3
     - Veff at 20 MHz does not cancel over corners, so code 63 misses 24 MHz at slow-hot and code 0 misses 16 MHz at fast-cold.
     - fatal
     - Five corners, a geometric string in channel conductance and a bottom tap near Vt.
     - ``span`` at five corners. Code 0 gives 14.6 MHz at ff_cold and code 63 gives 25.1 MHz at ss_hot. ``make crossings`` runs ``span`` and ``whole`` at six crossings of the supply, temperature and passive ranges as well (``doc/crossings.rst``).
   * - R4
     - An nfet_01v8 pair leaves no tail headroom at ss_cold.
     - fatal
     - nfet_01v8_lvt pair. The class AB pair has no tail, and its sources sit on the followers' outputs.
     - ``vdiba_op`` prints ``source_v``, the lower of the two follower outputs: 0.20 V at ss_cold, 0.27 V at tt. The q row.
   * - R5
     - gm compression at 141 mV differential makes the small-signal f0 land high.
     - serious
     - The single pair and then a doublet of crossed pairs compressed, but the inverting buffer compresses more and the vcr expands (S3, R2). The input stage is now a class AB pair with flipped voltage followers, sized to expand at the calibration swing as much as the buffer compresses, and the bootstrap's plate switches are lvt. The controller still takes one code off the code it finds, about 1.6% of f0.
     - ``whole`` prints ``cal_shift_pct``: -2.2% to -1.1% at the five corners and 2.6% at ss_low_rc_cold, against -1.6% to 5.1% and 11.8% with the doublet (``signoff sim signoff/lowbiq.toml whole --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold``). The f0 row is missed at tt, ss_cold and ss_hot (18.45 to 18.90 MHz), because the one-code correction now adds to a small negative shift and to the dead band of R1. ``swing`` at eleven corners: the lag at 100 mV is within 1.5 degrees of its 10 mV value except at ss_low_rc_cold (3.5 degrees).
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
     - Clocked from ``clk`` through two sized inverters, enable on the tail.
     - ``comparator`` bench prints ``aperture_ps``: 270 ps at tt, 376 ps at ss_cold and 212 ps at ff_hot, which lowers f0 by 1.7 to 2.4%.
   * - R9
     - Kickback on ``out`` leaves a residue at the next decision.
     - serious
     - The comparator fires only on decision edges after acquisition, and its reference gate carries 4.8 pF behind 0.6 kOhm.
     - ``comparator`` bench prints ``kick_in_mv``, ``kick_ref_mv``, ``kick_residue_mv`` (-0.76 to +0.32 mV) and ``kick_residue_next_edge_mv``.
   * - R10
     - The controller reads the comparator at the edge that fires it again.
     - serious
     - The comparator is read on the falling edge after each firing.
     - ``make logic-cases``: late comparator and race cases. ``whole`` at ff_hot.
   * - R11
     - Counting the decision phase from reset release fails with a synchroniser, a mid-calibration reset or a missing sine.
     - fatal
     - Phase acquisition from the comparator, ``cal_err`` with code 100000 when no phase is found, and a reset restarts.
     - ``make logic-cases``: release at each of the four phases, mid-calibration reset, synchroniser, missing sine.
   * - R12
     - AC and noise after the transient run at the reset code.
     - minor
     - ``cal_en`` low puts ``trim`` on ``code`` combinationally. ngspice does not evaluate d_cosim in an operating point, so the bench holds the found code at the output cells for the operating points after calibration, and releases it 5 ns into the THD transient, which then takes the code through the controller (``doc/notes/cosim_operating_point.md``).
     - ``whole`` prints ``code_found``, and ``code_thd_min``, ``code_thd_max`` and ``code_ac``, the code at the output cells over and at the end of the unheld THD transient. All are 30 at tt and 45 at ss_cold (``signoff sim signoff/lowbiq.toml whole --corner tt --samples 0``, and with ``--corner ss_cold``). ``make logic-cases``, case ``cal_en low``. ``make cosim-rerun``.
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
     - ``whole`` prints ``vc_decision_mv``, vc against the trial code's DAC voltage at the last two decision pairs of the last trial, and the project's ``bootstrap_charge`` row holds it within 5 mV. It is -1.5 mV at ss_cold to +3.1 mV at ff_cold, and moves by 2.3 mV with the phase of the reset release at tt. ``vc_decision_worst_mv`` gives the worst of the six trials, which is the first at every corner: 7.2 mV at tt and 20.3 mV at ss_cold, left by the DAC's step from the acquisition code (``doc/notes/decision_edges_bootstrap.md``). ``make logic-cases`` checks the ``boot_park`` timing.
   * - S3
     - The inverting buffer nearly cuts off at the calibration amplitude, so the small-signal f0 lands about 6% high.
     - serious
     - Exploratory runs with an ideal transconductor in place of the OTA showed the buffer compressing by 1.0 to 9.7 degrees of lag at 100 mV, most at ss_low_rc_cold, against 1.1 to 2.9 degrees for the doublet. A buffer with a forced-current output and 450 uA in place of 300 uA both did too little, because M6's current runs from a few uA to several hundred over the swing. The class AB pair of R5 expands by about as much, and does so more at -40 C like the buffer. The buffer carries 300 uA.
     - ``whole`` prints ``cal_shift_pct`` at every corner, and the project's ``cal_shift`` row holds it between -3.4% and 6.6%. ``swing`` prints the lag with the vcr and with a linear resistor at 10, 30 and 100 mV.
