`timescale 1ns / 1ps

module lowbiq_cal_reset_tb;

  localparam real HALF_PERIOD = 6.25;
  localparam int  RUN_EDGES   = 200;

  logic       clk       = 1'b0;
  logic       clock_run = 1'b0;
  logic       rst_n;                // unknown until driven, as at power-up
  logic       cal_en    = 1'b1;
  logic       cmp       = 1'b0;
  logic [5:0] trim      = 6'b101101;
  logic [5:0] code;
  logic       cmp_en, vc_bridge, boot_park, cal_done, cal_err;
  logic [15:0] lfsr     = 16'hace1;

  int unknown_outputs = 0;
  int checks          = 0;

  always #(HALF_PERIOD)
    if (clock_run) clk = !clk;

  lowbiq_cal dut (.*);

  // Comparator stand-in, a fixed-seed LFSR
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  <= #0.3 lfsr[0];
  end

  task automatic check_outputs(input string where);
    logic [10:0] outputs;
    int unknown;
    outputs = {code, cmp_en, vc_bridge, boot_park, cal_done, cal_err};
    unknown = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown = unknown + 1;
    if (unknown > 0 && unknown_outputs == 0)
      $display("first unknown output %s: code %b cmp_en %b vc_bridge %b boot_park %b cal_done %b cal_err %b",
               where, code, cmp_en, vc_bridge, boot_park, cal_done, cal_err);
    unknown_outputs = unknown_outputs + unknown;
    checks = checks + 1;
  endtask

  task automatic run_checked(input int edges, input string where);
    repeat (edges) begin
      @(negedge clk);
      check_outputs(where);
    end
  endtask

  initial begin
    // Reset without a clock
    rst_n = 1'b0;
    #1.0 check_outputs("in reset before the first clock edge");
    cal_en = 1'b0;
    #1.0 check_outputs("in reset with cal_en low, no clock");
    cal_en = 1'b1;

    clock_run = 1'b1;
    run_checked(4, "in reset");
    #2.0 rst_n = 1'b1;
    run_checked(RUN_EDGES, "calibrating");

    // Reset asserted mid-calibration
    rst_n = 1'b0;
    #0.1 check_outputs("at reset assertion");
    run_checked(3, "in reset");
    #2.0 rst_n = 1'b1;
    run_checked(70, "calibrating after a second reset");

    cal_en = 1'b0;
    #0.1 check_outputs("at cal_en low");
    run_checked(10, "with cal_en low");
    cal_en = 1'b1;
    run_checked(RUN_EDGES, "calibrating after cal_en");

    $display("%s reset: %0d unknown output bits in %0d checks of 11 outputs",
             unknown_outputs == 0 ? "PASS" : "FAIL", unknown_outputs, checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
