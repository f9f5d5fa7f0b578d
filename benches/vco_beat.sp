vco_beat: two vco cells at code 1000 and VIN 0.30 V, one as a main ring and one with the replica's bleed leg on

* the rail rises in 20 ns: from a plain operating point the ring sits on its
* symmetric mid-rail point, which nothing in a schematic without mismatch upsets
VDD1 vdd1 0 pwl(0 0 20n {vdd})
VCM  vcm  0 0.30
VTR3 tr3  0 {vddd}

* inputs through the front end's 1 kohm
RIN1 vcm vin1 1k
RIN2 vcm vin2 1k

*  VIN TRIM0..3 REF EN VDD VSS PH0 PH90
X1 vin1 0 0 0 tr3 0   tr3 vdd1 0 ph0a ph90a vco
X2 vin2 0 0 0 tr3 tr3 tr3 vdd1 0 ph0b ph90b vco
C1 ph0a  0 10f
C2 ph90a 0 10f
C3 ph0b  0 10f
C4 ph90b 0 10f

* KLU: on the extracted cell, whose coupling capacitors fill in Sparse's
* factors, it runs 2.5 times faster with the same figures
.options method=gear reltol=1e-4 klu
.csparam vdd={vdd}

.control
set num_threads=1
save v(ph0a) v(ph0b)
tran 0.2n 2u 0 0.2n
let half = vdd/2
meas tran ta1 when v(ph0a)=$&half rise=4
meas tran ta2 when v(ph0a)=$&half rise=20
meas tran tb1 when v(ph0b)=$&half rise=4
meas tran tb2 when v(ph0b)=$&half rise=20
let f_vco = 16/(ta2 - ta1)/1e6
let f_ref = 16/(tb2 - tb1)/1e6
let beat = f_vco - f_ref
echo "f_vco_mhz = $&f_vco"
echo "f_ref_mhz = $&f_ref"
echo "beat_mhz = $&beat"
rusage all
.endc
.end
