* ring_vco: 8-stage pseudo-differential ring VCO, 16 phases, for gonbeat.
* The ring runs between VDD and VTUNE: every NMOS source sits on VTUNE, so the
* tune network sets the ring current and the ring takes the voltage V* that
* this current needs, f = I / (16 C V*). f falls as VTUNE rises.
* Stage i: inverters A(i) -> A(i+1) and B(i) -> B(i+1); the loop closes with a
* twist (stage 7 drives A0 from B and B0 from A), so the ring oscillates
* differentially with 16 phases 22.5 degrees apart: A4 lags A0 by 90 degrees.
* DR3: the loop is even for the common mode, so A(i) = B(i) could hold. A weak
* NMOS cross latch on each stage output and feedforward resistors
* A(i) -> B(i+1), B(i) -> A(i+1) (in phase, one stage ahead) make the
* common-mode state no DC solution.
* DR7: every ring device is a separate instance of at least 2.5 um2 (no m=).
* Taps: A0/B0 and A4/B4 each feed a PMOS-input cross-coupled restorer. Its
* PMOS gates swing VTUNE..VDD, so each PMOS is either fully off (VGS = 0) or
* on with VGS = V*; the NMOS pair is rail to rail. The restorer therefore
* passes the ring's VTUNE..VDD swing to a 0..VDD tap with no static current,
* which a plain inverter on VSS can't do when VTUNE nears its threshold.
.subckt ring_vco VDD VTUNE VSS PH0 PH90

* ---- ring stages: A path (ring devices 8u/0.32u = 2.56 um2 each, DR7) ----
* NMOS 8u/0.32u: area 2.56 um2 for Vth matching; W/L 25 keeps V* low, which
* keeps the headroom VDD - V* (and so f) from spreading too far over corners
* (4u/0.65u needed 60 mV more V*; see design notes).
* PMOS 8u/0.32u: same area; the weaker PMOS makes the rise slower, which the
* differential ring tolerates (both paths alike).
XNA0 A1 A0 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA0 A1 A0 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA1 A2 A1 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA1 A2 A1 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA2 A3 A2 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA2 A3 A2 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA3 A4 A3 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA3 A4 A3 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA4 A5 A4 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA4 A5 A4 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA5 A6 A5 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA5 A6 A5 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNA6 A7 A6 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA6 A7 A6 VDD   VDD sg13_lv_pmos w=8u l=0.32u
* stage 7 output crosses to the B side (the twist)
XNA7 B0 A7 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA7 B0 A7 VDD   VDD sg13_lv_pmos w=8u l=0.32u

* ---- ring stages: B path (same sizes, separate instances) ----
XNB0 B1 B0 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB0 B1 B0 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB1 B2 B1 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB1 B2 B1 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB2 B3 B2 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB2 B3 B2 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB3 B4 B3 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB3 B4 B3 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB4 B5 B4 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB4 B5 B4 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB5 B6 B5 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB5 B6 B5 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB6 B7 B6 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB6 B7 B6 VDD   VDD sg13_lv_pmos w=8u l=0.32u
XNB7 A0 B7 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB7 A0 B7 VDD   VDD sg13_lv_pmos w=8u l=0.32u

* ---- weak NMOS cross latch on every stage output (DR3) ----
* 0.5u/1u: about a tenth of a ring NMOS's strength, enough to make A = B
* unstable, weak enough to leave the stage delay mostly to the inverters.
XLA0 A0 B0 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB0 B0 A0 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA1 A1 B1 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB1 B1 A1 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA2 A2 B2 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB2 B2 A2 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA3 A3 B3 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB3 B3 A3 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA4 A4 B4 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB4 B4 A4 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA5 A5 B5 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB5 B5 A5 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA6 A6 B6 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB6 B6 A6 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLA7 A7 B7 VTUNE VSS sg13_lv_nmos w=0.5u l=1u
XLB7 B7 A7 VTUNE VSS sg13_lv_nmos w=0.5u l=1u

* ---- feedforward resistors A(i) -> B(i+1), B(i) -> A(i+1) (DR3) ----
* rhigh 0.5u x 114u (about 310 kohm): the two ends are in phase one stage
* apart, so little current flows while running; in the stuck state
* A(i) = B(i) they sit at opposite rails and pull the stage off it. It must
* stay weak against a stage in subthreshold: 31 kohm made a stable mid-rail
* DC point at V* = 0.40 V. rhigh, not rppd: at 1360 ohm/sq its area, and so
* the node capacitance it adds, is a fifth of rppd's (see design notes).
XFA0 A0 B1 VSS rhigh w=0.5u l=114u
XFB0 B0 A1 VSS rhigh w=0.5u l=114u
XFA1 A1 B2 VSS rhigh w=0.5u l=114u
XFB1 B1 A2 VSS rhigh w=0.5u l=114u
XFA2 A2 B3 VSS rhigh w=0.5u l=114u
XFB2 B2 A3 VSS rhigh w=0.5u l=114u
XFA3 A3 B4 VSS rhigh w=0.5u l=114u
XFB3 B3 A4 VSS rhigh w=0.5u l=114u
XFA4 A4 B5 VSS rhigh w=0.5u l=114u
XFB4 B4 A5 VSS rhigh w=0.5u l=114u
XFA5 A5 B6 VSS rhigh w=0.5u l=114u
XFB5 B5 A6 VSS rhigh w=0.5u l=114u
XFA6 A6 B7 VSS rhigh w=0.5u l=114u
XFB6 B6 A7 VSS rhigh w=0.5u l=114u
* across the twist: A7 -> A0 and B7 -> B0 are the in-phase pairs there
XFA7 A7 A0 VSS rhigh w=0.5u l=114u
XFB7 B7 B0 VSS rhigh w=0.5u l=114u

* ---- tap restorers: 0 degrees from A0/B0, 90 degrees from A4/B4 ----
* A plain inverter on VSS can't take the ring's VTUNE..VDD swing: its NMOS
* sees VGS = VTUNE when 'off', near threshold at ff_hot. Each restorer is a
* cross-coupled pair whose pull-up is a PMOS gated by the ring node (VGS is 0
* or V*, so it is cleanly off or on) and whose pull-down is two NMOS in
* series: one gated by the same ring node (mostly off at VGS = VTUNE) and
* one by the other side (the cross couple). Once switched, the cross-coupled
* NMOS is off, so no static current flows.
* PMOS 4u/0.13u: wins the switch with VGS = V* (0.35 to 0.55 V).
* NMOS 0.15u/1u: weak and stacked, so the PMOS wins at every corner.
XR0PA X0 A0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XR0SA X0 A0 S0A VSS sg13_lv_nmos w=0.15u l=1u
XR0NA S0A Y0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XR0PB Y0 B0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XR0SB Y0 B0 S0B VSS sg13_lv_nmos w=0.15u l=1u
XR0NB S0B X0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XR9PA X9 A4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XR9SA X9 A4 S9A VSS sg13_lv_nmos w=0.15u l=1u
XR9NA S9A Y9 VSS VSS sg13_lv_nmos w=0.15u l=1u
XR9PB Y9 B4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XR9SB Y9 B4 S9B VSS sg13_lv_nmos w=0.15u l=1u
XR9NB S9B X9 VSS VSS sg13_lv_nmos w=0.15u l=1u
* X is NOT A; an inverter restores the phase and drives the tap load
* (up to two mixer clock inputs, some 10 fF): 1u/0.13u P, 0.5u/0.13u N.
XI0P PH0 X0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0N PH0 X0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI9P PH90 X9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI9N PH90 X9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* dummies load Y like X so that both sides of each restorer switch alike
XD0P DY0 Y0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD0N DY0 Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD9P DY9 Y9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD9N DY9 Y9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ring_vco
