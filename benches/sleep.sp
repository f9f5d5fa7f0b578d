sleep: gonbeat_core put to sleep with EN and woken again
.include analog/gonbeat_core.sp
.include analog/fdc.sp
.include benches/drivers.sp
.param vcm=0.30
* asleep from the operating point, the state that a long sleep leaks
* into; awake from ton, asleep again from toff to tstop
.param ton=0.1u toff=1.9u tstop=4.2u
.csparam rail={vddd}
.csparam supply={vdd}
.csparam toff={toff}
.csparam tstop={tstop}

* supplies and sources through the sensor front end's 1 kohm
VDD  vdd   0 {vdd}
VDDD vddd  0 {vddd}
VCMS vcms  0 {vcm}
VINP vinps 0 {vcm}
VINN vinns 0 {vcm}
RCM  vcms  vcm  1k
RINP vinps vinp 1k
RINN vinns vinn 1k

* the clock keeps running in sleep
VCLK clks  0 pulse(0 {vddd} 49n 1n 1n 49n 100n)
XDCK clks  clk vddd 0 drv12

* code 1000 and CAL low as the logic holds them after DONE; EN high from
* ton to toff
VT3 trim3s 0 {vddd}
VT2 trim2s 0 0
VT1 trim1s 0 0
VT0 trim0s 0 0
VCA cals   0 0
VEN ens    0 pwl(0 0 {ton} 0 {ton+1n} {vddd} {toff} {vddd} {toff+1n} 0)
XDT3 trim3s trim3 vddd 0 drv12
XDT2 trim2s trim2 vddd 0 drv12
XDT1 trim1s trim1 vddd 0 drv12
XDT0 trim0s trim0 vddd 0 drv12
XDCA cals   cal   vddd 0 drv12
XDEN ens    en    vddd 0 drv12

XCORE vinp vinn vcm clk cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

* rshunt left out: 1 nS on every node adds some 0.3 uA to the core's supply
* current, more than the core draws asleep
.options method=gear reltol=1e-3 klu

.control
set num_threads=1

* vectors that outlive the run, in the constants plot
let eh = 0.5*rail
let blo = 0.2*supply
let bhi = 0.8*supply
let t_en = 0
let w2a = tstop - 0.75u
let w2b = tstop - 0.05u
let w1a = tstop - 1.45u
let w1b = tstop - 0.75u
let idd1 = 0
let idd2 = 0
let ipin = 0
let edges = vector(1000)
let settle = vector(4)
let beat = vector(4)
let q = 0
let n = 0
let k0 = 0
let m = 0
let i = 0
let j = 0
let x = 0
let state = 0
let per = 0
let tol = 0
let going = 0

save en i(vdd) i(vinp) i(vinn) i(vcms) xcore.qip xcore.qqp xcore.qin xcore.qqn xcore.r0
tran 1n $&tstop 0 0.25n
rusage all

* sleep current over the last 0.7 us of the run and the 0.7 us before
* that, whole clock periods
meas tran t_rise when v(en)=eh rise=1 > /dev/null
let t_en = t_rise
meas tran i_late avg i(vdd) from=$&w2a to=$&w2b > /dev/null
meas tran i_early avg i(vdd) from=$&w1a to=$&w1b > /dev/null
let idd2 = -i_late
let idd1 = -i_early

* pin currents averaged over the same window: at the clock edges they show
* spikes of some 20 nA and 0.2 ns, which no device couples to these pins
* and which average out
meas tran a_inp avg i(vinp) from=$&w2a to=$&w2b > /dev/null
meas tran a_inn avg i(vinn) from=$&w2a to=$&w2b > /dev/null
meas tran a_vcm avg i(vcms) from=$&w2a to=$&w2b > /dev/null
let ipin = abs(a_inp)
if abs(a_inn) gt ipin
  let ipin = abs(a_inn)
end
if abs(a_vcm) gt ipin
  let ipin = abs(a_vcm)
end
let a_pk = abs(i(vinp)) + abs(i(vinn)) + abs(i(vcms))
meas tran p_pk max a_pk from=$&w2a to=$&w2b > /dev/null
meas tran r_max max v(xcore.r0) from=$&w1a to=$&w2b > /dev/null
meas tran r_min min v(xcore.r0) from=$&w1a to=$&w2b > /dev/null
let x = p_pk*1e9
echo "pin current peaks in the window: $&x nA at most, summed over the three"
let x = (r_max - r_min)*1e3
echo "replica tap R0 moves $&x mV over both windows"

* a mixer output settles at the first edge from which each edge follows the last one of its direction by the beat period within 20 %
* That period is the mean of the last two such intervals. An output with
* fewer than four edges in its train has not settled, and the run length
* counts.
linearize xcore.qip xcore.qqp xcore.qin xcore.qqn
let dt = time[1] - time[0]
let k0 = floor(t_en/dt)
let n = floor(toff/dt)
foreach name qip qqp qin qqn
  let p = v(xcore.$name)
  let m = 0
  let state = -1
  let i = k0 + 1
  while i lt n
    let x = p[i]
    if x gt bhi
      if (state eq 0) and (m lt 1000)
        let edges[m] = time[i-1] + dt*(bhi - p[i-1])/(x - p[i-1])
        let m = m + 1
      end
      let state = 1
    end
    if x lt blo
      if (state eq 1) and (m lt 1000)
        let edges[m] = time[i-1] + dt*(blo - p[i-1])/(x - p[i-1])
        let m = m + 1
      end
      let state = 0
    end
    let i = i + 1
  end
  let settle[q] = time[n-1]
  let beat[q] = 0
  if m ge 4
    let per = (edges[m-1] - edges[m-3] + edges[m-2] - edges[m-4])/2
    let tol = 0.2*per
    let j = m - 1
    let i = m - 1
    let going = 1
    while going
      let x = edges[i] - edges[i-2] - per
      if abs(x) le tol
        let j = i - 2
        let i = i - 1
        if i lt 2
          let going = 0
        end
      else
        let going = 0
      end
    end
    if m - j ge 4
      let settle[q] = edges[j]
      let beat[q] = 1/per
    end
  end
  let x = (settle[q] - t_en)*1e6
  let per = beat[q]/1e6
  echo "mixer $name: settled $&x us after EN, beat $&per MHz"
  let q = q + 1
end

let sleep_vdd_na = idd2*1e9
let sleep_vdd_before_na = idd1*1e9
let sleep_pin_na = ipin*1e9
let wake = settle[0]
let q = 1
while q lt 4
  if settle[q] gt wake
    let wake = settle[q]
  end
  let q = q + 1
end
let wake_us = (wake - t_en)*1e6
echo "sleep_vdd_na = $&sleep_vdd_na"
echo "sleep_vdd_before_na = $&sleep_vdd_before_na"
echo "sleep_pin_na = $&sleep_pin_na"
echo "wake_us = $&wake_us"
.endc
.end
