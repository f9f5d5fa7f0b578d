# Ring frequency noise (ring_noise)

## Method

ring_noise is a command bench (benches/ring_noise.py). It estimates the
in-band frequency noise of one main ring at code 1000 and VIN = VCM = 0.30 V,
with the latch, the feedforward resistors, the tap restorers (10 fF on each
tap) and the tune network in place, and turns it into the in-band SNR of both
main rings for the -20 dBV tone.

- df/dV_g: one vco a deck, 14 decks a corner. A DC source in series with
  one gate (or one end of a feedforward resistor) moves it by +2 mV or
  -2 mV, and the frequency is compared with the unperturbed ring of the same
  deck. The slope is the central difference. The frequency comes from a
  least-squares fit of the rising and falling crossings of ring node A6 over
  10 periods of the reference ring, after 0.15 us of settling.
- One device of each kind (stage 2, A side: ring PMOS, ring NMOS, latch
  NMOS, feedforward resistor) stands for its 16 copies. The same device on
  the B side is run with +2 mV to show the symmetry.
- Numerics: a zero-volt deck (the source in series at 0 V, the ring started
  from the other state) and the reference over the last half of a longer run
  must both stay under a tenth of the smallest device effect, or the bench
  fails.
- S_vg(f): .noise from 10 Hz to 100 MHz on each device at its on-bias (gate
  at the far rail, so |VGS| = V*, drain at mid swing), gate-referred, and
  the drain's Norton noise for the white part. The flicker part of S_vg is
  the spectrum less its white floor.
- Tune network: .noise with VTUNE held at the ring's mean through 1e12 H,
  input-referred at VIN, times K. The rppd thermal noise is checked at 1 MHz
  against 4kT Re(Z) at VTUNE, and the bench fails outside 0.8 to 1.25.
- S_f of one ring = sum of 16 (df/dV_g)^2 S_vg,1/f + 16 (df/dV_R)^2 S_vR +
  K^2 S_vin + the white part. The white part uses Gamma_rms of a 16-node ring
  (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
  Oscillators"; Gamma_rms^2 = 2 pi^2 / (3 eta^2 N^3) with eta = 0.75 from
  Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring
  Oscillators"), q_max = I_ring / (16 f0), and the mean of the PMOS, NMOS and
  latch white drain noise at each node.
- SNR_pn = (K A)^2 / 2 over the integral of 2 S_f from 1/T = 76.3 Hz
  (2^17 clocks at 10 MHz) to 20 kHz, A = 0.1414 V, K = |df/dVIN| from VIN
  0.25 V and 0.35 V. snr_pn_10hz_db integrates from 10 Hz.
- Model parameters: S_f(f) = a / f + b, b the sum of every white part, a
  the geometric mean of (S_f - b) f over the band. snr_pn_fit_db is the SNR
  that the fit gives and agrees with snr_pn_db within 0.003 dB.
- fom_db = 10 log10(2 f0^2 / b) - 10 log10(P / 1 mW), P = VDD I(VDD) of the
  vco.

Every figure below is an estimate from .noise and transients on the
schematic ring; ngspice has no periodic noise analysis.

## Results on the first-cut ring

Runs: `signoff sim signoff/gonbeat.toml ring_noise --corner C`, commit
4251f7f (ring_vco and tune_net as in f7c37b7), schematic.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 (MHz) | 26.095 | 15.809 | 40.844 |
| P of the vco (uW) | 12.25 | 6.92 | 20.37 |
| K (MHz/V) | 8.161 | 7.379 | 8.855 |
| df/dV_g PMOS, NMOS, latch (MHz/V) | -3.97, +1.89, -0.43 | -4.41, +0.91, -0.35 | -4.43, +3.31, -0.70 |
| df/dV feedforward resistor (MHz/V) | 0.12 | 0.03 | 0.26 |
| B side against A side, PMOS, NMOS, latch (%) | -1.3, -0.3, +6.3 | +0.8, +0.5, -1.4 | +0.5, +2.0, -1.2 |
| zero-volt deck, late window (ppm) | -0.98, -1.25 | -0.87, 0.00 | +0.03, +0.13 |
| S_vg at 1 kHz PMOS, NMOS, latch (nV/rtHz) | 470, 272, 685 | 453, 266, 667 | 496, 284, 714 |
| tune network at VIN, 1 kHz (nV/rtHz) | 144 | 141 | 152 |
| rppd noise against 4kT Re(Z) | 1.000 | 1.000 | 1.001 |
| S_f at 1 kHz, 10 kHz (Hz^2/Hz) | 68.0, 12.7 | 70.5, 11.5 | 104.3, 18.3 |
| a (Hz^2), b (Hz^2/Hz) | 61377, 6.60 | 65575, 4.90 | 95550, 8.74 |
| share PMOS, NMOS, latch, tune, white (%) | 65.5, 5.0, 1.6, 5.4, 22.5 | 76.6, 1.1, 1.1, 4.5, 16.7 | 60.8, 11.2, 3.1, 4.6, 20.3 |
| SNR_pn, 76 Hz to 20 kHz (dB) | 58.47 | 57.69 | 57.44 |
| SNR_pn, 10 Hz to 20 kHz (dB) | 57.45 | 56.59 | 56.38 |
| FOM, white (dB) | 162.27 | 161.68 | 162.73 |
| CPU, whole bench (s) | 141 | 108 | 163 |

The feedforward resistors give under 0.02 % of the in-band noise at every
corner, with their flicker taken at half the ring's swing across them
(an upper bound), so they do not matter. The B side agrees with the A side
within 2 % for the PMOS and NMOS; the latch's differences (up to 6 %) are
1 to 2 ppm of frequency, the size of the numerics floor.

The snr_pn row (57 dB) is met at every corner on the first-cut ring, by
0.4 dB at ff_hot. The fast corner binds, where the NMOS share grows (its
df/dV_g is 3.6 times that at ss_cold) and the white part is a fifth of the
in-band noise.

Against the review's quasi-static check (architecture, noise budget: 57.2 /
56.4 / 55.7 dB over 10 Hz to 20 kHz, 1/f only, ring devices only) this bench
gives 57.5 / 56.6 / 56.4 dB over the same band with the latch, the tune
network and the white part added. Its PMOS df/dV_g is 6 % (ss_cold) to
15 % (ff_hot) lower than the review's, and its S_vg at 1 kHz agrees within
1 %.

S_vg does not hang much on the bias chosen: at tt the PMOS's gate-referred
noise at 1 kHz stays within 443 to 478 nV/rtHz for |VGS| from 0.6 V* to V*
and VDS from 0.1 V* to 0.9 V* (session deck, tt), and only rises (to
626 nV/rtHz) at 0.4 V*, where the device carries little current. The
NMOS's falls from 272 to 194 nV/rtHz over the same range, so the on-bias
value is its upper end.

## Failures met

1. **Rings sharing one transient.** Symptom: with every perturbed ring in
   one deck, the reference and its copies sharing one time step, the
   effects wandered by 20 to 40 ppm from one 0.3 us window to the next (PMOS
   +2 mV: -324 to -370 ppm at tt) and a zero-volt copy started in the other
   state by up to 25 ppm; 16 rings for 1.6 us cost 532 CPU-s at tt. Cause:
   every ring's edges set the steps of all the others, so each ring's
   truncation error moves as the rings slide against each other. Fix: one
   vco a deck. The reference alone then holds its frequency within 1.3 ppm
   from window to window at tt, and within 0.2 ppm at ss_cold and ff_hot.
2. **Gear integration moves the frequency more than the effects.** Symptom:
   the reference ring alone at tt (session decks, windows from 0.1 us on)
   ran at 26.0840 MHz with gear and reltol 1e-4 (0.2 ns steps), 26.0977
   with reltol 1e-5, 26.0958 with 1e-6 and 26.0942 with 1e-5 and 0.05 ns
   steps, against 26.0947 and 26.0946 with trapezoidal integration at
   reltol 1e-5 (0.2 ns) and 1e-4 (0.05 ns). With
   gear at 1e-4 the PMOS gave -329 / +280 ppm for -/+ 2 mV. Cause: gear's
   numerical damping shifts an oscillator's frequency by hundreds of ppm,
   and the shift moves with the waveform. Fix: trapezoidal at reltol 1e-5.
   Cross-check at ff_hot: trapezoidal at reltol 1e-6 and 0.1 ns steps
   gives the PMOS and latch central differences (217.3 and 34.2 ppm for
   2 mV) within 0.1 % and 2 % of the bench's settings (217.2 and 33.5 ppm).
3. **CPU over budget at ff_hot.** Symptom: with a fixed window the bench
   took 334 CPU-s at ff_hot (0.6 us after 0.2 us of settling) and 281 CPU-s
   (0.45 us after 0.15 us). Cause: a window long enough for 7 periods at
   ss_cold holds 18 at ff_hot. Fix: the window is 10 periods of the
   reference ring (0.25 us at ff_hot), and the bench takes 163 CPU-s there.

## Not covered

- The tap restorers' own noise: they load A0, B0, A4 and B4 but drive no
  ring node.
- The input path: the front end's 1 kohm and in_short's switch are not in
  the bench. K is the tune network's own, from an ideal VIN.
- Mismatch, and codes other than 1000: the calibrated code differs by
  corner and sample.
- The replica ring: its noise is common to both halves and cancels in D.

## For the extracted ring

The bench finds each device by model and terminals, not by instance name,
and perturbs every finger that matches, so it runs on an extracted vco if
the ring nets A0, B0, A2, A3, B2, B3, A6, VTUNE, VDD and VSS keep their names
(labels in the layout) and the feedforward resistors stay rhigh. The .noise
devices are copies of the netlist's own lines, with their sizes and areas.
If the tune network is not a separate cell in the netlist, its noise comes
from analog/tune_net.sp (schematic), which then stays schematic in this
bench.
