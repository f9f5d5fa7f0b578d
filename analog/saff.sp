.subckt saff INP INN CLK Q QB VDD VSS
* tail
XM0  TAIL CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* input pair
XM1  DA   INP TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XM2  DB   INN TAIL VSS sg13_lv_nmos w=1.0u l=0.5u

* always-on short between the pair's drains: without it the losing side had
* no path to ground once IN settled, and the latch sat half-discharged
XM11 DA   VDD  DB   VSS sg13_lv_nmos w=0.15u l=0.13u

* latch, long channels: near mid-rail at 0.70 V and 0 C the 0.5 um NMOS
* carries some 60 times the current of a 0.13 um one
XM3  OA   OB   DA   VSS sg13_lv_nmos w=0.6u l=0.5u
XM4  OB   OA   DB   VSS sg13_lv_nmos w=0.6u l=0.5u
XM5  OA   OB   VDD  VDD sg13_lv_pmos w=1.5u l=0.2u
XM6  OB   OA   VDD  VDD sg13_lv_pmos w=1.5u l=0.2u

* precharge
XM7  OA   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM8  OB   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM9  DA   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM10 DB   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u

* SR latch
XN1P1 Q   OA   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN1P2 Q   QB   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN1N1 Q   OA   N1M  VSS sg13_lv_nmos w=0.3u l=0.13u
XN1N2 N1M QB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XN2P1 QB  OB   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN2P2 QB  Q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN2N1 QB  OB   N2M  VSS sg13_lv_nmos w=0.3u l=0.13u
XN2N2 N2M Q    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* wire load estimates
CWTAIL TAIL VSS 1f
CWDA DA VSS 1f
CWDB DB VSS 1f
CWOA OA VSS 1f
CWOB OB VSS 1f
CWN1M N1M VSS 1f
CWN2M N2M VSS 1f
.ends saff
