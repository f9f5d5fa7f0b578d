`timescale 1ns/1fs
module tb;

  localparam real TWO_PI = 6.283185307179586;

  real  vinp, vinn, vcm;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal, en, done, err;
  logic [3:0] trim, fd;

  gonbeat_model core (.vinp(vinp), .vinn(vinn), .vcm(vcm), .clk(clk), .cal(cal), .en(en), .trim(trim), .fd(fd));
  cal_ctrl ctrl (.clk(clk), .rst_n(rst_n), .sleep(1'b0), .fd(fd), .trim(trim), .cal(cal), .en(en), .done(done),
                 .err(err));

  always #50 clk = ~clk;

  function automatic int d_of(input logic [3:0] f);
    return int'(f[2]) + int'(f[3]) - int'(f[0]) - int'(f[1]);
  endfunction

  // D summed over n clocks at a held differential input
  task automatic dc_step(input real v, input int settle, input int n, output int sum);
    vinp = vcm + v / 2.0;
    vinn = vcm - v / 2.0;
    repeat (settle) @(posedge clk);
    sum = 0;
    repeat (n) begin
      @(posedge clk);
      #1 sum += d_of(fd);
    end
  endtask

  real amplitude, f_in, v_step[5];
  int  cycles, dc_short, dc_long, settle, edges, sum, fh_fd, fh_ideal;
  string fd_path, ideal_path;
  real last_p, last_n, t;
  realtime t0;

  initial begin
    vcm = 0.30;
    vinp = vcm;
    vinn = vcm;
    v_step = '{-0.2, -0.1, 0.0, 0.1, 0.2};
    if (!$value$plusargs("fd=%s", fd_path)) $fatal(1, "tb: no +fd=FILE");
    if (!$value$plusargs("ideal=%s", ideal_path)) $fatal(1, "tb: no +ideal=FILE");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb: no +cycles=N");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb: no +amplitude=V");
    if (!$value$plusargs("fin=%f", f_in)) $fatal(1, "tb: no +fin=HZ");
    if (!$value$plusargs("dc_short=%d", dc_short)) dc_short = 32;
    if (!$value$plusargs("dc_long=%d", dc_long)) dc_long = 2048;
    settle = 3;

    // calibration
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    edges = 0;
    while (done !== 1'b1 && edges < 200) begin
      @(posedge clk);
      edges++;
    end
    if (done !== 1'b1) $fatal(1, "tb: no DONE within 200 cycles");
    $display("cal_cycles = %0d", edges);
    $display("code = %0d", trim);
    $display("cal_err = %0d", err);

    // held inputs, as the converter bench steps them
    foreach (v_step[i]) begin
      dc_step(v_step[i], settle, dc_short, sum);
      $display("counts_%0d = %0d", $rtoi(v_step[i] * 1000.0 + (v_step[i] < 0 ? -0.5 : 0.5)), sum);
    end
    foreach (v_step[i]) begin
      dc_step(v_step[i], settle, dc_long, sum);
      $display("rate_%0d = %.6f", $rtoi(v_step[i] * 1000.0 + (v_step[i] < 0 ? -0.5 : 0.5)), real'(sum) / dc_long);
    end

    // the sine, VINP and VINN moved every 50 ns; phase zero at the first
    // recorded clock edge
    vinp = vcm;
    vinn = vcm;
    repeat (16) @(posedge clk);
    t0 = $realtime;
    fh_fd = $fopen(fd_path, "w");
    fh_ideal = $fopen(ideal_path, "w");
    if (fh_fd == 0 || fh_ideal == 0) $fatal(1, "tb: cannot write %s or %s", fd_path, ideal_path);
    $fwrite(fh_fd, "# gonbeat fd fclk=10000000 n=%0d\n", cycles);
    fork
      begin
        forever begin
          t = ($realtime - t0) * 1e-9;
          vinp = vcm + amplitude / 2.0 * $sin(TWO_PI * f_in * t);
          vinn = vcm - amplitude / 2.0 * $sin(TWO_PI * f_in * t);
          #50;
        end
      end
      begin
        last_p = core.phase_p;
        last_n = core.phase_n;
        repeat (cycles) begin
          @(posedge clk);
          #1;
          $fwrite(fh_fd, "%b%b%b%b\n", fd[0], fd[1], fd[2], fd[3]);
          $fwrite(fh_ideal, "%.9f\n", 4.0 * ((core.phase_n - last_n) - (core.phase_p - last_p)));
          last_p = core.phase_p;
          last_n = core.phase_n;
        end
      end
    join_any
    $fclose(fh_fd);
    $fclose(fh_ideal);
    $display("sine_cycles = %0d", cycles);
    $finish;
  end

endmodule
