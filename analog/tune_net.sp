* tune_net: the tune network of one ring VCO, for gonbeat.
* R1 runs from VIN to VTUNE, R2 from VTUNE to VSS; the ring's NMOS sources
* sit on VTUNE, so the ring current is
*   I = (VDD - V* - VIN) / R1 + (VDD - V*) / R2 - Gb V*
* and f = I / (16 C V*) falls as VIN rises, with K = -(1/R1) / (16 C V*)
* times the share R12 / (r_ring + R12) of the current that the ring's own
* resistance lets through. R1/R2 = 6.8 sits near the HD3 null that the
* first ring run showed (docs/design-notes.md, "first run").
* Trim: a 4-bit code scales R1 and R2 together (fixed ratio): bit k shorts a
* segment of 2^k units in each, so a higher code means less resistance,
* more current and a higher beat. One unit is 0.76 % of R at code 1000, so
* 16 codes span -5.3 % to +6.1 % of R: at least +/-0.6 MHz of beat at
* ss_cold (0.105 MHz per % of R) and 0.19 MHz a step at ff_hot (0.25 MHz per
* % of R), within the 0.3 MHz step budget (architecture, frequency plan).
* Bleed (DR1): REF switches one rppd leg from VDD into VTUNE. Its current
* Gb V* replaces ring current, so it moves the ring by Gb / (16 C) = about
* 2.0 MHz at every corner, whatever f_REF is: the replica runs with REF
* high and sets the beat centre. The mains carry the same leg, switched off.
* Switches: NMOS with the 1.2 V code on their gates. Each switch shorts its
* segment with Ron near a tenth of the segment (widths scale with 1/R), so
* every step keeps about 0.91 of its nominal size and the binary weights
* hold. R1's segments sit at the VTUNE end (0.25 to 0.45 V, the least
* input-dependent place, DR5), R2's at the VSS end.
* DR7: R1 and R2 segments are rppd 2.2 um wide, separate instances (no m=).
.subckt tune_net VIN TRIM0 TRIM1 TRIM2 TRIM3 REF VTUNE VDD VSS

* ---- R1: 142.0 kohm fixed + 8/4/2/1 units of 1.14 kohm ----
* rppd 2.2u wide (DR7 matching); 260 ohm/sq -> 546 sq for the fixed part
XR1F  VIN  R1A3 VSS rppd w=2.2u l=1201u
XR1S3 R1A3 R1A2 VSS rppd w=2.2u l=35.1u
XR1S2 R1A2 R1A1 VSS rppd w=2.2u l=17.5u
XR1S1 R1A1 R1A0 VSS rppd w=2.2u l=8.8u
XR1S0 R1A0 VTUNE VSS rppd w=2.2u l=4.4u
* switches: Ron about a tenth of each segment at VGS = 1.08 - 0.45 V (ff_hot),
* 1.8u/0.13u for the 9.1 kohm MSB segment, doubling down to the LSB
XS1S3 R1A3 TRIM3 R1A2 VSS sg13_lv_nmos w=1.8u l=0.13u
XS1S2 R1A2 TRIM2 R1A1 VSS sg13_lv_nmos w=3.6u l=0.13u
XS1S1 R1A1 TRIM1 R1A0 VSS sg13_lv_nmos w=7.2u l=0.13u
XS1S0 R1A0 TRIM0 VTUNE VSS sg13_lv_nmos w=14.4u l=0.13u

* ---- R2: 20.83 kohm fixed + 8/4/2/1 units of 167 ohm ----
XR2F  VTUNE R2A3 VSS rppd w=2.2u l=176u
XR2S3 R2A3 R2A2 VSS rppd w=2.2u l=5.1u
XR2S2 R2A2 R2A1 VSS rppd w=2.2u l=2.6u
XR2S1 R2A1 R2A0 VSS rppd w=2.2u l=1.3u
XR2S0 R2A0 VSS  VSS rppd w=2.2u l=0.65u
* switches near VSS: full 1.08 to 1.32 V of gate drive; Ron about a tenth
* (5u/0.13u for the 1.34 kohm MSB segment, doubling down to the LSB)
XS2S3 R2A3 TRIM3 R2A2 VSS sg13_lv_nmos w=5u l=0.13u
XS2S2 R2A2 TRIM2 R2A1 VSS sg13_lv_nmos w=10u l=0.13u
XS2S1 R2A1 TRIM1 R2A0 VSS sg13_lv_nmos w=20u l=0.13u
XS2S0 R2A0 TRIM0 VSS  VSS sg13_lv_nmos w=40u l=0.13u

* ---- bleed leg: 250 kohm from VDD, switched in by REF (replica only) ----
* rppd 1u wide: its spread moves only the beat centre, which the trim takes
XRB  VDD RBA VSS rppd w=1u l=961u
* 0.5u/0.13u: Ron near 3 kohm, about 1 % of the leg, at VGS = 1.2 - 0.45 V
XSB  RBA REF VTUNE VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tune_net
