.subckt in_short VINP VINN VCM CAL EN XP XN XR VDDD VSS
* complements
XCIP CALB CAL VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XCIN CALB CAL VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XEIP ENB  EN  VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XEIN ENB  EN  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* pass gate: EN and not CAL
XPGP1 PGM CAL VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XPGP2 PG  ENB PGM  VDDD sg13_lv_pmos w=1u l=0.13u
XPGN1 PG  CAL VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPGN2 PG  ENB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* short gate: EN and CAL
XSGP1 SGM CALB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XSGP2 SG  ENB  SGM  VDDD sg13_lv_pmos w=1u l=0.13u
XSGN1 SG  CALB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XSGN2 SG  ENB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* pass switches: in series with R1, so Ron must change by well under 300 ohm
* over the input range at the weakest drive (1.08 V rail)
XPP VINP PG XP VSS sg13_lv_nmos w=5u l=0.13u
XPN VINN PG XN VSS sg13_lv_nmos w=5u l=0.13u

* shorts to VCM
XSP XP SG VCM VSS sg13_lv_nmos w=2u l=0.13u
XSN XN SG VCM VSS sg13_lv_nmos w=2u l=0.13u

* replica input, the pass switches' twin so that its R1 sees the same Ron
XPR VCM EN XR VSS sg13_lv_nmos w=5u l=0.13u

* wire load estimates
CWCALB CALB VSS 2f
CWENB  ENB  VSS 2f
CWPG   PG   VSS 2f
CWSG   SG   VSS 2f
.ends in_short
