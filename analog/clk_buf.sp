.subckt clk_buf CLK EN CLKL VDD VSS
* NAND2: a 1.2 V high turns the PMOS on VDD fully off, so the 1.2 V clock
* and EN need no down-shifter
XNP1 CLKB CLK VDD  VDD sg13_lv_pmos w=1u l=0.13u
XNP2 CLKB EN  VDD  VDD sg13_lv_pmos w=1u l=0.13u
XNN1 CLKB CLK NM   VSS sg13_lv_nmos w=1u l=0.13u
XNN2 NM   EN  VSS  VSS sg13_lv_nmos w=1u l=0.13u

* driver of the four FDCs' clock pins
XIP CLKL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XIN CLKL CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire load estimates
CWCLKB CLKB VSS 1f
CWNM   NM   VSS 1f
.ends clk_buf
