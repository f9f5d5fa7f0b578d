vco_start: start-up of one vco from A(i) = B(i) and from a slow VDD ramp (DR3)
* The twisted 16-inverter ring is even for the common mode, so a state with
* A(i) = B(i) could hold; the feedforward resistors and the weak cross latch
* in ring_vco must make every such state leave and the ring oscillate.
* One vco (VIN 0.30 V, code 1000 = TRIM3 on the corner's 1.2 V rail, REF
* low, 10 fF on each tap: two mixer clock inputs) on its own VDD source, run
* three times (reset between runs, the state set by parameters):
*   run 1  latched common-mode state: .ic holds A(i) = B(i) = VDD for even i;
*          the odd nodes are left to the operating point, where each
*          inverter with a high input pulls A(i) = B(i) low (by symmetry).
*          VDD at {vdd} from t = 0; transient 2 us.
*   run 2  the plain operating point: .ic holds the even nodes at the value
*          that an .op without .ic gives (an op ignores .ic), so the ring
*          starts from the DC solution that an .op start leaves, A(i) = B(i)
*          (the ring is symmetric in A and B): every stage near its
*          switching point where that is the only solution, or a latched
*          common-mode state where one exists. VDD at {vdd}; transient 2 us.
*   run 3  VDD ramp 0 -> {vdd} over tramp from t = 0, all nodes from 0 V
*          (.ic at 0 V); saved from tramp - 2 us to tramp + 3 us.
* .ic without uic: the operating point is solved with the listed nodes held,
* so VTUNE, the tune network and the tap restorers start consistent with the
* stuck ring, as if it had sat there; uic would start every unlisted node at
* 0 V, a state no circuit has, and the tune network's own settling would
* disturb the start. At t = 0 the held nodes are released.
* Nothing breaks the A/B symmetry on purpose: runs 1 and 2 leave A(i) = B(i)
* only through numerical residue (some 1e-12 V), far smaller than the
* thermal noise of a real ring (some 0.3 mV rms on a 20 fF node), so a start
* time here is an upper bound of the real one.
* VIN stays at 0.30 V and TRIM3 on the 1.2 V rail during the ramp: VIN lifts
* VTUNE and so starves the ring while VDD is low (the harder case).
* Oscillating: PH0 (0..VDD tap) makes full-swing edges, a rising edge when it
* passes 0.8 VDD after being below 0.2 VDD and a falling edge the reverse
* (VDD the instantaneous supply), and from there on to the end of the run no
* two edges lie more than tgap = 200 ns apart (over 5 half periods at
* ss_cold, 15.8 MHz) and the last edge lies within tgap of the end.
* The start time is the third edge of that final run of edges.
* Figures:
*   start_ic_us    the later start of runs 1 and 2, from t = 0; if a ring
*                  never oscillates the run length (2) is printed
*   start_ramp_us  run 3: start time minus tramp, 0 when the ring already
*                  oscillates at the end of the ramp; if it never does, the
*                  saved time after the ramp (3) is printed
*   f_start_mhz    run 1: frequency over its last 1 us (rising edges); 0
*                  if it has fewer than two rising edges there
* The sign-off tool supplies models, .temp, vdd and vddd; by hand, prepend
* the corner's .lib lines, .temp and .param vdd=.. vddd=.. after the title.
.include analog/tune_net.sp
.include analog/ring_vco.sp
.include analog/vco.sp

* tramp: VDD ramp time. ve: .ic of the even ring nodes. v0: VDD at t = 0.
* DR3 asks for a 1 ms ramp; it costs hours of CPU a corner (the ring
* oscillates from VDD near 0.36 V on, and every cycle is simulated), so the
* sign-off deck ramps over 50 us, still quasi-static for this ring (stage
* delays of ns, tune network settling some 20 ns, start-up growth under
* 0.5 us). Set tramp=1m to run DR3's ramp as written.
.param tramp=50u tgap=200n ve={vdd} v0={vdd}
.csparam vdd={vdd}
.csparam tramp={tramp}
.csparam tgap={tgap}

VDD1 vdd1 0 pwl(0 {v0} {tramp} {vdd})
VIN  vin  0 0.30
VTR3 tr3  0 {vddd}

*    VIN TRIM0..3   REF VDD  VSS PH0 PH90
X1 vin 0 0 0 tr3 0 vdd1 0 ph0 ph90 vco
C0 ph0  0 10f
C9 ph90 0 10f

* even ring nodes, both sides alike (A(i) = B(i))
.ic v(x1.xr.a0)={ve} v(x1.xr.b0)={ve} v(x1.xr.a2)={ve} v(x1.xr.b2)={ve}
+ v(x1.xr.a4)={ve} v(x1.xr.b4)={ve} v(x1.xr.a6)={ve} v(x1.xr.b6)={ve}

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit
* bad12, bad3: set when a run of 1 and 2, or run 3, did not reach its end;
* its figures are then not printed (an 'if' on a missing vector is false)
set bad12 = 0
set bad3 = 0
* the symmetric DC solution (op ignores .ic)
set pl = $curplot
op
strcmp chg $curplot $pl
if $chg eq 0
  set bad12 = 1
  echo "vco_start: op failed"
end
let vm = v(x1.xr.a0)
set vm = "$&vm"
let d = v(x1.xr.a0) - v(x1.xr.b0)
echo "op ring node A0 $&v(x1.xr.a0) V, A0 - B0 $&d V"
* results across runs (each run makes a new plot) are kept in variables
set tsmax = 0
set fst = 0
set tsr = 0
foreach r 1 2 3
  if $r eq 2
    alterparam ve = $vm
    reset
  end
  if $r eq 3
    alterparam ve = 0
    alterparam v0 = 0
    reset
  end
  save v(ph0) v(vdd1) v(x1.xr.a0) v(x1.xr.b0) v(x1.xr.a1) v(x1.xr.b1)
  set pl = $curplot
  if $r lt 3
    set tstop = 2e-6
    tran 0.1n 2u 0 0.2n
  else
    * tmax 10 ns: while VDD ramps the ring's own edges set the step (gear,
    * reltol 1e-4); only the end of the ramp is saved
    let t2a = tramp - 2u
    let t2b = tramp + 3u
    set t2a = "$&t2a"
    set t2b = "$&t2b"
    set tstop = $t2b
    tran 0.1n $t2b $t2a 10n
  end
  strcmp chg $curplot $pl
  set ok = 0
  if ($chg ne 0) and (time[length(time)-1] ge ($tstop - 1n))
    set ok = 1
  end
  if $ok eq 0
    echo "vco_start: run $r stopped early"
    if $r lt 3
      set bad12 = 1
    else
      set bad3 = 1
    end
  end
  let a0 = v(x1.xr.a0)[0]
  let b0 = v(x1.xr.b0)[0]
  let a1 = v(x1.xr.a1)[0]
  let b1 = v(x1.xr.b1)[0]
  echo "run $r first point: A0 $&a0 B0 $&b0 A1 $&a1 B1 $&b1"
  linearize v(ph0) v(vdd1)
  let tt = time
  let dt = tt[1] - tt[0]
  let np = length(tt)
  let tend = tt[np-1]
  let p = v(ph0)
  let s = v(vdd1)
  * st: -1 unknown, 0 low, 1 high; nrun: edges in the current run of edges
  let st = -1
  let nrun = 0
  let tlast = -1
  let t3 = -1
  let nf = 0
  let tf1 = 0
  let tfn = 0
  let i = 1
  while i lt np
    let ev = 0
    let vlo = 0.2*s[i]
    let vhi = 0.8*s[i]
    if (p[i] gt vhi) and (st eq 0)
      let ev = 1
      let tx = tt[i-1] + dt*(vhi - p[i-1])/(p[i] - p[i-1])
      let st = 1
      if tx gt (tend - 1u)
        if nf eq 0
          let tf1 = tx
        end
        let tfn = tx
        let nf = nf + 1
      end
    end
    if (p[i] gt vhi) and (st lt 0)
      let st = 1
    end
    if (p[i] lt vlo) and (st eq 1)
      let ev = 1
      let tx = tt[i-1] + dt*(vlo - p[i-1])/(p[i] - p[i-1])
      let st = 0
    end
    if (p[i] lt vlo) and (st lt 0)
      let st = 0
    end
    if ev
      if (tlast lt 0) or ((tx - tlast) gt tgap)
        let nrun = 0
      end
      let nrun = nrun + 1
      if nrun eq 3
        let t3 = tx
      end
      let tlast = tx
    end
    let i = i + 1
  end
  let ok = (nrun ge 3) and (tlast ge 0) and ((tend - tlast) le tgap)
  if $r lt 3
    if ok
      let ts = t3
    else
      let ts = tend
    end
    let tsm = $tsmax
    if ts gt tsm
      set tsmax = "$&ts"
    end
  else
    if ok
      let ts = t3 - tramp
      if ts lt 0
        let ts = 0
      end
    else
      let ts = tend - tramp
    end
    set tsr = "$&ts"
  end
  if $r eq 1
    if nf ge 2
      let f1 = (nf - 1)/(tfn - tf1)/1e6
      set fst = "$&f1"
    end
  end
  let tsus = ts*1e6
  let t3us = t3*1e6
  echo "run $r oscillating $&ok, third edge of the last run at $&t3us us, start $&tsus us"
  if ($r eq 2) and ($bad12 eq 0)
    let start_ic_us = $tsmax*1e6
    let f_start_mhz = $fst
    echo "start_ic_us = $&start_ic_us"
    echo "f_start_mhz = $&f_start_mhz"
  end
end
if $bad3 eq 0
  let start_ramp_us = $tsr*1e6
  echo "start_ramp_us = $&start_ramp_us"
end
.endc
.end
