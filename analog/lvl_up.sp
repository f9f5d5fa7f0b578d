* lvl_up: cross-coupled level shifter from the 0.75 V domain (A) to the
* 1.2 V logic (Y = A). The slow corner pairs the weakest 0.75 V pull-down
* (ss, 0.70 V, 0 C: NMOS overdrive near 0.15 V) with the strongest 1.2 V
* pull-up (1.32 V), so the NMOS are wide and short and the PMOS narrow and
* long, which a 10 MHz rate allows: FD needs tens of ns, not ns.
.subckt lvl_up A Y VDD VDDD VSS
* local inverter in the 0.75 V domain gives the complement of A
XIAP AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIAN AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pull-downs 2u/0.13u: W/L 15, driven by only 0.70 to 0.80 V
XN1 OB A  VSS VSS sg13_lv_nmos w=2u l=0.13u
XN2 O  AB VSS VSS sg13_lv_nmos w=2u l=0.13u
* cross-coupled pull-ups 0.3u/1u: W/L 0.3, a fiftieth of the pull-down's
XP1 OB O  VDDD VDDD sg13_lv_pmos w=0.3u l=1u
XP2 O  OB VDDD VDDD sg13_lv_pmos w=0.3u l=1u
* output inverter at 1.2 V restores sharp edges for the logic
XOP Y OB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XON Y OB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
.ends lvl_up
