`timescale 1ns/1ps
// cal_ctrl: start-up trim search of gonbeat (1.2 V logic, 10 MHz clock).
//
// After reset CAL = 1 and TRIM = 1000. For each bit from bit 3 down to bit 0
// the trial code has that bit set; the controller waits SETTLE cycles, counts
// the ones of fd[3:0] over WINDOW cycles (sum of the popcount per cycle,
// 0 to 64), then decides in one cycle: a count above THRESHOLD clears the bit
// (a higher trim bit gives a higher beat, so more counts), otherwise the bit
// stays; the next lower bit is set as the next trial. After the bit-0
// decision CAL goes low and DONE high, both held until reset. ERR rises with
// DONE when the last count (bit 0's trial) was below ERR_LOW or above
// ERR_HIGH: a dead ring (no counts) or a runaway is never reported as simply
// calibrated (DR3).
//
// fd[3:0] (FD0 = P I, FD1 = P Q, FD2 = N I, FD3 = N Q) come from flip-flops on
// the same clock: each is 1 for one period after its mixer output changed.
//
// Timing: a step is SETTLE + WINDOW + 1 = 20 cycles; DONE rises on the 80th
// rising edge after reset release (limit: 100).
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] fd,
  output logic [3:0] trim,
  output logic       cal,
  output logic       done,
  output logic       err
);

  localparam logic [4:0] SETTLE = 5'd3;   // cycles for the rings, mixers and FDCs to follow a new code
  localparam logic [4:0] WINDOW = 5'd16;  // counting window: 1.6 us, 12.8 counts per MHz (both halves)
  localparam logic [4:0] DECIDE = SETTLE + WINDOW;  // cycle index of the decision (19)

  // Centre: 25.6 counts (2.0 MHz of beat, 12.8 counts per MHz, both halves).
  // The search ends at the highest code whose count is not above THRESHOLD,
  // so the final beat lies up to one trim step below the point where the
  // whole-number count passes THRESHOLD + 0.5. Half a step at the fast corner
  // (0.3 MHz/code) is 1.9 counts: 25.6 + 1.9 - 0.5 = 27 centres the final
  // error. Comparing with 26 left the beat up to a whole step low (review
  // case); 28 left it up to 0.33 MHz high (ctrl_rtl bench, large_step_worst).
  localparam logic [6:0] THRESHOLD = 7'd27;
  localparam logic [6:0] ERR_LOW   = 7'd8;   // fewer counts: dead ring or stuck mixer
  localparam logic [6:0] ERR_HIGH  = 7'd48;  // more counts: runaway beat

  logic [4:0] cyc;     // cycle within the step, 0 .. DECIDE
  logic [1:0] bit_i;   // trim bit under trial, 3 .. 0
  logic [6:0] count;   // ones of fd[3:0] in the window, 0 .. 64
  logic [2:0] ones;    // popcount of fd this cycle, 0 .. 4

  assign ones = {2'b00, fd[0]} + {2'b00, fd[1]} + {2'b00, fd[2]} + {2'b00, fd[3]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim  <= 4'b1000;
      cal   <= 1'b1;
      done  <= 1'b0;
      err   <= 1'b0;
      cyc   <= 5'd0;
      bit_i <= 2'd3;
      count <= 7'd0;
    end else if (!done) begin
      if (cyc == DECIDE) begin
        if (count > THRESHOLD)
          trim[bit_i] <= 1'b0;
        if (bit_i == 2'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
          err  <= (count < ERR_LOW) || (count > ERR_HIGH);
        end else begin
          trim[bit_i - 2'd1] <= 1'b1;
          bit_i <= bit_i - 2'd1;
        end
        cyc   <= 5'd0;
        count <= 7'd0;
      end else begin
        if (cyc >= SETTLE)
          count <= count + {4'b0000, ones};
        cyc <= cyc + 5'd1;
      end
    end
  end

endmodule
