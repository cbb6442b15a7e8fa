`timescale 1ns / 1ps

module lowbiq_cal_tb;
  import lowbiq_model_pkg::*;

  localparam real HALF_PERIOD  = 6.25;
  localparam real STEP_RATIO   = 1.019;
  localparam int  CAL_CYCLES   = 152;
  localparam int  SYNC_EDGES   = 2;
  localparam int  DONE_EDGE    = SYNC_EDGES + CAL_CYCLES;  // DUT edges from rst_n release
  localparam int  TIMEOUT      = 400;
  localparam int  HOLD_EDGES   = 24;                       // watched after cal_done
  localparam int  RESET_EDGES  = 16;

  // CLOCKS AND PORTS
  logic       bench_clk = 1'b0;
  logic       dut_clk   = 1'b0;
  logic       clock_run = 1'b1;
  real        skew_ns   = 0.0;   // clock tree delay of the controller

  logic       rst_n;               // unknown until the first reset, as at power-up
  logic       cal_en = 1'b1;
  logic [5:0] trim   = 6'b010101;
  logic       cmp;
  logic [5:0] code;
  logic       cmp_en, vc_bridge, boot_park, cal_done, cal_err;

  logic [5:0] code_shipped, code_minus, code_floor, code_ceiling;

  always #(HALF_PERIOD)
    if (clock_run) bench_clk = !bench_clk;

  always @(bench_clk)
    dut_clk <= #(skew_ns) bench_clk;

  // The search alone, so that the found code compares with the model's ideal code
  lowbiq_cal #(.CODE_OFFSET(0)) dut (
    .clk(dut_clk), .rst_n, .cal_en, .cmp, .trim, .code,
    .cmp_en, .vc_bridge, .boot_park, .cal_done, .cal_err);

  lowbiq_analog_model analog (
    .clk(bench_clk), .cmp_en, .code, .vc_bridge, .cmp);

  // Copies that see the same comparator and differ only in CODE_OFFSET
  lowbiq_cal dut_shipped (
    .clk(dut_clk), .rst_n, .cal_en, .cmp, .trim, .code(code_shipped),
    .cmp_en(), .vc_bridge(), .boot_park(), .cal_done(), .cal_err());

  lowbiq_cal #(.CODE_OFFSET(-5)) dut_minus (
    .clk(dut_clk), .rst_n, .cal_en, .cmp, .trim, .code(code_minus),
    .cmp_en(), .vc_bridge(), .boot_park(), .cal_done(), .cal_err());

  lowbiq_cal #(.CODE_OFFSET(-40)) dut_floor (
    .clk(dut_clk), .rst_n, .cal_en, .cmp, .trim, .code(code_floor),
    .cmp_en(), .vc_bridge(), .boot_park(), .cal_done(), .cal_err());

  lowbiq_cal #(.CODE_OFFSET(40)) dut_ceiling (
    .clk(dut_clk), .rst_n, .cal_en, .cmp, .trim, .code(code_ceiling),
    .cmp_en(), .vc_bridge(), .boot_park(), .cal_done(), .cal_err());

  // MONITORS
  bit   checking;
  int   dut_edges, done_edge;
  int   protocol_errors, unknown_outputs, read_errors;
  int   rising_reads, rising_errors;
  real  last_negedge;
  logic previous_bridge;
  logic [5:0] done_code;

  task automatic clear_monitors;
    dut_edges       = 0;
    done_edge       = 0;
    protocol_errors = 0;
    unknown_outputs = 0;
    read_errors     = 0;
    rising_reads    = 0;
    rising_errors   = 0;
    analog.clear_record();
  endtask

  always @(posedge dut_clk) begin
    int e;
    if (rst_n === 1'b1) dut_edges = dut_edges + 1;

    // What a read at this rising edge would take
    e = analog.edge_index - 1;
    if (checking && e >= 0 && analog.fired[e % HISTORY]) begin
      rising_reads = rising_reads + 1;
      if (cmp !== analog.result[e % HISTORY]) rising_errors = rising_errors + 1;
    end

    if (checking && done_edge > 0 && (cmp_en !== 1'b0 || vc_bridge !== 1'b0 || code !== done_code))
      protocol_errors = protocol_errors + 1;
  end

  always @(negedge dut_clk) begin
    int e;
    last_negedge = $realtime;
    if (checking) begin
      // Icarus gives $isunknown of a concatenation as 1, so the reduction is used.
      if ((^{code, cmp_en, vc_bridge, boot_park, cal_done, cal_err}) === 1'bx)
        unknown_outputs = unknown_outputs + 1;

      // The controller takes cmp at this edge
      e = analog.edge_index;
      if (analog.fired[e % HISTORY] && cmp !== analog.result[e % HISTORY])
        read_errors = read_errors + 1;

      if (boot_park !== (vc_bridge | previous_bridge))
        protocol_errors = protocol_errors + 1;
    end
    previous_bridge = vc_bridge;
  end

  always @(cmp_en)
    if (checking && rst_n === 1'b1 && $realtime != last_negedge)
      protocol_errors = protocol_errors + 1;

  always @(posedge cal_done)
    if (checking && done_edge == 0) begin
      done_edge = dut_edges;
      #0.01 done_code = code;
    end

  // SEQUENCES
  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string seen);
    if (ok) passed = passed + 1;
    else    failed = failed + 1;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, seen);
  endtask

  task automatic configure(input real f0_mid);
    analog.f0_mid    = f0_mid;
    analog.amplitude = 0.1;
    analog.offset    = 0.0;
    analog.aperture_ns = 0.0;
    analog.delay_ns  = 0.3;
    analog.mode      = NORMAL;
    skew_ns          = 0.0;
  endtask

  task automatic hold_reset;
    checking = 1'b0;
    rst_n    = 1'b0;
    repeat (RESET_EDGES) @(posedge bench_clk);
  endtask

  // Releases rst_n mid-cycle, so that the synchronised release lands at the given quadrant.
  task automatic release_at(input int quadrant);
    do @(posedge bench_clk);
    while ((analog.edge_index + SYNC_EDGES) % 4 != quadrant);
    #3.0;
    clear_monitors();
    checking = 1'b1;
    rst_n    = 1'b1;
  endtask

  task automatic wait_done;
    int edges;
    edges = 0;
    while (cal_done !== 1'b1 && edges < TIMEOUT) begin
      @(posedge dut_clk);
      edges = edges + 1;
    end
    repeat (HOLD_EDGES) @(posedge dut_clk);
    checking = 1'b0;
  endtask

  function automatic real ideal_code(input real f0_mid);
    return 32.0 + $ln(20.0e6 / f0_mid) / $ln(STEP_RATIO);
  endfunction

  // Real code at which out at the 90 degree edge, as the comparator samples it, equals level
  function automatic real code_at_level(input real f0_mid, input real level);
    real low, high, middle, f0, late;
    low  = 0.0;
    high = 63.0;
    late = 2.0 * 3.14159265358979 * 20.0e6 * analog.aperture_ns * 1.0e-9;
    repeat (40) begin
      middle = 0.5 * (low + high);
      f0 = f0_mid * STEP_RATIO ** (middle - 32.0);
      if (analog.amplitude * analog.gain_at(f0) * $cos(analog.lag_at(f0) - late) < level) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic logic [5:0] offset_code(input logic [5:0] found, input int offset);
    int sum;
    sum = int'(found) + offset;
    return sum < 0 ? 6'd0 : sum > 63 ? 6'd63 : 6'(sum);
  endfunction

  // Acquisition fires twice in each quadrant, and the trials at 90 and 270 degrees only.
  task automatic check_calibration(input string name, input real lowest, input real highest,
                                   input bit expect_error, input int expect_done_edge,
                                   input bit condition, input string extra);
    bit ok;
    int trial_firings;
    string seen;

    trial_firings = expect_error ? 2 : 20;
    ok = condition && done_edge == expect_done_edge && cal_done === 1'b1
         && cal_err === expect_error && $itor(code) >= lowest && $itor(code) <= highest
         && analog.quadrant_firings[0] == 2 && analog.quadrant_firings[2] == 2
         && analog.quadrant_firings[1] == trial_firings && analog.quadrant_firings[3] == trial_firings
         && protocol_errors == 0 && unknown_outputs == 0 && read_errors == 0;

    seen = $sformatf("code %0d (allowed %0.2f to %0.2f), cal_err %0d, cal_done at edge %0d after rst_n release (expected %0d), %0d firings (%0d/%0d/%0d/%0d at 0/90/180/270), %0d read errors, %0d protocol errors, %0d unknown%s",
                     code, lowest, highest, cal_err, done_edge, expect_done_edge, analog.firings,
                     analog.quadrant_firings[0], analog.quadrant_firings[1],
                     analog.quadrant_firings[2], analog.quadrant_firings[3],
                     read_errors, protocol_errors, unknown_outputs, extra);
    report(name, ok, seen);
  endtask

  task automatic calibrate(input string name, input real f0_mid, input int quadrant);
    real ideal;
    hold_reset();
    release_at(quadrant);
    wait_done();
    ideal = ideal_code(f0_mid);
    check_calibration(name, ideal - 1.0, ideal + 1.0, 1'b0, DONE_EDGE, 1'b1,
                      $sformatf(", f0 at 100000 %0.2f MHz", f0_mid * 1.0e-6));
  endtask

  // CASES
  initial begin
    real ideal, lowest, highest, middle, quarter, searched;
    bit  ok;
    int  mismatches, quadrant, edges_seen;
    logic [5:0] first_code;

    configure(20.0e6);
    calibrate("nominal", 20.0e6, 0);

    // CODE OFFSET
    ok = code_minus == code - 6'd5 && code_floor == 6'd0 && code_ceiling == 6'd63
         && code_shipped == offset_code(code, dut_shipped.CODE_OFFSET);
    report("code offset", ok, $sformatf("found %0d, CODE_OFFSET -5 gives %0d, -40 gives %0d, 40 gives %0d, the shipped %0d gives %0d",
                                       code, code_minus, code_floor, code_ceiling,
                                       dut_shipped.CODE_OFFSET, code_shipped));

    // The comparator samples out 0.35 ns after its clock edge, as the clock leaf and the comparator
    // do at tt, so the search alone finds f0 low and the shipped offset must bring it back.
    configure(20.0e6);
    analog.aperture_ns = 0.35;
    hold_reset();
    release_at(1);
    wait_done();
    ideal    = ideal_code(20.0e6);
    searched = code_at_level(20.0e6, 0.0);
    check_calibration("shipped offset, 0.35 ns aperture", searched - 1.0, searched + 1.0, 1'b0, DONE_EDGE,
                      $itor(code_shipped) >= ideal - 1.0 && $itor(code_shipped) <= ideal + 1.0,
                      $sformatf(", crossing as sampled at %0.2f, the shipped offset gives %0d (allowed %0.2f to %0.2f)",
                                searched, code_shipped, ideal - 1.0, ideal + 1.0));

    // ENDS OF THE RANGE
    configure(40.0e6);
    hold_reset();
    release_at(2);
    wait_done();
    check_calibration("found code 0, f0 40 MHz at 100000", 0.0, 0.0, 1'b0, DONE_EDGE,
                      code_shipped == offset_code(6'd0, dut_shipped.CODE_OFFSET) && code_minus == 6'd0,
                      $sformatf(", the shipped offset gives %0d, CODE_OFFSET -5 gives %0d", code_shipped, code_minus));

    configure(11.25e6);
    hold_reset();
    release_at(3);
    wait_done();
    ideal = ideal_code(11.25e6);
    check_calibration("found code 62, f0 11.25 MHz at 100000", 62.0, 62.0, 1'b0, DONE_EDGE,
                      code_shipped == offset_code(6'd62, dut_shipped.CODE_OFFSET) && code_ceiling == 6'd63,
                      $sformatf(", ideal %0.2f, the shipped offset gives %0d", ideal, code_shipped));

    // f0 OFF NOMINAL
    configure(17.5e6);
    calibrate("f0 low", 17.5e6, 1);
    configure(22.5e6);
    calibrate("f0 high", 22.5e6, 2);
    configure(15.0e6);
    calibrate("f0 15 MHz at 100000", 15.0e6, 3);
    configure(25.0e6);
    calibrate("f0 25 MHz at 100000", 25.0e6, 0);

    // RELEASE PHASE
    for (quadrant = 0; quadrant < 4; quadrant++) begin
      configure(18.4e6);
      calibrate($sformatf("release at %0d degrees", 90 * quadrant), 18.4e6, quadrant);
    end

    // MID-CALIBRATION RESET
    configure(21.3e6);
    hold_reset();
    release_at(1);
    repeat (70) @(posedge dut_clk);
    #2.0 rst_n = 1'b0;
    #0.1 ok = code == 6'b111111 && cal_done === 1'b0 && cmp_en === 1'b0 && vc_bridge === 1'b1
              && boot_park === 1'b1;
    checking = 1'b0;
    repeat (3) @(posedge bench_clk);
    release_at(3);
    wait_done();
    ideal = ideal_code(21.3e6);
    check_calibration("mid-calibration reset", ideal - 1.0, ideal + 1.0, 1'b0, DONE_EDGE, ok,
                      ok ? ", reset state at once" : ", no reset state at once");

    // SYNCHRONISER
    // The first stage is held one more edge, as if it resolved late from a release inside
    // its recovery window. Calibration must not depend on that count.
    configure(19.2e6);
    hold_reset();
    release_at(0);
    #(2.0 * HALF_PERIOD - 4.0) force dut.reset_sync = 2'b00;
    #2.0 release dut.reset_sync;
    wait_done();
    ideal = ideal_code(19.2e6);
    check_calibration("synchroniser one edge late", ideal - 1.0, ideal + 1.0, 1'b0, DONE_EDGE + 1,
                      1'b1, ", synchronised release at 90 degrees");

    configure(19.2e6);
    hold_reset();
    release_at(0);
    edges_seen = 0;
    while (vc_bridge === 1'b1 && edges_seen < TIMEOUT) begin
      @(posedge dut_clk);
      #0.1 edges_seen = edges_seen + 1;
    end
    wait_done();
    check_calibration("synchroniser present", ideal - 1.0, ideal + 1.0, 1'b0, DONE_EDGE,
                      edges_seen == SYNC_EDGES + 8,
                      $sformatf(", bridge opened %0d edges after rst_n release (expected %0d)",
                                edges_seen, SYNC_EDGES + 8));

    // MISSING SINE
    configure(20.0e6);
    analog.mode = STUCK_LOW;
    hold_reset();
    release_at(2);
    wait_done();
    check_calibration("missing sine, comparator stuck low", 32.0, 32.0, 1'b1, DONE_EDGE, 1'b1, "");

    configure(20.0e6);
    analog.mode = STUCK_HIGH;
    hold_reset();
    release_at(1);
    wait_done();
    check_calibration("missing sine, comparator stuck high", 32.0, 32.0, 1'b1, DONE_EDGE, 1'b1, "");

    // COMPARATOR TIMING
    configure(23.0e6);
    analog.delay_ns = 4.0;
    hold_reset();
    release_at(3);
    wait_done();
    ideal = ideal_code(23.0e6);
    check_calibration("late comparator, 4 ns", ideal - 1.0, ideal + 1.0, 1'b0, DONE_EDGE, 1'b1, "");

    // The output changes again 0.2 ns after the next rising edge, and the controller's clock
    // arrives 0.5 ns after the comparator's.
    configure(16.5e6);
    analog.mode = RACE;
    skew_ns     = 0.5;
    hold_reset();
    release_at(2);
    wait_done();
    ideal = ideal_code(16.5e6);
    check_calibration("comparator changes after the next rising edge", ideal - 1.0, ideal + 1.0,
                      1'b0, DONE_EDGE, rising_errors > 0,
                      $sformatf(", a rising-edge read would take %0d of %0d results wrong",
                                rising_errors, rising_reads));

    // DEAD BAND
    // Pairs inside the dead band read the same sign and tie, and a tie ends the search at the tied
    // code. At 20 MHz the first trial code, 100000, is the band's middle, so the code must stay in
    // the middle half of the band whatever the sign of the offset.
    for (int sign = 1; sign >= -1; sign -= 2) begin
      configure(20.0e6);
      analog.offset = 5.0e-3 * sign;
      hold_reset();
      release_at(0);
      wait_done();
      lowest  = code_at_level(20.0e6, -5.0e-3);
      highest = code_at_level(20.0e6, 5.0e-3);
      middle  = 0.5 * (lowest + highest);
      quarter = 0.25 * (highest - lowest);
      check_calibration($sformatf("offset %0d mV in the dead band", 5 * sign), middle - quarter,
                        middle + quarter, 1'b0, DONE_EDGE, analog.same_sign > 0,
                        $sformatf(", dead band %0.2f to %0.2f, %0d pairs read the same sign",
                                  lowest, highest, analog.same_sign));
    end

    // Off the band's middle the search ends at the first trial code inside the band, which must not
    // depend on the sign of the offset.
    for (int sign = 1; sign >= -1; sign -= 2) begin
      configure(18.9e6);
      analog.offset = 5.0e-3 * sign;
      hold_reset();
      release_at(2);
      wait_done();
      lowest  = code_at_level(18.9e6, -5.0e-3);
      highest = code_at_level(18.9e6, 5.0e-3);
      if (sign > 0) first_code = code;
      check_calibration($sformatf("offset %0d mV in the dead band, f0 18.9 MHz at 100000", 5 * sign),
                        lowest, highest, 1'b0, DONE_EDGE, analog.same_sign > 0 && code == first_code,
                        $sformatf(", dead band %0.2f to %0.2f, %0d with the offset of +5 mV",
                                  lowest, highest, first_code));
    end

    // CAL_EN LOW
    @(negedge bench_clk);
    clock_run  = 1'b0;
    cal_en     = 1'b0;
    mismatches = 0;
    for (int value = 0; value < 64; value += 7) begin
      trim = value[5:0];
      #0.01;
      if (code !== trim || cmp_en !== 1'b0 || vc_bridge !== 1'b0 || boot_park !== 1'b0
          || cal_done !== 1'b0 || cal_err !== 1'b0)
        mismatches = mismatches + 1;
    end
    rst_n = 1'b1;
    trim  = 6'd11;
    #0.01 if (code !== 6'd11) mismatches = mismatches + 1;
    report("cal_en low, code follows trim", mismatches == 0,
           $sformatf("%0d mismatches over 11 trim values with the clock stopped", mismatches));
    clock_run = 1'b1;
    cal_en    = 1'b1;

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
