* saff: StrongARM sense-amplifier latch followed by a NAND SR latch.
* CLK low: precharge, OA, OB, DA, DB pulled to VDD, the SR latch holds Q/QB.
* CLK rising: the tail turns on; the input device with the higher gate
* discharges its side first, the cross-coupled pairs regenerate:
*   INP > INN -> OA falls -> Q = 1, QB = 0
*   INP < INN -> OB falls -> Q = 0, QB = 1
* Q/QB then hold through the whole clock period (the SR latch keeps them while
* the StrongARM precharges during CLK low).
*
* Metastability at 0.70-0.80 V: when IN moves inside the aperture, both sides
* discharge together and OA/OB stop near mid-rail, where every latch device
* sits below threshold; the regeneration time constant is then C/gm of
* weak-inversion devices. Two choices keep it short (see the bench):
*  - XM11, the always-on short between DA and DB (as in Montanaro's StrongARM):
*    once IN has settled, the input device on the losing side is off; without
*    the short that side has no path to ground and the latch sat for 20 to
*    50 ns in a half-discharged state instead of regenerating.
*  - long-channel cross-coupled devices: in this kit the lv NMOS carries
*    about 60x more current at Vgs = 0.35 V with l = 0.5 um than with
*    l = 0.13 um (reverse short-channel effect, ss, 0 C), the PMOS about 2x
*    with l = 0.2 um, so gm per unit of gate capacitance is several times
*    higher. NMOS and PMOS gate areas are about equal, which maximises the
*    weak-inversion current at the metastable point for a given capacitance.
*
* Offset: in the FDC both inputs are rail to rail (IN and its inverse, 0.7 to
* 0.8 V apart), so the input-referred offset does not matter (not simulated
* here; an offset far below the rail only moves the sampling instant by
* offset / IN slew, a few ps). The input pair and the cross-coupled devices
* are still separate instances, each with its own mismatch draw, and the pair
* has 0.5 um2 each.
* Power: OA or OB and DA/DB swing every clock; with the sizes below the
* whole fdc takes 0.17 uW at tt (fdc_tb), inside its 1 uW.
.subckt saff INP INN CLK Q QB VDD VSS
* clocked tail: 0.3/0.13 sets the evaluation current; enough to discharge
* DA/OA in about 1 ns at tt and a few ns at ss_cold, one small CLK gate
XM0  TAIL CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
* input pair: 1.0/0.5 = 0.5 um2 each (separate instances for mismatch); the
* gates see full-swing levels, the long l costs little speed and gives the
* low-Vth long-channel device
XM1  DA   INP TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XM2  DB   INN TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
* short between the input-pair drains, always on: minimum size, it only has
* to give the losing side a path to ground once IN has settled; it lowers
* the input gain, which full-swing inputs do not need
XM11 DA   VDD  DB   VSS sg13_lv_nmos w=0.15u l=0.13u
* cross-coupled NMOS: 0.6/0.5 (0.3 um2), long channel for weak-inversion gm
* (see above); separate instances for mismatch
XM3  OA   OB   DA   VSS sg13_lv_nmos w=0.6u l=0.5u
XM4  OB   OA   DB   VSS sg13_lv_nmos w=0.6u l=0.5u
* cross-coupled PMOS: 1.5/0.2 (0.3 um2), l = 0.2 where the lv PMOS has its
* best current per area at ss; area matched to the NMOS; separate instances
XM5  OA   OB   VDD  VDD sg13_lv_pmos w=1.5u l=0.2u
XM6  OB   OA   VDD  VDD sg13_lv_pmos w=1.5u l=0.2u
* precharge PMOS: minimum size, they have the whole 50 ns low phase to
* restore a few fF, and each one is a CLK gate
XM7  OA   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM8  OB   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM9  DA   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XM10 DB   CLK  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
* SR latch, two NAND2: Q = NAND(OA, QB), QB = NAND(OB, Q). Active-low set
* from OA, reset from OB; both high (precharge) holds. Minimum PMOS, NMOS
* 0.3 wide because they are two in series; equal loads on OA and OB.
XN1P1 Q   OA   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN1P2 Q   QB   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN1N1 Q   OA   N1M  VSS sg13_lv_nmos w=0.3u l=0.13u
XN1N2 N1M QB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XN2P1 QB  OB   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN2P2 QB  Q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XN2N1 QB  OB   N2M  VSS sg13_lv_nmos w=0.3u l=0.13u
XN2N2 N2M Q    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
.ends saff
