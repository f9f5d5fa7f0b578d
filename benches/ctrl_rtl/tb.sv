`timescale 1ns/1ps
module tb;

  localparam real CENTRE_MHZ     = 2.0;
  localparam real COUNTS_PER_MHZ = 12.8;  // both halves, 16 cycles, 4 transitions per beat period a half
  localparam int  SETTLE         = 3;
  localparam int  WINDOW         = 16;
  localparam int  STEP_EDGES     = SETTLE + WINDOW + 1;
  localparam int  SUM_LOW        = 8;
  localparam int  SUM_HIGH       = 48;
  localparam int  HALF_LOW       = 2;
  localparam int  SPREAD         = 5;
  localparam int  MAX_CYCLES     = 100;
  localparam int  HOLD_CYCLES    = 5;
  localparam real BUDGET_MHZ     = 0.3;
  localparam int  RESET_CHECKS   = 110;   // edges after release at which the reset test looks
  localparam real VCM            = 0.30;
  localparam real LEAD_NS        = 250.0; // a case's restart to the rising edge before release
  localparam real DEAD_NS        = 1.0e9; // a start past the end of any case

  localparam int FD_MODEL = 0;
  localparam int FD_ZERO  = 1;
  localparam int FD_ONES  = 2;
  localparam int FD_X     = 3;
  localparam int FD_Z     = 4;

  real        vinp = VCM, vinn = VCM, vcm = VCM;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] fd_model;
  logic [3:0] fd_bench = 4'b0000;
  bit         bench_fd = 1'b0;
  wire  [3:0] fd = bench_fd ? fd_bench : fd_model;
  logic [3:0] trim, dout;
  logic       cal, done, err;

  gonbeat_model core (.vinp(vinp), .vinn(vinn), .vcm(vcm), .clk(clk), .cal(cal), .trim(trim), .fd(fd_model));
  gonbeat_dig dig (.clk(clk), .rst_n(rst_n), .fd(fd), .trim(trim), .cal(cal), .done(done), .err(err), .dout(dout));

  always #50 clk = ~clk;  // rising edges at 50 ns + k*100 ns

  // fd as the logic takes it at each rising edge
  logic [3:0] fd_seen = 4'b0000;
  always @(posedge clk) fd_seen = fd;

  task automatic drive_fd(input int source);
    bench_fd = (source != FD_MODEL);
    case (source)
      FD_ONES: fd_bench = 4'b1111;
      FD_X:    fd_bench = 4'bxxxx;
      FD_Z:    fd_bench = 4'bzzzz;
      default: fd_bench = 4'b0000;
    endcase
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
  // after the restart (it sets the beat's phase), or the edge after release
  // from which it runs, or dead.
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
    if (late > 0) return LEAD_NS - case_restart_ns + 100.0 * late + phase;
    return phase;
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
  // The search and its error rules as specified, from the fd that the logic
  // takes at each edge: per bit from 3 down, edges 1..3 settle, edges 4..19
  // count, edge 20 decides.
  int         threshold;
  logic [3:0] ref_code;
  bit         ref_done, ref_err;
  int         ref_edge, ref_count_p, ref_count_n;
  bit         ref_unknown;
  string      ref_rules, ref_counts;

  task automatic ref_start();
    ref_code = 4'b1000;
    ref_done = 0;
    ref_err = 0;
    ref_edge = 0;
    ref_count_p = 0;
    ref_count_n = 0;
    ref_unknown = 0;
    ref_rules = "";
    ref_counts = "";
  endtask

  task automatic ref_step(input logic [3:0] f);
    int phase, step, b, count, spread;
    if (ref_done) return;
    ref_edge++;
    phase = (ref_edge - 1) % STEP_EDGES;
    step = (ref_edge - 1) / STEP_EDGES;
    b = 3 - step;
    if (phase >= SETTLE && phase < SETTLE + WINDOW) begin
      if ($isunknown(f)) ref_unknown = 1;
      else begin
        ref_count_p += f[0] + f[1];
        ref_count_n += f[2] + f[3];
      end
    end
    if (phase != STEP_EDGES - 1) return;

    count = ref_count_p + ref_count_n;
    spread = (ref_count_p > ref_count_n) ? ref_count_p - ref_count_n : ref_count_n - ref_count_p;
    ref_counts = {ref_counts, $sformatf(" %0d+%0d", ref_count_p, ref_count_n)};
    if (ref_unknown)            ref_rules = {ref_rules, $sformatf(" fd_unknown@%0d", step)};
    if (ref_count_p < HALF_LOW) ref_rules = {ref_rules, $sformatf(" p_low@%0d(%0d)", step, ref_count_p)};
    if (ref_count_n < HALF_LOW) ref_rules = {ref_rules, $sformatf(" n_low@%0d(%0d)", step, ref_count_n)};
    if (spread > SPREAD)        ref_rules = {ref_rules, $sformatf(" spread@%0d(%0d)", step, spread)};
    // an unknown count keeps its bit
    if (!ref_unknown && count > threshold)
      ref_code[b] = 1'b0;
    if (b > 0) begin
      ref_code[b - 1] = 1'b1;
    end else begin
      if (ref_unknown || count < SUM_LOW || count > SUM_HIGH)
        ref_rules = {ref_rules, $sformatf(" sum(%0d)", count)};
      ref_done = 1;
      ref_err = (ref_rules != "");
    end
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
    if (done !== 1'b0)    why = {why, " done_not_0_", when};
    if (err  !== 1'b0)    why = {why, " err_not_0_", when};
    if (dout !== 4'b0000) why = {why, " dout_not_0_", when};
  endtask

  // One edge after release: the logic against the reference, which takes
  // the same fd. A mismatch is noted once, at its first edge.
  task automatic check_edge(inout string why, inout bit seen_trim, inout bit seen_flags, inout bit seen_dout);
    ref_step(fd_seen);
    if (trim !== ref_code && !seen_trim) begin
      seen_trim = 1;
      why = {why, $sformatf(" trim_%b_not_%b_at_edge_%0d", trim, ref_code, ref_edge)};
    end
    if ((done !== ref_done || cal !== !ref_done || (ref_done && err !== ref_err)) && !seen_flags) begin
      seen_flags = 1;
      why = {why, $sformatf(" done_cal_err_%b%b%b_not_%b%b%b_at_edge_%0d", done, cal, err,
                            ref_done, !ref_done, ref_err, ref_edge)};
    end
    if (dout !== fd_seen && !seen_dout) begin
      seen_dout = 1;
      why = {why, $sformatf(" dout_not_fd_at_edge_%0d", ref_edge)};
    end
  endtask

  // The case settings as set, the expected ERR, and the cycle after release
  // at which a second reset comes (0: none). The settings go back to plain
  // after the case.
  task automatic run_case(input string name, input bit expect_err, input int reset_at);
    string      why, rules, verdict, source, status;
    int         cycles;
    bit         second_reset, seen_trim, seen_flags, seen_dout;
    logic [3:0] trim_done;
    real        bp, bn, beat, berr;

    why = "";
    second_reset = (reset_at > 0);
    seen_trim = 0;
    seen_flags = 0;
    seen_dout = 0;

    // restart, then reset asserted asynchronously 20 ns after a falling edge
    @(negedge clk);
    #(case_restart_ns) start_case(name);
    #(20.0 - case_restart_ns) rst_n = 1'b0;
    #1 check_reset_state(why, "at_reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    check_reset_state(why, "before_release");
    rst_n = 1'b1;
    ref_start();

    cycles = 0;
    while (cycles < MAX_CYCLES && done !== 1'b1) begin
      @(posedge clk);
      #1 cycles++;
      check_edge(why, seen_trim, seen_flags, seen_dout);
      if (second_reset && cycles == reset_at) begin
        // reset in the middle of the search, 30 ns after the edge
        second_reset = 0;
        if (reset_at > STEP_EDGES && trim === 4'b1000)  // past the first decision trim is 1100 or 0100
          why = {why, " trim_still_1000_before_mid_reset"};
        #29 rst_n = 1'b0;
        #1 check_reset_state(why, "at_mid_reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_reset_state(why, "before_second_release");
        rst_n = 1'b1;
        ref_start();
        cycles = 0;
      end
    end

    if (done !== 1'b1) why = {why, " no_done_within_100"};
    if (cycles != ref_edge) why = {why, $sformatf(" done_at_%0d_not_%0d", cycles, ref_edge)};
    if (trim !== ref_code) why = {why, " trim_not_reference"};
    if (err !== ref_err) why = {why, " err_not_reference"};
    if (err !== expect_err) why = {why, " err_not_expected"};

    trim_done = trim;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      if (trim !== trim_done || cal !== 1'b0 || done !== 1'b1 || err !== ref_err)
        why = {why, " outputs_not_held"};
      if (dout !== fd_seen && !seen_dout) begin
        seen_dout = 1;
        why = {why, " dout_not_fd_after_done"};
      end
    end

    // beat centre at the final code, judged wherever ERR is low
    bp = beat_mhz(0, trim);
    bn = beat_mhz(1, trim);
    beat = (bp + bn) / 2.0;
    berr = beat - CENTRE_MHZ;
    if (err === 1'b0 && case_fd == FD_MODEL) begin
      if (berr > BUDGET_MHZ || berr < -BUDGET_MHZ) why = {why, " beat_outside_budget"};
      if (berr > beat_err_max) beat_err_max = berr;
      if (-berr > beat_err_max) beat_err_max = -berr;
      verdict = $sformatf(" budget=%5.3f", BUDGET_MHZ);
    end else begin
      verdict = " not_judged";
    end

    rules = ref_rules;
    if (rules == "") rules = " none";
    source = "bench";
    if (case_fd == FD_MODEL) source = case_quiet ? "model,quiet" : "model,noise";
    cases++;
    if (cycles > cal_cycles_max) cal_cycles_max = cycles;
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

    $display("case %-26s fd=%s f_ref=%6.3f beat1000=%5.3f off=%6.3f gain=%4.2f trim=%b ref=%b counts:%s err=%0d (expected %0d) done_cycle=%0d beat_p=%6.3f beat_n=%6.3f beat=%6.3f MHz err=%+6.3f%s rules:%s : %s%s",
             name, source, case_f_ref, case_beat, case_off, case_gain, trim, ref_code, ref_counts, err, expect_err,
             cycles, bp, bn, beat, berr, verdict, rules, status, why);
    plain_case();
  endtask

  // reset test: outputs found X or Z, counted at reset, at each edge in
  // reset and at every edge over RESET_CHECKS edges after release
  int reset_unknowns = 0;

  // dout only carries an unknown fd forward, so it counts where the fd it took was known
  function automatic int unknown_outputs(input bit in_reset);
    int n;
    n = $isunknown(trim) + $isunknown(cal) + $isunknown(done) + $isunknown(err);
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
    $display("reset %-26s unknown_outputs=%0d checks=%0d trim=%b cal=%b done=%b err=%b dout=%b",
             name, found, looked, trim, cal, done, err, dout);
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
    corner_case(0, 2.13, 8);
    run_case("ss_cold_worst_low", 1'b0, 0);
    corner_case(0, 1.72, 9);
    run_case("ss_cold_worst_high", 1'b0, 0);
    corner_case(1, 2.37, 1);
    run_case("f17.9_worst_low", 1'b0, 0);
    corner_case(1, 1.86, 9);
    run_case("f17.9_worst_high", 1'b0, 0);
    corner_case(2, 2.40, 4);
    run_case("tt_worst_low", 1'b0, 0);
    corner_case(2, 1.59, 9);
    run_case("tt_worst_high", 1'b0, 0);
    corner_case(3, 2.01, 2);
    run_case("f31.3_worst_low", 1'b0, 0);
    corner_case(3, 2.33, 3);
    run_case("f31.3_worst_high", 1'b0, 0);
    corner_case(4, 2.01, 2);
    run_case("ff_hot_worst_low", 1'b0, 0);
    corner_case(4, 1.97, 3);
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

    // every code near 4.5 MHz (about 58 counts), then near 0.4 MHz (about 5)
    corner_case(2, 4.5, 16);
    case_gain = 0.05;
    run_case("runaway", 1'b1, 0);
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

    // a ring that starts during the search (edges after release; a step is 20)
    corner_case(2, 2.09, 32);
    case_late_p = 3;
    run_case("late_p_settle_tt", 1'b0, 0);
    corner_case(2, 1.86, 33);
    case_late_p = 20;
    run_case("late_p_step1_tt", 1'b1, 0);
    corner_case(4, 2.27, 34);
    case_late_n = 40;
    run_case("late_n_step2_ff_hot", 1'b1, 0);
    corner_case(0, 1.74, 35);
    case_late_p = 60;
    run_case("late_p_step3_ss_cold", 1'b1, 0);
    corner_case(2, 1.97, 36);
    case_late_p = 20;
    case_late_n = 20;
    run_case("late_both_step1_tt", 1'b1, 0);
    corner_case(4, 2.27, 37);
    case_late_n = 14;
    run_case("late_n_window0_ff_hot", 1'b1, 0);

    // A ring that starts a few edges into the first window loses fewer counts
    // than the rounding allows between the halves: ERR stays low, the MSB is
    // kept and the beat ends 0.46 MHz high. A listed miss: it fails and is
    // printed as such, but does not count in failures. Quiet, so that it
    // shows the late start alone: with noise, one count either way can
    // decide the first bit.
    corner_case(2, 2.46, 4);
    case_quiet = 1;
    case_off = 0.2;
    case_late_n = 7;
    listed_miss = 1'b1;
    run_case("late_n_window0_unseen", 1'b0, 0);
    listed_miss = 1'b0;

    $display("trim_step_mhz = %0.3f", dig.search.STEP_MHZ);
    $display("threshold = %0d", threshold);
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
