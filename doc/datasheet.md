# gonbeat datasheet

gonbeat is an open-loop ring-VCO analog-to-digital converter on IHP SG13G2
for energy-harvesting sensor chips. It runs from the unregulated 0.70 to
0.80 V harvester rail, with no boost and no regulator, from 0 to 70 C, and
converts a differential input of +/-200 mV around 0.30 V over a 20 kHz band.
Its output is four raw bitstreams at 10 MHz in the 1.2 V domain, registered
by its logic; decimation is off-chip (the Python package dsp/ does it).

## Block diagram

```
 VINP -> in_short -XP-> vco P (tune_net+ring_vco) -PH0-> dff_mix IP (CLK=R0)  -> fdc -> lvl_up -> FD0
                                                     \-> dff_mix QP (CLK=R90) -> fdc -> lvl_up -> FD1
 VINN -> in_short -XN-> vco N (same cell)          -PH0-> dff_mix IN (CLK=R0)  -> fdc -> lvl_up -> FD2
                                                     \-> dff_mix QN (CLK=R90) -> fdc -> lvl_up -> FD3
 VCM  -> in_short -XR-> vco R (same cell: REF=EN, TRIM=1000) -PH0=R0, PH90=R90 (replica quadrature taps)
 CLK (10 MHz, 1.2 V) -> clk_buf (NAND with EN, 0.75 V) -> fdc;  CLK -> gonbeat_dig
 RST_N, SLEEP -> gonbeat_dig (1.2 V): synchronisers, cal_ctrl -> CAL, EN, TRIM[3:0], DONE, ERR;  output register -> DOUT[3:0]
```

Each main ring runs at f_VCO, which falls as its input rises. The replica
ring, the same drawn cell with its input on VCM, its trim at 1000 and its
bleed leg on, runs at f_REF about 2 MHz below the mains at every corner.
The flip-flop mixers sample each main ring's tap on the replica's 0 and 90
degree taps, so each half gives two beat waves in quadrature at
f_BF = f_VCO - f_REF. Each FDC samples its beat at 10 MHz and outputs a 1
for every beat edge, so a half gives four counts a beat period. The
converter's output is

    D = (FD2 + FD3) - (FD0 + FD1)    each clock,

which rises with VINP - VINN; 1 count a clock is f_CLK / 4 = 2.5 MHz of
beat difference. The quantizer is first-order noise shaped: D is the first
difference of the quantized phase difference of the two halves.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VINP, VINN | analog in | 0.20 to 0.40 V | differential input, each VCM +/- 100 mV at full scale; each drives its main ring's R1 |
| VCM | analog in | 0.30 V | input common mode from the sensor front end; the replica's input and the calibration short |
| CLK | in | 1.2 V | 10 MHz sampling clock, rising edge samples |
| RST_N | in | 1.2 V | active-low reset, asserted asynchronously; its release passes two flops on CLK inside the logic |
| SLEEP | in | 1.2 V | high stops the core: every ring stops, every static path opens, TRIM is kept; asynchronous, through two flops on CLK |
| DOUT[3:0] | out | 1.2 V | FD0..FD3 registered on the rising CLK edge, 0 in reset |
| DONE | out | 1.2 V | high once the trim search, or the check after a wake, has ended; DOUT is valid from then; low in sleep |
| ERR | out | 1.2 V | high with DONE if the search or the wake check saw a broken converter: a half that counts almost nothing, or the halves too far apart |
| VDD | supply | 0.70 to 0.80 V | rings, mixers, FDCs, level shifter inputs (the harvester rail) |
| VDDD | supply | 1.2 V +/- 10 % | level shifter outputs, input switches, logic |
| VSS | ground | | one ground |

Between the analog core (analog/gonbeat_core.sp) and the logic
(rtl/gonbeat_dig.sv) run FD[3:0] (core to logic), TRIM[3:0], CAL and EN
(logic to core). TRIM, CAL and EN are 1.2 V signals on the gates of sg13_lv
devices (the tune networks' switches, in_short's gates and switches, the
clock buffer's NAND), so no down-shifter is needed. EN is low in reset and
in sleep.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 0.70 V | 0.75 V | 0.80 V |
| VDDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| f_CLK | | 10 MHz | |
| VCM | | 0.30 V | |
| input, differential | -200 mV | | +200 mV |

The corners judged are ss at 0.70 V and 0 C (ss_cold), tt at 0.75 V and
27 C, ff at 0.80 V and 70 C (ff_hot), each with the 1.2 V rail at its
corner's value; crossed corners (ss hot, ff cold and the others) are run by
`make crossed`, outside CI.

## Results

From the CI run named in the README (`bash .ci/run` on a clean clone of
commit e71cfc0), except where a row names a session run. "Transistors" means the extracted vco (the drawn cell)
with the schematics of the blocks not drawn; "model" the real-number model
on parameters measured on those transistors at the same corner; each
figure is the worst over its corner's mismatch samples where it has them.

| quantity | condition | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| SNDR, 20 kHz band | 4.96 kHz, -20 dBV differential | 58.4 dB | 59.8 dB | 57.5 dB | model (limit 54 dB) |
| SNDR, 40 kHz band | same | 53.4 dB | 53.6 dB | 53.4 dB | model (stretch 54 dB, not met) |
| in-band SNR from ring noise | both rings, 76 Hz to 20 kHz | 58.6 dB | 60.0 dB | 57.4 dB | transistors, estimate from .noise |
| K of one main ring | calibrated code | 8.44 MHz/V | 7.78 MHz/V | 8.98 MHz/V | transistors |
| model K against transistors | differential | 0.01 % | 0.05 % | 0.54 % | model (limit 5 %) |
| differential INL | +/-200 mV, calibrated code | 0.014 % | 0.002 % | 0.025 % | transistors (limit 0.1 %) |
| f_REF | replica | 22.7 MHz | 13.3 MHz | 36.0 MHz | transistors |
| beat centre after calibration | 0 mV | 2.140 MHz | 2.018 MHz | 2.128 MHz | transistors (1.5 to 2.5) |
| beat at the input extremes | 10 samples | 0.93 to 3.10 MHz | 1.04 to 3.03 MHz | 0.80 to 3.15 MHz | transistors (0.5 to 3.5) |
| counts over 32 clocks | -200, -100, 0, 100, 200 mV | -22 -11 0 11 22 | -19 -10 0 10 19 | -23 -10 0 10 23 | transistors |
| calibration | clocks from reset to DONE, rings stopped until EN | 92 | 92 | 92 | transistors (limit 100) |
| trim code found | | 1010 | 1010 | 1010 | transistors |
| power | VDD and inputs, held code, 0 mV | 45.8 uW | 27.3 uW | 75.4 uW | transistors (limit 50 uW at tt) |
| sleep current, VDD | rings stopped, 10 MHz clock running | 63.3 nA | | 291 nA | transistors, session runs (budgets 100 nA, 2 uA) |
| sleep current, pins | largest of VINP, VINN, VCM | 0.0002 nA | | 0.001 nA | transistors, session runs (budget 10 nA) |
| wake | EN rising to both halves' mixers at their beat | 0.081 us | | 0.168 us | transistors, session runs (budget 1 us) |
| ring start from sleep | one vco, 5 samples | 0.047 us | 0.088 us | 0.027 us | extracted vco, session runs (budget 1 us) |
| start-up | from A(i) = B(i); along a VDD ramp | 0.10; 0.12 us | 0.24; 0.24 us | 0.06; 0.08 us | transistors (limit 1 us) |
| untrimmed P-N offset | code 1000, 10 samples | -0.061 to +0.082 MHz | -0.037 to +0.057 MHz | -0.096 to +0.101 MHz | transistors |
| FDC edge margin | highest beat, 10 samples | 21.6 ns | 39.9 ns | 28.8 ns | transistors |
| mixer, FDC resolution margin | 5 samples | 34.7, 40.3 ns | 15.2, 25.4 ns | 23.6, 44.8 ns | transistors: mixer from the CI run of cceef67, FDC from session runs (`make resolution`, outside CI) |
| FD launch delay | CLK falling to FD at lvl_up, 5 samples | 3.9 ns | 12.3 ns | 2.4 ns | transistors, session runs (budget 15 ns) |
| logic | flow violations; slack slow, fast | 0; 0.370, 0.128 ns | | | OpenROAD flow, 5 % derate, session run |
| vco cell | area; beat at code 1000; K | 21,026 um2; 1.852 MHz; 8.41 MHz/V | 1.831 MHz; 7.69 MHz/V | 1.747 MHz; 8.95 MHz/V | extracted vco |

The power at tt is the specification's figure (50 uW); the corners'
figures are printed for information. A fast die calibrated at 0.70 V and
0 C, then run at 0.80 V and 70 C with its code held, keeps its beats within
0.58 to 3.03 MHz at the input extremes (drift rows, 10 samples).

## Calibration sequence

RST_N's release passes two flops on CLK. While the logic is in reset, EN
is low, so the rings are stopped, CAL is high, which ties both main rings'
inputs to VCM through in_short once EN rises, and TRIM is 1000. On the
second clock edge after the release the logic raises EN, and the search
waits 13 clocks (WAKE) before it counts: 1 us for the rings to start from
their stopped state (the start_sleep row bounds that start to 1 us) and
three clocks for the tune network to settle. For each trim bit from the
MSB down it counts the ones on FD[3:0] over 16 clocks (0 to 64), and
clears the bit if the count is above the threshold 26, else keeps it; then
it sets the next bit and waits 3 clocks. The count is 12.8 counts a MHz of
the two halves' beat sum, so the search parks the beat centre near
2.0 MHz; the threshold is half a trim step above the centre, floor(12.8 x
(2.0 + 0.21 / 2)), because the largest trim step measured is 0.21 MHz.
After the fourth decision it releases CAL and raises DONE, 92 clocks after
the release of RST_N. ERR rises with DONE when a half counted fewer than 2
in any step, the halves differed by more than 5 counts, or the last count
was outside 8 to 48. A TRIM code step is 0.08 to 0.21 MHz of beat
depending on corner and code.

## Sleep

SLEEP high, after its two flops, lowers EN and DONE and raises CAL. EN low
opens the sleep switch at the VSS end of each vco's R2 and the replica's
bleed leg, opens in_short's pass, shorting and replica input switches, and
stops the 0.75 V clock low in clk_buf, with every StrongARM in precharge.
VTUNE then floats up to VDD less a threshold and every ring stops with its
nodes near VDD; only leakage is left. TRIM is kept.

When SLEEP falls after a finished search, the logic raises EN, waits the
same 13 clocks, and counts the FD ones over 16 clocks with the inputs
shorted. A count that fails the search's tests (each half at least 2, the
halves at most 5 apart, the sum 8 to 48) raises ERR with DONE. A sum more
than 3 counts (one trim step, 12.8 x 0.21) from the threshold starts a new
search from 1000, as for a die that slept cold and woke hot, and DONE
follows 112 clocks after SLEEP falls. Otherwise DONE rises with TRIM
unchanged, 32 clocks after SLEEP falls. SLEEP during a search stops it, and
the search starts again from 1000 with its 13-clock wait when SLEEP falls.

The replica's bleed leg sets the beat centre near 1.85 MHz at code 1000 at
every corner, whatever f_REF does (13.3 MHz at ss_cold, 22.7 MHz at tt, 36.0
MHz at ff_hot in the model bench's runs), because its share of the ring
frequency is fixed by a resistor and a capacitor alone. The trim only covers
what is left, R and C spread, VCM and ring mismatch.

## Input impedance and the driver

Each input drives its main ring's tune network: R1 (110.4 kohm at code
1000, rppd) from the input, through the input switch (a 5 um NMOS), to
the ring's VTUNE node. VTUNE sits at 0.23, 0.31 and 0.41 V
at ss_cold, tt and ff_hot (ring_noise's operating point in the model
bench), so at VCM each input carries a DC current (VIN - VTUNE) / R1 of
+0.7 uA into the pin at ss_cold to -1.0 uA at ff_hot; the small-signal load
is about 110 kohm to a low-impedance node.

A driver with output impedance Rs adds to R1 and scales the gain by
R1 / (R1 + Rs): 1 kohm (the benches' source) costs 0.9 %, and a difference
between the P and N drivers' impedances is a gain imbalance between the
halves, which lets the even-order terms of the V-to-f curve through to D.
The driver's noise adds to the input; the benches' 1 kohm adds 4 nV/rt(Hz),
against the tune network's own 117 to 128 nV/rt(Hz) at 1 kHz referred to
the input (ring_noise, an estimate from .noise).
During calibration VCM carries both rings' input currents through the
shorting switches; it should be a low-impedance reference (the benches
drive it through 1 kohm).

## Changes from the published design

gonbeat adapts the replica-VCO beat-frequency converter of V. Nguyen, F.
Schembari and R. B. Staszewski, "A Deep-Subthreshold Variation-Aware 0.2-V
Open-Loop VCO-Based ADC", IEEE Journal of Solid-State Circuits, 2022.

| published design | gonbeat | reason |
|---|---|---|
| 0.2 V supply, deep subthreshold (section II.B) | 0.75 V (0.70 to 0.80 V) | sg13_lv has a single threshold near 0.5 V: at 0.2 V its rings would not run, and a low-threshold flavour is not in the kit |
| 35 MHz FDC clock (section II.D) | 10 MHz | at 0.70 V and 0 C the FDC's StrongARM and the mixer flip-flops need more than the 14 ns that half a 35 MHz period leaves (resolution rows fdc_res_margin, mixer_margin); 10 MHz also keeps the FDCs' and the logic's power low |
| 160 kHz band | 20 kHz | a sensor signal band; with the 10 MHz clock the oversampling ratio is 250 (109 in the published design), which the first-order shaped quantizer needs for 54 dB |
| XOR phase-detector mixer matrix with passive interpolation and phase folding (sections IV, V.A to V.C) | one D flip-flop mixer per beat phase, clocked by the replica's 0 and 90 degree taps | a flip-flop samples, so no sum-frequency product reaches the FDCs and no RC filter is needed; two quadrature phases a half, not 16 folded to 4 |
| a replica with a slightly larger gain sets f_REF above the mains (section II.C) | the replica is the same drawn cell with a bleed leg that puts f_REF about 2 MHz below the mains | one cell placed three times; the bleed current sets the beat centre by G_b / (16 C) at every corner |
| fixed tune networks | a 4-bit R1/R2 trim of the mains and a start-up search in logic | the beat centre must stay 1.5 to 2.5 MHz over corners and mismatch so the FDC neither overflows nor loses resolution |

The ring-pair offset is not trimmed: the trim sets the beat centre of the
two halves' sum. The untrimmed P-N offset, f_P - f_N at code 1000 over ten
mismatch samples a corner (beat_mc), is in the results.

## Integration

- RST_N and SLEEP may change at any time: each passes two flops on CLK
  inside the logic, so a sleep or a reset release takes effect on the
  second clock edge. RST_N asserts at once.
- The outputs are registered on CLK; the flow assumed 20 ns of external
  delay at DOUT, DONE and ERR and 0.35 pF on each TRIM line and on EN
  inside the macro.
- The decimation is off-chip: dsp/ holds a second-order CIC (ratio 64 gives
  156.25 kHz) and the SNDR measurement; `python3 -m dsp FILE --fin HZ
  --band HZ --ratio 64` reads a bitstream file of DOUT.

## Plots

Each drawn by its script in doc/plots/ from the CI run named above
(`make plots RUN=build/signoff/gonbeat` after `make test`).

- vto_f.png (doc/plots/vto_f.py): one main ring's frequency against its
  input at the calibrated code, the transistor sweep's points and the
  model's cubic, and the differential INL, at each corner.
- spectrum.png (doc/plots/spectrum.py): the model's output spectrum, D
  through the CIC by 64, with the 20 and 40 kHz band edges, at each corner.
- calibration.png (doc/plots/calibration.py): the trim search on
  transistors at each corner, code and count for each step against clocks.
- vco_layout.png (layout/plot.py): the drawn vco cell.
