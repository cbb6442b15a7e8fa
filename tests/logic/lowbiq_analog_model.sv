`timescale 1ns / 1ps

package lowbiq_model_pkg;
  typedef enum int {NORMAL, STUCK_LOW, STUCK_HIGH, RACE} comparator_mode_t;
  localparam int HISTORY = 16384;  // firings kept, by edge_index
endpackage

module lowbiq_analog_model
  import lowbiq_model_pkg::*;
(
  input  logic       clk,        // sine reference and comparator clock
  input  logic       cmp_en,
  input  logic [5:0] code,
  input  logic       vc_bridge,
  output logic       cmp);

  localparam real SINE_HZ      = 20.0e6;
  localparam real STEP_RATIO   = 1.019;   // f0 per code step
  localparam real Q            = 1.0;
  localparam real ZERO_PHASE   = -6.25;   // ns, where edge_index 0 would be
  localparam real SETTLE_NS    = 10.0;    // vc time constant with the bridge closed
  localparam real UPDATE_NS    = 0.25;

  // SETTINGS
  real   f0_mid       = 20.0e6;  // f0 at code 100000
  real   amplitude    = 0.1;     // V at the input
  real   offset       = 0.0;     // V, referred to out
  real   aperture_ns  = 0.0;     // firing edge to the instant the comparator samples
  real   delay_ns     = 0.3;     // firing edge to result
  real   change_ns    = 0.2;     // next rising edge to the second change, RACE mode
  comparator_mode_t mode = NORMAL;

  // RECORD
  int    edge_index   = 0;
  int    firings      = 0;
  int    same_sign    = 0;       // firings half a period apart that read the same
  int    quadrant_firings [4];   // edge_index modulo 4 is the sine quadrant
  bit    fired  [HISTORY];
  logic  result [HISTORY];
  int    last_fire_edge = -100;
  logic  last_result;

  real   log_f0;

  function automatic real log_f0_target(input logic [5:0] value);
    return $ln(f0_mid) + ($itor(value) - 32.0) * $ln(STEP_RATIO);
  endfunction

  function automatic real lag_at(input real f0);
    real x;
    x = SINE_HZ / f0;
    return $atan2(x / Q, 1.0 - x * x);
  endfunction

  function automatic real gain_at(input real f0);
    real x;
    x = SINE_HZ / f0;
    return 1.0 / $sqrt((1.0 - x * x) ** 2 + (x / Q) ** 2);
  endfunction

  function automatic real out_at(input real t_ns);
    real f0, input_phase;
    f0 = $exp(log_f0);
    input_phase = 2.0 * 3.14159265358979 * SINE_HZ * (t_ns - ZERO_PHASE) * 1.0e-9;
    return amplitude * gain_at(f0) * $sin(input_phase - lag_at(f0));
  endfunction

  task automatic clear_record;
    firings        = 0;
    same_sign      = 0;
    foreach (quadrant_firings[q]) quadrant_firings[q] = 0;
    last_fire_edge = -100;
  endtask

  // FILTER
  // The gate voltage, and with it f0, follows the DAC only while the bridge is closed.
  initial log_f0 = log_f0_target(6'b111111);

  always #(UPDATE_NS)
    if (vc_bridge === 1'b1)
      log_f0 = log_f0 + (log_f0_target(code) - log_f0) * (UPDATE_NS / SETTLE_NS);

  // COMPARATOR
  logic latch;

  initial latch = 1'b0;

  always @(posedge clk) begin
    logic value;
    edge_index = edge_index + 1;
    if (mode == RACE && edge_index - last_fire_edge == 1)
      latch <= #(change_ns) !last_result;
    fired[edge_index % HISTORY] = 1'b0;
    if (cmp_en === 1'b1) begin
      value = out_at($realtime + aperture_ns) - offset > 0.0;
      if (mode == STUCK_LOW)  value = 1'b0;
      if (mode == STUCK_HIGH) value = 1'b1;
      fired[edge_index % HISTORY]  = 1'b1;
      result[edge_index % HISTORY] = value;
      firings = firings + 1;
      quadrant_firings[edge_index % 4] = quadrant_firings[edge_index % 4] + 1;
      if (edge_index - last_fire_edge == 2 && value == last_result)
        same_sign = same_sign + 1;
      last_fire_edge = edge_index;
      last_result    = value;
      latch <= #(delay_ns) value;
    end
  end

  assign cmp = mode == STUCK_LOW ? 1'b0 : mode == STUCK_HIGH ? 1'b1 : latch;

endmodule
