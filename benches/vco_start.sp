vco_start: start-up of one vco from A(i) = B(i) and from a slow VDD ramp (DR3)
* The twisted 16-inverter ring is even for the common mode, so a state with
* A(i) = B(i) could hold; the feedforward resistors and the weak cross latch
* in ring_vco must make every such state leave and the ring oscillate.
* Three vco instances, each on its own VDD source (VIN 0.30 V, code 1000 =
* TRIM3 on the corner's 1.2 V rail, REF low, 10 fF on each tap: two mixer
* clock inputs):
*   X1  latched common-mode state: A(i) = B(i) = VDD for even i, held by
*       .ic; the odd nodes are left to the operating point, where each
*       inverter with a high input pulls A(i) = B(i) low (by symmetry).
*   X3  the plain operating point, no .ic: the symmetric DC solution where
*       every stage sits near its switching point with A(i) = B(i), the
*       state that an .op start leaves.
*   X2  VDD ramp 0 -> VDD over tramp from t = 0, all nodes from 0 V.
* .ic without uic: the operating point is solved with the listed nodes held,
* so VTUNE, the tune network and the tap restorers start consistent with the
* stuck ring, as if it had sat there; uic would start every unlisted node at
* 0 V, a state no circuit has, and the tune network's own settling would
* disturb the start. At t = 0 the held nodes are released.
* Nothing breaks the A/B symmetry on purpose: X3 leaves its symmetric point
* only through numerical residue, far smaller than the thermal noise of a
* real ring (some 0.3 mV rms on a 20 fF node), so its start time here is an
* upper bound of the real one.
* Runs (one thread): run 1 transient 3 us, X1 and X3 from t = 0 at VDD (X2
* sees under 3 mV of its ramp); run 2 with VDD1 = VDD3 = 0, the ramp, saved
* from tramp - 2 us to tramp + 3 us.
* Oscillating: PH0 (0..VDD tap) makes full-swing edges, a rising edge when it
* passes 0.8 VDD after being below 0.2 VDD and a falling edge the reverse
* (VDD the instantaneous supply), and from there on to the end of the run no
* two edges lie more than tgap = 200 ns apart (over 5 half periods of the
* slowest corner, 14 MHz) and the last edge lies within tgap of the end.
* The start time is the third edge of that final run of edges.
* Figures:
*   start_ic_us    the later start of X1 and X3 (run 1), from t = 0; if a
*                  ring never oscillates the run length (3) is printed
*   start_ramp_us  X2: start time minus tramp, 0 when the ring already
*                  oscillates at the end of the ramp; if it never does, the
*                  saved time after the ramp (3) is printed
*   f_start_mhz    X1's frequency over the last 1 us of run 1 (rising edges)
* Run time: 1 ms ramp (DR3) at tt, see the header of run 2 below.
* The sign-off tool supplies models, .temp, vdd and vddd; by hand, prepend
* the corner's .lib lines, .temp and .param vdd=.. vddd=.. (see the report).
.include analog/tune_net.sp
.include analog/ring_vco.sp
.include analog/vco.sp

.param tramp=1m tgap=200n
.csparam vdd={vdd}
.csparam tramp={tramp}
.csparam tgap={tgap}

VDD1 vdd1 0 {vdd}
VDD3 vdd3 0 {vdd}
VDD2 vdd2 0 pwl(0 0 {tramp} {vdd})
VIN  vin  0 0.30
VTR3 tr3  0 {vddd}

*    VIN TRIM0..3   REF VDD  VSS PH0   PH90
X1 vin 0 0 0 tr3 0 vdd1 0 ph0_1 ph90_1 vco
X3 vin 0 0 0 tr3 0 vdd3 0 ph0_3 ph90_3 vco
X2 vin 0 0 0 tr3 0 vdd2 0 ph0_2 ph90_2 vco
C01 ph0_1  0 10f
C91 ph90_1 0 10f
C03 ph0_3  0 10f
C93 ph90_3 0 10f
C02 ph0_2  0 10f
C92 ph90_2 0 10f

* X1: latched common-mode state, even nodes high on both sides
.ic v(x1.xr.a0)={vdd} v(x1.xr.b0)={vdd} v(x1.xr.a2)={vdd} v(x1.xr.b2)={vdd}
+ v(x1.xr.a4)={vdd} v(x1.xr.b4)={vdd} v(x1.xr.a6)={vdd} v(x1.xr.b6)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit

* ---------- run 1: X1 and X3 from their A(i) = B(i) states
save v(ph0_1) v(ph0_3) v(x1.xr.a0) v(x1.xr.b0) v(x1.xr.a1) v(x1.xr.b1)
+ v(x3.xr.a0) v(x3.xr.b0) v(x3.xr.a1) v(x3.xr.b1)
tran 0.1n 3u 0 0.2n
* starting state, as a check that A(i) = B(i) (not judged)
let a0 = v(x1.xr.a0)[0]
let b0 = v(x1.xr.b0)[0]
let a1 = v(x1.xr.a1)[0]
let b1 = v(x1.xr.b1)[0]
echo "X1 at t=0: A0 $&a0 B0 $&b0 A1 $&a1 B1 $&b1"
let a0 = v(x3.xr.a0)[0]
let b0 = v(x3.xr.b0)[0]
let a1 = v(x3.xr.a1)[0]
let b1 = v(x3.xr.b1)[0]
echo "X3 at t=0: A0 $&a0 B0 $&b0 A1 $&a1 B1 $&b1"
linearize v(ph0_1) v(ph0_3)
let tt = time
let dt = tt[1] - tt[0]
let np = length(tt)
let tend = tt[np-1]
let vlo = 0.2*vdd
let vhi = 0.8*vdd
let tstart = 0
foreach k 1 3
  let p = v(ph0_{$k})
  * st: -1 unknown, 0 low, 1 high; run: edges in the current run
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
  if (nrun ge 3) and (tlast ge 0) and ((tend - tlast) le tgap)
    let ts = t3
  else
    let ts = tend
  end
  if ts gt tstart
    let tstart = ts
  end
  let tsus = ts*1e6
  echo "X$k start after $&tsus us"
  if $k eq 1
    if nf ge 2
      let fst = (nf - 1)/(tfn - tf1)/1e6
    else
      let fst = 0
    end
  end
end
let start_ic_us = tstart*1e6
let f_start_mhz = fst
echo "start_ic_us = $&start_ic_us"
echo "f_start_mhz = $&f_start_mhz"

* ---------- run 2: VDD ramp 0 -> VDD over tramp (X2 alone)
* tmax 10 ns: during the ramp the ring's own edges set the step (gear,
* reltol 1e-4), so the frequency is resolved where it runs.
reset
alter @vdd1[dc] = 0
alter @vdd3[dc] = 0
save v(ph0_2) v(vdd2)
let t2a = tramp - 2u
let t2b = tramp + 3u
set t2a = "$&t2a"
set t2b = "$&t2b"
tran 0.1n $t2b $t2a 10n
linearize v(ph0_2) v(vdd2)
let tt = time
let dt = tt[1] - tt[0]
let np = length(tt)
let tend = tt[np-1]
let p = v(ph0_2)
let s = v(vdd2)
let st = -1
let nrun = 0
let tlast = -1
let t3 = -1
let i = 1
while i lt np
  let ev = 0
  let vlo = 0.2*s[i]
  let vhi = 0.8*s[i]
  if (p[i] gt vhi) and (st eq 0)
    let ev = 1
    let tx = tt[i-1] + dt*(vhi - p[i-1])/(p[i] - p[i-1])
    let st = 1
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
if (nrun ge 3) and (tlast ge 0) and ((tend - tlast) le tgap)
  let ts = t3 - tramp
  if ts lt 0
    let ts = 0
  end
else
  let ts = tend - tramp
end
let start_ramp_us = ts*1e6
echo "start_ramp_us = $&start_ramp_us"
.endc
.end
