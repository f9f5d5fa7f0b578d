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

## Results

Runs: `signoff sim signoff/gonbeat.toml ring_noise --corner C` at each
corner, schematic. The bench is the same in every run (commit 4251f7f);
the ring and tune network are those of the commit named.

| ring (commit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut (f7c37b7): SNR_pn, 76 Hz to 20 kHz (dB) | 58.47 | 57.69 | 57.44 |
| same, 10 Hz to 20 kHz (dB) | 57.45 | 56.59 | 56.38 |
| latch 1.5u/0.32u, feedforward 170 kohm (d97ed75): SNR_pn (dB) | 55.49 | 55.98 | 54.50 |
| same, 10 Hz to 20 kHz (dB) | 54.32 | 54.82 | 53.31 |
| PMOS 11.4u/0.45u, tune network re-centred (4ee2445): SNR_pn (dB) | 58.33 | 58.81 | 57.34 |
| same, 10 Hz to 20 kHz (dB) | 57.27 | 57.76 | 56.26 |

The snr_pn row (57 dB) is met at every corner on the first cut and on the
ring with the larger PMOS, by 0.34 dB at ff_hot, and missed at every corner
on d97ed75.

### Ring with the larger PMOS (4ee2445)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 (MHz) | 24.561 | 15.287 | 37.311 |
| P of the vco (uW) | 13.71 | 7.84 | 22.48 |
| K (MHz/V) | 7.318 | 6.739 | 7.759 |
| df/dV_g PMOS, NMOS, latch (MHz/V) | -4.98, +1.86, -0.84 | -4.68, +1.07, -0.66 | -5.37, +2.96, -1.06 |
| df/dV feedforward resistor (MHz/V) | 0.06 | 0.01 | 0.04 |
| B side against A side, PMOS, NMOS, latch (%) | +1.0, +1.0, -2.8 | +0.4, +0.9, +0.8 | +0.2, +5.3, -4.2 |
| zero-volt deck, late window (ppm) | -3.57, -1.69 | +0.12, -0.01 | +1.02, +2.41 |
| S_vg at 1 kHz PMOS, NMOS, latch (nV/rtHz) | 335, 272, 616 | 323, 265, 593 | 354, 284, 646 |
| tune network at VIN, 1 kHz (nV/rtHz) | 138 | 134 | 146 |
| rppd noise against 4kT Re(Z) | 1.000 | 1.000 | 1.001 |
| S_f at 1 kHz, 10 kHz (Hz^2/Hz) | 57.9, 10.2 | 44.0, 7.7 | 83.3, 14.1 |
| a (Hz^2), b (Hz^2/Hz) | 52971, 4.94 | 40287, 3.71 | 76949, 6.37 |
| share PMOS, NMOS, latch, tune, white (%) | 62.9, 5.8, 6.1, 4.7, 20.5 | 68.1, 2.4, 4.6, 5.2, 19.7 | 58.0, 11.4, 7.5, 4.0, 19.1 |
| FOM, white (dB) | 162.51 | 162.06 | 162.89 |
| CPU, whole bench (s) | 110 | 88 | 128 |

The fast corner binds: its NMOS df/dV_g is 2.8 times that at ss_cold, and
a fifth of the in-band noise is white at every corner. The PMOS still gives
58 to 68 % of the in-band noise. The NMOS's B side differs from its A side
by 5.3 % at ff_hot (8 ppm of frequency), which would move the total by
about 0.6 %.

### Ring with the stronger latch (d97ed75)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 (MHz), K (MHz/V) | 26.471, 8.188 | 15.991, 7.332 | 41.633, 8.997 |
| df/dV_g PMOS, NMOS, latch (MHz/V) | -6.14, +1.71, -1.07 | -5.46, +0.97, -0.80 | -7.09, +3.14, -1.37 |
| S_f at 1 kHz (Hz^2/Hz) | 151.0 | 107.7 | 232.3 |
| share PMOS, latch, white (%) | 78.3, 4.0, 12.7 | 80.2, 3.0, 12.8 | 76.4, 4.8, 11.4 |
| FOM, white (dB) | 162.01 | 161.45 | 162.45 |
| CPU, whole bench (s) | 139 | 107 | 158 |

### First-cut ring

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

On the first cut the fast corner binds too (NMOS df/dV_g 3.6 times that at
ss_cold).

Against the review's quasi-static check (architecture, noise budget: 57.2 /
56.4 / 55.7 dB over 10 Hz to 20 kHz, 1/f only, ring devices only) this bench
gives 57.5 / 56.6 / 56.4 dB over the same band with the latch, the tune
network and the white part added. Its PMOS df/dV_g is 6 % (ss_cold) to
15 % (ff_hot) lower than the review's, and its S_vg at 1 kHz agrees within
1 %.

S_vg depends little on the bias chosen: at tt the PMOS's gate-referred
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
   vco a deck. The zero-volt deck and the reference's late window then
   stay within 4.4 ppm of the reference in every run, against device
   effects of 30 to 500 ppm.
2. **Gear integration moves the frequency more than the effects.** Symptom:
   the reference ring alone at tt (session decks, windows from 0.1 us on)
   ran at 26.0840 MHz with gear and reltol 1e-4 (0.2 ns steps), 26.0977
   with reltol 1e-5, 26.0958 with 1e-6 and 26.0942 with 1e-5 and 0.05 ns
   steps, against 26.0947 and 26.0946 with trapezoidal integration at
   reltol 1e-5 (0.2 ns) and 1e-4 (0.05 ns). With gear at 1e-4 the PMOS
   gave -329 / +280 ppm for -/+ 2 mV. Cause: gear's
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
4. **A stronger latch and feedforward raise the PMOS's weight.** Symptom:
   on d97ed75 SNR_pn fell to 55.5 / 56.0 / 54.5 dB (tt / ss_cold / ff_hot),
   3.0, 1.7 and 2.9 dB under the first cut. Cause: the PMOS's df/dV_g rose
   by 55, 24 and 60 % (tt: -3.97 to -6.14 MHz/V) and the latch's by 2 to 2.5
   times, while S_vg stayed. Each ring change alone does most of it
   (session decks at tt, the rest as in d97ed75): the latch change alone
   gives a PMOS df/dV_g of -5.53 MHz/V, the 170 kohm feedforward alone
   -5.59, and the new tune network on the first-cut ring -3.96. Fix: PMOS
   gate area doubled at the same W/L (11.4u/0.45u, 4ee2445). Its S_vg at
   1 kHz falls from 470 to 335 nV/rtHz at tt and its df/dV_g to -4.98 MHz/V,
   and SNR_pn is 58.3 / 58.8 / 57.3 dB.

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
