.subckt ring_vco VDD VTUNE VSS PH0 PH90

* ring inverters, A path then B path; stage 7 crosses over (the twist)
* The PMOS has twice the NMOS gate area at the same W/L: its flicker noise
* sets the ring's in-band frequency noise.
XNA0 A1 A0 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA0 A1 A0 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA1 A2 A1 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA1 A2 A1 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA2 A3 A2 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA2 A3 A2 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA3 A4 A3 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA3 A4 A3 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA4 A5 A4 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA4 A5 A4 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA5 A6 A5 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA5 A6 A5 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA6 A7 A6 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA6 A7 A6 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNA7 B0 A7 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPA7 B0 A7 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u

XNB0 B1 B0 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB0 B1 B0 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB1 B2 B1 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB1 B2 B1 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB2 B3 B2 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB2 B3 B2 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB3 B4 B3 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB3 B4 B3 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB4 B5 B4 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB4 B5 B4 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB5 B6 B5 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB5 B6 B5 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB6 B7 B6 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB6 B7 B6 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u
XNB7 A0 B7 VTUNE VSS sg13_lv_nmos w=8u l=0.32u
XPB7 A0 B7 VDD   VDD sg13_lv_pmos w=11.4u l=0.45u

* cross latch
* 1.5u/0.32u, a fifth of a ring NMOS: with the feedforward below it leaves
* A(i) = B(i) unstable at ff_hot, where 0.5u/1u let the ring hold it.
XLA0 A0 B0 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB0 B0 A0 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA1 A1 B1 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB1 B1 A1 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA2 A2 B2 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB2 B2 A2 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA3 A3 B3 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB3 B3 A3 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA4 A4 B4 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB4 B4 A4 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA5 A5 B5 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB5 B5 A5 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA6 A6 B6 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB6 B6 A6 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLA7 A7 B7 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u
XLB7 B7 A7 VTUNE VSS sg13_lv_nmos w=1.5u l=0.32u

* feedforward A(i) -> B(i+1), B(i) -> A(i+1)
* rhigh 0.5u x 57u, about 170 kohm (115 at ff_hot, 225 at ss_cold): half the
* length that held A(i) = B(i) at ff_hot, and far above the 31 kohm that made
* the mid-rail point stable at tt.
XFA0 A0 B1 VSS rhigh w=0.5u l=57u
XFB0 B0 A1 VSS rhigh w=0.5u l=57u
XFA1 A1 B2 VSS rhigh w=0.5u l=57u
XFB1 B1 A2 VSS rhigh w=0.5u l=57u
XFA2 A2 B3 VSS rhigh w=0.5u l=57u
XFB2 B2 A3 VSS rhigh w=0.5u l=57u
XFA3 A3 B4 VSS rhigh w=0.5u l=57u
XFB3 B3 A4 VSS rhigh w=0.5u l=57u
XFA4 A4 B5 VSS rhigh w=0.5u l=57u
XFB4 B4 A5 VSS rhigh w=0.5u l=57u
XFA5 A5 B6 VSS rhigh w=0.5u l=57u
XFB5 B5 A6 VSS rhigh w=0.5u l=57u
XFA6 A6 B7 VSS rhigh w=0.5u l=57u
XFB6 B6 A7 VSS rhigh w=0.5u l=57u
* across the twist the in-phase pairs are A7, A0 and B7, B0
XFA7 A7 A0 VSS rhigh w=0.5u l=57u
XFB7 B7 B0 VSS rhigh w=0.5u l=57u

* tap restorers, 0 degrees from A0/B0 and 90 degrees from A4/B4
* The ring swings VTUNE..VDD, so a plain inverter on VSS never turns off. Each
* restorer's PMOS sees VGS of 0 or V* from its ring node and wins against a
* weak stacked pull-down, which is off once the pair has switched.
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

* tap inverters, with dummies so that Y loads like X
XI0P PH0 X0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0N PH0 X0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI9P PH90 X9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI9N PH90 X9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD0P DY0 Y0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD0N DY0 Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD9P DY9 Y9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD9N DY9 Y9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ring_vco
