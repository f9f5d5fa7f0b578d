* 1.2 V drivers between the bench's sources and the core
.subckt drv12 A Y VDDD VSS
XP1 M A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XN1 M A VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XP2 Y M VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XN2 Y M VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
CWM M VSS 1f
.ends drv12
