cal_cosim_tb: cal_ctrl (rtl/cal_ctrl.sv) co-simulated in ngspice through d_cosim and Icarus
* Compile the Verilog first, from the repository root (build/ must exist):
*   iverilog -g2012 -o build/cal_ctrl_cosim.vvp -s cal_ctrl_cosim benches/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
* then, from the repository root: ngspice -b benches/blocks/cal_cosim_tb.sp
*
* No transistors: a 10 MHz 1.2 V clock, a reset pulse, and an ideal beat
* source in the loop. TRIM comes back through dac_bridges as voltages; a
* behavioural source turns them into the code; per half a d_osc runs at 4x
* the beat, f(code) = 0.44 MHz + 0.15 MHz * code -/+ 0.05 MHz (P/N), and a
* two-stage Johnson counter gives I and Q at the beat, 90 degrees apart. Each
* FDC is two d_dff on the clock and an XOR (fd = 1 for a period after the
* sample changed), as the transistor fdc does, and reaches cal_ctrl as an
* analog node through an adc_bridge, as in the converter. Centre code of the
* law: (2.0 - 0.44)/0.15 = 10.4.
* Prints: the rising edge after reset release on which DONE rose, the final
* TRIM bits and code, CAL, DONE, ERR, the counts of the four steps and the
* code that the deck's own search finds from the same fd (count > 27
* clears), the final mean beat, and failures (reset state, DONE on edge 80
* and within 100, TRIM equal to the deck's search, CAL low, ERR low, beat
* within 2.0 +/- 0.3 MHz). A failed measurement leaves a sentinel (-1) that
* counts as a failure. ngspice exits 0 even when the vvp file is missing
* (d_cosim then warns of mismatched input/output counts): judge the
* failures line.
* Bridge and gate delays are set (XSPICE defaults to 1 ns).

* ------------------------------------------------------------ stimulus
* rising edges at 50 ns + k * 100 ns
Vclk clk 0 PULSE(0 1.2 50n 100p 100p 49.9n 100n)
* reset released at 230 ns, between the edges at 150 ns and 250 ns
Vrst rst_n 0 PWL(0 0 230n 0 230.1n 1.2)

* ------------------------------------------------------------ bridges
.model a_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model d_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

Ain [clk rst_n fd3 fd2 fd1 fd0] [clk_d rst_d fd3_d fd2_d fd1_d fd0_d] a_in

* ------------------------------------------------------------ the controller
* vector order: first node = MSB of the wrapper's port
*   din  = {clk, rst_n, fd[3:0]}, dout = {trim[3:0], cal, done, err}
Acal [clk_d rst_d fd3_d fd2_d fd1_d fd0_d]
+    [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d] cal_ctrl_vlog
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["build/cal_ctrl_cosim.vvp"] delay=100p

Aout [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d]
+    [trim3 trim2 trim1 trim0 cal done err] d_out

* ------------------------------------------------------------ ideal beat source
* code from the TRIM voltages (0 .. 15)
Bcode code 0 V = (8*V(trim3) + 4*V(trim2) + 2*V(trim1) + V(trim0)) / 1.2
Rcode code 0 1Meg

* 4x beat: P at 0.39 + 0.15*code MHz, N at 0.49 + 0.15*code MHz
Aoscp code oscp_d osc_p
Aoscn code oscn_d osc_n
.model osc_p d_osc cntl_array=[0 15] freq_array=[1.56e6 10.56e6] init_phase=0  rise_delay=10p fall_delay=10p
.model osc_n d_osc cntl_array=[0 15] freq_array=[1.96e6 10.96e6] init_phase=70 rise_delay=10p fall_delay=10p

.model dff_fast d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model xor_fast d_xor rise_delay=20p fall_delay=20p

* Johnson counters: q1 <= ~q2, q2 <= q1 gives I = q1, Q = q2 at 1/4 of the oscillator
Ajp1 pqn oscp_d null null pi  pin dff_fast
Ajp2 pi  oscp_d null null pq  pqn dff_fast
Ajn1 nqn oscn_d null null ni  nin dff_fast
Ajn2 ni  oscn_d null null nq  nqn dff_fast

* FDCs: sample on the clock, keep the last sample, XOR
Af0s pi clk_d null null s0 null dff_fast
Af0l s0 clk_d null null l0 null dff_fast
Af0x [s0 l0] fd0_x xor_fast
Af1s pq clk_d null null s1 null dff_fast
Af1l s1 clk_d null null l1 null dff_fast
Af1x [s1 l1] fd1_x xor_fast
Af2s ni clk_d null null s2 null dff_fast
Af2l s2 clk_d null null l2 null dff_fast
Af2x [s2 l2] fd2_x xor_fast
Af3s nq clk_d null null s3 null dff_fast
Af3l s3 clk_d null null l3 null dff_fast
Af3x [s3 l3] fd3_x xor_fast
Afd [fd0_x fd1_x fd2_x fd3_x] [fd0 fd1 fd2 fd3] d_out

.control
set num_threads=1
save clk rst_n done cal err trim3 trim2 trim1 trim0 code fd0 fd1 fd2 fd3
tran 0.5n 10u
setplot tran1

* The deck's own search from the same fd, run first on a resampled copy
* (0.5 ns grid): fd sampled 5 ns before edges 4..19 of each 20-cycle step
* (edge n after release at 150 ns + n * 100 ns); a count above 27 clears.
linearize fd0 fd1 fd2 fd3
let code_ref = 0
let cnt3 = -1
let cnt2 = -1
let cnt1 = -1
let cnt0 = -1
let stp = 0
while stp lt 4
  let cnt = 0
  let e = 4
  while e lt 20
    let idx = floor((145e-9 + (20 * stp + e) * 100e-9) / 0.5e-9 + 0.5)
    let cnt = cnt + floor((v(fd0)[idx] + v(fd1)[idx] + v(fd2)[idx] + v(fd3)[idx]) / 1.2 + 0.5)
    let e = e + 1
  end
  if cnt le 27
    let code_ref = code_ref + 2^(3 - stp)
  end
  if stp eq 0
    let cnt3 = cnt
  end
  if stp eq 1
    let cnt2 = cnt
  end
  if stp eq 2
    let cnt1 = cnt
  end
  if stp eq 3
    let cnt0 = cnt
  end
  let stp = stp + 1
end
set code_ref = "$&code_ref"
set count_bit3 = "$&cnt3"
set count_bit2 = "$&cnt2"
set count_bit1 = "$&cnt1"
set count_bit0 = "$&cnt0"
setplot tran1

* sentinels: a measurement that fails leaves an impossible value
let code_reset = -1
let cal_reset = -1
let t_done = -1
let v_trim3 = -1
let v_trim2 = -1
let v_trim1 = -1
let v_trim0 = -1
let v_cal = -1
let v_done = -1
let v_err = -1
* state during reset (200 ns) and at the end
meas tran code_reset find v(code) at=200n
meas tran cal_reset  find v(cal)  at=200n
meas tran t_done when v(done)=0.6 rise=1
meas tran v_trim3 find v(trim3) at=9.9u
meas tran v_trim2 find v(trim2) at=9.9u
meas tran v_trim1 find v(trim1) at=9.9u
meas tran v_trim0 find v(trim0) at=9.9u
meas tran v_cal   find v(cal)   at=9.9u
meas tran v_done  find v(done)  at=9.9u
meas tran v_err   find v(err)   at=9.9u
* edge n after the release lies at 150 ns + n * 100 ns
let done_cycle = floor((t_done - 150e-9) / 100e-9)
let trim3 = floor(v_trim3 / 1.2 + 0.5)
let trim2 = floor(v_trim2 / 1.2 + 0.5)
let trim1 = floor(v_trim1 / 1.2 + 0.5)
let trim0 = floor(v_trim0 / 1.2 + 0.5)
let trim_code = 8 * trim3 + 4 * trim2 + 2 * trim1 + trim0
let trim_reset = floor(code_reset + 0.5)
let cal_end = floor(v_cal / 1.2 + 0.5)
let done_end = floor(v_done / 1.2 + 0.5)
let err_end = floor(v_err / 1.2 + 0.5)
let code_ref = $code_ref
* mean of the halves' beats at the final code, MHz
let beat_mhz = 0.44 + 0.15 * trim_code

let failures = 0
if trim_reset ne 8
  let failures = failures + 1
end
if cal_reset lt 0.6
  let failures = failures + 1
end
if done_cycle lt 1
  let failures = failures + 1
end
if done_cycle gt 100
  let failures = failures + 1
end
if done_cycle ne 80
  let failures = failures + 1
end
if trim_code ne code_ref
  let failures = failures + 1
end
if cal_end ne 0
  let failures = failures + 1
end
if done_end ne 1
  let failures = failures + 1
end
if err_end ne 0
  let failures = failures + 1
end
if abs(beat_mhz - 2.0) gt 0.3
  let failures = failures + 1
end
echo "trim_reset = $&trim_reset"
echo "done_cycle = $&done_cycle"
echo "trim3 = $&trim3"
echo "trim2 = $&trim2"
echo "trim1 = $&trim1"
echo "trim0 = $&trim0"
echo "trim_code = $&trim_code"
echo "cal = $&cal_end"
echo "done = $&done_end"
echo "err = $&err_end"
echo "count_bit3 = $count_bit3"
echo "count_bit2 = $count_bit2"
echo "count_bit1 = $count_bit1"
echo "count_bit0 = $count_bit0"
echo "code_ref = $&code_ref"
echo "beat_mhz = $&beat_mhz"
echo "failures = $&failures"
.endc

.end
