`timescale 1ns/1ps
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] fd,
  output logic [3:0] trim,
  output logic       cal,
  output logic       done,
  output logic       err
);

  // largest measured trim step of one half (ff_hot, code 15)
  localparam real STEP_MHZ = 0.21;

  localparam real CENTRE_MHZ     = 2.0;
  localparam real COUNTS_PER_MHZ = 12.8;

  localparam logic [4:0] SETTLE = 5'd3;
  localparam logic [4:0] WINDOW = 5'd16;
  localparam logic [4:0] DECIDE = SETTLE + WINDOW;

  // A bit is cleared once the whole-number count passes THRESHOLD + 0.5, and
  // the search stops up to one step below that point, so the switching point
  // is put half a step above the centre: floor(12.8 x (2.0 + step / 2)).
  localparam logic [6:0] THRESHOLD = 7'($rtoi(COUNTS_PER_MHZ * (CENTRE_MHZ + STEP_MHZ / 2.0)));

  // broken-converter limits
  localparam logic [6:0] SUM_LOW   = 7'd8;
  localparam logic [6:0] SUM_HIGH  = 7'd48;
  localparam logic [5:0] HALF_LOW  = 6'd2;  // 0.31 MHz of one half; a working half shows 2 or more in every trial
  localparam logic [5:0] SPREAD    = 6'd5;  // 0.78 MHz between the halves; a 0.2 MHz pair offset with rounding reads 5 at most

  logic [4:0] cyc;
  logic [1:0] bit_i;
  logic [5:0] count_p, count_n;
  logic [6:0] count;
  logic [5:0] spread;
  logic       step_sound, sound;

  assign count  = {1'b0, count_p} + {1'b0, count_n};
  assign spread = (count_p > count_n) ? count_p - count_n : count_n - count_p;
  assign step_sound = (count_p >= HALF_LOW) && (count_n >= HALF_LOW) && (spread <= SPREAD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim    <= 4'b1000;
      cal     <= 1'b1;
      done    <= 1'b0;
      err     <= 1'b0;
      cyc     <= 5'd0;
      bit_i   <= 2'd3;
      count_p <= 6'd0;
      count_n <= 6'd0;
      sound   <= 1'b1;
    end else if (!done) begin
      if (cyc == DECIDE) begin
        if (count > THRESHOLD)
          trim[bit_i] <= 1'b0;
        sound <= sound && step_sound;
        if (bit_i == 2'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
          // Decided through the if so that an unknown count (fd unknown in
          // simulation) raises ERR instead of leaving it unknown.
          if (sound && step_sound && count >= SUM_LOW && count <= SUM_HIGH)
            err <= 1'b0;
          else
            err <= 1'b1;
        end else begin
          trim[bit_i - 2'd1] <= 1'b1;
          bit_i <= bit_i - 2'd1;
        end
        cyc     <= 5'd0;
        count_p <= 6'd0;
        count_n <= 6'd0;
      end else begin
        if (cyc >= SETTLE) begin
          count_p <= count_p + {5'd0, fd[0]} + {5'd0, fd[1]};
          count_n <= count_n + {5'd0, fd[2]} + {5'd0, fd[3]};
        end
        cyc <= cyc + 5'd1;
      end
    end
  end

endmodule
