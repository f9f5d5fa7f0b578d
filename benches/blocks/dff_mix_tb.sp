dff_mix bench: beat edges, pulse widths, clock-to-Q, power, metastable samples
*
* Run from the repository root: ngspice -b benches/blocks/dff_mix_tb.sp
* Corner: tt below (mos_tt, res_typ, cap_typ, 27 C, VDD 0.75 V, CLK 20 MHz).
* The other corners swap the .lib/.temp lines and the vdd, fclk params.
* Q is D sampled on a rising CLK edge and shown two CLK edges later (the
* cell is a three-flop chain); clock-to-Q is from that launching edge.
*
* Cases (each a count of its own; failures = number missed):
*  A  CLK fclk, D fclk + 2 MHz: Q edges in a 4 us window (8 beat periods)
*     = 2 x f_BF x window +/- 1, counted at 20 %, 50 % and 80 % of VDD
*     (a runt would give unequal counts); no Q pulse shorter than one CLK
*     period (5 % allowed for rise/fall delay skew).
*  B  the same with D = fclk + 3.5 MHz (14 beat periods in the window).
*  C  clock-to-Q of every Q edge of A and B between 0 and T/2.
*  P  power of case A over the window (whole beat, CLK and D periods):
*     <= 0.5 uW where the budget applies (VDD 0.75 V, 27 C, CLK 20 MHz).
*  M  metastable samples (two cases: D rising, D falling): one D edge is
*     moved by bisection (45 halvings, a fixed count) onto CLK edge 3 where
*     the sampling latch balances; at the last early and the last late
*     delay Q must give one clean edge (one crossing at each level),
*     launched by edge 5 or 6 within T/2, and stage A's output must have
*     left the 20..80 % band within 0.9 T. meta_res_ns is the longest time
*     stage A's master or output spent in that band after edge 3.
*  T  regeneration time constant tau of stage A's master at its balance
*     point (CLK held high; the node is held at the balance by a switch
*     that opens at 1 ns; tau from the growth 1 mV -> 30 mV). A balanced
*     sample has about 2 T - 2 clock-to-Q to resolve before it can reach Q;
*     mtbf_log10_s = log10 of the mean time between samples still
*     unresolved then, per mixer: exp(t_r / tau) / (2 T0 f_CLK f_D), with
*     an aperture T0 = 100 ps (the sampling window, over 300 tau at tt);
*     it must be >= 10 (300 years per mixer).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=0.75
.param fclk=20e6

.include analog/dff_mix.sp

* beats of the two cases, tap edge time (slowest tap edge, most clock
* buffer crowbar current), window, and Q load (FDC input 5 fF + wire 5 fF)
.param fba=2e6 fbb=3.5e6 tedge=1n
.param tclk={1/fclk} tdc=2n t0=0.3u tw=4u
.param cq=10f
.csparam vdd_cs={vdd}
.csparam tclk_cs={tclk}
.csparam tdc_cs={tdc}
.csparam tedge_cs={tedge}
.csparam t0_cs={t0}
.csparam tw_cs={tw}
.csparam fba_cs={fba}
.csparam fbb_cs={fbb}

* replica tap (CLK), 0..VDD
VCLK clk 0 PULSE(0 {vdd} {tdc} {tedge} {tedge} {tclk/2-tedge} {tclk})
* main ring tap (D): the control block sets it per case (alter), first as
* a free-running square wave at fclk + beat from an arbitrary phase, then
* as one step for the metastability case
VD d 0 PULSE(0 {vdd} 7.3n {tedge} {tedge} {0.5/(fclk+fba)-tedge} {1/(fclk+fba)})
* the mixer's own supply, so its current is the one measured
VDDM vddm 0 {vdd}

X1 d clk q vddm 0 dff_mix
CQ q 0 {cq}

* case T only: VX holds stage A's master node through switch SX; SX is open
* (1e16 ohm) in every other run (VSC at 0) and closed in case T's DC sweep
* and until 1 ns in its transient
VX vx 0 DC 0.3
SX vx x1.ma1 sc 0 swm
VSC sc 0 DC 0 PULSE(0 0 1n 10p 10p 1 2)
.model swm sw vt=0.5 vh=0 ron=1e-3 roff=1e16

* start every latch from the state D = 0: an operating point may leave a
* holding latch balanced; the slaves are the nodes the clock does not set
* (nodeset, not ic, so that case T can hold stage A's master mid-rail)
.nodeset v(x1.sa1)=0 v(x1.sa2)=0 v(x1.sa3)=0

.options method=gear reltol=1e-4 trtol=1
* trtol=1 (default 7): with 7 the step grows to 0.3 ns across a metastable
* hang and the bisection finds a numerical edge instead of the balance

.control
set num_threads=1
* vectors that outlive a plot are made here, in the constants plot
let fails = 0
let vdd = vdd_cs
let tclk = tclk_cs
let te0 = tdc_cs + tedge_cs/2
let t1 = t0_cs + tw_cs
let tstop = t1 + 0.1u
let fb_a = fba_cs
let fb_b = fbb_cs
let edges_a = -1
let edges_b = -1
let exp_a = 2*fb_a*tw_cs
let exp_b = 2*fb_b*tw_cs
let tcqmax = 0
let tcqmin = 1
let power_uw = -1
let pbudget = 0
let te3 = te0 + 3*tclk
let tend = te0 + 6.5*tclk
let tchk = te0 + 5.5*tclk
let pv = vector(7)
let resmax = 0
let mfail = 0
let lo = 0
let hi = 0
let is_lo = 0
let is_hi = 1
let qv = -1
let tk = -1
let iavg = 0
let cnt20 = -1
let cnt50 = -1
let cnt80 = -1
let fl = 0
let expc = 0
let xs = -1
let ta = -1
let tb = -1
let a0 = 0
let tau_ps = -1
let tr_over_tau = -1
let mtbf_log10_s = -1
* loop variables (a vector made inside a loop would live in that run's plot)
let it = 0
let mid = 0
let early = 0
let k = 0
let tprev = 0
let wmin = 0
let bad = 0
let tcq = 0
let fd = 0
let th = 0
let n = 0
let resm = 0
let reso = 0
let mtcq = 0
let resmns = 0
let resons = 0
let dfs = 0
let wminr = 0
let tl = 0
let vlo = 0
let vhi = 0
let ttau = 0
let tmx = 0
let balance_mv = 0
save v(clk) v(q) i(vddm) v(x1.sb1) v(x1.ma1) v(vx) i(vx)

* ---------------- cases A, B, C, P: D free running at fclk + beat
let pv[0] = 0
let pv[1] = vdd
let pv[2] = 7.3e-9
let pv[3] = tedge_cs
let pv[4] = tedge_cs
foreach cs a b
  let fd = 1/tclk + fb_$cs
  let pv[5] = 0.5/fd - tedge_cs
  let pv[6] = 1/fd
  alter @vd[pulse] = pv
  tran 1n $&tstop
  let n = length(time)
  let win = (time ge t0_cs) and (time le t1)
  foreach lev 20 50 80
    let th = $lev/100*vdd
    let s = v(q) gt th
    let ds = abs(s[1,n-1] - s[0,n-2]) * win[1,n-1]
    let cnt$lev = floor(mean(ds)*(n-1) + 0.5)
  end
  * edge times at 50 %: pulse widths and clock-to-Q
  let th = 0.5*vdd
  let k = 1
  let tprev = -1
  let wmin = 1
  let bad = 0
  while k le cnt50
    let tk = -1
    meas tran tk when v(q)=$&th cross=$&k from=$&t0_cs to=$&t1
    if tk lt 0
      let bad = bad + 1
    else
      let tcq = tk - (te0 + floor((tk - te0)/tclk)*tclk)
      if tcq gt tcqmax
        let tcqmax = tcq
      end
      if tcq lt tcqmin
        let tcqmin = tcq
      end
      if tprev gt 0
        if tk - tprev lt wmin
          let wmin = tk - tprev
        end
      end
      let tprev = tk
    end
    let k = k + 1
  end
  let fl = 0
  let expc = exp_$cs
  if abs(cnt50 - expc) gt 1
    let fl = fl + 1
  end
  if (cnt20 ne cnt50) or (cnt80 ne cnt50)
    let fl = fl + 1
  end
  if (wmin lt 0.95*tclk) or (bad gt 0)
    let fl = fl + 1
  end
  let fails = fails + fl
  let edges_$cs = cnt50
  let wminr = wmin/tclk
  echo "case_$cs: edges20 = $&cnt20 edges50 = $&cnt50 edges80 = $&cnt80 expected = $&expc min_pulse_over_tclk = $&wminr missed = $&fl"
  * power of case A over the window (budget at VDD 0.75 V, CLK 20 MHz)
  if fb_$cs eq fb_a
    meas tran iavg avg i(vddm) from=$&t0_cs to=$&t1
    let power_uw = -iavg*vdd*1e6
  end
end
if (tcqmax gt 0.5*tclk) or (tcqmin lt 0)
  let fails = fails + 1
end
if (abs(vdd - 0.75) lt 1e-6) and (abs(tclk - 50e-9) lt 1e-12)
  let pbudget = 1
  if power_uw gt 0.5
    let fails = fails + 1
  end
end

* ---------------- case M: one D step near CLK edge 3, moved by bisection
* (Q shows D at edge 1 from te3 on, whatever the nodesets left)
let pv[3] = tedge_cs
let pv[4] = tedge_cs
let pv[5] = 1
let pv[6] = 2
foreach pol 0 1
  let pv[0] = $pol*vdd
  let pv[1] = (1 - $pol)*vdd
  * lo: D early enough to be taken at edge 3; hi: taken at edge 4
  let lo = -0.25*tclk
  let hi = 0.25*tclk
  let it = 0
  while it lt 45
    let mid = (lo + hi)/2
    let pv[2] = te3 + mid - tedge_cs/2
    alter @vd[pulse] = pv
    tran 1n $&tend
    let qv = -1
    meas tran qv find v(q) at=$&tchk
    let early = 0
    if ($pol eq 0) and (qv gt 0.5*vdd)
      let early = 1
    end
    if ($pol eq 1) and (qv lt 0.5*vdd) and (qv ge 0)
      let early = 1
    end
    if early eq 1
      let lo = mid
    else
      let hi = mid
    end
    let it = it + 1
  end
  * the two last delays: one clean Q edge each, at the right CLK edge
  foreach side lo hi
    let pv[2] = te3 + $side - tedge_cs/2
    alter @vd[pulse] = pv
    tran 1n $&tend
    let n = length(time)
    let win = time ge te3
    let fl = 0
    foreach lev 20 50 80
      let th = $lev/100*vdd
      let s = v(q) gt th
      let ds = abs(s[1,n-1] - s[0,n-2]) * win[1,n-1]
      if floor(mean(ds)*(n-1) + 0.5) ne 1
        let fl = 1
      end
    end
    let th = 0.5*vdd
    let tk = -1
    meas tran tk when v(q)=$&th cross=1 from=$&te3
    let tl = te3 + (2 + is_$side)*tclk
    if (tk lt tl) or (tk gt tl + 0.5*tclk)
      let fl = 1
    end
    * how long stage A's master sat between 20 % and 80 % of VDD while it
    * held (edge 3 to the falling edge), and how long stage A's output did
    * before stage B samples it at edge 4; the latter must be under 0.9 T
    let band = (v(x1.ma1) gt 0.2*vdd) and (v(x1.ma1) lt 0.8*vdd) and (time gt te3) and (time lt te3 + 0.5*tclk)
    let resm = vecmax(band*time) - te3
    let band = (v(x1.sb1) gt 0.2*vdd) and (v(x1.sb1) lt 0.8*vdd) and (time gt te3) and (time lt te3 + tclk)
    let reso = vecmax(band*time) - te3
    * (0 when the node never entered the band)
    if resm lt 0
      let resm = 0
    end
    if reso lt 0
      let reso = 0
    end
    if resm gt resmax
      let resmax = resm
    end
    if reso gt resmax
      let resmax = reso
    end
    if reso gt 0.9*tclk
      let fl = 1
    end
    let mtcq = (tk - tl)*1e12
    let resmns = resm*1e9
    let resons = reso*1e9
    let dfs = $side*1e15
    echo "meta pol $pol $side: d_minus_clk_fs = $&dfs tclk_q_ps = $&mtcq master_band_ns = $&resmns out_band_ns = $&resons missed = $&fl"
    let mfail = mfail + fl
  end
end
let fails = fails + mfail

* ---------------- case T: tau of stage A's master at its balance point
let pv[0] = vdd
let pv[1] = vdd
let pv[2] = 0
alter @vclk[pulse] = pv
let pv[0] = 0
let pv[1] = 0
alter @vd[pulse] = pv
* the balance: the zero of the current that holds MA1 (coarse, then fine)
alter VSC dc = 1
let vlo = 0.05*vdd
let vhi = 0.95*vdd
dc VX $&vlo $&vhi 0.2m
let n = length(v(vx))
let sg = i(VX) gt 0
let ch = abs(sg[1,n-1] - sg[0,n-2])
let xs = vecmax(ch*v(vx)[0,n-2])
let vlo = xs - 0.4m
let vhi = xs + 0.4m
dc VX $&vlo $&vhi 1u
let n = length(v(vx))
let sg = i(VX) gt 0
let ch = abs(sg[1,n-1] - sg[0,n-2])
let xs = vecmax(ch*v(vx)[0,n-2])
alter VX dc = xs
* release at 1 ns, then time the divergence
let pv[0] = 1
let pv[1] = 0
let pv[2] = 1n
let pv[3] = 10p
let pv[4] = 10p
let pv[5] = 1
let pv[6] = 2
alter @vsc[pulse] = pv
option reltol=1e-6
option abstol=1e-15
option vntol=1e-9
let ttau = 4*tclk
let tmx = tclk/2000
tran 1p $&ttau 0 $&tmx
let a0 = v(x1.ma1)[0]
let dv = abs(v(x1.ma1) - a0)
let ta = -1
let tb = -1
meas tran ta when dv=1m rise=1
meas tran tb when dv=30m rise=1
if (ta gt 0) and (tb gt ta)
  let tau_ps = (tb - ta)/ln(30)*1e12
  let tr_over_tau = (2*tclk - 2*tcqmax)/(tau_ps*1e-12)
  let mtbf_log10_s = tr_over_tau/ln(10) - log10(2*100e-12*(1/tclk)*(1/tclk + fb_a))
end
if mtbf_log10_s lt 10
  let fails = fails + 1
end
let balance_mv = xs*1e3
echo "case_t: balance_mv = $&balance_mv"

let tclk_q_ps = tcqmax*1e12
let tclk_q_min_ps = tcqmin*1e12
let meta_res_ns = resmax*1e9
echo "edges_2mhz = $&edges_a"
echo "expected_2mhz = $&exp_a"
echo "edges_3p5mhz = $&edges_b"
echo "expected_3p5mhz = $&exp_b"
echo "power_uw = $&power_uw"
echo "power_budget_applies = $&pbudget"
echo "tclk_q_ps = $&tclk_q_ps"
echo "tclk_q_min_ps = $&tclk_q_min_ps"
echo "meta_res_ns = $&meta_res_ns"
echo "tau_ps = $&tau_ps"
echo "tr_over_tau = $&tr_over_tau"
echo "mtbf_log10_s = $&mtbf_log10_s"
echo "failures = $&fails"
.endc
.end
