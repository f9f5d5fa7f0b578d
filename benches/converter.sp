converter: calibration deck, gonbeat_core with cal_ctrl co-simulated
.include $ROOT/benches/drivers.sp
.param vcm=0.30 sdc=0

* supplies and sources through the sensor front end's 1 kohm
VDD  vdd   0 {vdd}
VDDD vddd  0 {vddd}
VCMS vcms  0 {vcm}
VINP vinps 0 {vcm+sdc/2}
VINN vinns 0 {vcm-sdc/2}
RCM  vcms  vcm  1k
RINP vinps vinp 1k
RINN vinns vinn 1k

* bench clock and reset through 1.2 V drivers
VCLK clks  0 pulse(0 {vddd} 49n 1n 1n 49n 100n)
XDCK clks  clk vddd 0 drv12
VRST rst_n 0 pwl(0 0 230n 0 231n {vddd})

XCORE vinp vinn vcm clk cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

* cal_ctrl in Icarus; its outputs reach the core through 1.2 V drivers
.model a_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model d_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["cal_ctrl_cosim.vvp"] delay=100p
AIN  [clk rst_n fd3 fd2 fd1 fd0] [clk_d rst_d fd3_d fd2_d fd1_d fd0_d] a_in
ACAL [clk_d rst_d fd3_d fd2_d fd1_d fd0_d] [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d] cal_ctrl_vlog
AOUT [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d] [trim3s trim2s trim1s trim0s cals done err] d_out
XDT3 trim3s trim3 vddd 0 drv12
XDT2 trim2s trim2 vddd 0 drv12
XDT1 trim1s trim1 vddd 0 drv12
XDT0 trim0s trim0 vddd 0 drv12
XDCA cals   cal   vddd 0 drv12

* rings from a differential state
.ic v(xcore.xvp.xr.a0)={vdd} v(xcore.xvp.xr.b0)=0
.ic v(xcore.xvn.xr.a0)={vdd} v(xcore.xvn.xr.b0)=0
.ic v(xcore.xvr.xr.a0)={vdd} v(xcore.xvr.xr.b0)=0

* XSPICE cuts trtol to 1, which triples the time points. Steps are capped
* at 0.25 ns: longer ones cost 10 to 15 Newton iterations a point and ended
* decks on Newton failures; capped, a point takes about 5.
.options method=gear reltol=1e-3 rshunt=1e9 xtrtol=4 klu

.control
shell iverilog -g2012 -o cal_ctrl_cosim.vvp -s cal_ctrl_cosim $ROOT/benches/cal_ctrl_cosim.sv $ROOT/rtl/cal_ctrl.sv
save clk done err cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn i(vdd) i(vinp) i(vinn) i(vcms) vdd vinps vinns vcms
let tstop = 9.6u
tran 1n $&tstop 0 0.25n
rusage all

* power over the held code, 1.2 V logic excluded
let pw_vdd = -v(vdd)*i(vdd)
let pw_inp = -v(vinps)*i(vinp)
let pw_inn = -v(vinns)*i(vinn)
let pw_vcm = -v(vcms)*i(vcms)
let tpow = tstop - 1u
meas tran p_vdd avg pw_vdd from=$&tpow to=$&tstop
meas tran p_inp avg pw_inp from=$&tpow to=$&tstop
meas tran p_inn avg pw_inn from=$&tpow to=$&tstop
meas tran p_vcm avg pw_vcm from=$&tpow to=$&tstop
echo "p_vdd_w $&p_vdd" > power.txt
echo "p_inp_w $&p_inp" >> power.txt
echo "p_inn_w $&p_inn" >> power.txt
echo "p_vcm_w $&p_vcm" >> power.txt
linearize clk done err cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
wrdata converter.txt clk done err cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
.endc
