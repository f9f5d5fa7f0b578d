vco_k: gain of one vco at code 1000, its input stepped from 0.20 to 0.40 V

* the rail rises in 20 ns, as in vco_beat.sp
VDD1 vdd1 0 pwl(0 0 20n {vdd})
VTR3 tr3  0 {vddd}

* input through the front end's 1 kohm, VCM - 100 mV then VCM + 100 mV
VIN  vins 0 pwl(0 0.20 0.9u 0.20 0.91u 0.40)
RIN  vins vin 1k

*  VIN TRIM0..3 REF EN VDD VSS PH0 PH90
X1 vin 0 0 0 tr3 0 tr3 vdd1 0 ph0 ph90 vco
C1 ph0  0 10f
C2 ph90 0 10f

.options method=gear reltol=1e-4 klu
.csparam vdd={vdd}

.control
set num_threads=1
save v(ph0)
tran 0.2n 1.6u 0 0.2n
let half = vdd/2

* four periods in each window, after the ring's start and the input step
meas tran ta1 when v(ph0)=$&half rise=1 td=0.4u
meas tran ta5 when v(ph0)=$&half rise=5 td=0.4u
meas tran tb1 when v(ph0)=$&half rise=1 td=1.1u
meas tran tb5 when v(ph0)=$&half rise=5 td=1.1u
let f_low = 4/(ta5 - ta1)/1e6
let f_high = 4/(tb5 - tb1)/1e6
let kvco = (f_low - f_high)/0.2
echo "f_vin_low_mhz = $&f_low"
echo "f_vin_high_mhz = $&f_high"
echo "kvco_diff_mhz_per_v = $&kvco"
rusage all
.endc
.end
