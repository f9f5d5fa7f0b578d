mixer_res: dff_mix stage A resolving a sample balanced on the replica clock edge
.include analog/dff_mix.sp
.include analog/saff.sp

* rate = 1 is the replica alone; the sampler runs leave the ring out, which
* would cost more than the mixer in every run
.param rate=1
.param tref=41.6n amin=0.3 amax=0.77 arise=9.4n afall=3.3n ahigh=20n tclk=25n
.param dnew=1 dold={1-dnew} tdata=25n
.param rdata={dnew*arise+dold*afall} rmate={dnew*afall+dold*arise}
.csparam supply={vdd}

.if (rate == 1)

* replica: VCM, code 1000, bleed on
VDD vdd 0 {vdd}
VHI hi 0 {vddd}
VCMS vcms 0 0.30
RCM vcms vcm 1k
CWVCM vcm 0 20f
XREF vcm 0 0 0 hi hi hi vdd 0 r0 r90 vco

* each tap clocks two mixers (their clock inverters)
CWR0 r0 0 15f
CWR90 r90 0 15f
XL0N l0 r0 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL0P l0 r0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XL1N l1 r0 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL1P l1 r0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XL2N l2 r90 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL2P l2 r90 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XL3N l3 r90 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL3P l3 r90 vdd vdd sg13_lv_pmos w=0.30u l=0.13u

.ic v(xref.xr.a0)={vdd} v(xref.xr.b0)=0

.else

* tap restorer, inverter and dummy as in ring_vco
.subckt ring_tap A B Y VDD VSS
XPA X A VDD VDD sg13_lv_pmos w=4u l=0.13u
XSA X A SA VSS sg13_lv_nmos w=0.15u l=1u
XNA SA XB VSS VSS sg13_lv_nmos w=0.15u l=1u
XPB XB B VDD VDD sg13_lv_pmos w=4u l=0.13u
XSB XB B SB VSS sg13_lv_nmos w=0.15u l=1u
XNB SB X VSS VSS sg13_lv_nmos w=0.15u l=1u
XIP Y X VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN Y X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP DY XB VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN DY XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ring_tap

VDD vdd 0 {vdd}

* replica tap: ring nodes with the swing, edges and duty of the rate run,
* A rising at tclk, B its mirror half a period away
VCA ca 0 PULSE({amin} {amax} {tclk} {arise} {afall} {ahigh-arise/2-afall/2} {tref})
VCB cb 0 PULSE({amax} {amin} {tclk+arise/2+ahigh-tref/2-afall/2} {afall} {arise} {tref-ahigh-arise/2-afall/2} {tref})
XTC ca cb clk vdd 0 ring_tap

* main ring tap: one edge of the same ring nodes, from dold to dnew at
* tdata; B's falling edge leads A's rising one (and lags a falling one) as
* in the replica
VDA da 0 PULSE({amin+dold*(amax-amin)} {amin+dnew*(amax-amin)} {tdata} {rdata} 1n 1 2)
VDB db 0 PULSE({amin+dnew*(amax-amin)} {amin+dold*(amax-amin)} {tdata+rdata/2+(1-2*dnew)*(tref/2-ahigh)-rmate/2} {rmate} 1n 1 2)
XTD da db d vdd 0 ring_tap

X1 d clk q vdd 0 dff_mix

* the replica tap clocks a second mixer and the main tap feeds a second one
* (their input inverters); Q drives an FDC's input inverter and sampler,
* the sampler held in precharge
CWR0 clk 0 15f
CWPHP d 0 5f
XL0N l0 clk 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL0P l0 clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XL1N l1 d 0 0 sg13_lv_nmos w=0.15u l=0.13u
XL1P l1 d vdd vdd sg13_lv_pmos w=0.30u l=0.13u
CWQ q 0 2f
XFIP qn q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XFIN qn q 0 0 sg13_lv_nmos w=0.15u l=0.13u
XFS q qn 0 fs fsb vdd 0 saff
CWQN qn 0 1f

.ic v(x1.sa1)={dold*vdd} v(x1.sa2)={dold*vdd} v(x1.sa3)={dold*vdd}
+ v(fs)={dold*vdd} v(fsb)={dnew*vdd}

.endif

* trtol 1 (default 7) keeps the step short across a hang; the latches never
* reach an operating point without gmin stepping, so noopiter goes there
* at once; klu, as the extracted vco's coupling capacitors fill in Sparse's
* factors
.options method=gear reltol=1e-4 trtol=1 noopiter klu


.control
set num_threads=1
set noinit

* vectors that outlive a run are made here, in the constants plot
let vh = 0.5*supply
let blo = 0.2*supply
let bhi = 0.8*supply
let rlo = 0.1*supply
let rhi = 0.9*supply
let tref = 0
let amin = 0
let amax = 0
let ramp_a = 0
let ramp_b = 0
let skew = 0
let tclk = 0
let te = 0
let tlate = 0
let tmaster = 0
let dnew = 0
let dold = 0
let dir = 0
let lo0 = 0
let lo = 0
let hi = 0
let slo = 0
let shi = 0
let mid = 0
let ntaken = 0
let nlate = 0
let nclean = 0
let taken = 0
let start_ok = 0
let unresolved = 0
let res = 0
let res_max = 0
let tcq = 0
let tcq0 = 0
let tdb = 0
let tsu = 0
let margin = 0
let worst_margin = 1
let worst_res = 0
let worst_time = 0
let fails = 0
let it = 0
let n = 0
let k = 0
let v1 = 0
let v2 = 0
let lev = 0
let pv = vector(7)

* replica rate, ring node swing, edges and duty
save v(r0) v(xref.xr.a0)
tran 0.1n 0.6u 0 0.2n
meas tran t_r1 when v(r0)=vh rise=1 td=0.15u > /dev/null
meas tran t_r5 when v(r0)=vh rise=5 td=0.15u > /dev/null
meas tran a_max max v(xref.xr.a0) from=0.15u to=0.6u > /dev/null
meas tran a_min min v(xref.xr.a0) from=0.15u to=0.6u > /dev/null
let a20 = a_min + 0.2*(a_max - a_min)
let a50 = a_min + 0.5*(a_max - a_min)
let a80 = a_min + 0.8*(a_max - a_min)
meas tran a_up when v(xref.xr.a0)=a50 rise=1 td=0.15u > /dev/null
meas tran a_down when v(xref.xr.a0)=a50 fall=1 td=a_up > /dev/null
meas tran a_rise trig v(xref.xr.a0) val=a20 rise=1 td=a_down targ v(xref.xr.a0) val=a80 rise=1 td=a_down > /dev/null
meas tran a_fall trig v(xref.xr.a0) val=a80 fall=1 td=a_up targ v(xref.xr.a0) val=a20 fall=1 td=a_up > /dev/null
let tref = (t_r5 - t_r1)/4
let amin = a_min
let amax = a_max
let ramp_a = a_rise/0.6
let ramp_b = a_fall/0.6
let skew = tref/2 - (a_down - a_up)
let tclk = tref/4 + ramp_a + ramp_b + 2n
let v1 = 1e-6/tref
let v2 = ramp_a*1e9
let lev = ramp_b*1e9
echo "replica: $&v1 MHz, ring node $&amin to $&amax V, ramps of $&v2 ns up and $&lev ns down"

* sampler circuit
set v = "$&tref"
alterparam tref = $v
set v = "$&amin"
alterparam amin = $v
set v = "$&amax"
alterparam amax = $v
set v = "$&ramp_a"
alterparam arise = $v
set v = "$&ramp_b"
alterparam afall = $v
let v1 = a_down - a_up
set v = "$&v1"
alterparam ahigh = $v
set v = "$&tclk"
alterparam tclk = $v
alterparam rate = 0
let v1 = tclk + tref
set tfirst = "$&v1"
let v1 = tclk + 2.5*tref
set tend = "$&v1"

* each D direction: run 0 a clean early sample; runs 1 to 40 the D edge
* bisected onto the balance; runs 41 to 50 the latest D that stage A takes
* with a clock-to-Q at most 10 % over the clean one, which sets the setup
foreach dn 1 0
  alterparam dnew = $dn
  reset
  save v(clk) v(x1.sb1) v(x1.db) v(x1.mb1)
  delete all
  let dnew = $dn
  let dold = 1 - dnew
  let dir = 1 - 2*dnew
  let lo0 = tclk - tref/4
  let lo = lo0
  let hi = tclk + tref/4
  let ntaken = 0
  let nlate = 0
  let nclean = 0
  let start_ok = 0
  let res_max = 0
  let tsu = 0
  let tcq0 = -1
  let it = 0
  while it le 50
    if it eq 0
      let mid = lo0
    end
    if (it gt 0) and (it le 40)
      let mid = (lo + hi)/2
    end
    if it gt 40
      let mid = (slo + shi)/2
    end
    let pv[0] = amin + dold*(amax - amin)
    let pv[1] = amin + dnew*(amax - amin)
    let pv[2] = mid
    let pv[3] = dnew*ramp_a + dold*ramp_b
    let pv[4] = 1n
    let pv[5] = 1
    let pv[6] = 2
    alter @vda[pulse] = pv
    let pv[0] = amin + dnew*(amax - amin)
    let pv[1] = amin + dold*(amax - amin)
    let pv[2] = mid + pv[3]/2 + dir*skew - (dnew*ramp_b + dold*ramp_a)/2
    let pv[3] = dnew*ramp_b + dold*ramp_a
    alter @vdb[pulse] = pv
    if it eq 0
      tran 0.1n $tfirst 0 0.5n
      meas tran t_edge when v(clk)=vh rise=1 > /dev/null
      meas tran t_fall when v(clk)=vh fall=1 > /dev/null
      let te = t_edge
      let tlate = t_fall + 2n
    else
      tran 0.1n $tend 0 0.5n
    end

    * stage A's output: taken or not, last time in the band (a run that ends
    * with it still in the band counts its whole length), clock-to-Q
    let n = length(time)
    let idx = vector(n)
    let sb = v(x1.sb1)
    let taken = (dir*(sb[n-1] - vh)) gt 0
    let inb = (sb gt blo) and (sb lt bhi) and (time gt te)
    let k = vecmax(inb*idx)
    let unresolved = k ge n-1
    let res = 0
    if unresolved
      let res = time[n-1] - te
    end
    if (k gt 0) and (k lt n-1)
      let v1 = sb[k]
      let v2 = sb[k+1]
      let lev = blo
      if v2 ge bhi
        let lev = bhi
      end
      let res = time[k] + (time[k+1] - time[k])*(lev - v1)/(v2 - v1) - te
    end
    let cr = ((dir*(sb - vh)) gt 0) and (time gt te)
    let k = n - vecmax(cr*(n - idx))
    let tcq = -1
    if (k gt 0) and (k lt n)
      let v1 = sb[k-1]
      let v2 = sb[k]
      let tcq = time[k-1] + (time[k] - time[k-1])*(vh - v1)/(v2 - v1) - te
    end

    * D inverted at stage A's master: last time in the band
    let dbv = v(x1.db)
    let inb = (dbv gt blo) and (dbv lt bhi)
    let k = vecmax(inb*idx)
    let tdb = -1
    if (k gt 0) and (k lt n-1)
      let v1 = dbv[k]
      let v2 = dbv[k+1]
      let lev = blo
      if v2 ge bhi
        let lev = bhi
      end
      let tdb = time[k] + (time[k+1] - time[k])*(lev - v1)/(v2 - v1)
    end

    * run 0 also checks the start (stage A's output held dold up to the
    * edge) and sets the stops: stage A's output at dnew's rail, or back
    * at dold's rail once the master has resolved or the slave has closed
    if it eq 0
      let k = vecmax((time lt te)*idx)
      let start_ok = taken and ((dir*(sb[k] - vh)) lt 0)
      let tcq0 = tcq
      let tmaster = te + tcq
      reset
      save v(clk) v(x1.sb1) v(x1.db) v(x1.mb1)
      if dnew eq 1
        stop when v(x1.sb1) < $&blo
        stop when time > $&tlate when v(x1.sb1) > $&bhi
        stop when time > $&tmaster when v(x1.mb1) < $&rlo when v(x1.sb1) > $&bhi
      else
        stop when v(x1.sb1) > $&bhi
        stop when time > $&tlate when v(x1.sb1) < $&blo
        stop when time > $&tmaster when v(x1.mb1) > $&rhi when v(x1.sb1) < $&blo
      end
    end
    if (it gt 0) and (it le 40)
      if res gt res_max
        let res_max = res
      end
      if taken
        let lo = mid
        let ntaken = ntaken + 1
      else
        let hi = mid
        let nlate = nlate + 1
      end
      if it eq 40
        let slo = lo0
        let shi = lo
      end
    end
    if it gt 40
      if taken and (tcq gt 0) and (tcq le 1.1*tcq0) and (tdb gt 0)
        let slo = mid
        let tsu = te - tdb
        let nclean = nclean + 1
      else
        let shi = mid
      end
    end
    let it = it + 1
  end

  if (start_ok eq 0) or (tcq0 le 0) or (ntaken eq 0) or (nlate eq 0) or (nclean eq 0)
    let fails = fails + 1
  end
  let margin = tref - tsu - res_max
  let v1 = (lo - tclk)*1e12
  let v2 = res_max*1e9
  let lev = tsu*1e9
  let k = margin*1e9
  echo "D from $&dold to $&dnew: balance $&v1 ps after the replica node edge, resolution $&v2 ns, stage B setup $&lev ns, margin $&k ns"
  if margin lt worst_margin
    let worst_margin = margin
    let worst_res = res_max
    let worst_time = tref - tsu
  end
end

if fails eq 0
  let mixer_res_ns = worst_res*1e9
  let mixer_time_ns = worst_time*1e9
  let mixer_margin_ns = worst_margin*1e9
  echo "mixer_res_ns = $&mixer_res_ns"
  echo "mixer_time_ns = $&mixer_time_ns"
  echo "mixer_margin_ns = $&mixer_margin_ns"
else
  echo "mixer_res: $&fails of the two searches failed, no figures"
end
.endc
.end
