`timescale 1ns/1ps
// d_cosim takes one input and one output vector, the first node of each
// bracketed list as the MSB: din = {clk, rst_n, fd[3:0]},
// dout = {trim[3:0], cal, done, err}
module cal_ctrl_cosim (
  input  logic [5:0] din,
  output logic [6:0] dout
);
  integer file;

  cal_ctrl u_cal_ctrl (
    .clk   (din[5]),
    .rst_n (din[4]),
    .fd    (din[3:0]),
    .trim  (dout[6:3]),
    .cal   (dout[2]),
    .done  (dout[1]),
    .err   (dout[0])
  );

  // the code at DONE, for the bench to start its held-code decks early
  always @(posedge dout[1]) begin
    file = $fopen("done.txt", "w");
    $fdisplay(file, "%0d", dout[6:3]);
    $fclose(file);
  end
endmodule
