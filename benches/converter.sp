converter: calibration deck, gonbeat_core with gonbeat_dig co-simulated
.include $ROOT/benches/drivers.sp
.param vcm=0.30 sdc=0 tend=9.6u

* supplies and sources through the sensor front end's 1 kohm
VDD  vdd   0 {vdd}
VDDD vddd  0 {vddd}
VCMS vcms  0 {vcm}
VINP vinps 0 {vcm+sdc/2}
VINN vinns 0 {vcm-sdc/2}
RCM  vcms  vcm  1k
RINP vinps vinp 1k
RINN vinns vinn 1k

* bench clock through a 1.2 V driver; reset and sleep from the chip's logic
VCLK clks  0 pulse(0 {vddd} 49n 1n 1n 49n 100n)
XDCK clks  clk vddd 0 drv12
VRST rst_n 0 pwl(0 0 230n 0 231n {vddd})
VSLP sleep 0 0

XCORE vinp vinn vcm clk cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

* gonbeat_dig in Icarus; its outputs reach the core through 1.2 V drivers
.model a_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model d_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
.model dig_vlog d_cosim simulation="ivlng" sim_args=["cal_ctrl_cosim.vvp"] delay=100p
AIN  [clk rst_n sleep fd3 fd2 fd1 fd0] [clk_d rst_d sleep_d fd3_d fd2_d fd1_d fd0_d] a_in
ADIG [clk_d rst_d sleep_d fd3_d fd2_d fd1_d fd0_d] [trim3_d trim2_d trim1_d trim0_d cal_d en_d done_d err_d] dig_vlog
AOUT [trim3_d trim2_d trim1_d trim0_d cal_d en_d done_d err_d] [trim3s trim2s trim1s trim0s cals ens done err] d_out
XDT3 trim3s trim3 vddd 0 drv12
XDT2 trim2s trim2 vddd 0 drv12
XDT1 trim1s trim1 vddd 0 drv12
XDT0 trim0s trim0 vddd 0 drv12
XDCA cals   cal   vddd 0 drv12
XDEN ens    en    vddd 0 drv12

* The rings start from the state that they leak into while EN is low, as
* after power-up: no .ic.

* XSPICE cuts trtol to 1, which triples the time points. Steps are capped
* at 0.25 ns: longer ones cost 10 to 15 Newton iterations a point and end
* some decks on 'timestep too small'; capped, a point takes about 5.
.options method=gear reltol=1e-3 rshunt=1e9 xtrtol=4 klu
.csparam rail={vddd}
.csparam tstop={tend}

.control
shell iverilog -g2012 -o cal_ctrl_cosim.vvp -s cal_ctrl_cosim $ROOT/benches/cal_ctrl_cosim.sv $ROOT/rtl/gonbeat_dig.sv $ROOT/rtl/cal_ctrl.sv
save clk done err cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn

* The deck ends two clocks after the search's last decision (tend, set by
* the bench); the held code's beat and power come from the 0 mV step.
tran 1n $&tstop 0 0.25n
rusage all
linearize clk done err cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
wrdata converter.txt clk done err cal en trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn
.endc
