`timescale 1ns/1ps
// d_cosim takes one input and one output vector, the first node of each
// bracketed list as the MSB: din = {clk, rst_n, sleep, fd[3:0]},
// dout = {trim[3:0], cal, en, done, err}
module cal_ctrl_cosim (
  input  logic [6:0] din,
  output logic [7:0] dout
);
  logic [3:0] fd_out;

  gonbeat_dig u_dig (
    .clk   (din[6]),
    .rst_n (din[5]),
    .sleep (din[4]),
    .fd    (din[3:0]),
    .trim  (dout[7:4]),
    .cal   (dout[3]),
    .en    (dout[2]),
    .done  (dout[1]),
    .err   (dout[0]),
    .dout  (fd_out)
  );
endmodule
