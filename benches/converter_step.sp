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

* the code and CAL as cal_ctrl holds them after DONE
VT3 trim3s 0 {b3*vddd}
VT2 trim2s 0 {b2*vddd}
VT1 trim1s 0 {b1*vddd}
VT0 trim0s 0 {b0*vddd}
VCA cals   0 0
XDT3 trim3s trim3 vddd 0 drv12
XDT2 trim2s trim2 vddd 0 drv12
XDT1 trim1s trim1 vddd 0 drv12
XDT0 trim0s trim0 vddd 0 drv12
XDCA cals   cal   vddd 0 drv12

XCORE vinp vinn vcm clk cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

.ic v(xcore.xvp.xr.a0)={vdd} v(xcore.xvp.xr.b0)=0
.ic v(xcore.xvn.xr.a0)={vdd} v(xcore.xvn.xr.b0)=0
.ic v(xcore.xvr.xr.a0)={vdd} v(xcore.xvr.xr.b0)=0

* steps capped at 0.25 ns and klu, as in the calibration deck
.options method=gear reltol=1e-3 rshunt=1e9 klu

.control
save clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
tran 1n 3.56u 0 0.25n
rusage all
linearize clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
wrdata converter.txt clk fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
.endc
