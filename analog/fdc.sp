* fdc: XOR frequency-to-digital converter cell.
* IN (beat, 0..VDD, asynchronous to CLK, at most one change a clock period)
* is sampled by a StrongARM flip-flop (saff) on each rising CLK edge; FD is 1
* for the clock period that follows a sample differing from the one before,
* so the FD ones over N clocks count the IN transitions.
*
* Timing (why three registers and why FD changes at the falling edge):
*   s(k)  = IN sampled at rising edge k; saff Q = s(k) from rising k + tcq.
*   A     = falling-edge flip-flop of Q:  A = s(k)   from falling k.
*   B     = rising-edge flip-flop of A:   B = s(k)   from rising k+1.
*   C     = falling-edge flip-flop of B:  C = s(k-1) from falling k.
*   FD    = A xor C = s(k) xor s(k-1), from falling k to falling k+1.
* Every register captures half a period away from the instant its data input
* changes: Q changes just after a rising edge and A captures it at the
* falling edge (the saff gets the whole 50 ns high phase to resolve a
* metastable sample); A changes after a falling edge and B takes it at the
* rising edge; B changes after a rising edge and C takes it at the falling
* edge. No register relies on a clock-to-Q versus hold race with the edge
* that clocks it; the only same-edge hand-offs left are the master-to-slave
* ones inside each flip-flop, where the new data must cross a transmission
* gate and an inverter before reaching a gate that the same local CKP/CKB
* pair has already turned off (skew one inverter delay).
* FD changes only shortly after falling edges, so it is settled about 49 ns
* before the rising edge at which the 1.2 V logic reads it, and it never
* moves near a rising edge. The reader sees s(k) xor s(k-1) at rising edge
* k+1, the same latency as a plain XOR of Q and the previous sample.
* A sample taken on an IN edge may resolve either way; it then reports the
* transition one period early or late, never twice or not at all, since
* each sample is decided once (by A at the falling edge) and the count is
* the number of changes between consecutive decided samples. This holds as
* long as the saff resolves before the falling edge: fdc_tb bisects IN onto
* the saff's balance point (to under 1 ps) and measures the resolution time
* against the 50 ns high phase at each corner.
*
* All devices here minimum-size or near it: FD, A, B, C switch at most 0.35
* times a clock; CKP/CKB switch every clock and are kept to 12 minimum gates
* each; with the saff they are what burns energy every cycle (the whole
* fdc takes 0.17 uW at tt in fdc_tb, 2 MHz IN).
* Start-up: the registers come up in any state; FD is right from the third
* rising edge on (benches start them from .ic).
.subckt fdc IN CLK FD VDD VSS
* ---- IN inverter: INN for the saff's other input; minimum NMOS, 0.3 PMOS
* so both edges are similar into the 0.5 um2 input-pair gate (about 5 fF)
XI0P INN IN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI0N INN IN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* ---- sampler
XSA IN INN CLK S SB VDD VSS saff
* ---- local clock: two minimum inverters give sharp CKB and CKP from the
* 1 ns CLK edge, so the flip-flops' transmission gates never see a slow,
* overlapping clock pair; minimum size, each drives 12 minimum gates. With
* the saff tail and precharge gates, CLK sees about 2 fF (fdc_tb clk_cin_ff)
XC1P CKB CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XC1N CKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC2P CKP CKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XC2N CKP CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* ---- flip-flop A: captures S on the falling edge (master open while CLK
* high, slave open while CLK low). Transmission-gate master-slave with
* clocked feedback (no fight on write); all devices minimum size, the
* storage nodes only need to hold for 50 ns against leakage.
* master: S -> AM1 (open CKP high), AM1 -> AM2, AM2 -> AM3 -> AM1 (CKP low)
XAT1N AM1 CKP S   VSS sg13_lv_nmos w=0.15u l=0.13u
XAT1P AM1 CKB S   VDD sg13_lv_pmos w=0.15u l=0.13u
XAI1P AM2 AM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI1N AM2 AM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAI2P AM3 AM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI2N AM3 AM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAT2N AM1 CKB AM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XAT2P AM1 CKP AM3 VDD sg13_lv_pmos w=0.15u l=0.13u
* slave: AM2 -> AS1 (open CKP low), AS1 -> A, A -> AB -> AS1 (CKP high)
XAT3N AS1 CKB AM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XAT3P AS1 CKP AM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XAI3P A   AS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI3N A   AS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAI4P AB  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XAI4N AB  A   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XAT4N AS1 CKP AB  VSS sg13_lv_nmos w=0.15u l=0.13u
XAT4P AS1 CKB AB  VDD sg13_lv_pmos w=0.15u l=0.13u
* ---- flip-flop B: captures A on the rising edge (master open while CLK
* low, slave open while CLK high); same cell with the clocks swapped
XBT1N BM1 CKB A   VSS sg13_lv_nmos w=0.15u l=0.13u
XBT1P BM1 CKP A   VDD sg13_lv_pmos w=0.15u l=0.13u
XBI1P BM2 BM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI1N BM2 BM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBI2P BM3 BM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI2N BM3 BM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBT2N BM1 CKP BM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XBT2P BM1 CKB BM3 VDD sg13_lv_pmos w=0.15u l=0.13u
XBT3N BS1 CKP BM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XBT3P BS1 CKB BM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XBI3P B   BS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI3N B   BS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBI4P BB  B   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XBI4N BB  B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBT4N BS1 CKB BB  VSS sg13_lv_nmos w=0.15u l=0.13u
XBT4P BS1 CKP BB  VDD sg13_lv_pmos w=0.15u l=0.13u
* ---- flip-flop C: captures B on the falling edge; same cell as A
XCT1N CM1 CKP B   VSS sg13_lv_nmos w=0.15u l=0.13u
XCT1P CM1 CKB B   VDD sg13_lv_pmos w=0.15u l=0.13u
XCI1P CM2 CM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI1N CM2 CM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCI2P CM3 CM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI2N CM3 CM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCT2N CM1 CKB CM3 VSS sg13_lv_nmos w=0.15u l=0.13u
XCT2P CM1 CKP CM3 VDD sg13_lv_pmos w=0.15u l=0.13u
XCT3N CS1 CKB CM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XCT3P CS1 CKP CM2 VDD sg13_lv_pmos w=0.15u l=0.13u
XCI3P C   CS1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI3N C   CS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCI4P CB  C   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCI4N CB  C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCT4N CS1 CKP CB  VSS sg13_lv_nmos w=0.15u l=0.13u
XCT4P CS1 CKB CB  VDD sg13_lv_pmos w=0.15u l=0.13u
* ---- XOR: XN = AOI22(A.CB + AB.C) = A xnor C, then an inverter gives FD.
* Minimum AOI22 (it switches at most 0.35 times a clock and has 50 ns to
* settle); output inverter 0.3/0.13 PMOS, 0.15/0.13 NMOS to drive the
* level shifter's 5 fF in well under a nanosecond at tt.
XXN1 XN  A   XX1 VSS sg13_lv_nmos w=0.15u l=0.13u
XXN2 XX1 CB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXN3 XN  AB  XX2 VSS sg13_lv_nmos w=0.15u l=0.13u
XXN4 XX2 C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXP1 XP1 A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XXP2 XP1 CB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XXP3 XN  AB  XP1 VDD sg13_lv_pmos w=0.15u l=0.13u
XXP4 XN  C   XP1 VDD sg13_lv_pmos w=0.15u l=0.13u
XOP  FD  XN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XON  FD  XN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends fdc
