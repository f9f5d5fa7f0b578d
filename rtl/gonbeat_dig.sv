`timescale 1ns/1ps
module gonbeat_dig (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] fd,
  output logic [3:0] trim,
  output logic       cal,
  output logic       done,
  output logic       err,
  output logic [3:0] dout
);

  cal_ctrl search (
    .clk   (clk),
    .rst_n (rst_n),
    .fd    (fd),
    .trim  (trim),
    .cal   (cal),
    .done  (done),
    .err   (err)
  );

  // output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dout <= 4'd0;
    else
      dout <= fd;
  end

endmodule
