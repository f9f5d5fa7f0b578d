.subckt gonbeat_core VINP VINN VCM CLK CAL EN TRIM0 TRIM1 TRIM2 TRIM3 FD0 FD1 FD2 FD3 VDD VDDD VSS

* inputs
XIS VINP VINN VCM CAL EN XP XN XR VDDD VSS in_short

* main rings
XVP XP  TRIM0 TRIM1 TRIM2 TRIM3 VSS EN VDD VSS PHP PHP90 vco
XVN XN  TRIM0 TRIM1 TRIM2 TRIM3 VSS EN VDD VSS PHN PHN90 vco
* replica: code 1000, bleed on while enabled
XVR XR  VSS   VSS   VSS   VDDD  EN  EN VDD VSS R0  R90   vco

* mixers
XMIP PHP R0  QIP VDD VSS dff_mix
XMQP PHP R90 QQP VDD VSS dff_mix
XMIN PHN R0  QIN VDD VSS dff_mix
XMQN PHN R90 QQN VDD VSS dff_mix

* clock buffer, stopped low in sleep
XCB CLK EN CLKL VDD VSS clk_buf

* FDCs
XF0 QIP CLKL FDL0 VDD VSS fdc
XF1 QQP CLKL FDL1 VDD VSS fdc
XF2 QIN CLKL FDL2 VDD VSS fdc
XF3 QQN CLKL FDL3 VDD VSS fdc

* level shifters
XL0 FDL0 FD0 VDD VDDD VSS lvl_up
XL1 FDL1 FD1 VDD VDDD VSS lvl_up
XL2 FDL2 FD2 VDD VDDD VSS lvl_up
XL3 FDL3 FD3 VDD VDDD VSS lvl_up

* wire load estimates, about 0.1 fF per um of route
* inputs and code lines run the length of the three vco cells
CWXP   XP    VSS 5f
CWXN   XN    VSS 5f
CWXR   XR    VSS 5f
CWVCM  VCM   VSS 20f
CWCAL  CAL   VSS 5f
CWEN   EN    VSS 20f
CWT0   TRIM0 VSS 20f
CWT1   TRIM1 VSS 20f
CWT2   TRIM2 VSS 20f
CWT3   TRIM3 VSS 20f
* taps: the replica's cross to all four mixers
CWPHP  PHP   VSS 5f
CWPHN  PHN   VSS 5f
CWR0   R0    VSS 15f
CWR90  R90   VSS 15f
CWQIP  QIP   VSS 2f
CWQQP  QQP   VSS 2f
CWQIN  QIN   VSS 2f
CWQQN  QQN   VSS 2f
* clock tree and FD lines
CWCLK  CLK   VSS 10f
CWCLKL CLKL  VSS 15f
CWFDL0 FDL0  VSS 2f
CWFDL1 FDL1  VSS 2f
CWFDL2 FDL2  VSS 2f
CWFDL3 FDL3  VSS 2f
CWFD0  FD0   VSS 10f
CWFD1  FD1   VSS 10f
CWFD2  FD2   VSS 10f
CWFD3  FD3   VSS 10f
.ends gonbeat_core
