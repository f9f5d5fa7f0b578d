* vco: one ring VCO with its tune network, the one cell that is drawn and
* placed three times (P half, N half, replica). The replica ties VIN to VCM,
* TRIM to 1000 and REF high; its taps only clock the mixers.
.subckt vco VIN TRIM0 TRIM1 TRIM2 TRIM3 REF VDD VSS PH0 PH90
XT VIN TRIM0 TRIM1 TRIM2 TRIM3 REF VTUNE VDD VSS tune_net
XR VDD VTUNE VSS PH0 PH90 ring_vco
.ends vco
