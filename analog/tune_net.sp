.subckt tune_net VIN TRIM0 TRIM1 TRIM2 TRIM3 REF EN VTUNE VDD VSS

* Bit k shorts 2^k units of R1 and of R2, so a higher code runs the ring
* faster at a fixed R1/R2. One unit is 0.95 % of R at code 1000; segment
* lengths count the rppd heads, some 32 ohm a segment.

* R1, VIN to VTUNE: 103.1 kohm and 8, 4, 2, 1 units of 1.049 kohm
XR1F  VIN  R1A3  VSS rppd w=2.2u l=876.79u
XR1S3 R1A3  R1A2  VSS rppd w=2.2u l=71.18u
XR1S2 R1A2  R1A1  VSS rppd w=2.2u l=35.45u
XR1S1 R1A1  R1A0  VSS rppd w=2.2u l=17.59u
XR1S0 R1A0  VTUNE VSS rppd w=2.2u l=8.66u

* R1 switches, on the VTUNE end
* Each has a tenth of its segment's resistance with 1.08 V on the gate and
* 0.47 V on the source (ff_hot); widths double down to the LSB.
XS1S3 R1A3  TRIM3 R1A2  VSS sg13_lv_nmos w=3.5u l=0.13u
XS1S2 R1A2  TRIM2 R1A1  VSS sg13_lv_nmos w=7u l=0.13u
XS1S1 R1A1  TRIM1 R1A0  VSS sg13_lv_nmos w=14u l=0.13u
XS1S0 R1A0  TRIM0 VTUNE VSS sg13_lv_nmos w=28u l=0.13u

* R2, VTUNE to VSS: 17.30 kohm and 8, 4, 2, 1 units of 176.1 ohm
XR2F  VTUNE R2A3 VSS rppd w=2.2u l=146.94u
XR2S3 R2A3  R2A2  VSS rppd w=2.2u l=11.72u
XR2S2 R2A2  R2A1  VSS rppd w=2.2u l=5.72u
XR2S1 R2A1  R2A0  VSS rppd w=2.2u l=2.73u
XR2S0 R2A0  R2B   VSS rppd w=2.2u l=1.23u

* R2 switches, on the VSS end, sized the same way
XS2S3 R2A3  TRIM3 R2A2  VSS sg13_lv_nmos w=5.2u l=0.13u
XS2S2 R2A2  TRIM2 R2A1  VSS sg13_lv_nmos w=10.4u l=0.13u
XS2S1 R2A1  TRIM1 R2A0  VSS sg13_lv_nmos w=20.8u l=0.13u
XS2S0 R2A0  TRIM0 R2B   VSS sg13_lv_nmos w=41.6u l=0.13u

* sleep switch, in series with R2 and tracked by the calibration like the
* rest of R2. Its share of R2 at ff_hot and code 1111 must stay under 0.2 %:
* 24 um gave 0.18 % as one device but 0.21 % drawn in short fingers.
XS2EN R2B EN VSS VSS sg13_lv_nmos w=28u l=0.13u

* bleed leg, switched in by REF
* Its current moves the ring by about Gb / (16 C) whatever the corner, so
* the replica, with REF high, sets the beat centre. The centre is put near
* 1.85 MHz, not 2.0: a fast die calibrated at 0 C runs some 12 % lower at
* 70 C with its code held, and a lower centre lets the cold search end on a
* higher code, whose steps grow with the heat.
XRB VDD RBA VSS rppd w=1u l=849u
XSB RBA REF VTUNE VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tune_net
