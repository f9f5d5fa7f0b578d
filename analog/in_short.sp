* in_short: input switches of gonbeat. While CAL is low the inputs pass to
* the tune networks (XP, XN); while CAL is high both sides tie to VCM, so the
* start-up search sees zero input. CAL is a 1.2 V signal, and so is the local
* inverter: sg13_lv gates take 1.2 V, and the NMOS switches need its drive.
* DR5: the pass switch sits in series with R1 (about 150 kohm); at most
* 0.6 uA flows through it, so its Ron change over the input range must stay
* under about 300 ohm (0.2 mV). 5u/0.13u gives Ron near 300 ohm at the
* weakest drive (VGS = 1.08 - 0.40 V, ff_hot) and little change with VIN.
.subckt in_short VINP VINN VCM CAL XP XN VDDD VSS
* CAL inverter, 1.2 V domain: minimum devices, it drives two gates
XIP CALB CAL VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XIN CALB CAL VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* pass switches, one per side, separate instances so that their Ron match
* only as well as two devices do (the mismatch is an offset, not INL)
XPP VINP CALB XP VSS sg13_lv_nmos w=5u l=0.13u
XPN VINN CALB XN VSS sg13_lv_nmos w=5u l=0.13u
* shorting switches to VCM: only on during calibration; 2u/0.13u makes the
* residual I*Ron (under 0.6 uA x 1 kohm) far below one count of beat
XSP XP CAL VCM VSS sg13_lv_nmos w=2u l=0.13u
XSN XN CAL VCM VSS sg13_lv_nmos w=2u l=0.13u
.ends in_short
