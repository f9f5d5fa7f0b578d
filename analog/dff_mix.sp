.subckt dff_mix D CLK Q VDD VSS

* local clock
XNC1 CKN CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC1 CKN CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNC2 CKP CKN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC2 CKP CKN VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* D input
XND DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* stage A
* loop devices long: at 0.70 V and 0 C a 0.13 um latch balanced with a 47 ns
* time constant, 0.5 um NMOS and 0.26 um PMOS bring it near 2 ns
* master
XNT11 DB CKN MA1 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT11 DB CKP MA1 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI11 MB1 MA1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI11 MB1 MA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF11 MA1 CKP NF11 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG11 NF11 MB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF11 MA1 CKN PF11 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG11 PF11 MB1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* slave
XNT12 MB1 CKP SA1 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT12 MB1 CKN SA1 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI12 SB1 SA1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI12 SB1 SA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF12 SA1 CKN NF12 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG12 NF12 SB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF12 SA1 CKP PF12 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG12 PF12 SB1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* stage B, a replica period later
* master
XNT21 SB1 CKN MA2 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT21 SB1 CKP MA2 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI21 MB2 MA2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI21 MB2 MA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF21 MA2 CKP NF21 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG21 NF21 MB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF21 MA2 CKN PF21 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG21 PF21 MB2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* slave
XNT22 MB2 CKP SA2 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT22 MB2 CKN SA2 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI22 SB2 SA2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI22 SB2 SA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF22 SA2 CKN NF22 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG22 NF22 SB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF22 SA2 CKP PF22 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG22 PF22 SB2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* stage C
* master
XNT31 SB2 CKN MA3 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT31 SB2 CKP MA3 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI31 MB3 MA3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI31 MB3 MA3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF31 MA3 CKP NF31 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG31 NF31 MB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF31 MA3 CKN PF31 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG31 PF31 MB3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* slave
XNT32 MB3 CKP SA3 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT32 MB3 CKN SA3 VDD sg13_lv_pmos w=0.15u l=0.13u
XNI32 SB3 SA3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI32 SB3 SA3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNF32 SA3 CKN NF32 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG32 NF32 SB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF32 SA3 CKP PF32 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG32 PF32 SB3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* output
XNO Q SB3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPO Q SB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u


* wire load estimates
CWCKN CKN VSS 1f
CWCKP CKP VSS 1f
CWDB DB VSS 1f
CWMA1 MA1 VSS 1f
CWMB1 MB1 VSS 1f
CWNF11 NF11 VSS 1f
CWPF11 PF11 VSS 1f
CWSA1 SA1 VSS 1f
CWSB1 SB1 VSS 1f
CWNF12 NF12 VSS 1f
CWPF12 PF12 VSS 1f
CWMA2 MA2 VSS 1f
CWMB2 MB2 VSS 1f
CWNF21 NF21 VSS 1f
CWPF21 PF21 VSS 1f
CWSA2 SA2 VSS 1f
CWSB2 SB2 VSS 1f
CWNF22 NF22 VSS 1f
CWPF22 PF22 VSS 1f
CWMA3 MA3 VSS 1f
CWMB3 MB3 VSS 1f
CWNF31 NF31 VSS 1f
CWPF31 PF31 VSS 1f
CWSA3 SA3 VSS 1f
CWSB3 SB3 VSS 1f
CWNF32 NF32 VSS 1f
CWPF32 PF32 VSS 1f
.ends dff_mix
