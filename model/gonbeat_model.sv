`timescale 1ns/1fs
module gonbeat_model (
  input  real        vinp,
  input  real        vinn,
  input  real        vcm,
  input  logic       clk,
  input  logic       cal,
  input  logic       en,
  input  logic [3:0] trim,
  output logic [3:0] fd
);

  localparam int  POLES     = 16;     // flicker: three Lorentzians a decade
  localparam real POLE_LOW  = 10.0;   // Hz; the record's first bin is 76 Hz
  localparam real POLE_STEP = 2.1544; // 10^(1/3)
  localparam real TCLK      = 100e-9;

  // parameters: one corner's block runs, written by the model bench
  real f_ref;
  real vcm_fit;
  real k_p [4], k_n [4];
  real scale_p [16], scale_n [16];
  real noise_a, noise_b;
  real start_p, start_n;               // s after EN rises; a ring holds still until then
  bit  quiet;

  // state
  real phase_p = 0.0, phase_n = 0.0;   // main rings, cycles
  bit  awake = 0;                       // EN high, as the rings last saw it
  real t_en = 0.0;                      // s, EN's last rise
  real flicker_p [POLES], flicker_n [POLES];
  real rho [POLES], kick [POLES];
  real t_last = 0.0;                    // s
  logic [3:0] mix = 4'b0000;            // {N Q, N I, P Q, P I}
  logic [3:0] held = 4'b0000;
  longint unsigned rng;

  function automatic real uniform();
    longint unsigned z;
    rng = rng + 64'h9e3779b97f4a7c15;
    z = rng;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return ((z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  real spare;
  bit  have_spare = 0;
  function automatic real gauss();
    real u, v;
    if (have_spare) begin
      have_spare = 0;
      return spare;
    end
    u = uniform();
    v = uniform();
    spare = $sqrt(-2.0 * $ln(u)) * $sin(6.283185307179586 * v);
    have_spare = 1;
    return $sqrt(-2.0 * $ln(u)) * $cos(6.283185307179586 * v);
  endfunction

  // f(v, code) = scale[code] (k0 + k1 v + k2 v^2 + k3 v^3)
  function automatic real tune_p(input real v, input int code);
    return scale_p[code] * (k_p[0] + v * (k_p[1] + v * (k_p[2] + v * k_p[3])));
  endfunction

  function automatic real tune_n(input real v, input int code);
    return scale_n[code] * (k_n[0] + v * (k_n[1] + v * (k_n[2] + v * k_n[3])));
  endfunction

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  // in_short: both rings on VCM while CAL is high
  function automatic real offset_p();
    return (cal === 1'b0) ? vinp - vcm_fit : vcm - vcm_fit;
  endfunction

  function automatic real offset_n();
    return (cal === 1'b0) ? vinn - vcm_fit : vcm - vcm_fit;
  endfunction

  // phase to time t: input and code held since the last event; white FM
  // adds a random walk of variance (b / 2) dt, the flicker bank is held
  // over the clock period
  task automatic advance(input real t);
    real dt, fp, fn, walk;
    int  code;
    dt = t - t_last;
    if (dt <= 0.0) return;
    code = (^trim === 1'bx) ? 8 : int'(trim);
    fp = tune_p(offset_p(), code);
    fn = tune_n(offset_n(), code);
    if (!quiet) begin
      for (int i = 0; i < POLES; i++) begin
        fp += flicker_p[i];
        fn += flicker_n[i];
      end
    end
    walk = quiet ? 0.0 : $sqrt(noise_b / 2.0 * dt);
    if (awake) begin
      if (t > t_en + start_p) phase_p += fp * (t - (t_last > t_en + start_p ? t_last : t_en + start_p)) + walk * gauss();
      if (t > t_en + start_n) phase_n += fn * (t - (t_last > t_en + start_n ? t_last : t_en + start_n)) + walk * gauss();
    end
    t_last = t;
  endtask

  task automatic step_flicker();
    for (int i = 0; i < POLES; i++) begin
      flicker_p[i] = rho[i] * flicker_p[i] + kick[i] * gauss();
      flicker_n[i] = rho[i] * flicker_n[i] + kick[i] * gauss();
    end
  endtask

  // parameter file: "name value" lines, '#' comments
  task automatic load(input string path);
    int fh, got, seen, index, line;
    logic [8*16-1:0] key;
    logic [8*256-1:0] text;
    real value;
    fh = $fopen(path, "r");
    if (fh == 0) $fatal(1, "gonbeat_model: cannot open %s", path);
    seen = 0;
    line = 0;
    start_p = 0.0;
    start_n = 0.0;
    while ($fgets(text, fh)) begin
      line++;
      if ($sscanf(text, " %s", key) != 1 || key[8*16-1 -: 8] == "#" || key[7:0] == "#") continue;
      got = $sscanf(text, "%s %f", key, value);
      if (got != 2) $fatal(1, "gonbeat_model: %s line %0d is not 'name value'", path, line);
      seen++;
      case (key)
        "f_ref":   f_ref = value;
        "vcm_fit": vcm_fit = value;
        "noise_a": noise_a = value;
        "noise_b": noise_b = value;
        "p_k0": k_p[0] = value;
        "p_k1": k_p[1] = value;
        "p_k2": k_p[2] = value;
        "p_k3": k_p[3] = value;
        "n_k0": k_n[0] = value;
        "n_k1": k_n[1] = value;
        "n_k2": k_n[2] = value;
        "n_k3": k_n[3] = value;
        "p_start": begin start_p = value; seen--; end
        "n_start": begin start_n = value; seen--; end
        default: begin
          if ($sscanf(key, "p_scale_%d", index) == 1 && index >= 0 && index < 16) scale_p[index] = value;
          else if ($sscanf(key, "n_scale_%d", index) == 1 && index >= 0 && index < 16) scale_n[index] = value;
          else $fatal(1, "gonbeat_model: %s line %0d: unknown parameter %0s", path, line, key);
        end
      endcase
    end
    $fclose(fh);
    if (seen != 44) $fatal(1, "gonbeat_model: %s holds %0d of the 44 values", path, seen);
  endtask

  // flicker as a bank of Lorentzians: corners fc = r^i f_low, each of
  // variance a ln r, sum to a / f between the corners
  task automatic init_flicker();
    real fc, tau;
    for (int i = 0; i < POLES; i++) begin
      fc = POLE_LOW * POLE_STEP ** i;
      tau = 1.0 / (6.283185307179586 * fc);
      rho[i] = $exp(-TCLK / tau);
      kick[i] = $sqrt(noise_a * $ln(POLE_STEP) * (1.0 - rho[i] * rho[i]));
      flicker_p[i] = $sqrt(noise_a * $ln(POLE_STEP)) * gauss();
      flicker_n[i] = $sqrt(noise_a * $ln(POLE_STEP)) * gauss();
    end
  endtask

  string path;
  int seed;
  real t_edge, t_base;

  function automatic void reseed(input longint unsigned value);
    rng = 64'h9e3779b97f4a7c15 ^ value;
    have_spare = 0;
  endfunction

  // A new parameter set and noise seed from now on: with EN high the rings
  // start over at phase zero, counting their start delays from now; with
  // EN low they wait for its rise.
  task automatic restart(input string file, input longint unsigned seed_value);
    reseed(seed_value);
    load(file);
    init_flicker();
    t_last = $realtime * 1e-9;
    if (awake) begin
      phase_p = 0.0;
      phase_n = 0.0;
      t_en = t_last;
    end
    disable replica;
  endtask

  // EN: low stops the rings where they stand, so the mixers see no edges;
  // on its rise each ring leaves the common-mode state (phase zero) after
  // its own start delay
  always @(en) begin
    if (awake && en !== 1'b1) begin
      advance($realtime * 1e-9);
      awake = 0;
    end else if (!awake && en === 1'b1) begin
      advance($realtime * 1e-9);
      awake = 1;
      t_en = $realtime * 1e-9;
      phase_p = 0.0;
      phase_n = 0.0;
    end
  end

  initial begin
    if (!$value$plusargs("gonbeat_model=%s", path)) $fatal(1, "gonbeat_model: no +gonbeat_model=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    quiet = $test$plusargs("quiet");
    load(path);
    reseed(longint'(seed));
    init_flicker();

    // replica: R0 rises at k / f_REF, R90 a quarter period later; each
    // mixer samples its main ring's PH0
    forever begin : replica
      t_base = $realtime * 1e-9;
      for (longint k = 1; ; k++) begin
        t_edge = t_base + k / f_ref;
        #((t_edge * 1e9) - $realtime);
        advance(t_edge);
        mix[0] = frac(phase_p) < 0.5;
        mix[2] = frac(phase_n) < 0.5;
        t_edge = t_base + (k + 0.25) / f_ref;
        #((t_edge * 1e9) - $realtime);
        advance(t_edge);
        mix[1] = frac(phase_p) < 0.5;
        mix[3] = frac(phase_n) < 0.5;
      end
    end
  end

  // FDC: the sampler takes the mixer outputs on the clock's rising edge, the
  // XOR compares with the last sample
  always @(posedge clk) begin
    advance($realtime * 1e-9);
    if (!quiet) step_flicker();
    fd <= mix ^ held;
    held <= mix;
  end

endmodule
