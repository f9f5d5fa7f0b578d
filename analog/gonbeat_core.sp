* gonbeat_core: the whole analog core of gonbeat (included by benches, never
* listed as a cell; its blocks are the cells).
* VINP/VINN pass through in_short to the P and N vco cells (VIN -> XP, XN);
* the replica is the same vco cell on VCM with TRIM = 1000 and REF high. Its
* quadrature taps R0/R90 clock four flip-flop mixers, which sample each main
* VCO's 0-degree tap: Q = beat f_VCO - f_REF in quadrature, per half. Four
* XOR FDCs count the beat edges at 10 MHz, and four level shifters pass FD to
* the 1.2 V logic: FD0 = P half I, FD1 = P half Q, FD2 = N half I,
* FD3 = N half Q. f_VCO falls as its input rises, so the P beat falls and the
* N beat rises with VINP - VINN: D = count(FD2, FD3) - count(FD0, FD1).
* Supplies: VDD 0.70 to 0.80 V (rings, mixers, FDCs, clock buffer, the level
* shifters' inputs), VDDD 1.2 V (level shifter outputs, in_short, the code
* and REF levels), one ground VSS.
.subckt gonbeat_core VINP VINN VCM CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 FD0 FD1 FD2 FD3 VDD VDDD VSS

* ---- inputs: pass while CAL is low, tie to VCM while CAL is high ----
XIS VINP VINN VCM CAL XP XN VDDD VSS in_short

* ---- rings: one drawn cell, placed three times ----
* P and N halves: REF low (no bleed), TRIM from the controller
XVP XP  TRIM0 TRIM1 TRIM2 TRIM3 VSS  VDD VSS PHP PHP90 vco
XVN XN  TRIM0 TRIM1 TRIM2 TRIM3 VSS  VDD VSS PHN PHN90 vco
* replica: VIN on VCM, TRIM tied to 1000, REF high (bleed on): f_REF sits
* about 2.0 MHz below the mains at every corner (DR1)
XVR VCM VSS   VSS   VSS   VDDD  VDDD VDD VSS R0  R90   vco

* ---- flip-flop mixers: the replica's quadrature taps sample each VCO ----
XMIP PHP R0  QIP VDD VSS dff_mix
XMQP PHP R90 QQP VDD VSS dff_mix
XMIN PHN R0  QIN VDD VSS dff_mix
XMQN PHN R90 QQN VDD VSS dff_mix

* ---- clock buffer: 1.2 V bench clock to the 0.75 V domain ----
* The first inverter's PMOS sits at VDD: a 1.2 V gate turns it fully off
* (VGS = +0.45 V), 0 V fully on, so no down-shifter is needed. Sizes drive
* four FDC clock inputs (some 20 fF) with edges near 1 ns at 0.70 V.
XCB1P CLKB CLK  VDD VDD sg13_lv_pmos w=1u l=0.13u
XCB1N CLKB CLK  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCB2P CLKL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XCB2N CLKL CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- XOR FDCs, one per mixer output ----
XF0 QIP CLKL FDL0 VDD VSS fdc
XF1 QQP CLKL FDL1 VDD VSS fdc
XF2 QIN CLKL FDL2 VDD VSS fdc
XF3 QQN CLKL FDL3 VDD VSS fdc

* ---- level shifters to the 1.2 V logic ----
XL0 FDL0 FD0 VDD VDDD VSS lvl_up
XL1 FDL1 FD1 VDD VDDD VSS lvl_up
XL2 FDL2 FD2 VDD VDDD VSS lvl_up
XL3 FDL3 FD3 VDD VDDD VSS lvl_up
.ends gonbeat_core
