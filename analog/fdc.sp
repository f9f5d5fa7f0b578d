.subckt fdc IN CLK FD VDD VSS
* complement of IN
XI0P INN IN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI0N INN IN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* sampler
XSA IN INN CLK S SB VDD VSS saff

* local clock
XC1P CKB CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XC1N CKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC2P CKP CKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XC2N CKP CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* A takes the sample on the falling edge, B on the next rising edge and C
* on the falling edge after it, so every register captures half a period
* away from the change at its input and FD = A xor C moves only after
* falling edges, settled well before the logic reads it
* flip-flop A
XAT1N AM1 CKP S   VSS sg13_lv_nmos w=0.15u l=0.13u
XAT1P AM1 CKB S   VDD sg13_lv_pmos w=0.15u l=0.13u
XAI1P AM2 AM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI1N AM2 AM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAI2P AM3 AM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI2N AM3 AM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAT2N AM1 CKB AM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XAT2P AM1 CKP AM3 VDD sg13_lv_pmos w=0.15u l=0.13u
XAT3N AS1 CKB AM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XAT3P AS1 CKP AM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XAI3P A   AS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI3N A   AS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAI4P AB  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI4N AB  A   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAT4N AS1 CKP AB  VSS sg13_lv_nmos w=0.15u l=0.13u
XAT4P AS1 CKB AB  VDD sg13_lv_pmos w=0.15u l=0.13u

* flip-flop B
XBT1N BM1 CKB A   VSS sg13_lv_nmos w=0.15u l=0.13u
XBT1P BM1 CKP A   VDD sg13_lv_pmos w=0.15u l=0.13u
XBI1P BM2 BM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI1N BM2 BM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBI2P BM3 BM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI2N BM3 BM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBT2N BM1 CKP BM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XBT2P BM1 CKB BM3 VDD sg13_lv_pmos w=0.15u l=0.13u
XBT3N BS1 CKP BM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XBT3P BS1 CKB BM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XBI3P B   BS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI3N B   BS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBI4P BB  B   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI4N BB  B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBT4N BS1 CKB BB  VSS sg13_lv_nmos w=0.15u l=0.13u
XBT4P BS1 CKP BB  VDD sg13_lv_pmos w=0.15u l=0.13u

* flip-flop C
XCT1N CM1 CKP B   VSS sg13_lv_nmos w=0.15u l=0.13u
XCT1P CM1 CKB B   VDD sg13_lv_pmos w=0.15u l=0.13u
XCI1P CM2 CM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI1N CM2 CM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCI2P CM3 CM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI2N CM3 CM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCT2N CM1 CKB CM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XCT2P CM1 CKP CM3 VDD sg13_lv_pmos w=0.15u l=0.13u
XCT3N CS1 CKB CM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XCT3P CS1 CKP CM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XCI3P C   CS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI3N C   CS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCI4P CB  C   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI4N CB  C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCT4N CS1 CKP CB  VSS sg13_lv_nmos w=0.15u l=0.13u
XCT4P CS1 CKB CB  VDD sg13_lv_pmos w=0.15u l=0.13u

* FD = A xor C
XXN1 XN  A   XX1 VSS sg13_lv_nmos w=0.15u l=0.13u
XXN2 XX1 CB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXN3 XN  AB  XX2 VSS sg13_lv_nmos w=0.15u l=0.13u
XXN4 XX2 C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXP1 XP1 A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XXP2 XP1 CB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XXP3 XN  AB  XP1 VDD sg13_lv_pmos w=0.15u l=0.13u
XXP4 XN  C   XP1 VDD sg13_lv_pmos w=0.15u l=0.13u
XOP  FD  XN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XON  FD  XN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates
CWINN INN VSS 1f
CWS S VSS 1f
CWSB SB VSS 1f
CWCKB CKB VSS 1f
CWCKP CKP VSS 1f
CWAM1 AM1 VSS 1f
CWAM2 AM2 VSS 1f
CWAM3 AM3 VSS 1f
CWAS1 AS1 VSS 1f
CWA A VSS 1f
CWAB AB VSS 1f
CWBM1 BM1 VSS 1f
CWBM2 BM2 VSS 1f
CWBM3 BM3 VSS 1f
CWBS1 BS1 VSS 1f
CWB B VSS 1f
CWBB BB VSS 1f
CWCM1 CM1 VSS 1f
CWCM2 CM2 VSS 1f
CWCM3 CM3 VSS 1f
CWCS1 CS1 VSS 1f
CWC C VSS 1f
CWCB CB VSS 1f
CWXN XN VSS 1f
CWXX1 XX1 VSS 1f
CWXX2 XX2 VSS 1f
CWXP1 XP1 VSS 1f
.ends fdc
