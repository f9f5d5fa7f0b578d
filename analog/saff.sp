.subckt saff INP INN CLK Q QB VDD VSS
* tail
XM0  TAIL CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* input pair
XM1  DA   INP TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XM2  DB   INN TAIL VSS sg13_lv_nmos w=1.0u l=0.5u

* always-on short between the pair's drains: without it the losing side had
* no path to ground once IN settled, and the latch sat half-discharged
XM11 DA   VDD  DB   VSS sg13_lv_nmos w=0.15u l=0.13u

* latch, 0.3 um channels: the kit's threshold is far higher at 0.13 um
XM3  OA   OB   DA   VSS sg13_lv_nmos w=0.3u l=0.3u
XM4  OB   OA   DB   VSS sg13_lv_nmos w=0.3u l=0.3u
XM5  OA   OB   VDD  VDD sg13_lv_pmos w=0.15u l=0.25u
XM6  OB   OA   VDD  VDD sg13_lv_pmos w=0.15u l=0.25u

* loads, always on: at the balance they, not the cross-coupled PMOS, carry
* the current, which keeps the NMOS pair near threshold at 0.70 V and 0 C
* instead of in weak inversion; they draw only while the clock is high and
* one side is low
XM12 OA   VSS  VDD  VDD sg13_lv_pmos w=0.15u l=4u
XM13 OB   VSS  VDD  VDD sg13_lv_pmos w=0.15u l=4u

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
