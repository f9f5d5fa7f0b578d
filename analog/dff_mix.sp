* dff_mix: flip-flop beat mixer at 0.75 V (IHP SG13G2, sg13_lv devices)
*
* Q = D sampled on the rising CLK edge, so Q is a square wave at the beat
* f_VCO - f_REF, with no sum-frequency product. D (a main ring tap) and CLK
* (a replica tap) are asynchronous: every beat period a D edge lands near a
* CLK edge and the sampling latch may balance (metastable). The block is
* three static master-slave flops in series on one local clock: stage A
* samples D, stages B and C take A's output one and two CLK periods later.
* A balanced sample thus gets two CLK periods to resolve before it can reach
* Q; Q edges are full swing, on rising CLK edges only, two CLK periods later
* than a single flop (a fixed delay, the same in every mixer).
* Why three and long-L latches (benches/blocks/dff_mix_tb.sp, run notes):
* at ss_cold (0.70 V, 0 C) a minimum-length latch balances near VDD/2 where
* its devices carry ~1 nA (reverse short-channel effect: sg13_lv NMOS at
* l=0.13u has a far higher threshold than at l=0.5u): regeneration time
* constant tau ~ 47 ns. The loop devices below (NMOS l=0.5u, PMOS l=0.26u,
* equal gate areas) bring tau to ~1.9 ns at ss_cold, ~0.3 ns at tt; two
* periods at 25 MHz are then ~40 tau, one period only ~19 tau.
*
* Each latch is a transmission gate into an inverter, closed by a clocked
* (tristate) feedback inverter: ratio-free, static (no node floats in either
* clock phase, so nothing leaks away at 70 C), and it writes at 0.70 V.
* Every device is its own instance (no m=), with its own mismatch draw; a
* mismatch offset of a few ps only moves every beat edge by a fixed amount,
* and the beat edges are quantised to replica edges anyway.
*
* Polarity: DB = ~D; stage A: MA1 = ~D, MB1 = D, SA1 = D, SB1 = ~D;
* stages B, C repeat it (SB1 -> MA2 ... SB2 -> MA3 ...); SB3 = ~D, Q = D.
* Sizes: "clock" devices are minimum (w 0.15u, l 0.13u): they only switch
* the path and set the clock power. "Loop" devices (latch inverter and the
* tristate's data pair) are NMOS w=0.3u l=0.5u, PMOS w=0.6u l=0.26u: the
* lengths with the most mid-rail current per gate area at ss_cold, equal
* areas (0.15 um2 each), tau rises again if either is smaller.

.subckt dff_mix D CLK Q VDD VSS

* ---- local clock: CLK -> CKN -> CKP (the tap sees one small gate)
* p 2x n: trip near VDD/2, equal edges; each drives 12 minimum gates (~5 fF)
XNC1 CKN CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC1 CKN CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNC2 CKP CKN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC2 CKP CKN VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* ---- D input inverter: the ring tap sees one small gate, not a TG channel
XND DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* ==== stage A: samples DB
* master TG, on while CLK is low (minimum: clock load)
XNT11 DB CKN MA1 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT11 DB CKP MA1 VDD sg13_lv_pmos w=0.15u l=0.13u
* master inverter (loop)
XNI11 MB1 MA1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI11 MB1 MA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* master feedback, tristate, on while CLK is high: clock pair at the
* node (minimum), data pair as the loop inverter
XNF11 MA1 CKP NF11 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG11 NF11 MB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF11 MA1 CKN PF11 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG11 PF11 MB1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave TG, on while CLK is high
XNT12 MB1 CKP SA1 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT12 MB1 CKN SA1 VDD sg13_lv_pmos w=0.15u l=0.13u
* slave inverter (loop)
XNI12 SB1 SA1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI12 SB1 SA1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave feedback, tristate, on while CLK is low
XNF12 SA1 CKN NF12 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG12 NF12 SB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF12 SA1 CKP PF12 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG12 PF12 SB1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* ==== stage B (one CLK period later: A has had a period to resolve): samples SB1
* master TG, on while CLK is low (minimum: clock load)
XNT21 SB1 CKN MA2 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT21 SB1 CKP MA2 VDD sg13_lv_pmos w=0.15u l=0.13u
* master inverter (loop)
XNI21 MB2 MA2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI21 MB2 MA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* master feedback, tristate, on while CLK is high: clock pair at the
* node (minimum), data pair as the loop inverter
XNF21 MA2 CKP NF21 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG21 NF21 MB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF21 MA2 CKN PF21 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG21 PF21 MB2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave TG, on while CLK is high
XNT22 MB2 CKP SA2 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT22 MB2 CKN SA2 VDD sg13_lv_pmos w=0.15u l=0.13u
* slave inverter (loop)
XNI22 SB2 SA2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI22 SB2 SA2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave feedback, tristate, on while CLK is low
XNF22 SA2 CKN NF22 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG22 NF22 SB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF22 SA2 CKP PF22 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG22 PF22 SB2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* ==== stage C (a second period): samples SB2
* master TG, on while CLK is low (minimum: clock load)
XNT31 SB2 CKN MA3 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT31 SB2 CKP MA3 VDD sg13_lv_pmos w=0.15u l=0.13u
* master inverter (loop)
XNI31 MB3 MA3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI31 MB3 MA3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* master feedback, tristate, on while CLK is high: clock pair at the
* node (minimum), data pair as the loop inverter
XNF31 MA3 CKP NF31 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG31 NF31 MB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF31 MA3 CKN PF31 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG31 PF31 MB3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave TG, on while CLK is high
XNT32 MB3 CKP SA3 VSS sg13_lv_nmos w=0.15u l=0.13u
XPT32 MB3 CKN SA3 VDD sg13_lv_pmos w=0.15u l=0.13u
* slave inverter (loop)
XNI32 SB3 SA3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPI32 SB3 SA3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
* slave feedback, tristate, on while CLK is low
XNF32 SA3 CKN NF32 VSS sg13_lv_nmos w=0.15u l=0.13u
XNG32 NF32 SB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XPF32 SA3 CKP PF32 VDD sg13_lv_pmos w=0.15u l=0.13u
XPG32 PF32 SB3 VDD VDD sg13_lv_pmos w=0.6u l=0.26u

* ---- output inverter: 2x minimum, drives one FDC input (~5 fF) plus wire
* in well under 1 ns at ss_cold; it toggles only at the beat rate
XNO Q SB3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPO Q SB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u

.ends dff_mix
