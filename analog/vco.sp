.subckt vco VIN TRIM0 TRIM1 TRIM2 TRIM3 REF EN VDD VSS PH0 PH90
XT VIN TRIM0 TRIM1 TRIM2 TRIM3 REF EN VTUNE VDD VSS tune_net
XR VDD VTUNE VSS PH0 PH90 ring_vco
.ends vco
