vco_wake: one vco at code 1000 released from sleep, VIN 0.30 V through 1 kohm and in_short
.include benches/drivers.sp

.param trel=100n
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam trel={trel}

VDD1 vdd1 0 {vdd}
VDDD vddd 0 {vddd}
VCM  vcm  0 0.30
VTR3 tr3  0 {vddd}
VEN  ens  0 pwl(0 0 {trel} 0 {trel + 1n} {vddd})

* EN from the logic
XDEN ens en vddd 0 drv12
CWEN en 0 20f

* inputs through the front end's 1 kohm and in_short, whose open switches let
* VIN float in sleep as in the core; with VIN held at 0.30 V in sleep, R1 kept
* VTUNE near 0.43 V and the ring running at tt
RINP vcm vinp 1k
RINN vcm vinn 1k
RCM  vcm vcmi 1k
XIS vinp vinn vcmi 0 en xp xn xr vddd 0 in_short
CWXP xp 0 5f
CWXN xn 0 5f
CWXR xr 0 5f

*  VIN TRIM0..3 REF EN VDD VSS PH0 PH90
X1 xp 0 0 0 tr3 0 en vdd1 0 ph0 ph90 vco
C0 ph0  0 10f
C9 ph90 0 10f

* klu: the extracted vco's coupling capacitors fill in Sparse's factors
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set noinit

* asleep state: the operating point with EN low, where the ring's current
* has fallen to the leakage out of VTUNE (a long sleep)
set plot0 = $curplot
op
strcmp changed $curplot $plot0
if $changed eq 0
  echo "vco_wake: operating point failed"
  quit 1
end

save v(ph0) v(en) v(x1.vtune) v(x1.xr.a0) v(x1.xr.a1) v(x1.xr.a2) v(x1.xr.a3) v(x1.xr.a4)
+ v(x1.xr.a5) v(x1.xr.a6) v(x1.xr.a7) v(x1.xr.b0) v(x1.xr.b1) v(x1.xr.b2) v(x1.xr.b3)
+ v(x1.xr.b4) v(x1.xr.b5) v(x1.xr.b6) v(x1.xr.b7)
set plot0 = $curplot
tran 0.5n 1.6u 0 0.2n
strcmp changed $curplot $plot0
set ok = 0
if $changed ne 0
  if time[length(time)-1] ge 1.599u
    set ok = 1
  end
end
if $ok eq 0
  echo "vco_wake: transient stopped early"
  quit 1
end

* ring nodes at release
meas tran vtune_rel find v(x1.vtune) at=$&trel
let lowest = vdd
foreach n a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  meas tran node_rel find v(x1.xr.$n) at=$&trel
  if node_rel lt lowest
    let lowest = node_rel
  end
end
let drop = (vdd - lowest)*1000
echo "asleep_vtune_v = $&vtune_rel"
echo "asleep_min_node_v = $&lowest"
echo "asleep_drop_mv = $&drop"
let half = vddd/2
meas tran ten when v(en)=$&half rise=1
set ten = "$&ten"

* PH0 edges: the vdd/2 crossing before each swing past 10 % and 90 % of VDD
linearize v(ph0)
let t = time
let np = length(t)
let tend = t[np-1]
let p = v(ph0)
let mid = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
let edges = vector(np)*0
let rising = vector(np)*0
let nedge = 0
let state = -1
let tmid = -1
let i = 1
while i lt np
  if (p[i] - mid)*(p[i-1] - mid) le 0
    if p[i] ne p[i-1]
      let tmid = t[i-1] + (t[i] - t[i-1])*(mid - p[i-1])/(p[i] - p[i-1])
    end
  end
  if (p[i] gt hi) and (state ne 1)
    if (state eq 0) and (tmid gt 0)
      let edges[nedge] = tmid
      let rising[nedge] = 1
      let nedge = nedge + 1
    end
    let state = 1
  end
  if (p[i] lt lo) and (state ne 0)
    if (state eq 1) and (tmid gt 0)
      let edges[nedge] = tmid
      let rising[nedge] = 0
      let nedge = nedge + 1
    end
    let state = 0
  end
  let i = i + 1
end

* start: the first edge after which every half-period is within 10 % of the last one of its kind
let start = tend - $ten
let running = 0
if nedge ge 6
  let lasthigh = 0
  let lastlow = 0
  let k = nedge - 1
  while k ge 1
    let h = edges[k] - edges[k-1]
    if (rising[k] eq 0) and (lasthigh eq 0)
      let lasthigh = h
    end
    if (rising[k] eq 1) and (lastlow eq 0)
      let lastlow = h
    end
    let k = k - 1
  end
  if (tend - edges[nedge-1]) lt 1.5*(lasthigh + lastlow)
    let first = nedge - 1
    let k = nedge - 1
    let good = 1
    while (k ge 1) and good
      let h = edges[k] - edges[k-1]
      if rising[k] eq 0
        let ref = lasthigh
      else
        let ref = lastlow
      end
      if abs(h - ref) le 0.1*ref
        let first = k - 1
      else
        let good = 0
      end
      let k = k - 1
    end
    if (nedge - 1 - first) ge 4
      let running = 1
      let start = edges[first] - $ten
    end
  end
end
let startus = start*1e6
echo "wake: PH0 edges $&nedge, running $&running"
echo "start_sleep_us = $&startus"
rusage all
.endc
.end
