converter: one DC step with the calibrated code held
.include $ROOT/benches/drivers.sp
.param vcm=0.30 sdc=0 b0=0 b1=0 b2=0 b3=1

VDD  vdd   0 {vdd}
VDDD vddd  0 {vddd}
VCMS vcms  0 {vcm}
VINP vinps 0 {vcm+sdc/2}
VINN vinns 0 {vcm-sdc/2}
RCM  vcms  vcm  1k
RINP vinps vinp 1k
RINN vinns vinn 1k

VCLK clks  0 pulse(0 {vddd} 49n 1n 1n 49n 100n)
XDCK clks  clk vddd 0 drv12

* the code, CAL and EN as the logic holds them after DONE
VT3 trim3s 0 {b3*vddd}
VT2 trim2s 0 {b2*vddd}
VT1 trim1s 0 {b1*vddd}
VT0 trim0s 0 {b0*vddd}
VCA cals   0 0
VEN ens    0 {vddd}
XDT3 trim3s trim3 vddd 0 drv12
XDT2 trim2s trim2 vddd 0 drv12
XDT1 trim1s trim1 vddd 0 drv12
XDT0 trim0s trim0 vddd 0 drv12
XDCA cals   cal   vddd 0 drv12
XDEN ens    en    vddd 0 drv12

XCORE vinp vinn vcm clk cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

.ic v(xcore.xvp.xr.a0)={vdd} v(xcore.xvp.xr.b0)=0
.ic v(xcore.xvn.xr.a0)={vdd} v(xcore.xvn.xr.b0)=0
.ic v(xcore.xvr.xr.a0)={vdd} v(xcore.xvr.xr.b0)=0

* steps capped at 0.25 ns and klu, as in the calibration deck
.options method=gear reltol=1e-3 rshunt=1e9 klu

.control
save clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn i(vdd) i(vinp) i(vinn) i(vcms) vdd vinps vinns vcms
tran 1n 3.56u 0 0.25n
rusage all

* power over the counted cycles, 1.2 V logic excluded
let pw_vdd = -v(vdd)*i(vdd)
let pw_inp = -v(vinps)*i(vinp)
let pw_inn = -v(vinns)*i(vinn)
let pw_vcm = -v(vcms)*i(vcms)
meas tran p_vdd avg pw_vdd from=0.35u to=3.56u
meas tran p_inp avg pw_inp from=0.35u to=3.56u
meas tran p_inn avg pw_inn from=0.35u to=3.56u
meas tran p_vcm avg pw_vcm from=0.35u to=3.56u
echo "p_vdd_w $&p_vdd" > power.txt
echo "p_inp_w $&p_inp" >> power.txt
echo "p_inn_w $&p_inn" >> power.txt
echo "p_vcm_w $&p_vcm" >> power.txt
linearize clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
wrdata converter.txt clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
.endc
