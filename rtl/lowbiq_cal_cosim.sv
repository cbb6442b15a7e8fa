// lowbiq_cal with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module lowbiq_cal_cosim (
  input  logic [9:0]  din,
  output logic [10:0] dout);

  lowbiq_cal calibration (
    .clk       (din[9]),
    .rst_n     (din[8]),
    .cal_en    (din[7]),
    .cmp       (din[6]),
    .trim      (din[5:0]),
    .code      (dout[10:5]),
    .cmp_en    (dout[4]),
    .vc_bridge (dout[3]),
    .boot_park (dout[2]),
    .cal_done  (dout[1]),
    .cal_err   (dout[0]));

endmodule
