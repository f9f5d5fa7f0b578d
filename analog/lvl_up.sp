.subckt lvl_up A Y VDD VDDD VSS
* complement of A
XIAP AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIAN AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wide pull-downs against narrow, long pull-ups: at ss_cold 0.70 V on the
* NMOS gates must win over a 1.32 V rail
XN1 OB A  VSS VSS sg13_lv_nmos w=2u l=0.13u
XN2 O  AB VSS VSS sg13_lv_nmos w=2u l=0.13u
XP1 OB O  VDDD VDDD sg13_lv_pmos w=0.3u l=1u
XP2 O  OB VDDD VDDD sg13_lv_pmos w=0.3u l=1u

* output
XOP Y OB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XON Y OB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* wire load estimates
CWAB AB VSS 1f
CWOB OB VSS 1f
CWO O VSS 1f
.ends lvl_up
