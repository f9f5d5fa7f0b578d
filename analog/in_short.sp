.subckt in_short VINP VINN VCM CAL XP XN VDDD VSS
* CAL inverter
XIP CALB CAL VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XIN CALB CAL VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* pass switches: in series with R1, so Ron must change by well under 300 ohm
* over the input range at the weakest drive (1.08 V rail)
XPP VINP CALB XP VSS sg13_lv_nmos w=5u l=0.13u
XPN VINN CALB XN VSS sg13_lv_nmos w=5u l=0.13u

* shorts to VCM
XSP XP CAL VCM VSS sg13_lv_nmos w=2u l=0.13u
XSN XN CAL VCM VSS sg13_lv_nmos w=2u l=0.13u

* wire load estimates
CWCALB CALB VSS 2f
.ends in_short
