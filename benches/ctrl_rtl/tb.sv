`timescale 1ns/1ps
module tb;

  localparam real CENTRE_MHZ     = 2.0;
  localparam real COUNTS_PER_MHZ = 12.8;  // both halves, 16 cycles, 4 transitions per beat period a half
  localparam int  SYNC_EDGES     = 2;
  localparam int  WAKE           = 13;
  localparam int  SETTLE         = 3;
  localparam int  WINDOW         = 16;
  localparam int  STEP_EDGES     = SETTLE + WINDOW + 1;
  localparam int  FIRST_DONE     = SYNC_EDGES + WAKE + WINDOW + 1 + 3 * STEP_EDGES;
  localparam int  SUM_LOW        = 8;
  localparam int  SUM_HIGH       = 48;
  localparam int  HALF_LOW       = 2;
  localparam int  SPREAD         = 5;
  localparam int  MAX_CYCLES     = 100;
  localparam int  WAKE_LIMIT     = 200;   // a wake check and a whole search again fit
  localparam int  HOLD_CYCLES    = 5;
  localparam real BUDGET_MHZ     = 0.3;
  localparam int  RESET_CHECKS   = 130;   // edges after release at which the reset test looks
  localparam real VCM            = 0.30;
  localparam real DEAD_NS        = 1.0e9; // a start past the end of any case

  localparam int FD_MODEL = 0;
  localparam int FD_ZERO  = 1;
  localparam int FD_ONES  = 2;
  localparam int FD_X     = 3;
  localparam int FD_Z     = 4;

  // when a pin moves: between edges (20 ns after a falling edge), 1 ps
  // before a rising edge, at a rising edge in the same time step as the
  // flops (their order left to the simulator), or at a rising edge after the
  // flops have sampled
  localparam int PIN_BETWEEN = 0;
  localparam int PIN_BEFORE  = 1;
  localparam int PIN_EDGE    = 2;
  localparam int PIN_AFTER   = 3;

  // what happens half-way through a sleep after DONE
  localparam int NAP_NONE   = 0;
  localparam int NAP_DEAD_P = 1;
  localparam int NAP_DEAD_N = 2;
  localparam int NAP_MOVE   = 3;
  localparam int NAP_RESET  = 4;

  real        vinp = VCM, vinn = VCM, vcm = VCM;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sleep = 1'b0;
  logic [3:0] fd_model;
  logic [3:0] fd_bench = 4'b0000;
  bit         bench_fd = 1'b0;
  wire  [3:0] fd = bench_fd ? fd_bench : fd_model;
  logic [3:0] trim, dout;
  logic       cal, en, done, err;

  gonbeat_model core (.vinp(vinp), .vinn(vinn), .vcm(vcm), .clk(clk), .cal(cal), .en(en), .trim(trim), .fd(fd_model));
  gonbeat_dig dig (.clk(clk), .rst_n(rst_n), .sleep(sleep), .fd(fd), .trim(trim), .cal(cal), .en(en), .done(done),
                   .err(err), .dout(dout));

  always #50 clk = ~clk;  // rising edges at 50 ns + k*100 ns

  // fd and the synchronised reset and sleep as the logic takes them at each
  // rising edge, and the time of the last two edges
  logic [3:0] fd_seen = 4'b0000;
  logic       run_seen = 1'b0, asleep_seen = 1'b0;
  realtime    edge_last = -1.0, edge_prev = -1.0;
  always @(posedge clk) begin
    fd_seen = fd;
    run_seen = dig.run_n;
    asleep_seen = dig.asleep;
    edge_prev = edge_last;
    edge_last = $realtime;
  end

  // pin history for the synchroniser check
  realtime sleep_moved = -1.0, reset_rose = -1.0;
  logic    sleep_was = 1'b0, sleep_now = 1'b0;
  always @(sleep) begin
    sleep_was = sleep_now;
    sleep_now = sleep;
    sleep_moved = $realtime;
  end
  always @(posedge rst_n) reset_rose = $realtime;

  task automatic drive_fd(input int source);
    bench_fd = (source != FD_MODEL);
    case (source)
      FD_ONES: fd_bench = 4'b1111;
      FD_X:    fd_bench = 4'bxxxx;
      FD_Z:    fd_bench = 4'bzzzz;
      default: fd_bench = 4'b0000;
    endcase
  endtask

  // a pin move asked for, made by the next call of next_edge
  int   move_pin = 0;  // 1 SLEEP, 2 RST_N
  logic move_value;
  int   move_timing;

  task automatic ask_pin(input int pin, input logic value, input int timing);
    move_pin = pin;
    move_value = value;
    move_timing = timing;
  endtask

  task automatic set_pin(input bit late);
    if (move_pin == 1) begin
      if (late) sleep <= move_value;
      else sleep = move_value;
    end else begin
      if (late) rst_n <= move_value;
      else rst_n = move_value;
    end
    move_pin = 0;
  endtask

  // on to 1 ns after the next rising edge, with the move asked for on the way
  task automatic next_edge();
    if (move_pin != 0 && (move_timing == PIN_BETWEEN || move_timing == PIN_BEFORE)) begin
      @(negedge clk);
      if (move_timing == PIN_BEFORE) #49.999;
      else #20;
      set_pin(0);
    end
    @(posedge clk);
    if (move_pin != 0) set_pin(move_timing == PIN_AFTER);
    #1;
  endtask

  // base set, as the model loaded it at start
  string base_path, case_dir;
  real   base_vcm_fit, base_noise_a, base_noise_b;
  real   base_k_p [4], base_k_n [4];
  real   base_scale_p [16], base_scale_n [16];

  task automatic take_base();
    base_vcm_fit = core.vcm_fit;
    base_noise_a = core.noise_a;
    base_noise_b = core.noise_b;
    for (int i = 0; i < 4; i++) begin
      base_k_p[i] = core.k_p[i];
      base_k_n[i] = core.k_n[i];
    end
    for (int c = 0; c < 16; c++) begin
      base_scale_p[c] = core.scale_p[c];
      base_scale_n[c] = core.scale_n[c];
    end
  endtask

  // Case settings: f_REF, the mean beat of the halves at code 1000, the
  // pair offset (N - P) and a shift of one half's beat (MHz); the gain on
  // the base set's step law and per-bit weight errors; each ring's start
  // after EN rises (ns, it sets the beat's phase), or the clock after EN's
  // rise from which it runs, or dead. Then the pin timings and the sleeps:
  // SLEEP high over a stretch of the search (edges after release), or for
  // some edges after DONE with something done to the die half-way, a second
  // sleep during the wake check, and what the wake should end in.
  real case_f_ref, case_beat, case_off, case_gain;
  real case_werr [4];
  real case_shift_p, case_shift_n;
  real case_phase_p, case_phase_n;
  int  case_late_p, case_late_n;
  bit  case_dead_p, case_dead_n;
  real case_restart_ns;
  bit  case_quiet;
  int  case_noise;
  int  case_fd;
  int  case_release, case_timing;
  int  case_sleep_at, case_sleep_for;
  int  case_nap, case_nap_action;
  real case_move;
  int  case_renap_at, case_renap_for;
  string case_wake;

  task automatic plain_case();
    case_f_ref = 22.74;
    case_beat = 2.0;
    case_off = 0.0;
    case_gain = 1.0;
    case_werr = '{0.0, 0.0, 0.0, 0.0};
    case_shift_p = 0.0;
    case_shift_n = 0.0;
    case_phase_p = 0.0;
    case_phase_n = 0.0;
    case_late_p = 0;
    case_late_n = 0;
    case_dead_p = 0;
    case_dead_n = 0;
    case_restart_ns = 0.0;
    case_quiet = 1;
    case_noise = 0;
    case_fd = FD_MODEL;
    case_release = PIN_BETWEEN;
    case_timing = PIN_BETWEEN;
    case_sleep_at = 0;
    case_sleep_for = 0;
    case_nap = 0;
    case_nap_action = NAP_NONE;
    case_move = 0.0;
    case_renap_at = 0;
    case_renap_for = 0;
    case_wake = "";
  endtask

  // scaled parameter set
  function automatic real weight_error(input int code);
    real e;
    e = 0.0;
    for (int b = 0; b < 4; b++)
      if (code[b]) e += (1 << b) * case_werr[b];
    return e;
  endfunction

  function automatic real scale_of(input bit n_half, input int code);
    real s0, s8, s15, unit;
    s0  = n_half ? base_scale_n[0] : base_scale_p[0];
    s8  = n_half ? base_scale_n[8] : base_scale_p[8];
    s15 = n_half ? base_scale_n[15] : base_scale_p[15];
    unit = (s15 - s0) / (15.0 * s8);
    return 1.0 + case_gain * ((n_half ? base_scale_n[code] : base_scale_p[code]) / s8 - 1.0
                              + unit * (weight_error(code) - weight_error(8)));
  endfunction

  function automatic real k_of(input bit n_half, input int i);
    real mhz;
    mhz = case_f_ref + case_beat + (n_half ? case_off / 2.0 + case_shift_n : -case_off / 2.0 + case_shift_p);
    return n_half ? base_k_n[i] * mhz * 1e6 / base_k_n[0] : base_k_p[i] * mhz * 1e6 / base_k_p[0];
  endfunction

  function automatic real start_ns(input real phase, input int late, input bit dead);
    if (dead) return DEAD_NS;
    return 100.0 * late + phase;
  endfunction

  // one half's beat at a code with the inputs on VCM
  function automatic real beat_mhz(input bit n_half, input logic [3:0] code);
    real v, f;
    v = vcm - base_vcm_fit;
    f = k_of(n_half, 0) + v * (k_of(n_half, 1) + v * (k_of(n_half, 2) + v * k_of(n_half, 3)));
    return scale_of(n_half, int'(code)) * f / 1e6 - case_f_ref;
  endfunction

  task automatic write_case(input string name, output string path);
    int fh;
    path = {case_dir, "/ctrl_", name, ".txt"};
    fh = $fopen(path, "w");
    if (fh == 0) $fatal(1, "tb: cannot write %s", path);
    $fdisplay(fh, "# generated: benches/ctrl_rtl/tb.sv (case %s), scaled from %s", name, base_path);
    $fdisplay(fh, "f_ref %.9e", case_f_ref * 1e6);
    $fdisplay(fh, "vcm_fit %.9e", base_vcm_fit);
    $fdisplay(fh, "noise_a %.9e", base_noise_a);
    $fdisplay(fh, "noise_b %.9e", base_noise_b);
    for (int i = 0; i < 4; i++) $fdisplay(fh, "p_k%0d %.9e", i, k_of(0, i));
    for (int i = 0; i < 4; i++) $fdisplay(fh, "n_k%0d %.9e", i, k_of(1, i));
    for (int c = 0; c < 16; c++) $fdisplay(fh, "p_scale_%0d %.9f", c, scale_of(0, c));
    for (int c = 0; c < 16; c++) $fdisplay(fh, "n_scale_%0d %.9f", c, scale_of(1, c));
    $fdisplay(fh, "p_start %.9e", start_ns(case_phase_p, case_late_p, case_dead_p) * 1e-9);
    $fdisplay(fh, "n_start %.9e", start_ns(case_phase_n, case_late_n, case_dead_n) * 1e-9);
    $fclose(fh);
  endtask

  // A case's set from now on, its rings from their starts. Each case draws
  // its own noise sequence, so that a case gives the same counts wherever it
  // stands in the list.
  int seed;

  task automatic start_case(input string name);
    string path;
    write_case(name, path);
    core.quiet = case_quiet;
    core.restart(path, {32'(seed), 32'(case_noise)});
    drive_fd(case_fd);
  endtask

  // reference search
  // The sequence and its error rules as specified, stepped at each edge from
  // the fd and the synchronised reset and sleep that the logic takes. After
  // reset or sleep the edge at which EN rises is the first of WAKE edges of
  // wait (SETTLE between trials), then 16 are counted and the next decides.
  // Asleep, EN is low and DONE drops; a search starts over at 1000, a held
  // code is checked on wake.
  localparam int R_SEARCH = 0;
  localparam int R_CHECK  = 1;
  localparam int R_HELD   = 2;

  int         threshold, step_counts;
  int         ref_mode, ref_place, ref_wait, ref_bit;
  logic [3:0] ref_code;
  bit         ref_done, ref_err, ref_en, ref_cal;
  int         ref_count_p, ref_count_n;
  bit         ref_unknown, ref_in_reset, ref_asleep;
  string      ref_rules, ref_counts, ref_outcome;

  task automatic ref_reset();
    ref_mode = R_SEARCH;
    ref_code = 4'b1000;
    ref_bit = 3;
    ref_done = 0;
    ref_err = 0;
    ref_en = 0;
    ref_cal = 1;
    ref_place = 0;
    ref_wait = WAKE;
    ref_count_p = 0;
    ref_count_n = 0;
    ref_unknown = 0;
    ref_rules = "";
  endtask

  task automatic ref_start();
    ref_reset();
    ref_in_reset = 1;
    ref_asleep = 0;
    ref_counts = "";
    ref_outcome = "reset";
  endtask

  function automatic string half_rules(input string at, input int p, input int n, input bit unknown);
    string r;
    int spread;
    r = "";
    spread = (p > n) ? p - n : n - p;
    if (unknown)      r = {r, $sformatf(" fd_unknown@%s", at)};
    if (p < HALF_LOW) r = {r, $sformatf(" p_low@%s(%0d)", at, p)};
    if (n < HALF_LOW) r = {r, $sformatf(" n_low@%s(%0d)", at, n)};
    if (spread > SPREAD) r = {r, $sformatf(" spread@%s(%0d)", at, spread)};
    return r;
  endfunction

  task automatic ref_step(input logic [3:0] f, input logic run, input logic asleep);
    int    count;
    string rules;
    if (run !== 1'b1) begin
      if (!ref_in_reset) ref_counts = {ref_counts, " reset"};
      ref_in_reset = 1;
      ref_outcome = "reset";
      ref_reset();
      return;
    end
    ref_in_reset = 0;

    if (asleep) begin
      if (!ref_asleep) ref_counts = {ref_counts, " sleep"};
      ref_asleep = 1;
      ref_en = 0;
      ref_cal = 1;
      ref_done = 0;
      ref_err = 0;
      if (ref_mode == R_SEARCH) begin
        ref_code = 4'b1000;
        ref_bit = 3;
        ref_rules = "";
      end else begin
        ref_mode = R_CHECK;
      end
      ref_place = 0;
      ref_wait = WAKE;
      ref_count_p = 0;
      ref_count_n = 0;
      ref_unknown = 0;
      return;
    end
    ref_asleep = 0;
    ref_en = 1;
    if (ref_mode == R_HELD) return;

    ref_place++;
    if (ref_place > ref_wait && ref_place <= ref_wait + WINDOW) begin
      if ($isunknown(f)) ref_unknown = 1;
      else begin
        ref_count_p += f[0] + f[1];
        ref_count_n += f[2] + f[3];
      end
    end
    if (ref_place <= ref_wait + WINDOW) return;

    count = ref_count_p + ref_count_n;
    if (ref_mode == R_SEARCH) begin
      ref_counts = {ref_counts, $sformatf(" %0d+%0d", ref_count_p, ref_count_n)};
      ref_rules = {ref_rules, half_rules($sformatf("%0d", 3 - ref_bit), ref_count_p, ref_count_n, ref_unknown)};
      // an unknown count keeps its bit
      if (!ref_unknown && count > threshold)
        ref_code[ref_bit] = 1'b0;
      if (ref_bit > 0) begin
        ref_bit--;
        ref_code[ref_bit] = 1'b1;
      end else begin
        if (ref_unknown || count < SUM_LOW || count > SUM_HIGH)
          ref_rules = {ref_rules, $sformatf(" sum(%0d)", count)};
        ref_mode = R_HELD;
        ref_done = 1;
        ref_cal = 0;
        ref_err = (ref_rules != "");
      end
    end else begin
      // wake check: the search's rules, then the distance from the threshold
      ref_counts = {ref_counts, $sformatf(" wake:%0d+%0d", ref_count_p, ref_count_n)};
      rules = half_rules("wake", ref_count_p, ref_count_n, ref_unknown);
      if (ref_unknown || count < SUM_LOW || count > SUM_HIGH)
        rules = {rules, $sformatf(" sum@wake(%0d)", count)};
      if (rules != "") begin
        ref_outcome = "err";
        ref_rules = rules;
        ref_mode = R_HELD;
        ref_done = 1;
        ref_cal = 0;
        ref_err = 1;
      end else if (count > threshold + step_counts || count < threshold - step_counts) begin
        ref_outcome = "rerun";
        ref_rules = "";
        ref_mode = R_SEARCH;
        ref_code = 4'b1000;
        ref_bit = 3;
      end else begin
        ref_outcome = "kept";
        ref_rules = "";
        ref_mode = R_HELD;
        ref_done = 1;
        ref_cal = 0;
        ref_err = 0;
      end
    end
    ref_place = 0;
    ref_wait = SETTLE;
    ref_count_p = 0;
    ref_count_n = 0;
    ref_unknown = 0;
  endtask

  // the cases
  int  failures = 0;
  int  misses = 0;
  int  cases = 0;
  int  cal_cycles_max = 0;
  real beat_err_max = 0.0;
  bit  listed_miss = 1'b0;
  string missed = "";

  task automatic check_reset_state(inout string why, input string when);
    if (trim !== 4'b1000) why = {why, " trim_not_1000_", when};
    if (cal  !== 1'b1)    why = {why, " cal_not_1_", when};
    if (en   !== 1'b0)    why = {why, " en_not_0_", when};
    if (done !== 1'b0)    why = {why, " done_not_0_", when};
    if (err  !== 1'b0)    why = {why, " err_not_0_", when};
    if (dout !== 4'b0000) why = {why, " dout_not_0_", when};
  endtask

  // Synchronisers: after an edge, each one's output is its pin as the edge
  // before took it; a pin that moved at that edge may be taken either way.
  // RST_N low clears the reset synchroniser at once.
  task automatic check_sync(inout string why, inout bit seen);
    logic a, b;
    if (sleep_moved < edge_prev) begin
      a = sleep;
      b = sleep;
    end else if (sleep_moved == edge_prev) begin
      a = sleep_was;
      b = sleep_now;
    end else begin
      a = sleep_was;
      b = sleep_was;
    end
    if (dig.asleep !== a && dig.asleep !== b && !seen) begin
      seen = 1;
      why = {why, $sformatf(" sleep_sync_%b_at_%0t", dig.asleep, $realtime)};
    end
    if (rst_n !== 1'b1 || reset_rose > edge_prev) begin
      a = 1'b0;
      b = 1'b0;
    end else if (reset_rose == edge_prev) begin
      a = 1'b0;
      b = 1'b1;
    end else begin
      a = 1'b1;
      b = 1'b1;
    end
    if (dig.run_n !== a && dig.run_n !== b && !seen) begin
      seen = 1;
      why = {why, $sformatf(" reset_sync_%b_at_%0t", dig.run_n, $realtime)};
    end
  endtask

  // One edge: the logic against the reference, which takes the same fd and
  // the same synchronised pins. A mismatch is noted once, at its first edge.
  int check_edges;

  task automatic check_edge(inout string why, inout bit seen_trim, inout bit seen_flags, inout bit seen_dout,
                            inout bit seen_sync);
    check_edges++;
    ref_step(fd_seen, run_seen, asleep_seen);
    check_sync(why, seen_sync);
    if (trim !== ref_code && !seen_trim) begin
      seen_trim = 1;
      why = {why, $sformatf(" trim_%b_not_%b_at_edge_%0d", trim, ref_code, check_edges)};
    end
    if ((done !== ref_done || cal !== ref_cal || en !== ref_en || err !== ref_err) && !seen_flags) begin
      seen_flags = 1;
      why = {why, $sformatf(" done_cal_en_err_%b%b%b%b_not_%b%b%b%b_at_edge_%0d", done, cal, en, err,
                            ref_done, ref_cal, ref_en, ref_err, check_edges)};
    end
    if (dout !== (run_seen === 1'b1 ? fd_seen : 4'b0000) && !seen_dout) begin
      seen_dout = 1;
      why = {why, $sformatf(" dout_not_fd_at_edge_%0d", check_edges)};
    end
  endtask

  // The case settings as set, the expected ERR at the last DONE, and the
  // cycle after release at which a second reset comes (0: none). The
  // settings go back to plain after the case.
  task automatic run_case(input string name, input bit expect_err, input int reset_at);
    string      why, rules, verdict, source, status, woken;
    int         cycles, limit, napped, wake_cycles, asleep_ones;
    bit         second_reset, seen_trim, seen_flags, seen_dout, seen_sync;
    logic [3:0] trim_done;
    real        bp, bn, beat, berr;

    why = "";
    woken = "";
    second_reset = (reset_at > 0);
    seen_trim = 0;
    seen_flags = 0;
    seen_dout = 0;
    seen_sync = 0;
    check_edges = 0;
    wake_cycles = 0;

    // restart, then reset asserted asynchronously 20 ns after a falling edge
    @(negedge clk);
    #(case_restart_ns) start_case(name);
    #(20.0 - case_restart_ns) rst_n = 1'b0;
    #1 check_reset_state(why, "at_reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    check_reset_state(why, "before_release");
    ref_start();

    // release at the falling edge, or about the next rising edge, which is
    // then not counted
    case (case_release)
      PIN_BEFORE: #49.999 rst_n = 1'b1;
      PIN_EDGE: begin
        @(posedge clk);
        rst_n = 1'b1;
      end
      PIN_AFTER: begin
        @(posedge clk);
        rst_n <= 1'b1;
      end
      default: rst_n = 1'b1;
    endcase

    // search, with a sleep over part of it
    cycles = 0;
    limit = (case_sleep_at > 0) ? case_sleep_at + case_sleep_for + MAX_CYCLES : MAX_CYCLES;
    while (cycles < limit && done !== 1'b1) begin
      next_edge();
      cycles++;
      check_edge(why, seen_trim, seen_flags, seen_dout, seen_sync);
      if (second_reset && cycles == reset_at) begin
        // reset in the middle of the search, 30 ns after the edge
        second_reset = 0;
        if (reset_at > SYNC_EDGES + WAKE + WINDOW + 1 && trim === 4'b1000)  // past the first decision trim is 1100 or 0100
          why = {why, " trim_still_1000_before_mid_reset"};
        #29 rst_n = 1'b0;
        #1 check_reset_state(why, "at_mid_reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_reset_state(why, "before_second_release");
        rst_n = 1'b1;
        cycles = 0;
      end
      if (case_sleep_at > 0 && cycles == case_sleep_at) ask_pin(1, 1'b1, case_timing);
      if (case_sleep_at > 0 && cycles == case_sleep_at + case_sleep_for) ask_pin(1, 1'b0, case_timing);
    end

    if (done !== 1'b1) why = {why, $sformatf(" no_done_within_%0d", limit)};
    if (case_sleep_at == 0) begin
      // DONE's edge after release: one earlier where the synchroniser took a
      // release at the edge
      if (cycles != FIRST_DONE && !(case_release == PIN_EDGE && cycles == FIRST_DONE - 1))
        why = {why, $sformatf(" done_at_%0d_not_%0d", cycles, FIRST_DONE)};
      if (cycles > cal_cycles_max) cal_cycles_max = cycles;
    end
    if (trim !== ref_code) why = {why, " trim_not_reference"};
    if (err !== ref_err) why = {why, " err_not_reference"};

    trim_done = trim;
    repeat (HOLD_CYCLES) begin
      next_edge();
      check_edge(why, seen_trim, seen_flags, seen_dout, seen_sync);
      if (trim !== trim_done || cal !== 1'b0 || done !== 1'b1 || err !== ref_err)
        why = {why, " outputs_not_held"};
    end

    // sleep after DONE, then wake
    if (case_nap > 0) begin
      if (err !== 1'b0) why = {why, " err_before_sleep"};
      asleep_ones = 0;
      ask_pin(1, 1'b1, case_timing);
      for (napped = 1; napped <= case_nap; napped++) begin
        next_edge();
        check_edge(why, seen_trim, seen_flags, seen_dout, seen_sync);
        // the rings stop with EN, two edges after SLEEP; fd follows two
        // edges later
        if (napped > SYNC_EDGES + 4 && fd_seen !== 4'b0000) asleep_ones++;
        if (napped == case_nap / 2) begin
          case (case_nap_action)
            NAP_DEAD_P: core.start_p = DEAD_NS * 1e-9;
            NAP_DEAD_N: core.start_n = DEAD_NS * 1e-9;
            NAP_MOVE: begin
              case_beat = case_move;
              start_case({name, "_woken"});
            end
            NAP_RESET: begin
              #29 rst_n = 1'b0;
              #1 check_reset_state(why, "asleep_at_reset");
            end
            default: ;
          endcase
        end
        if (case_nap_action == NAP_RESET && napped == case_nap / 2 + 3) begin
          @(negedge clk);
          rst_n = 1'b1;
        end
        if (napped == case_nap) ask_pin(1, 1'b0, case_timing);
      end
      if (asleep_ones > 0) why = {why, $sformatf(" fd_ones_while_asleep_%0d", asleep_ones)};
      if (case_nap_action != NAP_RESET && (trim !== trim_done || en !== 1'b0 || done !== 1'b0))
        why = {why, " sleep_not_held"};

      // wake, with a second sleep during the wake check
      while (wake_cycles < WAKE_LIMIT && done !== 1'b1) begin
        next_edge();
        wake_cycles++;
        check_edge(why, seen_trim, seen_flags, seen_dout, seen_sync);
        if (case_renap_at > 0 && wake_cycles == case_renap_at) ask_pin(1, 1'b1, case_timing);
        if (case_renap_at > 0 && wake_cycles == case_renap_at + case_renap_for) ask_pin(1, 1'b0, case_timing);
      end
      if (done !== 1'b1) why = {why, " no_done_after_wake"};
      woken = ref_outcome;
      if (woken != case_wake) why = {why, $sformatf(" wake_%s_not_%s", woken, case_wake)};
      if (woken == "kept" && trim !== trim_done) why = {why, " trim_not_kept"};
      if (woken == "kept" && case_renap_at == 0 && case_timing == PIN_BETWEEN
          && wake_cycles != SYNC_EDGES + WAKE + WINDOW + 1)
        why = {why, $sformatf(" kept_at_%0d_not_%0d", wake_cycles, SYNC_EDGES + WAKE + WINDOW + 1)};
      if (trim !== ref_code) why = {why, " trim_not_reference_after_wake"};
      if (err !== ref_err) why = {why, " err_not_reference_after_wake"};
      trim_done = trim;
      repeat (HOLD_CYCLES) begin
        next_edge();
        check_edge(why, seen_trim, seen_flags, seen_dout, seen_sync);
        if (trim !== trim_done || cal !== 1'b0 || done !== 1'b1 || err !== ref_err)
          why = {why, " outputs_not_held_after_wake"};
      end
      woken = $sformatf(" wake=%s(%0d)", woken, wake_cycles);
    end
    if (err !== expect_err) why = {why, " err_not_expected"};

    // beat centre at the final code, judged wherever ERR is low
    bp = beat_mhz(0, trim);
    bn = beat_mhz(1, trim);
    beat = (bp + bn) / 2.0;
    berr = beat - CENTRE_MHZ;
    if (err === 1'b0 && case_fd == FD_MODEL) begin
      if (berr > BUDGET_MHZ || berr < -BUDGET_MHZ) why = {why, " beat_outside_budget"};
      if (berr > beat_err_max && !listed_miss) beat_err_max = berr;
      if (-berr > beat_err_max && !listed_miss) beat_err_max = -berr;
      verdict = $sformatf(" budget=%5.3f", BUDGET_MHZ);
    end else begin
      verdict = " not_judged";
    end

    rules = ref_rules;
    if (rules == "") rules = " none";
    source = "bench";
    if (case_fd == FD_MODEL) source = case_quiet ? "model,quiet" : "model,noise";
    cases++;
    status = "pass";
    if (listed_miss) begin
      if (why != "") begin
        misses++;
        missed = {missed, " ", name};
        status = "MISS (listed)";
      end else begin
        why = " listed_miss_now_passes";
        status = "FAIL";
        failures++;
      end
    end else if (why != "") begin
      status = "FAIL";
      failures++;
    end

    $display("case %-30s fd=%s f_ref=%6.3f beat1000=%5.3f off=%6.3f gain=%4.2f trim=%b ref=%b counts:%s err=%0d (expected %0d) done_cycle=%0d%s beat_p=%6.3f beat_n=%6.3f beat=%6.3f MHz err=%+6.3f%s rules:%s : %s%s",
             name, source, case_f_ref, case_beat, case_off, case_gain, trim, ref_code, ref_counts, err, expect_err,
             cycles, woken, bp, bn, beat, berr, verdict, rules, status, why);
    sleep = 1'b0;
    plain_case();
  endtask

  // reset test: outputs found X or Z, counted at reset, at each edge in
  // reset and at every edge over RESET_CHECKS edges after release; SLEEP
  // held high from before reset to the case's edge after release, if any
  int reset_unknowns = 0;
  int reset_asleep = 0;

  // dout only carries an unknown fd forward, so it counts where the fd it took was known
  function automatic int unknown_outputs(input bit in_reset);
    int n;
    n = $isunknown(trim) + $isunknown(cal) + $isunknown(en) + $isunknown(done) + $isunknown(err);
    if (in_reset || !$isunknown(fd_seen)) n += $isunknown(dout);
    return n;
  endfunction

  task automatic reset_run(input string name, input int source_reset, input int source_after, input int reset_after);
    int found, looked;
    found = 0;
    looked = 0;
    @(negedge clk);
    start_case(name);
    drive_fd(source_reset);
    if (reset_asleep > 0) sleep = 1'b1;
    #20 rst_n = 1'b0;
    #1 found += unknown_outputs(1);
    looked++;
    repeat (3) begin
      @(posedge clk);
      #1 found += unknown_outputs(1);
      looked++;
    end
    @(negedge clk);
    rst_n = 1'b1;
    drive_fd(source_after);
    for (int k = 1; k <= RESET_CHECKS; k++) begin
      @(posedge clk);
      #1 found += unknown_outputs(0);
      looked++;
      if (k == reset_asleep) sleep = 1'b0;
      if (k == reset_after) begin
        drive_fd(source_reset);
        #20 rst_n = 1'b0;
        #1 found += unknown_outputs(1);
        looked++;
        @(negedge clk);
        rst_n = 1'b1;
        drive_fd(source_after);
      end
    end
    reset_unknowns += found;
    $display("reset %-30s unknown_outputs=%0d checks=%0d trim=%b cal=%b en=%b done=%b err=%b dout=%b",
             name, found, looked, trim, cal, en, done, err, dout);
    sleep = 1'b0;
    reset_asleep = 0;
    plain_case();
  endtask

  // Step laws: the base set's own, 0.52 to 0.60 % of f_VCO a code, gives
  // 0.081 to 0.094 MHz a code at f_REF 13.8 MHz and 0.127 to 0.146 at 22.74,
  // as measured at ss_cold and tt. ff_hot measured 0.93 of that share (0.176
  // to 0.212 at 35.96), which is 0.195 to 0.224 at 38.8.
  localparam int NFREF = 5;
  string fref_name [NFREF] = '{"ss_cold", "f17.9", "tt", "f31.3", "ff_hot"};
  real   fref_t    [NFREF] = '{13.8, 17.9, 22.74, 31.3, 38.8};
  real   gain_t    [NFREF] = '{1.0, 1.0, 1.0, 0.96, 0.93};

  // beat at code 1000: 1.6 to 2.4 MHz for one cell against its replica,
  // widened by the pair offset and the input common mode
  localparam int NBEAT = 8;
  real beat_t [NBEAT] = '{1.45, 1.62, 1.74, 1.86, 1.97, 2.09, 2.27, 2.55};

  // per-bit weight errors (bit 0 first): none, two mixed sets, and every
  // step at 0.91 of its size, as through its switch
  localparam int NWEIGHT = 4;
  real werr_t [NWEIGHT][4] = '{'{0.0, 0.0, 0.0, 0.0},
                               '{0.04, -0.03, 0.02, -0.02},
                               '{-0.04, 0.03, -0.03, 0.02},
                               '{-0.09, -0.09, -0.09, -0.09}};

  localparam int NPHASE = 5;
  real phase_p_t [NPHASE] = '{0.0, 11.0, 23.0, 37.0, 6.0};
  real phase_n_t [NPHASE] = '{0.0, 29.0, 5.0, 17.0, 41.0};
  real restart_t [NPHASE] = '{0.0, 7.0, 13.0, 3.0, 17.0};
  real off_t [3] = '{0.0, 0.17, -0.17};

  // a corner's law, with the k-th weights, phases, offset and noise
  task automatic corner_case(input int c, input real beat, input int k);
    case_f_ref = fref_t[c];
    case_gain = gain_t[c];
    case_beat = beat;
    for (int b = 0; b < 4; b++) case_werr[b] = werr_t[k % NWEIGHT][b];
    case_phase_p = phase_p_t[k % NPHASE];
    case_phase_n = phase_n_t[(k + 2) % NPHASE];
    case_restart_ns = restart_t[(k + 1) % NPHASE];
    case_off = off_t[k % 3];
    case_quiet = k % 2;
    case_noise = k + 1;
  endtask

  initial begin
    int k;

    plain_case();
    if (!$value$plusargs("gonbeat_model=%s", base_path)) $fatal(1, "tb: no +gonbeat_model=FILE");
    if (!$value$plusargs("cases=%s", case_dir)) $fatal(1, "tb: no +cases=DIR");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    #1 take_base();

    threshold = $rtoi(COUNTS_PER_MHZ * (CENTRE_MHZ + dig.search.STEP_MHZ / 2.0));
    if (dig.search.THRESHOLD != threshold) failures++;
    $display("check threshold: controller %0d, from the step %0d : %s",
             dig.search.THRESHOLD, threshold, (dig.search.THRESHOLD == threshold) ? "pass" : "FAIL");
    step_counts = $rtoi(COUNTS_PER_MHZ * dig.search.STEP_MHZ + 0.5);
    if (dig.search.STEP_COUNTS != step_counts) failures++;
    $display("check wake step: controller %0d, from the step %0d : %s",
             dig.search.STEP_COUNTS, step_counts, (dig.search.STEP_COUNTS == step_counts) ? "pass" : "FAIL");
    if (dig.search.WAKE != WAKE) failures++;
    $display("check wake wait: controller %0d, bench %0d : %s",
             dig.search.WAKE, WAKE, (dig.search.WAKE == WAKE) ? "pass" : "FAIL");

    // reset test, first from power-up with fd unknown, then on the model
    reset_run("fd_x", FD_X, FD_X, 0);
    reset_run("fd_z", FD_Z, FD_Z, 0);
    reset_run("fd_x_then_model", FD_X, FD_MODEL, 0);
    reset_run("fd_model_then_x", FD_MODEL, FD_X, 0);
    reset_run("fd_x_reset_at_45", FD_X, FD_X, 45);
    reset_run("fd_x_reset_at_85", FD_X, FD_MODEL, 85);
    reset_run("model_tt", FD_MODEL, FD_MODEL, 0);
    case_f_ref = 13.8;
    case_beat = 1.6;
    reset_run("model_ss_cold_reset_at_45", FD_MODEL, FD_MODEL, 45);
    case_f_ref = 38.8;
    case_gain = 0.93;
    case_beat = 2.4;
    case_quiet = 0;
    reset_run("model_ff_hot_reset_at_85", FD_MODEL, FD_MODEL, 85);
    case_dead_p = 1;
    reset_run("model_p_dead_reset_at_3", FD_MODEL, FD_MODEL, 3);
    reset_run("model_tt_reset_at_97", FD_MODEL, FD_MODEL, 97);
    reset_asleep = 20;
    reset_run("fd_x_asleep_through_reset", FD_X, FD_X, 0);
    reset_asleep = 25;
    reset_run("model_asleep_through_reset", FD_MODEL, FD_MODEL, 0);

    // every corner's law over the beats at code 1000
    k = 0;
    for (int c = 0; c < NFREF; c++)
      for (int i = 0; i < NBEAT; i++) begin
        corner_case(c, beat_t[i], k);
        run_case($sformatf("%s_b%0.2f_w%0d", fref_name[c], beat_t[i], k % NWEIGHT), 1'b0, 0);
        k++;
      end

    // the trim's ends: centre near code 0.3 and 14.7
    corner_case(0, 2.0 + 0.087 * 7.7, 1);
    run_case("ss_cold_near_code0", 1'b0, 0);
    corner_case(0, 2.0 - 0.087 * 6.7, 2);
    run_case("ss_cold_near_code15", 1'b0, 0);
    corner_case(4, 2.0 + 0.21 * 7.7, 3);
    run_case("ff_hot_near_code0", 1'b0, 0);
    corner_case(4, 2.0 - 0.21 * 6.7, 4);
    run_case("ff_hot_near_code15", 1'b0, 0);

    // The largest errors each way that a sweep of these laws found (beat at
    // code 1000 from 1.40 to 2.60 MHz by 0.01, each with the twelve sets of
    // weights, offset, phases and noise that corner_case gives for k = 0..11,
    // at each f_REF).
    corner_case(0, 2.16, 2);
    run_case("ss_cold_worst_low", 1'b0, 0);
    corner_case(0, 1.79, 0);
    run_case("ss_cold_worst_high", 1'b0, 0);
    corner_case(1, 2.07, 4);
    run_case("f17.9_worst_low", 1'b0, 0);
    corner_case(1, 1.97, 9);
    run_case("f17.9_worst_high", 1'b0, 0);
    corner_case(2, 2.35, 1);
    run_case("tt_worst_low", 1'b0, 0);
    corner_case(2, 1.88, 9);
    run_case("tt_worst_high", 1'b0, 0);
    corner_case(3, 1.45, 1);
    run_case("f31.3_worst_low", 1'b0, 0);
    corner_case(3, 1.68, 3);
    run_case("f31.3_worst_high", 1'b0, 0);
    corner_case(4, 1.98, 10);
    run_case("ff_hot_worst_low", 1'b0, 0);
    corner_case(4, 1.73, 6);
    run_case("ff_hot_worst_high", 1'b0, 0);

    // steps 10 % under and over the measured laws
    corner_case(0, 1.74, 5);
    case_gain *= 0.9;
    run_case("ss_cold_small_step", 1'b0, 0);
    corner_case(1, 2.27, 6);
    case_gain *= 0.9;
    run_case("f17.9_small_step", 1'b0, 0);
    corner_case(3, 1.86, 7);
    case_gain *= 1.1;
    run_case("f31.3_large_step", 1'b0, 0);
    corner_case(4, 1.62, 8);
    case_gain *= 1.1;
    run_case("ff_hot_large_step", 1'b0, 0);
    corner_case(4, 2.27, 9);
    case_gain *= 1.1;
    run_case("ff_hot_large_step_high", 1'b0, 0);

    // f_REF on and near a multiple of f_CLK: the replica edges stand still
    // against the clock, or drift slowly
    corner_case(2, 1.86, 10);
    case_f_ref = 20.0;
    run_case("f20.0_b1.86", 1'b0, 0);
    corner_case(2, 2.27, 11);
    case_f_ref = 20.013;
    run_case("f20.013_b2.27", 1'b0, 0);
    corner_case(3, 1.62, 12);
    case_f_ref = 30.0;
    run_case("f30.0_b1.62", 1'b0, 0);
    corner_case(3, 2.09, 13);
    case_f_ref = 29.984;
    run_case("f29.984_b2.09", 1'b0, 0);

    // fd held at 0 and at 1111 by the bench, and both rings dead
    case_fd = FD_ZERO;
    run_case("fd_zero", 1'b1, 0);
    case_fd = FD_ONES;
    run_case("fd_ones", 1'b1, 0);
    corner_case(2, 1.86, 15);
    case_dead_p = 1;
    case_dead_n = 1;
    run_case("both_dead_tt", 1'b1, 0);

    // Every code near 4.5 MHz (about 58 counts), then near 0.4 MHz (about 5).
    // The runaway is a listed miss: each FDC takes one transition a clock,
    // so near 4.5 MHz two transitions in a clock cancel and the counts read
    // 47 to 53, the last one 47 or 49 as the noise falls (bench seeds 1 to 9
    // and 11). At 47 ERR stays low. It fails and is printed as such, but
    // does not count in failures.
    corner_case(2, 4.5, 16);
    case_gain = 0.05;
    listed_miss = 1'b1;
    run_case("runaway", 1'b1, 0);
    listed_miss = 1'b0;
    corner_case(2, 0.4, 17);
    case_gain = 0.05;
    run_case("slow_beat", 1'b1, 0);

    // reset at cycle 45 (bit 2 under trial) and at cycle 2
    corner_case(2, 1.86, 18);
    run_case("reset_mid", 1'b0, 45);
    corner_case(4, 2.27, 19);
    run_case("reset_early", 1'b0, 2);

    // pair offset: twice the measured +/-0.17 MHz is a good die, 1.3 MHz is not
    corner_case(0, 1.97, 20);
    case_off = 0.4;
    run_case("ss_cold_off_0p4", 1'b0, 0);
    corner_case(2, 2.09, 21);
    case_off = -0.4;
    run_case("tt_off_m0p4", 1'b0, 0);
    corner_case(4, 1.74, 22);
    case_off = 0.4;
    run_case("ff_hot_off_0p4", 1'b0, 0);
    corner_case(2, 1.86, 23);
    case_off = 1.3;
    run_case("tt_off_1p3", 1'b1, 0);
    corner_case(4, 2.09, 24);
    case_off = -1.3;
    run_case("ff_hot_off_m1p3", 1'b1, 0);

    // a dead half
    corner_case(2, 1.86, 25);
    case_dead_p = 1;
    run_case("p_dead_tt", 1'b1, 0);
    corner_case(4, 1.97, 26);
    case_dead_n = 1;
    run_case("n_dead_ff_hot", 1'b1, 0);
    corner_case(0, 2.27, 27);
    case_dead_p = 1;
    run_case("p_dead_ss_cold", 1'b1, 0);

    // A half beating above f_REF/2, folded by its mixers: it reads low, or
    // reads near the other half at the first trial and moves against it.
    corner_case(0, 1.97, 28);
    case_off = 0.0;
    case_shift_p = 10.9;
    run_case("alias_p_low_ss_cold", 1'b1, 0);
    corner_case(4, 1.86, 29);
    case_off = 0.0;
    case_shift_n = 35.9;
    run_case("alias_n_low_ff_hot", 1'b1, 0);
    corner_case(0, 1.97, 30);
    case_off = 0.0;
    case_shift_p = 9.8;
    run_case("alias_p_mirror_ss_cold", 1'b1, 0);
    corner_case(2, 1.97, 31);
    case_off = 0.0;
    case_shift_n = 18.74;
    run_case("alias_n_mirror_tt", 1'b1, 0);

    // A ring that starts late, in clocks after EN rises (EN rises at the
    // third edge after release, the first window counts edges 16 to 31, and
    // a step is 20 edges). WAKE covers a start within 10 clocks (1 us); the
    // later starts land where the names say.
    corner_case(2, 2.09, 32);
    case_late_p = 12;
    run_case("late_p_settle_tt", 1'b0, 0);
    corner_case(2, 1.86, 33);
    case_late_p = 29;
    run_case("late_p_step1_tt", 1'b1, 0);
    corner_case(4, 2.27, 34);
    case_late_n = 49;
    run_case("late_n_step2_ff_hot", 1'b1, 0);
    corner_case(0, 1.74, 35);
    case_late_p = 69;
    run_case("late_p_step3_ss_cold", 1'b1, 0);
    corner_case(2, 1.97, 36);
    case_late_p = 29;
    case_late_n = 29;
    run_case("late_both_step1_tt", 1'b1, 0);
    corner_case(4, 2.27, 37);
    case_late_n = 23;
    run_case("late_n_window0_ff_hot", 1'b1, 0);
    corner_case(2, 1.97, 38);
    case_late_p = 10;
    case_late_n = 9;
    run_case("late_both_1us_tt", 1'b0, 0);
    corner_case(4, 1.74, 39);
    case_late_n = 10;
    run_case("late_n_1us_ff_hot", 1'b0, 0);

    // A ring that starts 0.7 us after EN, inside the wake wait, with the
    // beat high at code 1000 and a pair offset. Quiet, so that it shows the
    // late start alone: with noise, one count either way can decide the
    // first bit.
    corner_case(2, 2.46, 4);
    case_quiet = 1;
    case_off = 0.2;
    case_late_n = 7;
    run_case("late_n_window0_unseen", 1'b0, 0);

    // sleep after DONE: EN and DONE drop, TRIM is held, and the wake check
    // finds the die where it was
    corner_case(2, 1.97, 40);
    case_nap = 30;
    case_wake = "kept";
    run_case("sleep_after_done_tt", 1'b0, 0);
    corner_case(0, 1.74, 41);
    case_nap = 30;
    case_wake = "kept";
    run_case("sleep_after_done_ss_cold", 1'b0, 0);
    corner_case(4, 2.27, 42);
    case_nap = 30;
    case_wake = "kept";
    run_case("sleep_after_done_ff_hot", 1'b0, 0);

    // sleep during the search, and during its wake wait: the search starts
    // over from 1000 on wake
    corner_case(2, 1.86, 43);
    case_sleep_at = 45;
    case_sleep_for = 20;
    run_case("sleep_during_search_tt", 1'b0, 0);
    corner_case(4, 2.09, 44);
    case_sleep_at = 8;
    case_sleep_for = 15;
    run_case("sleep_during_wake_wait_ff_hot", 1'b0, 0);
    corner_case(0, 2.27, 45);
    case_sleep_at = 88;
    case_sleep_for = 25;
    run_case("sleep_in_last_step_ss_cold", 1'b0, 0);

    // a second sleep during the wake check: the check starts over
    corner_case(2, 2.09, 46);
    case_nap = 30;
    case_renap_at = 10;
    case_renap_for = 20;
    case_wake = "kept";
    run_case("sleep_during_check_tt", 1'b0, 0);

    // reset while asleep, released while asleep: EN stays low, and the wake
    // runs a whole search from 1000
    corner_case(2, 1.74, 47);
    case_nap = 40;
    case_nap_action = NAP_RESET;
    case_wake = "reset";
    run_case("reset_while_asleep_tt", 1'b0, 0);

    // SLEEP moving at a rising edge and RST_N released at one: the
    // synchronisers take the pin at that edge or the next, and every output
    // follows them together
    corner_case(2, 1.97, 48);
    case_sleep_at = 30;
    case_sleep_for = 20;
    case_timing = PIN_EDGE;
    run_case("sleep_at_edge_search_tt", 1'b0, 0);
    corner_case(0, 2.09, 49);
    case_sleep_at = 61;
    case_sleep_for = 12;
    case_timing = PIN_AFTER;
    run_case("sleep_after_edge_search_ss_cold", 1'b0, 0);
    corner_case(4, 1.86, 50);
    case_sleep_at = 52;
    case_sleep_for = 9;
    case_timing = PIN_BEFORE;
    run_case("sleep_before_edge_search_ff_hot", 1'b0, 0);
    corner_case(2, 2.27, 51);
    case_nap = 25;
    case_timing = PIN_EDGE;
    case_wake = "kept";
    run_case("sleep_at_edge_done_tt", 1'b0, 0);
    corner_case(4, 1.97, 52);
    case_nap = 25;
    case_timing = PIN_BEFORE;
    case_wake = "kept";
    run_case("sleep_before_edge_done_ff_hot", 1'b0, 0);
    corner_case(0, 1.86, 53);
    case_nap = 25;
    case_timing = PIN_AFTER;
    case_wake = "kept";
    run_case("sleep_after_edge_done_ss_cold", 1'b0, 0);
    corner_case(2, 1.97, 54);
    case_release = PIN_EDGE;
    run_case("release_at_edge_tt", 1'b0, 0);
    corner_case(4, 1.74, 55);
    case_release = PIN_BEFORE;
    run_case("release_before_edge_ff_hot", 1'b0, 0);
    corner_case(0, 2.27, 56);
    case_release = PIN_AFTER;
    run_case("release_after_edge_ss_cold", 1'b0, 0);

    // a half that stays dead after wake: ERR with DONE, TRIM held
    corner_case(2, 1.97, 57);
    case_nap = 30;
    case_nap_action = NAP_DEAD_P;
    case_wake = "err";
    run_case("dead_p_after_wake_tt", 1'b1, 0);
    corner_case(4, 2.09, 58);
    case_nap = 30;
    case_nap_action = NAP_DEAD_N;
    case_wake = "err";
    run_case("dead_n_after_wake_ff_hot", 1'b1, 0);

    // A die whose beat at code 1000 moved while asleep (a die that slept
    // cold and woke hot, or the reverse): more than a step searches again
    // and ends centred; less than a step keeps the code.
    corner_case(2, 1.86, 59);
    case_nap = 30;
    case_nap_action = NAP_MOVE;
    case_move = 1.86 + 0.5;
    case_wake = "rerun";
    run_case("woken_off_centre_up_tt", 1'b0, 0);
    corner_case(0, 2.09, 60);
    case_nap = 30;
    case_nap_action = NAP_MOVE;
    case_move = 2.09 - 0.5;
    case_wake = "rerun";
    run_case("woken_off_centre_down_ss_cold", 1'b0, 0);
    corner_case(4, 1.97, 61);
    case_nap = 30;
    case_nap_action = NAP_MOVE;
    case_move = 1.97 + 0.5;
    case_wake = "rerun";
    run_case("woken_off_centre_up_ff_hot", 1'b0, 0);
    corner_case(2, 2.09, 62);
    case_nap = 30;
    case_nap_action = NAP_MOVE;
    case_move = 2.09 + 0.05;
    case_wake = "kept";
    run_case("woken_near_centre_tt", 1'b0, 0);

    $display("trim_step_mhz = %0.3f", dig.search.STEP_MHZ);
    $display("threshold = %0d", threshold);
    $display("wake_step_counts = %0d", step_counts);
    $display("wake_clocks = %0d", WAKE);
    $display("beat_err_max_mhz = %0.3f", beat_err_max);
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", misses);
    if (misses > 0) $display("listed misses:%s", missed);
    $display("cases = %0d", cases);
    $display("cal_cycles_max = %0d", cal_cycles_max);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
