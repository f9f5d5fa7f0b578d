* fdc_tb: XOR FDC with its StrongARM flip-flop, block bench
*
* Three fdc instances on one 10 MHz clock (0..VDD, 1 ns edges, rising 50 %
* crossings at t(k) = 50 ns + k * 100 ns):
*   x2   IN a 2 MHz square wave, edges 25 ns from the rising edges; its own
*        supply VDD2 (the power figure) and its own clock source VCLK2
*        (the CLK input charge)
*   x35  IN a 3.5 MHz square wave, edges 7 to 43 ns from the rising edges
*   xm   IN edges placed on the sampling instant (metastability):
*        rise at t(1) + dmr and fall at t(3) + dmf, where dmr and dmf are the
*        saff's balance points after the CLK 50 % crossing, found first by
*        bisection (11 steps over -0.1 .. 1.5 ns, to 0.8 ps) on 300 ns runs of
*        this same deck (falling edge moved to t(2) + dmf there, bis = 1);
*        then edges at t(5) + 0, t(7) + 50 ps,
*        t(9) - 50 ps, t(11) + dmf + 50 ps, t(13) + dmr - 50 ps, t(15) + 0,
*        t(17) + dmr, i.e. within 50 ps of the CLK 50 % crossing or of the
*        saff's balance point
* Each FD drives 5 fF (the level shifter input).
*
* What is checked (each miss adds one to failures):
*   - FD read as the 1.2 V logic reads it: at each rising edge t(j),
*     j = 2 .. 21 (20 reads). FD must be a clean level (below 0.2 VDD or
*     above 0.8 VDD) over the whole window t(j) - 40 ns .. t(j) + 1 ns:
*     settled at least 40 ns before the edge and not moving within 1 ns after.
*     (FD changes only just after the falling edges, see fdc.sp, so it is
*     read at the rising edge and not at rising edge + 50 ns.)
*   - The 20 reads cover samples s(0) .. s(20); the expected count is the
*     number of changes of IN sampled ideally at t(0) .. t(20). No IN edge
*     lies near t(0) or t(20), so the count must be exact: a metastable
*     sample inside the window may move a count by one period but must not
*     lose or add one.
*   - x2 and x35 (no edge near a sampling instant) must also match the ideal
*     read cycle by cycle.
*   - The StrongARM must resolve (|OA - OB| > 0.8 VDD) within 20 ns of every
*     rising edge, and saff Q must be steady from t(k) + 45 ns to
*     t(k) + 55 ns, around the falling edge where flip-flop A takes it.
*   - Bisection bracket: both ends must have been seen (the balance point
*     lies inside the search range) for the rising and the falling IN edge.
*   - Power of x2 at most 1 uW.
* Timing figures are read on a 0.1 ns grid (linearize); crossings of FD are
* interpolated, the others carry the 0.1 ns grid step.
* Figures: fd_count_*, expected_*, power_uw, tclk_q_ns (CLK falling edge to
* FD, worst), fd_setup_ns (FD settled before the reading edge, least),
* fd_hold_ns (rising edge to the next FD change, least), saff_tres_ns
* (worst StrongARM resolution time, metastable samples included),
* saff_tcq_ns (rising edge to saff Q, worst), reg_tcq_ns (worst clock to Q
* of flip-flops A, B, C), sample_margin_ns and reg_margin_ns (setup margins
* left to the registers that take these signals half a period later),
* aperture_rise_ps / aperture_fall_ps (balance points after the CLK 50 %
* crossing), clk_cin_ff (charge per rising CLK edge / VDD for one fdc).
*
* Corner: tt here; the runner swaps the .lib/.temp lines and vdd.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=0.75

.include analog/saff.sp
.include analog/fdc.sp

.csparam vdd={vdd}
* balance points of the metastable instance, set by the bisection below
.param dmr=0.4n dmf=0.4n
* bis = 1 only in the bisection runs: the falling edge then sits at t(2)
* instead of t(3), so each bisection run can stop at 300 ns
.param bis=0

VDD2  vdd2 0 {vdd}
VDDO  vddo 0 {vdd}
VCLK2 clk2 0 PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
VCLK  clk  0 PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
* 2 MHz: 50 % crossings at 75 ns + m * 250 ns
VIN2  in_2  0 PULSE(0 {vdd} 74.75n 0.5n 0.5n 249.5n 500n)
* 3.5 MHz: 50 % crossings at 100 ns + m * 142.857 ns
VIN35 in_35 0 PULSE(0 {vdd} 99.75n 0.5n 0.5n {1000n/7-0.5n} {2000n/7})
* metastable instance: 0.5 ns ramps centred on the listed instants
VINM  in_m  0 PWL(0 0
+ {150n+dmr-0.25n} 0 {150n+dmr+0.25n} {vdd}
+ {350n-bis*100n+dmf-0.25n} {vdd} {350n-bis*100n+dmf+0.25n} 0
+ {550n-0.25n} 0 {550n+0.25n} {vdd}
+ {750n+50p-0.25n} {vdd} {750n+50p+0.25n} 0
+ {950n-50p-0.25n} 0 {950n-50p+0.25n} {vdd}
+ {1150n+dmf+50p-0.25n} {vdd} {1150n+dmf+50p+0.25n} 0
+ {1350n+dmr-50p-0.25n} 0 {1350n+dmr-50p+0.25n} {vdd}
+ {1550n-0.25n} {vdd} {1550n+0.25n} 0
+ {1750n+dmr-0.25n} 0 {1750n+dmr+0.25n} {vdd})

x2  in_2  clk2 fd_2  vdd2 0 fdc
x35 in_35 clk  fd_35 vddo 0 fdc
xm  in_m  clk  fd_m  vddo 0 fdc
CL2  fd_2  0 5f
CL35 fd_35 0 5f
CLM  fd_m  0 5f

* charge integrators (1 pF: 1 V per pC): supply charge of x2, CLK charge of x2
BQ2 0 q2 I=-i(VDD2)
CQ2 q2 0 1p
BQC 0 qc I=-i(VCLK2)
CQC qc 0 1p

* defined start: IN low everywhere, so saff Q = 0 and A = B = C = 0
.ic v(x2.s)=0 v(x2.sb)={vdd} v(x2.am1)=0 v(x2.as1)={vdd} v(x2.bm1)=0
+ v(x2.bs1)={vdd} v(x2.cm1)=0 v(x2.cs1)={vdd} v(q2)=0 v(qc)=0
+ v(x35.s)=0 v(x35.sb)={vdd} v(x35.am1)=0 v(x35.as1)={vdd} v(x35.bm1)=0
+ v(x35.bs1)={vdd} v(x35.cm1)=0 v(x35.cs1)={vdd}
+ v(xm.s)=0 v(xm.sb)={vdd} v(xm.am1)=0 v(xm.as1)={vdd} v(xm.bm1)=0
+ v(xm.bs1)={vdd} v(xm.cm1)=0 v(xm.cs1)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit
let vh = 0.5*vdd
set vh = "$&vh"

* ---------- bisection of the saff balance points (rising and falling IN)
* dmr: rising IN edge at t(1) + dmr; sample = 1 -> edge before the balance
* dmf: falling IN edge at t(2) + dmf (bis = 1; t(3) in the main run);
*      sample = 0 -> edge before the balance
* 11 steps over -0.1 .. 1.5 ns leave a bracket of 0.78 ps; the main run
* puts the edges at its centre, within 0.4 ps of the balance point
set lor = -0.1e-9
set hir = 1.5e-9
set lof = -0.1e-9
set hif = 1.5e-9
set nlor = 0
set nhir = 0
set nlof = 0
set nhif = 0
alterparam bis = 1
repeat 11
  let mr = ($lor + $hir)/2
  let mf = ($lof + $hif)/2
  set dmr = "$&mr"
  set dmf = "$&mf"
  alterparam dmr = $dmr
  alterparam dmf = $dmf
  reset
  save v(xm.s)
  tran 0.1n 300n 0 0.5n
  linearize v(xm.s)
  let dt = time[1] - time[0]
  let sr = v(xm.s)[floor(195n/dt + 0.5)]
  let sf = v(xm.s)[floor(295n/dt + 0.5)]
  if sr gt $vh
    set lor = $dmr
    let n = $nlor + 1
    set nlor = "$&n"
  else
    set hir = $dmr
    let n = $nhir + 1
    set nhir = "$&n"
  end
  if sf lt $vh
    set lof = $dmf
    let n = $nlof + 1
    set nlof = "$&n"
  else
    set hif = $dmf
    let n = $nhif + 1
    set nhif = "$&n"
  end
end
let mr = ($lor + $hir)/2
let mf = ($lof + $hif)/2
set dmr = "$&mr"
set dmf = "$&mf"

* ---------- main run
alterparam bis = 0
alterparam dmr = $dmr
alterparam dmf = $dmf
reset
save v(in_2) v(in_35) v(in_m) v(fd_2) v(fd_35) v(fd_m) v(q2) v(qc)
+ v(x2.s) v(x35.s) v(xm.s) v(x2.a) v(x35.a) v(xm.a) v(x2.b) v(x35.b)
+ v(xm.b) v(x2.c) v(x35.c) v(xm.c) v(x2.xsa.oa) v(x2.xsa.ob)
+ v(x35.xsa.oa) v(x35.xsa.ob) v(xm.xsa.oa) v(xm.xsa.ob)
tran 0.1n 2152n 0 0.5n
linearize
let dt = time[1] - time[0]
let vlo = 0.2*vdd
let vhi = 0.8*vdd
let fails = 0
let tcq_fd_max = -1
let tcq_fd_min = 1
let tres_max = 0
let tcqs_max = 0
let tcqr_max = 0
let nunst = 0
let nres = 0
let ncap = 0
let cnt_2 = 0
let exp_2 = 0
let mis_2 = 0
let cnt_35 = 0
let exp_35 = 0
let mis_35 = 0
let cnt_m = 0
let exp_m = 0
let mis_m = 0

foreach n 2 35 m
  let cnt = 0
  let ex = 0
  let mis = 0
  let prev = 0
  * ---- reads of FD at rising edges t(j), j = 2 .. 21
  let j = 2
  while j le 21
    let tj = 50n + j*100n
    let w = v(fd_$n)[floor((tj-40n)/dt+0.5),floor((tj+1n)/dt+0.5)]
    let fhi = vecmin(w) gt vhi
    let flo = vecmax(w) lt vlo
    if (fhi eq 0) and (flo eq 0)
      let nunst = nunst + 1
    end
    let sa = v(in_$n)[floor((tj-100n)/dt+0.5)] gt vh
    let sb = v(in_$n)[floor((tj-200n)/dt+0.5)] gt vh
    let ideal = sa ne sb
    let cnt = cnt + fhi
    let ex = ex + ideal
    if fhi ne ideal
      let mis = mis + 1
    end
    * FD change: time after the falling edge t(j) - 50 ns
    if (j gt 2) and (fhi ne prev)
      let i1 = floor((tj-99n)/dt+0.5)
      let i2 = floor((tj-40n)/dt+0.5)
      let w = v(fd_$n)[i1,i2]
      if fhi
        let k = i1 + mean(w lt vh)*length(w)
      else
        let k = i1 + mean(w gt vh)*length(w)
      end
      let tx = time[k-1] + dt*(vh - v(fd_$n)[k-1])/(v(fd_$n)[k] - v(fd_$n)[k-1])
      let d = tx - (tj - 50n)
      if d gt tcq_fd_max
        let tcq_fd_max = d
      end
      if d lt tcq_fd_min
        let tcq_fd_min = d
      end
    end
    let prev = fhi
    let j = j + 1
  end
  * ---- saff: resolution, clock to Q, steady around the falling edge
  let k0 = 0
  while k0 le 20
    let tk = 50n + k0*100n
    let i1 = floor(tk/dt+0.5)
    let i2 = floor((tk+20n)/dt+0.5)
    let w = abs(v(x{$n}.xsa.oa)[i1,i2] - v(x{$n}.xsa.ob)[i1,i2])
    if vecmax(w) lt vhi
      let nres = nres + 1
    else
      let tr = mean(w lt vhi)*length(w)*dt
      if tr gt tres_max
        let tres_max = tr
      end
    end
    let w = v(x{$n}.s)[floor((tk+45n)/dt+0.5),floor((tk+55n)/dt+0.5)]
    if (vecmax(w) - vecmin(w)) gt 0.1*vdd
      let ncap = ncap + 1
    end
    let s0 = v(x{$n}.s)[floor((tk-1n)/dt+0.5)] gt vh
    let s1 = v(x{$n}.s)[floor((tk+45n)/dt+0.5)] gt vh
    if s0 ne s1
      let w = v(x{$n}.s)[i1,floor((tk+45n)/dt+0.5)]
      if s1
        let tr = mean(w lt vh)*length(w)*dt
      else
        let tr = mean(w gt vh)*length(w)*dt
      end
      if tr gt tcqs_max
        let tcqs_max = tr
      end
    end
    * flip-flops: A and C change after the falling edge, B after the rising
    let tf = tk + 50n
    foreach r a c
      let s0 = v(x{$n}.{$r})[floor((tf-1n)/dt+0.5)] gt vh
      let s1 = v(x{$n}.{$r})[floor((tf+45n)/dt+0.5)] gt vh
      if s0 ne s1
        let w = v(x{$n}.{$r})[floor(tf/dt+0.5),floor((tf+45n)/dt+0.5)]
        if s1
          let tr = mean(w lt vh)*length(w)*dt
        else
          let tr = mean(w gt vh)*length(w)*dt
        end
        if tr gt tcqr_max
          let tcqr_max = tr
        end
      end
    end
    let s0 = v(x{$n}.b)[floor((tk-1n)/dt+0.5)] gt vh
    let s1 = v(x{$n}.b)[floor((tk+45n)/dt+0.5)] gt vh
    if s0 ne s1
      let w = v(x{$n}.b)[i1,floor((tk+45n)/dt+0.5)]
      if s1
        let tr = mean(w lt vh)*length(w)*dt
      else
        let tr = mean(w gt vh)*length(w)*dt
      end
      if tr gt tcqr_max
        let tcqr_max = tr
      end
    end
    let k0 = k0 + 1
  end
  let cnt_$n = cnt
  let exp_$n = ex
  let mis_$n = mis
end

* ---------- power of x2 over 20 whole clock periods t(1) .. t(21), and the
* charge its CLK input takes on one rising edge (t(10) - 1 ns .. + 10 ns)
let qa = v(q2)[floor(150n/dt+0.5)]
let qb = v(q2)[floor(2150n/dt+0.5)]
let power_uw = vdd*(qb - qa)*1e-12/2000n*1e6
let qa = v(qc)[floor(1049n/dt+0.5)]
let qb = v(qc)[floor(1060n/dt+0.5)]
let clk_cin_ff = (qb - qa)*1e-12/vdd*1e15

* ---------- failures
let fails = nunst + nres + ncap + mis_2 + mis_35
let fails = fails + (cnt_2 ne exp_2) + (cnt_35 ne exp_35) + (cnt_m ne exp_m)
let fails = fails + ($nlor eq 0) + ($nhir eq 0) + ($nlof eq 0) + ($nhif eq 0)
let fails = fails + (power_uw gt 1)
if tcq_fd_max lt 0
  let fails = fails + 1
end

let tclk_q_ns = tcq_fd_max*1e9
let fd_setup_ns = (50n - tcq_fd_max)*1e9
let fd_hold_ns = (50n + tcq_fd_min)*1e9
let saff_tres_ns = tres_max*1e9
let saff_tcq_ns = tcqs_max*1e9
let reg_tcq_ns = tcqr_max*1e9
let tsa = tcqs_max
if tres_max gt tsa
  let tsa = tres_max
end
let sample_margin_ns = (50n - tsa)*1e9
let reg_margin_ns = (50n - tcqr_max)*1e9
let aperture_rise_ps = $dmr*1e12
let aperture_fall_ps = $dmf*1e12
echo "fd_count_2mhz = $&cnt_2"
echo "expected_2mhz = $&exp_2"
echo "mismatch_2mhz = $&mis_2"
echo "fd_count_3p5mhz = $&cnt_35"
echo "expected_3p5mhz = $&exp_35"
echo "mismatch_3p5mhz = $&mis_35"
echo "fd_count_meta = $&cnt_m"
echo "expected_meta = $&exp_m"
echo "shifted_meta = $&mis_m"
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "bisect_rise_lo_steps = $nlor"
echo "bisect_rise_hi_steps = $nhir"
echo "bisect_fall_lo_steps = $nlof"
echo "bisect_fall_hi_steps = $nhif"
echo "power_uw = $&power_uw"
echo "clk_cin_ff = $&clk_cin_ff"
echo "tclk_q_ns = $&tclk_q_ns"
echo "fd_setup_ns = $&fd_setup_ns"
echo "fd_hold_ns = $&fd_hold_ns"
echo "saff_tres_ns = $&saff_tres_ns"
echo "saff_tcq_ns = $&saff_tcq_ns"
echo "sample_margin_ns = $&sample_margin_ns"
echo "reg_tcq_ns = $&reg_tcq_ns"
echo "reg_margin_ns = $&reg_margin_ns"
echo "fd_unsettled_reads = $&nunst"
echo "unresolved_samples = $&nres"
echo "q_moving_at_capture = $&ncap"
echo "failures = $&fails"
.endc
.end
