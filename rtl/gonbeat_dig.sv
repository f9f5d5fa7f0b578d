`timescale 1ns/1ps
module gonbeat_dig (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic [3:0] fd,
  output logic [3:0] trim,
  output logic       cal,
  output logic       en,
  output logic       done,
  output logic       err,
  output logic [3:0] dout
);

  // reset synchroniser: asserted at once, released on the second edge
  logic [1:0] reset_chain;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_chain <= 2'b00;
    else
      reset_chain <= {reset_chain[0], 1'b1};
  end

  assign run_n = reset_chain[1];

  // sleep synchroniser
  // It has no reset: it only holds samples of the pin, and it fills within
  // the two edges that the reset synchroniser takes to release.
  logic [1:0] sleep_chain;
  logic       asleep;

  always_ff @(posedge clk)
    sleep_chain <= {sleep_chain[0], sleep};

  assign asleep = sleep_chain[1];

  cal_ctrl search (
    .clk   (clk),
    .rst_n (run_n),
    .sleep (asleep),
    .fd    (fd),
    .trim  (trim),
    .cal   (cal),
    .en    (en),
    .done  (done),
    .err   (err)
  );

  // output register
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      dout <= 4'd0;
    else
      dout <= fd;
  end

endmodule
