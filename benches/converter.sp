converter: gonbeat_core in transistors with cal_ctrl co-simulated (d_cosim, Icarus)
* The body of the converter bench's decks; benches/converter.py puts the
* corner's models, the leaf cells and the parent blocks in front of it, sets
* the step values and runs it. Reset, the start-up search, then DC steps of
* 35 cycles (3 settle + 32 counted), the code held.
* Timing: CLK rises at 50 ns + k * 100 ns; reset is released at 230 ns, so
* edge 2 (250 ns) is the first edge after release; cal_ctrl raises DONE on
* the 80th edge after release (8.15 us). The steps start at 8.30 us. During
* calibration the inputs already sit at the first step: in_short must hold
* both halves at VCM regardless.
* Supplies: VDD = {vdd}, VDDD = {vddd} (the corner's 1.2 V rail), VCM 0.30 V.
* Run time (DR8): gear, reltol 1e-3. trap, and xtrtol of 4 or 7 (XSPICE
* cuts trtol to 1 when 'A' devices are present), were faster but stopped
* with 'timestep too small' at a tap restorer or a CAL node; so did the
* -200 mV deck at 0.58 us with plain gear, which rshunt = 1e12 (1 pS from
* every node to ground, 0.75 pA at most) carried past; the +100 mV deck
* then stopped at 2.0 us at a ring node. benches/converter.py reruns a deck
* that stops so with other tolerances. Only the nodes that the
* post-processing reads are saved.

* step values (differential, V) and their count; converter.py sets them
.param s0=-0.2 s1=-0.1 s2=0 s3=0.1 s4=0.2 nsteps=5
.param vcm=0.30 t0=8.30u tstep=3.5u

VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
VCM  vcm  0 {vcm}
VINP vinp 0 pwl(0 {vcm+s0/2} {t0+tstep} {vcm+s0/2} {t0+tstep+10n} {vcm+s1/2} {t0+2*tstep} {vcm+s1/2}
+ {t0+2*tstep+10n} {vcm+s2/2} {t0+3*tstep} {vcm+s2/2} {t0+3*tstep+10n} {vcm+s3/2} {t0+4*tstep} {vcm+s3/2}
+ {t0+4*tstep+10n} {vcm+s4/2} {t0+5*tstep} {vcm+s4/2})
VINN vinn 0 pwl(0 {vcm-s0/2} {t0+tstep} {vcm-s0/2} {t0+tstep+10n} {vcm-s1/2} {t0+2*tstep} {vcm-s1/2}
+ {t0+2*tstep+10n} {vcm-s2/2} {t0+3*tstep} {vcm-s2/2} {t0+3*tstep+10n} {vcm-s3/2} {t0+4*tstep} {vcm-s3/2}
+ {t0+4*tstep+10n} {vcm-s4/2} {t0+5*tstep} {vcm-s4/2})
VCLK clk 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
VRST rst_n 0 pwl(0 0 230n 0 231n {vddd})

XCORE vinp vinn vcm clk cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 vdd vddd 0 gonbeat_core

* ---- cal_ctrl in Icarus through d_cosim ----
* in: {clk, rst_n, fd[3:0]}, out: {trim[3:0], cal, done, err} (first = MSB)
.model a_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model d_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
AIN [clk rst_n fd3 fd2 fd1 fd0] [clk_d rst_d fd3_d fd2_d fd1_d fd0_d] a_in
ACAL [clk_d rst_d fd3_d fd2_d fd1_d fd0_d] [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d] cal_ctrl_vlog
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["cal_ctrl_cosim.vvp"] delay=100p
AOUT [trim3_d trim2_d trim1_d trim0_d cal_d done_d err_d] [trim3 trim2 trim1 trim0 cal done err] d_out

* start every ring from a differential state (vco_start shows that the ring
* also starts from the common-mode state; here it saves simulated time)
.ic v(xcore.xvp.xr.a0)={vdd} v(xcore.xvp.xr.b0)=0
.ic v(xcore.xvn.xr.a0)={vdd} v(xcore.xvn.xr.b0)=0
.ic v(xcore.xvr.xr.a0)={vdd} v(xcore.xvr.xr.b0)=0

.options method=gear reltol=1e-3 rshunt=1e12

.control
shell iverilog -g2012 -o cal_ctrl_cosim.vvp -s cal_ctrl_cosim $ROOT/benches/cal_ctrl_cosim.sv $ROOT/rtl/cal_ctrl.sv
save clk done err cal trim0 trim1 trim2 trim3 fd0 fd1 fd2 fd3 xcore.qip xcore.qqp xcore.qin xcore.qqn i(vdd) i(vinp) i(vinn) i(vcm) vdd vinp vinn vcm
let tstop = 25.8u
tran 1n $&tstop
* power over the last step (the code held): VDD side and the input and VCM
* sources (magnitudes); the 1.2 V logic is excluded
let pw_vdd = -v(vdd)*i(vdd)
let pw_inp = -v(vinp)*i(vinp)
let pw_inn = -v(vinn)*i(vinn)
let pw_vcm = -v(vcm)*i(vcm)
let tpow = tstop - 3.2u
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
