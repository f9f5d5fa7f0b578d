`timescale 1ns/1ps
// Bench for rtl/cal_ctrl.sv: the start-up trim search.
//
// A behavioural beat source stands in for the rings, mixers and FDCs: each
// half beats at f_P(code) = a + s*code - off/2 and f_N(code) = a + s*code +
// off/2 (MHz). Each FDC sees a square wave at its half's beat (I and Q 90
// degrees apart), sampled at every rising clk; fd = 1 for one clock where the
// sample changed (a flip-flop output, as the FDC gives it). The phase runs on
// across code changes; the code in force over a clock period is the one
// the controller held during that period.
//
// For each case the bench runs its own plain trim search on the same beat
// source, started from the same state at reset release, and checks:
// TRIM = 1000, CAL = 1 right after reset; DONE within 100 cycles; final TRIM
// equal to the reference; CAL low after DONE; ERR as expected; outputs held
// after DONE; for ordinary laws, the final mean beat (f_P + f_N)/2 within
// the architecture's budget of 2.0 MHz +/-0.3 MHz (half the largest trim
// step, 0.3 MHz/code, plus 2 counts).
// Prints one line per case, then failures, cases and cal_cycles_max.
module tb;

  localparam real TCLK_US        = 0.1;   // 10 MHz clock
  localparam real CENTRE_MHZ     = 2.0;   // beat centre
  localparam real COUNTS_PER_MHZ = 12.8;  // both halves, 16 cycles, 4 transitions per beat period per half
  localparam int  THRESHOLD      = 27;    // the controller's threshold (reference search)
  localparam int  SETTLE         = 3;
  localparam int  WINDOW         = 16;
  localparam int  ERR_LOW        = 8;
  localparam int  ERR_HIGH       = 48;
  localparam int  MAX_CYCLES     = 100;   // calibration limit from reset release
  localparam int  HOLD_CYCLES    = 5;     // cycles after DONE over which the outputs must hold
  localparam real BUDGET_MHZ     = 0.3;   // beat centre after calibration: half of a 0.3 MHz step plus 2 counts

  localparam int MODE_LAW  = 0;  // beat law
  localparam int MODE_ZERO = 1;  // fd held at 0 (dead ring)
  localparam int MODE_ONES = 2;  // fd held at 1111

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] fd = 4'b0000;
  logic [3:0] trim;
  logic       cal, done, err;

  cal_ctrl dut (.clk(clk), .rst_n(rst_n), .fd(fd), .trim(trim), .cal(cal), .done(done), .err(err));

  always #50 clk = ~clk;  // rising edges at 50 ns + k*100 ns

  // ---------------------------------------------------------------- beat source
  int  gen_mode = MODE_ZERO;
  real law_a = 0.0, law_s = 0.0, law_off = 0.0;  // MHz, MHz/code, MHz
  real ph_p = 0.0, ph_n = 0.0;                   // phases in beat cycles
  logic [3:0] smp = 4'b0000;                     // last samples {N Q, N I, P Q, P I}

  function automatic real f_p(input logic [3:0] code);
    return law_a + law_s * code - law_off / 2.0;
  endfunction

  function automatic real f_n(input logic [3:0] code);
    return law_a + law_s * code + law_off / 2.0;
  endfunction

  // square wave of the I channel at phase ph; Q is the same a quarter later
  function automatic logic sq(input real ph);
    return (ph - $floor(ph)) < 0.5;
  endfunction

  function automatic logic [3:0] samples(input real php, input real phn);
    return {sq(phn + 0.25), sq(phn), sq(php + 0.25), sq(php)};
  endfunction

  function automatic int popcount(input logic [3:0] v);
    return v[0] + v[1] + v[2] + v[3];
  endfunction

  // One clock period of the source with `code` in force: advance the phases,
  // sample, and give the fd value for the next period.
  task automatic gen_step(input logic [3:0] code, inout real php, inout real phn,
                          inout logic [3:0] s, output logic [3:0] fdo);
    logic [3:0] s_new;
    php   = php + f_p(code) * TCLK_US;
    phn   = phn + f_n(code) * TCLK_US;
    s_new = samples(php, phn);
    case (gen_mode)
      MODE_LAW:  fdo = s_new ^ s;
      MODE_ZERO: fdo = 4'b0000;
      default:   fdo = 4'b1111;
    endcase
    s = s_new;
  endtask

  // At each rising edge trim still holds the value of the ending period
  // (the controller's update is non-blocking).
  always @(posedge clk) begin
    logic [3:0] fd_next;
    gen_step(trim, ph_p, ph_n, smp, fd_next);
    fd <= fd_next;
  end

  // ---------------------------------------------------------- reference search
  real        snap_php, snap_phn;   // source state at reset release
  logic [3:0] snap_smp, snap_fd;

  task automatic snapshot();
    snap_php = ph_p;
    snap_phn = ph_n;
    snap_smp = smp;
    snap_fd  = fd;
  endtask

  // The search as specified, run on a private copy of the source:
  // per bit from 3 down: trial bit set; edges 1..3 settle, edges 4..19 count
  // fd, edge 20 decides (count > THRESHOLD clears the bit).
  task automatic ref_search(output logic [3:0] code, output int last_count, output int done_edge);
    real        php, phn;
    logic [3:0] s, fdc, fdn;
    int         count, n;
    php = snap_php;
    phn = snap_phn;
    s   = snap_smp;
    fdc = snap_fd;
    code = 4'b0000;
    n = 0;
    last_count = 0;
    for (int b = 3; b >= 0; b--) begin
      code[b] = 1'b1;
      count = 0;
      for (int c = 0; c <= SETTLE + WINDOW; c++) begin
        n++;
        if (c >= SETTLE && c < SETTLE + WINDOW)
          count += popcount(fdc);       // the controller samples fd at this edge
        gen_step(code, php, phn, s, fdn);
        fdc = fdn;
      end
      if (count > THRESHOLD)
        code[b] = 1'b0;
      last_count = count;
    end
    done_edge = n;
  endtask

  // ---------------------------------------------------------------- the cases
  int failures = 0;
  int cases = 0;
  int cal_cycles_max = 0;
  real beat_err_max = 0.0;

  task automatic check_reset_state(inout string why, input string when);
    if (trim !== 4'b1000) why = {why, " trim_not_1000_", when};
    if (cal  !== 1'b1)    why = {why, " cal_not_1_", when};
    if (done !== 1'b0)    why = {why, " done_not_0_", when};
    if (err  !== 1'b0)    why = {why, " err_not_0_", when};
  endtask

  // mode, law (a, s, off in MHz), initial phases of the halves, expected ERR,
  // whether the final beat is judged, and the cycle after release at which
  // a second reset comes (0: none).
  task automatic run_case(input string name, input int mode,
                          input real a, input real s, input real off,
                          input real ph0p, input real ph0n,
                          input bit expect_err, input bit judge_beat,
                          input int reset_at);
    string      why;
    logic [3:0] ref_code;
    int         ref_count, ref_edge, cycles;
    bit         second_reset;
    logic [3:0] trim_done;
    real        bp, bn, beat, budget, berr;

    why = "";
    second_reset = (reset_at > 0);

    // reset asserted asynchronously, 20 ns after a falling edge
    @(negedge clk);
    gen_mode = mode;
    law_a = a;
    law_s = s;
    law_off = off;
    ph_p = ph0p;
    ph_n = ph0n;
    smp = samples(ph_p, ph_n);
    #20 rst_n = 1'b0;
    #1 check_reset_state(why, "at_reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    check_reset_state(why, "before_release");
    rst_n = 1'b1;
    snapshot();
    ref_search(ref_code, ref_count, ref_edge);

    cycles = 0;
    while (cycles < MAX_CYCLES && done !== 1'b1) begin
      @(posedge clk);
      #1 cycles++;
      if (done !== 1'b1 && cal !== 1'b1) why = {why, " cal_low_before_done"};
      if (second_reset && cycles == reset_at) begin
        // reset in the middle of the search, 30 ns after the edge
        second_reset = 0;
        if (reset_at > SETTLE + WINDOW && trim === 4'b1000)  // past the first decision trim is 1100 or 0100
          why = {why, " trim_still_1000_before_mid_reset"};
        #29 rst_n = 1'b0;
        #1 check_reset_state(why, "at_mid_reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_reset_state(why, "before_second_release");
        rst_n = 1'b1;
        snapshot();
        ref_search(ref_code, ref_count, ref_edge);
        cycles = 0;
      end
    end

    if (done !== 1'b1) why = {why, " no_done_within_100"};
    if (cycles != ref_edge) why = {why, $sformatf(" done_at_%0d_not_%0d", cycles, ref_edge)};
    if (trim !== ref_code) why = {why, " trim_not_reference"};
    if (cal !== 1'b0) why = {why, " cal_not_low_after_done"};
    if (err !== ((ref_count < ERR_LOW) || (ref_count > ERR_HIGH))) why = {why, " err_not_reference"};
    if (err !== expect_err) why = {why, " err_not_expected"};

    trim_done = trim;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      if (trim !== trim_done || cal !== 1'b0 || done !== 1'b1 || err !== expect_err)
        why = {why, " outputs_not_held"};
    end

    bp = f_p(trim);
    bn = f_n(trim);
    beat = (bp + bn) / 2.0;
    berr = beat - CENTRE_MHZ;
    budget = BUDGET_MHZ;
    if (judge_beat) begin
      if (berr > budget || berr < -budget) why = {why, " beat_outside_budget"};
      if (berr > beat_err_max) beat_err_max = berr;
      if (-berr > beat_err_max) beat_err_max = -berr;
    end

    cases++;
    if (cycles > cal_cycles_max) cal_cycles_max = cycles;
    if (why != "") failures++;

    if (judge_beat)
      $display("case %-16s a=%6.3f s=%5.3f off=%6.3f trim=%b ref=%b last_count=%0d err=%0d done_cycle=%0d beat_p=%5.3f beat_n=%5.3f beat=%5.3f MHz err=%+6.3f budget=%5.3f : %s%s",
               name, a, s, off, trim, ref_code, ref_count, err, cycles, bp, bn, beat, berr, budget,
               (why == "") ? "pass" : "FAIL", why);
    else
      $display("case %-16s mode=%0d a=%6.3f s=%5.3f trim=%b ref=%b last_count=%0d err=%0d (expected %0d) done_cycle=%0d : %s%s",
               name, mode, a, s, trim, ref_code, ref_count, err, expect_err, cycles,
               (why == "") ? "pass" : "FAIL", why);
  endtask

  // Beat laws: a (MHz at code 0, mean of the halves), s (MHz/code), off (N - P, MHz).
  // The centre code is (2.0 - a)/s.
  localparam int NLAW = 7;
  string law_name [NLAW] = '{"mid",     "near_code0", "near_code15", "small_step", "large_step", "offset_0p2", "offset_m0p2"};
  real   law_a_t  [NLAW] = '{0.520,     1.860,        0.570,         1.392,        0.080,        0.340,        0.425};
  real   law_s_t  [NLAW] = '{0.200,     0.200,        0.100,         0.080,        0.300,        0.200,        0.150};
  real   law_off_t[NLAW] = '{0.050,     0.050,        0.050,         0.050,        0.050,        0.200,       -0.200};
  // initial phases (fixed): P and N halves for each run of a law
  localparam int NPH = 4;
  real   ph0p_t[NPH] = '{0.000, 0.310, 0.570, 0.830};
  real   ph0n_t[NPH] = '{0.000, 0.720, 0.140, 0.450};

  initial begin
    for (int l = 0; l < NLAW; l++)
      for (int p = 0; p < NPH; p++)
        run_case($sformatf("%s_ph%0d", law_name[l], p), MODE_LAW,
                 law_a_t[l], law_s_t[l], law_off_t[l], ph0p_t[p], ph0n_t[p], 1'b0, 1'b1, 0);
    // The two largest errors that a seeded sweep of this same source found
    // (centre code 1.0 to 14.0 by 0.1, off 0 and +/-0.2, 8 phase pairs each,
    // steps 0.08, 0.2 and 0.3 MHz/code): a count low by nearly 2 on the last
    // trial keeps a code about 0.33 MHz above the centre.
    run_case("large_step_worst", MODE_LAW, 0.230, 0.300, 0.000, 0.820, 0.579, 1'b0, 1'b1, 0);
    run_case("small_step_worst", MODE_LAW, 1.432, 0.080, 0.000, 0.814, 0.320, 1'b0, 1'b1, 0);
    // fd held at 0: dead ring, the search drives to 1111 and must raise ERR
    run_case("fd_zero", MODE_ZERO, 0.0, 0.0, 0.0, 0.0, 0.0, 1'b1, 1'b0, 0);
    // fd held at 1111: 64 counts a step, the search drives to 0000 and must raise ERR
    run_case("fd_ones", MODE_ONES, 0.0, 0.0, 0.0, 0.0, 0.0, 1'b1, 1'b0, 0);
    // runaway beat near 4.5 MHz at every code (about 58 counts): ERR
    run_case("runaway", MODE_LAW, 4.5, 0.01, 0.05, 0.2, 0.6, 1'b1, 1'b0, 0);
    // slow beat near 0.4 MHz at every code (about 5 counts): ERR
    run_case("slow_beat", MODE_LAW, 0.4, 0.005, 0.05, 0.2, 0.6, 1'b1, 1'b0, 0);
    // reset in the middle of the search (cycle 45, bit 2 under trial) and early (cycle 2)
    run_case("reset_mid", MODE_LAW, law_a_t[0], law_s_t[0], law_off_t[0], 0.31, 0.72, 1'b0, 1'b1, 45);
    run_case("reset_early", MODE_LAW, law_a_t[5], law_s_t[5], law_off_t[5], 0.57, 0.14, 1'b0, 1'b1, 2);

    $display("beat_err_max_mhz = %0.3f", beat_err_max);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("cal_cycles_max = %0d", cal_cycles_max);
    $finish;
  end

endmodule
