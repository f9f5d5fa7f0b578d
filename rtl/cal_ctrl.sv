`timescale 1ns/1ps
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic [3:0] fd,
  output logic [3:0] trim,
  output logic       cal,
  output logic       en,
  output logic       done,
  output logic       err
);

  // largest measured trim step of one half (ff_hot, code 15)
  localparam real STEP_MHZ = 0.21;

  localparam real CENTRE_MHZ     = 2.0;
  localparam real COUNTS_PER_MHZ = 12.8;

  // A search start or a wake check waits WAKE clocks with EN high: 10 for
  // the rings to start from the stopped state (1 us) and the 3 that every
  // step gives the tune network to settle.
  localparam logic [5:0] WAKE   = 6'd13;
  localparam logic [5:0] SETTLE = 6'd3;
  localparam logic [5:0] WINDOW = 6'd16;

  // A bit is cleared once the whole-number count passes THRESHOLD + 0.5, and
  // the search stops up to one step below that point, so the switching point
  // is put half a step above the centre: floor(12.8 x (2.0 + step / 2)).
  localparam logic [6:0] THRESHOLD = 7'($rtoi(COUNTS_PER_MHZ * (CENTRE_MHZ + STEP_MHZ / 2.0)));

  // One trim step in counts to the nearest count (2.69 gives 3): a die that
  // has not moved reads its parked count, up to a step below THRESHOLD + 0.5,
  // with up to two counts of window rounding, and must not search again.
  localparam logic [6:0] STEP_COUNTS = 7'($rtoi(COUNTS_PER_MHZ * STEP_MHZ + 0.5));

  // broken-converter limits
  localparam logic [6:0] SUM_LOW   = 7'd8;
  localparam logic [6:0] SUM_HIGH  = 7'd48;
  localparam logic [5:0] HALF_LOW  = 6'd2;  // 0.31 MHz of one half; a working half shows 2 or more in every trial
  localparam logic [5:0] SPREAD    = 6'd5;  // 0.78 MHz between the halves; a 0.2 MHz pair offset with rounding reads 5 at most

  // modes
  localparam logic [1:0] SEARCH = 2'd0;
  localparam logic [1:0] CHECK  = 2'd1;
  localparam logic [1:0] HELD   = 2'd2;

  logic [1:0] mode;
  logic       from_stop;
  logic [5:0] cyc, wait_end;
  logic [1:0] bit_i;
  logic [5:0] count_p, count_n;
  logic [6:0] count;
  logic [5:0] spread;
  logic       step_sound, sound, centred;

  assign wait_end = from_stop ? WAKE : SETTLE;
  assign count  = {1'b0, count_p} + {1'b0, count_n};
  assign spread = (count_p > count_n) ? count_p - count_n : count_n - count_p;
  assign step_sound = (count_p >= HALF_LOW) && (count_n >= HALF_LOW) && (spread <= SPREAD);
  assign centred = (count + STEP_COUNTS >= THRESHOLD) && (count <= THRESHOLD + STEP_COUNTS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode      <= SEARCH;
      from_stop <= 1'b1;
      trim      <= 4'b1000;
      cal       <= 1'b1;
      en        <= 1'b0;
      done      <= 1'b0;
      err       <= 1'b0;
      cyc       <= 6'd0;
      bit_i     <= 2'd3;
      count_p   <= 6'd0;
      count_n   <= 6'd0;
      sound     <= 1'b1;
    end else if (sleep) begin
      // rings stopped; a search starts over on wake, a held code is checked
      en        <= 1'b0;
      cal       <= 1'b1;
      done      <= 1'b0;
      err       <= 1'b0;
      from_stop <= 1'b1;
      cyc       <= 6'd0;
      count_p   <= 6'd0;
      count_n   <= 6'd0;
      if (mode == SEARCH) begin
        trim  <= 4'b1000;
        bit_i <= 2'd3;
        sound <= 1'b1;
      end else begin
        mode <= CHECK;
      end
    end else if (mode != HELD) begin
      en <= 1'b1;
      if (cyc == wait_end + WINDOW) begin
        if (mode == SEARCH) begin
          // trial decision
          if (count > THRESHOLD)
            trim[bit_i] <= 1'b0;
          sound <= sound && step_sound;
          if (bit_i == 2'd0) begin
            mode <= HELD;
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
        end else begin
          // wake check: a broken converter raises ERR, a die off centre
          // searches again from 1000 with its rings running
          if (step_sound && count >= SUM_LOW && count <= SUM_HIGH) begin
            if (centred) begin
              mode <= HELD;
              cal  <= 1'b0;
              done <= 1'b1;
              err  <= 1'b0;
            end else begin
              mode  <= SEARCH;
              trim  <= 4'b1000;
              bit_i <= 2'd3;
              sound <= 1'b1;
            end
          end else begin
            mode <= HELD;
            cal  <= 1'b0;
            done <= 1'b1;
            err  <= 1'b1;
          end
        end
        from_stop <= 1'b0;
        cyc       <= 6'd0;
        count_p   <= 6'd0;
        count_n   <= 6'd0;
      end else begin
        if (cyc >= wait_end) begin
          count_p <= count_p + {5'd0, fd[0]} + {5'd0, fd[1]};
          count_n <= count_n + {5'd0, fd[2]} + {5'd0, fd[3]};
        end
        cyc <= cyc + 6'd1;
      end
    end
  end

endmodule
