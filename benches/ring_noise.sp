ring_noise: phase noise ESTIMATE of the main ring from .noise on one biased stage (DR6)
* This is an estimate from small-signal .noise on one ring stage biased
* through tune_net, not a phase-noise simulation (ngspice has no periodic
* noise analysis). Main ring: VIN 0.30 V (VCM), code 1000 (TRIM3 on the
* corner's 1.2 V rail), REF low, 10 fF on each tap.
*
* Circuit A, one vco, transient 3 us (gear, reltol 1e-4, tmax 0.2 ns),
* started from .ic A0 = VDD, B0 = 0:
*   VIN 0.30 V to 1.5 us, then 0.35 V (10 ns step).
*   window 1 (0.6 .. 1.5 us): f0 from the rising VDD/2 crossings of PH0;
*     I_vdd = mean supply current, P = VDD * I_vdd (ring, tune network and
*     tap restorers: the whole vco); VTUNE mean, V* = VDD - VTUNE;
*     the stage's bias at the instant its ISF peaks: when ring node A1
*     crosses the middle of its swing, vmid = (max + min) / 2, the input
*     A0 stands at vin_r (A1 rising) or vin_f (A1 falling), averaged over
*     the window's crossings.
*   window 2 (2.1 .. 3.0 us): f at VIN 0.35 V; K = (f2 - f0) / 0.05 V.
* Circuit B, one ring stage (ring device sizes: NMOS 8u/0.32u source on its
*   VTUNE, PMOS 8u/0.32u source on VDD) with the loads that a ring node has:
*   the weak latch NMOS 0.5u/1u (gate at vmid, the partner node crossing
*   too) and the two rhigh 0.5u x 114u feedforward resistors (far ends at
*   vmid, an AC ground). Its own tune_net (VIN 0.30 V, code 1000) carries a
*   noiseless DC current source from VDD into VTUNE, set (secant, 8 ops) so
*   that VTUNE equals circuit A's mean VTUNE (with the falling-edge bias
*   the stage's NMOS alone takes about the ring's current, so the source may
*   come out negative, a sink); 1 F holds VTUNE at AC ground
*   as the shared VTUNE of 16 stages does (the tune network's noise is the
*   FM part below, so it is kept out of S_i). Gate held by a DC source at
*   vin_r or vin_f, drain held at vmid through 1 MH (DC short, AC open).
*   A 0 A current source with ac 1 into the drain is the .noise input, so
*   inoise is the drain's short-circuit noise current density:
*     S_i = (inoise_r^2 + inoise_f^2) / 2 at 100 kHz (1/f included),
*   the mean of the rising and the falling edge.
*   Why not the self-biased switching point: V* / 2 (0.2 to 0.25 V) is
*   below threshold, so a stage with input = output carries a crowbar
*   current two or more orders of magnitude below the current that charges
*   the node in the running ring, where the input has all but finished its
*   swing when the output crosses mid swing (circuit A measures it); its
*   noise is as much lower. That point is printed (not judged) as "input at
*   mid swing" for comparison.
* Circuit C, tune_net alone (VIN 0.30 V, code 1000) with a noiseless DC
*   current source into VTUNE set as in B (VTUNE = circuit A's mean VTUNE,
*   so it carries the ring's current I_tn); .noise at VTUNE with the VIN
*   source as input: inoise = the tune network's input-referred noise S_vin
*   at 100 kHz (rppd R1, R2, their switches). Input-referred through an
*   ideal VIN, it does not depend on the load at VTUNE.
*
* Equations (Hajimiri-Lee, white-noise form, read at df = 100 kHz):
*   M = 16 switching nodes, Gamma_rms^2 = 2 pi^2 / (3 M^3)
*   C_node = I_tn / (16 V* f0), q_max = C_node V* = I_tn / (16 f0)
*     (I_tn: the current through the ring into VTUNE, from circuit C)
*   L_pm = 10 log10( M Gamma_rms^2 S_i / (2 q_max^2 (2 pi df)^2) )
*   L_fm = 10 log10( K^2 S_vin / (2 df^2) )
*   L    = 10 log10( 10^(L_pm/10) + 10^(L_fm/10) )
*   FOM  = -L + 20 log10(f0 / df) - 10 log10(P / 1 mW)
* S_i at 100 kHz carries the stage's 1/f noise with Gamma_rms rather than
* Gamma_dc (smaller in a differential ring), which overstates its 1/f part;
* L_pm from S_i at 10 MHz (white part only) is printed for comparison, not
* judged.
* Check (printed, not judged): the tune network's output noise at 1 MHz
* against sqrt(4 k T R12), R12 its output resistance from two ops: the rppd
* (r3_cmc) thermal noise must appear in .noise.
* Figures: l100k_dbc, fom_db, f0_mhz, p_ring_uw, l100k_pm_dbc, l100k_fm_dbc.
* The sign-off tool supplies models, .temp, vdd and vddd; by hand, prepend
* the corner's .lib lines, .temp and .param vdd=.. vddd=.. after the title.
* KLU stays off (it breaks .noise): ngspice's default solver is used.
.include analog/tune_net.sp
.include analog/ring_vco.sp
.include analog/vco.sp

.csparam vdd={vdd}
VTR3 tr3 0 {vddd}

* ---- circuit A: one vco, VIN 0.30 V then 0.35 V
VDDA vdda 0 {vdd}
VINA vina 0 pwl(0 0.30 1.5u 0.30 1.51u 0.35)
*    VIN  TRIM0..3   REF VDD  VSS PH0  PH90
XA   vina 0 0 0 tr3 0   vdda 0   pha0 pha90 vco
CA0 pha0  0 10f
CA9 pha90 0 10f
.ic v(xa.xr.a0)={vdd} v(xa.xr.b0)=0

* ---- circuit B: one ring stage biased through its own tune_net
VDDB vddb 0 {vdd}
VINB vinb 0 0.30
XTB  vinb 0 0 0 tr3 0 vtb vddb 0 tune_net
* noiseless DC current from VDD into VTUNE (set in .control)
IB   vddb vtb dc 15u
* 1 pF during the transient; 1 F (AC ground) for the .noise runs
CVB  vtb 0 1p
XNS  db gb vtb  0    sg13_lv_nmos w=8u l=0.32u
XPS  db gb vddb vddb sg13_lv_pmos w=8u l=0.32u
XLS  db mb vtb  0    sg13_lv_nmos w=0.5u l=1u
XF1  db mb 0 rhigh w=0.5u l=114u
XF2  db mb 0 rhigh w=0.5u l=114u
* gate, latch gate / resistor ends, drain: DC sources (set in .control)
VGB  gb 0 0.5
VMB  mb 0 0.5
VDB  dh 0 0.5
* 1 nH during the transient; 1 MH (DC short, AC open) for the .noise runs
LDB  dh db 1n
* noise input: inoise = short-circuit noise current at the drain
IINJ 0 db dc 0 ac 1

* ---- circuit C: the tune network alone, for its input-referred noise
VINC vinc 0 dc 0.30 ac 1
XTC  vinc 0 0 0 tr3 0 vtc vddb 0 tune_net
IC   vddb vtc dc 15u

* temperature probe (for the thermal-noise check)
BTK  tk 0 V=temper

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit
* bad: set to 0 only when a step has run and given sane data; an 'if' on a
* missing vector is false. The figures are printed only if nothing failed.
set bad = 0
* ---------- circuit A
save v(pha0) v(xa.xr.a0) v(xa.xr.a1) v(xa.vtune) i(vdda)
tran 0.1n 3u 0 0.2n
set ok = 0
if time[length(time)-1] ge 2.9999u
  set ok = 1
end
if $ok eq 0
  set bad = 1
  echo "ring_noise: the transient of circuit A stopped early"
end
linearize v(pha0) v(xa.xr.a0) v(xa.xr.a1) v(xa.vtune) i(vdda)
let tt = time
let dt = tt[1] - tt[0]
let ph = v(pha0)
let a0 = v(xa.xr.a0)
let a1 = v(xa.xr.a1)
let vh = 0.5*vdd
let vlo = 0.2*vdd
let vhi = 0.8*vdd
foreach w 1 2
  if $w eq 1
    let k1 = floor(0.6u/dt + 0.5)
    let k2 = floor(1.5u/dt + 0.5)
  else
    let k1 = floor(2.1u/dt + 0.5)
    let k2 = floor(3.0u/dt + 0.5)
  end
  let am = vecmax(a1[k1,k2])
  let an = vecmin(a1[k1,k2])
  let vmid = (am + an)/2
  let alo = an + 0.25*(am - an)
  let ahi = an + 0.75*(am - an)
  let armp = 0
  let nr = 0
  let tr1 = 0
  let trn = 0
  let armr = 0
  let armf = 0
  let ncr = 0
  let ncf = 0
  let sr = 0
  let sf = 0
  let i = k1 + 1
  while i le k2
    * PH0 rising through VDD/2, armed below 0.2 VDD
    if ph[i] lt vlo
      let armp = 1
    end
    if armp and (ph[i-1] lt vh) and (ph[i] ge vh)
      let tx = tt[i-1] + dt*(vh - ph[i-1])/(ph[i] - ph[i-1])
      if nr eq 0
        let tr1 = tx
      end
      let trn = tx
      let nr = nr + 1
      let armp = 0
    end
    * A1 through vmid: A0 at that instant
    if a1[i] lt alo
      let armr = 1
    end
    if a1[i] gt ahi
      let armf = 1
    end
    if armr and (a1[i-1] lt vmid) and (a1[i] ge vmid)
      let x = (vmid - a1[i-1])/(a1[i] - a1[i-1])
      let sr = sr + a0[i-1] + x*(a0[i] - a0[i-1])
      let ncr = ncr + 1
      let armr = 0
    end
    if armf and (a1[i-1] gt vmid) and (a1[i] le vmid)
      let x = (vmid - a1[i-1])/(a1[i] - a1[i-1])
      let sf = sf + a0[i-1] + x*(a0[i] - a0[i-1])
      let ncf = ncf + 1
      let armf = 0
    end
    let i = i + 1
  end
  set ok = 0
  if (nr ge 10) and (ncr ge 5) and (ncf ge 5)
    set ok = 1
  end
  if $ok eq 0
    set bad = 1
    echo "ring_noise: too few crossings in window $w"
  end
  let fw = (nr - 1)/(trn - tr1)
  set f$w = "$&fw"
  if $w eq 1
    let vta = mean(v(xa.vtune)[k1,k2])
    let ida = -mean(i(vdda)[k1,k2])
    let vinr = sr/ncr
    let vinf = sf/ncf
    set vta = "$&vta"
    set ida = "$&ida"
    set vmid = "$&vmid"
    set vinr = "$&vinr"
    set vinf = "$&vinf"
    let a1min = an
    let a1max = am
    echo "circuit A: f0 $&fw Hz, VTUNE $&vta V, I_vdd $&ida A, A1 $&an .. $&am V"
    echo "stage bias at the A1 crossing of $&vmid V: input $&vinr V (rising), $&vinf V (falling), over $&ncr and $&ncf crossings"
  end
end

* ---------- circuits B and C: bias, then .noise
* the save list above would hold for the ops and .noise too
delete all
save all
alter @vdda[dc] = 0
alter cvb = 1
alter ldb = 1e6
alter @vmb[dc] = $vmid
alter @vdb[dc] = $vmid
* case 1, 2: gate at vin_r, vin_f; case 3: gate at vmid (comparison only)
foreach c 1 2 3
  if $c eq 1
    alter @vgb[dc] = $vinr
  end
  if $c eq 2
    alter @vgb[dc] = $vinf
  end
  if $c eq 3
    alter @vgb[dc] = $vmid
  end
  * secant on IB and IC so that VTUNE_B = VTUNE_C = circuit A's VTUNE
  set xb0 = $ida
  set xc0 = $ida
  alter @ib[dc] = $xb0
  alter @ic[dc] = $xc0
  set pl = $curplot
  op
  strcmp chg $curplot $pl
  if $chg eq 0
    set bad = 1
    echo "ring_noise: op failed"
  end
  let eb = v(vtb) - $vta
  let ec = v(vtc) - $vta
  set eb0 = "$&eb"
  set ec0 = "$&ec"
  let x = $ida*1.05
  set xb1 = "$&x"
  set xc1 = "$&x"
  repeat 8
    alter @ib[dc] = $xb1
    alter @ic[dc] = $xc1
    set pl = $curplot
    op
    strcmp chg $curplot $pl
    if $chg eq 0
      set bad = 1
      echo "ring_noise: op failed"
    end
    let eb = v(vtb) - $vta
    let ec = v(vtc) - $vta
    set eb1 = "$&eb"
    set ec1 = "$&ec"
    let db = $eb1 - $eb0
    let dcc = $ec1 - $ec0
    let xb = $xb1
    let xc = $xc1
    if abs(db) gt 1e-15
      let xb = $xb1 - $eb1*($xb1 - $xb0)/db
    end
    if abs(dcc) gt 1e-15
      let xc = $xc1 - $ec1*($xc1 - $xc0)/dcc
    end
    set xb0 = $xb1
    set xc0 = $xc1
    set eb0 = $eb1
    set ec0 = $ec1
    set xb1 = "$&xb"
    set xc1 = "$&xc"
  end
  alter @ib[dc] = $xb1
  alter @ic[dc] = $xc1
  set pl = $curplot
  op
  strcmp chg $curplot $pl
  if $chg eq 0
    set bad = 1
    echo "ring_noise: op failed"
  end
  let eb = v(vtb) - $vta
  let ec = v(vtc) - $vta
  let is = -i(vddb) - $xb1 - $xc1
  let id = -i(vdb)
  echo "case $c: IB $xb1 A, IC $xc1 A, VTUNE error B $&eb V, C $&ec V, stage current from VDD $&is A, into the drain $&id A"
  set ok = 0
  if (abs(eb) lt 1e-4) and (abs(ec) lt 1e-4)
    set ok = 1
  end
  if $ok eq 0
    set bad = 1
    echo "ring_noise: VTUNE of circuit B or C off target in case $c"
  end
  set pl = $curplot
  noise v(db) iinj dec 10 1k 10meg
  strcmp chg $curplot $pl
  if $chg eq 0
    set bad = 1
    echo "ring_noise: noise failed"
  end
  setplot previous
  * dec 10 from 1 kHz: point 20 is 100 kHz, point 30 is 1 MHz
  let s = inoise_spectrum[20]^2
  let s1m = inoise_spectrum[30]^2
  let s10m = inoise_spectrum[40]^2
  set si_$c = "$&s"
  set sw_$c = "$&s10m"
  echo "case $c: S_i at 100 kHz $&s A2/Hz, at 1 MHz $&s1m A2/Hz"
end
set itn = $xc1

* tune network: input-referred noise, and the thermal-noise check
set pl = $curplot
noise v(vtc) vinc dec 10 1k 10meg
strcmp chg $curplot $pl
if $chg eq 0
  set bad = 1
  echo "ring_noise: noise failed"
end
setplot previous
let sv = inoise_spectrum[20]^2
let on1m = onoise_spectrum[30]
set sv = "$&sv"
set on1m = "$&on1m"
let x = $itn*1.01
alter @ic[dc] = $&x
set pl = $curplot
op
strcmp chg $curplot $pl
if $chg eq 0
  set bad = 1
  echo "ring_noise: op failed"
end
let v1 = v(vtc)
let tk = v(tk) + 273.15
set tk = "$&tk"
set v1 = "$&v1"
alter @ic[dc] = $itn
set pl = $curplot
op
strcmp chg $curplot $pl
if $chg eq 0
  set bad = 1
  echo "ring_noise: op failed"
end
let r12 = ($v1 - v(vtc))/($itn*0.01)
let vth = sqrt(4*1.380649e-23*$tk*r12)
let ratio = $on1m/vth
echo "rppd check: tune_net noise at VTUNE at 1 MHz $on1m V/rtHz, sqrt(4kTR12) $&vth V/rtHz, ratio $&ratio, R12 $&r12 ohm"

* ---------- phase noise and FOM
let df = 100e3
let f0 = $f1
let vst = vdd - $vta
let m = 16
let g2 = 2*pi^2/(3*m^3)
let qmax = $itn/(16*f0)
let cnode = qmax/vst
let si = ($si_1 + $si_2)/2
let lpm = 10*log10(m*g2*si/(2*qmax^2*(2*pi*df)^2))
let lmid = 10*log10(m*g2*$si_3/(2*qmax^2*(2*pi*df)^2))
let kv = ($f2 - $f1)/0.05
let lfm = 10*log10(kv^2*$sv/(2*df^2))
let l = 10*log10(10^(lpm/10) + 10^(lfm/10))
let p = vdd*$ida
let fom = -l + 20*log10(f0/df) - 10*log10(p/1e-3)
let kmhz = kv/1e6
let cff = cnode*1e15
let ptn = vdd*$itn*1e6
echo "V* $&vst V, I_tn $itn A (ring alone $&ptn uW), C_node $&cff fF, K $&kmhz MHz/V, S_vin $sv V2/Hz"
let lw = 10*log10(m*g2*($sw_1 + $sw_2)/2/(2*qmax^2*(2*pi*df)^2))
echo "L_pm with input at mid swing (not judged) $&lmid dBc/Hz"
echo "L_pm with S_i read at 10 MHz, white part only (not judged) $&lw dBc/Hz"
set ok = 0
if (f0 gt 0) and (p gt 0) and (lpm lt 0) and (lfm lt 0) and (fom gt 0)
  set ok = 1
end
if ($bad eq 0) and ($ok eq 1)
  let f0_mhz = f0/1e6
  let p_ring_uw = p*1e6
  let l100k_pm_dbc = lpm
  let l100k_fm_dbc = lfm
  let l100k_dbc = l
  let fom_db = fom
  echo "f0_mhz = $&f0_mhz"
  echo "p_ring_uw = $&p_ring_uw"
  echo "l100k_pm_dbc = $&l100k_pm_dbc"
  echo "l100k_fm_dbc = $&l100k_fm_dbc"
  echo "l100k_dbc = $&l100k_dbc"
  echo "fom_db = $&fom_db"
else
  echo "ring_noise: no figures, a step failed"
end
.endc
.end
