vco_start: start-up of one vco from common-mode states and along a slow VDD rise

* supply and held ring nodes of the current run
.param vs={vdd}
.param qa0=0 qa1=0 qa2=0 qa3=0 qa4=0 qa5=0 qa6=0 qa7=0
.param qb0=0 qb1=0 qb2=0 qb3=0 qb4=0 qb5=0 qb6=0 qb7=0
.csparam vdd={vdd}

VDD1 vdd1 0 {vs}
VIN  vin  0 0.30
VTR3 tr3  0 {vddd}

*  VIN TRIM0..3 REF EN VDD VSS PH0 PH90
X1 vin 0 0 0 tr3 0 tr3 vdd1 0 ph0 ph90 vco
C0 ph0  0 10f
C9 ph90 0 10f

* Every ring node is held through the operating point and released at t = 0.
* Without mismatch nothing else breaks the A/B symmetry: a ring leaves A(i) = B(i)
* only through numerical residue, so each start time is an upper bound.
.ic v(x1.xr.a0)={qa0} v(x1.xr.a1)={qa1} v(x1.xr.a2)={qa2} v(x1.xr.a3)={qa3}
+ v(x1.xr.a4)={qa4} v(x1.xr.a5)={qa5} v(x1.xr.a6)={qa6} v(x1.xr.a7)={qa7}
+ v(x1.xr.b0)={qb0} v(x1.xr.b1)={qb1} v(x1.xr.b2)={qb2} v(x1.xr.b3)={qb3}
+ v(x1.xr.b4)={qb4} v(x1.xr.b5)={qb5} v(x1.xr.b6)={qb6} v(x1.xr.b7)={qb7}

* klu: the extracted vco's coupling capacitors fill in Sparse's factors
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set noinit
set nodes = ( a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 )
set failed = 0
set vdd = "$&vdd"

* plain operating point (all held values 0 V: no guess)
set plot0 = $curplot
op
strcmp changed $curplot $plot0
if $changed eq 0
  echo "vco_start: operating point failed"
  quit 1
end
set opplot = $curplot
echo "operating point: A0 $&v(x1.xr.a0) V, A1 $&v(x1.xr.a1) V, B0 $&v(x1.xr.b0) V, VTUNE $&v(x1.vtune) V"

* quasi-static supply rise, 10 mV steps: the branch that a slow rise follows
* from 0 V, and the latched branch followed down from VDD, where it exists
set plot0 = $curplot
dc vdd1 0 $vdd 0.01
strcmp changed $curplot $plot0
if $changed eq 0
  echo "vco_start: supply sweep up failed"
  quit 1
end
set upplot = $curplot

foreach n a0 a2 a4 a6 b0 b2 b4 b6
  alterparam q$n = $vdd
end
reset
set plot0 = $curplot
dc vdd1 $vdd 0 -0.01
strcmp changed $curplot $plot0
if $changed eq 0
  echo "vco_start: supply sweep down failed"
  quit 1
end
set downplot = $curplot
let split = abs(v(x1.xr.a0) - v(x1.xr.a1))
let latched = split gt 0.05
let lowest = $vdd + 0.01
let k = 0
while k lt length(split)
  if latched[k]
    let lowest = v(vdd1)[k]
  end
  let k = k + 1
end
let splitend = split[0]
if lowest gt $vdd
  echo "latched branch: none (A0 - A1 $&splitend V at VDD)"
else
  echo "latched branch: A0 - A1 $&splitend V at VDD, down to $&lowest V"
end

* runs: ic, the latched common-mode state (even nodes at VDD, odd at 0 V);
* op, the plain operating point; then points of both sweeps from 0.6 V up to
* VDD, each at its own supply (the latched branch only where it exists).
* start_ramp_us takes the points inside the supply range, from 0.70 V up;
* those below it are printed only.
set kinds = ( ic op )
set supplies = ( $vdd $vdd )
setplot $downplot
foreach p 0.6 0.65 0.7 0.75 0.8
  let fits = $p lt ($vdd + 0.001)
  if fits
    set kinds = ( $kinds up )
    set supplies = ( $supplies $p )
    let k = floor(($vdd - $p)/0.01 + 0.5)
    if latched[k]
      set kinds = ( $kinds down )
      set supplies = ( $supplies $p )
    end
  end
end

set startic = 0
set startramp = 0
set fstart = 0
set index = 0
foreach kind $kinds
  let next = $index + 1
  set index = "$&next"
  set supply = $supplies[$index]
  alterparam vs = $supply
  strcmp isic $kind ic
  strcmp isop $kind op
  strcmp isup $kind up
  if $isic eq 0
    foreach n $nodes
      alterparam q$n = 0
    end
    foreach n a0 a2 a4 a6 b0 b2 b4 b6
      alterparam q$n = $vdd
    end
  end
  if $isop eq 0
    setplot $opplot
    foreach n $nodes
      let held = v(x1.xr.$n)
      set held = "$&held"
      alterparam q$n = $held
    end
  end
  if ($isic ne 0) and ($isop ne 0)
    if $isup eq 0
      setplot $upplot
      let k = floor($supply/0.01 + 0.5)
    else
      setplot $downplot
      let k = floor(($vdd - $supply)/0.01 + 0.5)
    end
    foreach n $nodes
      let held = v(x1.xr.$n)[k]
      set held = "$&held"
      alterparam q$n = $held
    end
  end
  reset

  save v(ph0) v(vdd1) v(x1.xr.a0) v(x1.xr.a1) v(x1.xr.b0)
  set plot0 = $curplot
  tran 0.5n 2u 0 0.2n
  strcmp changed $curplot $plot0
  set ok = 0
  if $changed ne 0
    if time[length(time)-1] ge 1.999u
      set ok = 1
    end
  end
  if $ok eq 0
    echo "vco_start: run $kind at $supply V stopped early"
    set failed = 1
  end
  let a0 = v(x1.xr.a0)[0]
  let a1 = v(x1.xr.a1)[0]
  let b0 = v(x1.xr.b0)[0]
  echo "run $kind at $supply V from A0 $&a0 V, A1 $&a1 V, B0 $&b0 V"

  * edges of PH0 with hysteresis at 20 % and 80 % of the supply; the ring is
  * running once no two edges lie more than 200 ns apart to the end of the
  * run, and its start is the third edge of that last train
  linearize v(ph0) v(vdd1)
  let t = time
  let dt = t[1] - t[0]
  let np = length(t)
  let tend = t[np-1]
  let p = v(ph0)
  let s = v(vdd1)
  let state = -1
  let ntrain = 0
  let tlast = -1
  let tthird = -1
  let nrise = 0
  let rise1 = 0
  let risen = 0
  let i = 1
  while i lt np
    let edge = 0
    let vlo = 0.2*s[i]
    let vhi = 0.8*s[i]
    if p[i] gt vhi
      if state eq 0
        let edge = 1
        let tx = t[i-1] + dt*(vhi - p[i-1])/(p[i] - p[i-1])
        if tx gt (tend - 1u)
          if nrise eq 0
            let rise1 = tx
          end
          let risen = tx
          let nrise = nrise + 1
        end
      end
      let state = 1
    end
    if p[i] lt vlo
      if state eq 1
        let edge = 1
        let tx = t[i-1] + dt*(vlo - p[i-1])/(p[i] - p[i-1])
      end
      let state = 0
    end
    if edge
      if (tlast lt 0) or ((tx - tlast) gt 200n)
        let ntrain = 0
      end
      let ntrain = ntrain + 1
      if ntrain eq 3
        let tthird = tx
      end
      let tlast = tx
    end
    let i = i + 1
  end
  let running = (ntrain ge 3) and ((tend - tlast) le 200n)
  if running
    let start = tthird*1e6
  else
    let start = tend*1e6
  end
  echo "run $kind at $supply V: running $&running, start $&start us"

  if $isic eq 0
    if nrise ge 2
      let frun = (nrise - 1)/(risen - rise1)/1e6
      set fstart = "$&frun"
    end
  end
  let worst = $startic
  if ($isic eq 0) or ($isop eq 0)
    if start gt worst
      set startic = "$&start"
    end
  else
    let worst = $startramp
    let inside = $supply gt 0.699
    if inside and (start gt worst)
      set startramp = "$&start"
    end
  end
end

if $failed eq 0
  echo "start_ic_us = $startic"
  echo "start_ramp_us = $startramp"
  echo "f_start_mhz = $fstart"
end
.endc
.end
