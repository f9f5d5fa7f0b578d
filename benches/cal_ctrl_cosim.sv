`timescale 1ns/1ps
// Thin wrapper of rtl/cal_ctrl.sv for ngspice's d_cosim (Icarus, ivlng):
// one input vector and one output vector. d_cosim maps the first node of
// each bracketed list to the vector's MSB.
//   din  = {clk, rst_n, fd[3:0]}             (6 bits)
//   dout = {trim[3:0], cal, done, err}       (7 bits)
module cal_ctrl_cosim (
  input  logic [5:0] din,
  output logic [6:0] dout
);
  cal_ctrl u_cal_ctrl (
    .clk   (din[5]),
    .rst_n (din[4]),
    .fd    (din[3:0]),
    .trim  (dout[6:3]),
    .cal   (dout[2]),
    .done  (dout[1]),
    .err   (dout[0])
  );
endmodule
