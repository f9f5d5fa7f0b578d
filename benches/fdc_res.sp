fdc_res: StrongARM sampler of the FDC resolving an input edge balanced on the clock edge
.include analog/dff_mix.sp
.include analog/saff.sp
.include analog/fdc.sp
.include analog/lvl_up.sp
.include analog/clk_buf.sp
.include benches/drivers.sp

.param dnew=1 dold={1-dnew}
.csparam supply={vdd}
.csparam rail={vddd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* 10 MHz from the 1.2 V domain through the core's clock buffer
VCLK clks 0 PULSE(0 {vddd} 19.5n 1n 1n 49n 100n)
XDCK clks clk vddd 0 drv12
VEN ens 0 {vddd}
XDEN ens en vddd 0 drv12
XCB clk en clkl vdd 0 clk_buf
CWCLK clk 0 10f
CWEN en 0 20f
CWCLKL clkl 0 15f

* clock pins of the other three FDCs: sampler tail, precharge devices and
* local clock inverter, as gate loads
XT1 0 clkl 0 0 sg13_lv_nmos w=0.3u l=0.13u
XT2 0 clkl 0 0 sg13_lv_nmos w=0.3u l=0.13u
XT3 0 clkl 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP1 vdd clkl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP2 vdd clkl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP3 vdd clkl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XK1P k1 clkl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XK1N k1 clkl 0 0 sg13_lv_nmos w=0.15u l=0.13u
XK2P k2 clkl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XK2N k2 clkl 0 0 sg13_lv_nmos w=0.15u l=0.13u
XK3P k3 clkl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XK3N k3 clkl 0 0 sg13_lv_nmos w=0.15u l=0.13u

* the mixer that drives IN holds dnew in stages A and B and dold in C, so
* Q moves on its first clock edge, the edge that is bisected
VMC mcs 0 PULSE({vdd} 0 1n 1n 1n 1 2)
XMCP mclk mcs vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCN mclk mcs 0 0 sg13_lv_nmos w=0.5u l=0.13u
VMD mds 0 {dold*vdd}
XMDP md mds vdd vdd sg13_lv_pmos w=1u l=0.13u
XMDN md mds 0 0 sg13_lv_nmos w=0.5u l=0.13u
CWMC mclk 0 15f
CWMD md 0 5f
XM md mclk mq vdd 0 dff_mix
CWQ mq 0 2f

X1 mq clkl fd vdd 0 fdc

* FD drives the level shifter, and that one logic input and its wire
CWFDL fd 0 2f
XL fd fdo vdd vddd 0 lvl_up
CWFD fdo 0 10f
XGP fdg fdo vddd vddd sg13_lv_pmos w=0.5u l=0.13u
XGN fdg fdo 0    0    sg13_lv_nmos w=0.3u l=0.13u

.ic v(xm.sa1)={dnew*vdd} v(xm.sa2)={dnew*vdd} v(xm.sa3)={dold*vdd}
+ v(x1.s)={dold*vdd} v(x1.sb)={dnew*vdd} v(x1.am1)={dold*vdd} v(x1.as1)={dnew*vdd}
+ v(x1.bm1)={dold*vdd} v(x1.bs1)={dnew*vdd} v(x1.cm1)={dold*vdd} v(x1.cs1)={dnew*vdd}

* trtol 1 (default 7) keeps the step short across a hang; the latches never
* reach an operating point without gmin stepping, so noopiter goes there
* at once
.options method=gear reltol=1e-4 trtol=1 noopiter

.control
set num_threads=1
set noinit

* vectors that outlive a run are made here, in the constants plot
let vh = 0.5*supply
let blo = 0.2*supply
let bhi = 0.8*supply
let rlo = 0.1*supply
let rhi = 0.9*supply
let te = 0
let tfall = 0
let thigh = 0
let dmix = 0
let dnew = 0
let dold = 0
let dir = 0
let lo0 = 0
let lo = 0
let hi = 0
let wlo = 0
let whi = 0
let mid = 0
let ntaken = 0
let nlate = 0
let nclean = 0
let ncut = 0
let taken = 0
let start_ok = 0
let unresolved = 0
let res = 0
let res_max = 0
let tcq = 0
let tcq0 = 0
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
let ch = 0.5*rail
let ck1 = 0
let ck2 = 0
let fd1 = 0
let fd2 = 0
let fd_found = 1
let fd_worst = 0
let mv = vector(7)
let cv = vector(7)
let mv[0] = supply
let mv[1] = 0
let mv[3] = 1n
let mv[4] = 1n
let mv[5] = 1
let mv[6] = 2
let cv[0] = 0
let cv[1] = rail
let cv[2] = 19.5n
let cv[3] = 1n
let cv[4] = 1n
let cv[5] = 49n
let cv[6] = 100n

* each IN direction: run 0 a clean early sample; runs 1 to 40 the mixer's
* clock edge bisected so that IN lands on the balance; runs 41 to 50 the
* shortest clock high phase after which flip-flop A takes the clean sample
* with a clock-to-Q at most 10 % over that of run 0, which sets its setup.
* Run 0 goes on to the second falling clock edge, after which flip-flop C
* ends the FD pulse that A started, for fd_launch.
foreach dn 1 0
  alterparam dnew = $dn
  reset
  save v(clkl) v(mq) v(x1.s) v(x1.a) v(x1.xsa.oa) v(x1.xsa.ob) v(clk) v(fdo)
  delete all
  let dnew = $dn
  let dold = 1 - dnew
  let dir = 2*dnew - 1
  let ntaken = 0
  let nlate = 0
  let nclean = 0
  let ncut = 0
  let start_ok = 0
  let res_max = 0
  let tsu = 0
  let tcq0 = -1
  let it = 0
  while it le 50
    if it eq 0
      let mid = 1n
    end
    if (it gt 0) and (it le 40)
      let mid = (lo + hi)/2
    end
    if it gt 40
      let mid = lo0
      let cv[5] = (wlo + whi)/2
      alter @vclk[pulse] = cv
      let v1 = te + cv[5] + 10n
      set tend = "$&v1"
    end
    let mv[2] = mid
    alter @vmc[pulse] = mv
    if it eq 0
      tran 0.1n 200n 0 0.5n
      meas tran t_edge when v(clkl)=vh rise=1 > /dev/null
      meas tran t_fall when v(clkl)=vh fall=1 > /dev/null
      meas tran t_in when v(mq)=vh cross=1 > /dev/null
      let te = t_edge
      let thigh = t_fall - t_edge
      let dmix = t_in - mid
      let lo0 = te - 8n - dmix
      let lo = lo0
      let hi = te + 8n - dmix
      let v1 = te + thigh + 5n
      set tend = "$&v1"

      * fd_launch: the 1.2 V clock's falling edges to FD at the logic input,
      * rising after the first and falling after the second; a missing FD
      * edge counts to the end of the run
      let n = length(time)
      let idx = vector(n)
      let cl = v(clk)
      let fo = v(fdo)
      let cr = (cl lt ch) and (time gt te)
      let k = n - vecmax(cr*(n - idx))
      if (k gt 0) and (k lt n)
        let ck1 = time[k-1] + (time[k] - time[k-1])*(ch - cl[k-1])/(cl[k] - cl[k-1])
      else
        let fd_found = 0
      end
      let cr = (cl lt ch) and (time gt (ck1 + 60n))
      let k = n - vecmax(cr*(n - idx))
      if (k gt 0) and (k lt n)
        let ck2 = time[k-1] + (time[k] - time[k-1])*(ch - cl[k-1])/(cl[k] - cl[k-1])
      else
        let fd_found = 0
      end
      let cr = (fo gt 0.6) and (time gt ck1)
      let k = n - vecmax(cr*(n - idx))
      let fd1 = time[n-1]
      if (k gt 0) and (k lt n)
        let fd1 = time[k-1] + (time[k] - time[k-1])*(0.6 - fo[k-1])/(fo[k] - fo[k-1])
      end
      let cr = (fo lt 0.6) and (time gt ck2)
      let k = n - vecmax(cr*(n - idx))
      let fd2 = time[n-1]
      if (k gt 0) and (k lt n)
        let fd2 = time[k-1] + (time[k] - time[k-1])*(0.6 - fo[k-1])/(fo[k] - fo[k-1])
      end
      let fd1 = fd1 - ck1
      let fd2 = fd2 - ck2
      if fd1 gt fd_worst
        let fd_worst = fd1
      end
      if fd2 gt fd_worst
        let fd_worst = fd2
      end
      let v1 = fd1*1e9
      let v2 = fd2*1e9
      echo "IN from $&dold to $&dnew: FD at the logic input rises $&v1 ns after the first falling clock edge, falls $&v2 ns after the second"
    else
      tran 0.1n $tend 0 0.5n
    end

    * sampler output: taken or not, last time in the band; a run that ends
    * with it still in the band counts its whole length
    let n = length(time)
    let idx = vector(n)
    let sv = v(x1.s)
    let taken = (dir*(sv[n-1] - vh)) gt 0
    let inb = (sv gt blo) and (sv lt bhi) and (time gt te)
    let k = vecmax(inb*idx)
    let unresolved = k ge n-1
    let res = 0
    if unresolved
      let res = time[n-1] - te
    end
    if (k gt 0) and (k lt n-1)
      let v1 = sv[k]
      let v2 = sv[k+1]
      let lev = blo
      if v2 ge bhi
        let lev = bhi
      end
      let res = time[k] + (time[k+1] - time[k])*(lev - v1)/(v2 - v1) - te
    end

    * flip-flop A after the falling clock edge: clock-to-Q
    let tcq = -1
    if (it eq 0) or (it gt 40)
      let cl = v(clkl)
      let cr = (cl lt vh) and (time gt te)
      let k = n - vecmax(cr*(n - idx))
      let tfall = -1
      if (k gt 0) and (k lt n)
        let v1 = cl[k-1]
        let v2 = cl[k]
        let tfall = time[k-1] + (time[k] - time[k-1])*(vh - v1)/(v2 - v1)
      end
      let av = v(x1.a)
      let cr = ((dir*(av - vh)) gt 0) and (time gt te)
      let k = n - vecmax(cr*(n - idx))
      if (k gt 0) and (k lt n) and (tfall gt 0)
        let v1 = av[k-1]
        let v2 = av[k]
        let tcq = time[k-1] + (time[k] - time[k-1])*(vh - v1)/(v2 - v1) - tfall
      end
    end

    * run 0 also checks the start (the sampler held dold up to the edge)
    * and sets the stops: the sampler resolved either way with its output
    * at the rail
    if it eq 0
      let k = vecmax((time lt te)*idx)
      let start_ok = taken and ((dir*(sv[k] - vh)) lt 0)
      let tcq0 = tcq
      let wlo = 0
      let whi = res + 8n
      reset
      save v(clkl) v(mq) v(x1.s) v(x1.a) v(x1.xsa.oa) v(x1.xsa.ob)
      stop when v(x1.xsa.oa) < $&rlo when v(x1.xsa.ob) > $&rhi when v(x1.s) > $&bhi
      stop when v(x1.xsa.ob) < $&rlo when v(x1.xsa.oa) > $&rhi when v(x1.s) < $&blo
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
        delete all
        if dnew eq 1
          stop when v(x1.a) > $&bhi
        else
          stop when v(x1.a) < $&blo
        end
      end
    end
    if it gt 40
      if taken and (tcq gt 0) and (tcq le 1.1*tcq0)
        let whi = cv[5]
        let tsu = tfall - te - res
        let nclean = nclean + 1
      else
        let wlo = cv[5]
        let ncut = ncut + 1
      end
    end
    let it = it + 1
  end

  if (start_ok eq 0) or (tcq0 le 0) or (ntaken eq 0) or (nlate eq 0) or (nclean eq 0)
    let fails = fails + 1
  end
  let margin = thigh - tsu - res_max
  let v1 = (lo + dmix - te)*1e12
  let v2 = res_max*1e9
  let lev = tsu*1e9
  let k = margin*1e9
  echo "IN from $&dold to $&dnew: balance $&v1 ps after the clock edge, resolution $&v2 ns, flip-flop A setup $&lev ns, margin $&k ns"
  if ncut eq 0
    echo "IN from $&dold to $&dnew: flip-flop A took even the shortest clock pulse, its setup is a bound"
  end
  if margin lt worst_margin
    let worst_margin = margin
    let worst_res = res_max
    let worst_time = thigh - tsu
  end
end

if fd_found
  let fd_launch_ns = fd_worst*1e9
  echo "fd_launch_ns = $&fd_launch_ns"
else
  echo "fd_launch: a falling clock edge is missing, no figure"
end

if fails eq 0
  let fdc_res_ns = worst_res*1e9
  let fdc_time_ns = worst_time*1e9
  let fdc_res_margin_ns = worst_margin*1e9
  echo "fdc_res_ns = $&fdc_res_ns"
  echo "fdc_time_ns = $&fdc_time_ns"
  echo "fdc_res_margin_ns = $&fdc_res_margin_ns"
else
  echo "fdc_res: $&fails of the two searches failed, no figures"
end
.endc
.end
