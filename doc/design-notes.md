# gonbeat design notes

These notes keep the runs that sized the design and each design failure,
with its symptom, cause and fix. A "session run" is a deck run by hand
while designing; its deck and waveforms were not kept. Every other figure
names the bench and corner that printed it.

## Frequency plan

The ring runs at f = I / (16 C V*), where I is the tune network's current
I = (VDD - V* - VIN) / R1 + (VDD - V*) / R2 - Gb V* and V* = VDD - VTUNE is
the voltage the ring needs to carry it. The first sizing (ring_vco alone on
an ideal VTUNE, session runs) found the charge per cycle and node,
I / (16 f V*), near 90 fF and nearly constant, so the equation holds. With
W/L near 25 on the ring devices V* stays low, which keeps the headroom
VDD - V* and so f_REF from spreading more than 2.8x over the corners. The
replica's bleed leg moves its ring by Gb / (16 C), the same at every corner,
so it sets the beat centre; the mains' 4-bit trim covers what is left.

Cell before the input gain was raised (ring NMOS 8u/0.32u, PMOS
11.4u/0.45u, latch 1.5u/0.32u, feedforward rhigh 0.5u x 57u; R1 129 kohm and
R2 18.92 kohm at code 1000, bleed 785 um of rppd 1 um wide; the present R1,
R2 and bleed are in "Input gain" below). Session runs of one vco at VIN
0.30 V and code 1000, the beat taken against the replica of the same corner:

| corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_main | 24.56 MHz | 15.29 MHz | 37.25 MHz |
| f_REF | 22.55 MHz | 13.29 MHz | 35.39 MHz |
| beat centre | 2.006 MHz | 2.001 MHz | 1.861 MHz |
| K, VIN 0.25 to 0.35 V | -7.33 MHz/V | -6.75 MHz/V | -7.70 MHz/V |
| beat at code 0 / 15 | 0.965 / 3.020 MHz | 1.327 / 2.652 MHz | 0.419 / 3.273 MHz |
| step a code, least to largest | 0.126 to 0.152 MHz | 0.080 to 0.097 MHz | 0.169 to 0.212 MHz |
| VDD current, main / replica | 17.78 / 18.08 uA | 11.14 / 11.51 uA | 27.01 / 27.25 uA |
| V* | 0.436 V | 0.471 V | 0.391 V |

The step grows by about 20 % from code 0 to 15 (R falls), and the MSB step
is some 5 % smaller than its neighbours. Beat by code, MHz:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.965 | 1.091 | 1.218 | 1.347 | 1.475 | 1.608 | 1.741 | 1.877 | 2.006 | 2.146 | 2.286 | 2.430 | 2.572 | 2.719 | 2.868 | 3.020 |
| ss_cold | 1.327 | 1.407 | 1.489 | 1.571 | 1.656 | 1.740 | 1.827 | 1.913 | 2.001 | 2.089 | 2.180 | 2.271 | 2.365 | 2.458 | 2.554 | 2.652 |
| ff_hot | 0.419 | 0.596 | 0.773 | 0.955 | 1.131 | 1.317 | 1.503 | 1.692 | 1.861 | 2.055 | 2.252 | 2.453 | 2.649 | 2.857 | 3.061 | 3.273 |

The controller's threshold follows from the largest step, 0.21 MHz:
floor(12.8 x (2.0 + 0.21 / 2)) = 26. A bit is cleared once the whole-number
count passes 26.5, and the search stops up to one step below that point, so
the final beat error is centred. The ctrl_rtl bench, around the
real-number model, sweeps f_REF from 13.8 to 38.8 MHz, the beat at code
1000 from 1.45 to 2.55 MHz, the measured step laws 10 % either way with
weight errors, and pair offsets up to 0.4 MHz: worst final error 0.256 MHz
(f_REF 38.8 MHz) against the 0.3 MHz budget. A scratch sweep of 7260 such
cases found no worse.

## Input gain

ring_noise with every ring device counted put snr_pn at 56.29 dB at ff_hot
on the extracted vco. Bigger PMOS gates cost node capacitance that the
power row and the f_REF floor do not allow, so K was raised instead (the
reserve of the noise budget): SNR_pn goes with K squared. Runs are `signoff
sim` on build/layout/vco_reduced.spice, or session runs of one extracted vco
(the trim search's ring deck with code and VIN stepped, 0.1 us settle and
0.3 us window a point, nominal models).

| part | before | after |
|---|---|---|
| R1 at code 1000 | 129.0 kohm (120.4 kohm and units of 1.226 kohm) | 110.4 kohm (103.1 kohm and units of 1.049 kohm) |
| R2 at code 1000 | 18.92 kohm (17.66 kohm and units of 179.7 ohm) | 18.53 kohm (17.30 kohm and units of 176.1 ohm) |
| trim unit | 0.95 % of R1 and of R2 | unchanged |
| R1 switches | 3.2, 6.4, 12.8, 25.6 um | 3.5, 7, 14, 28 um |
| R2 switches | 5.2 to 41.6 um | unchanged |
| bleed leg | rppd 1 um x 785 um | rppd 1 um x 849 um |

R1 falls by a factor 1.168, and K rises by 15.4 to 15.7 %. R2 was lowered
by 2 % so that f_REF at ss_cold keeps some 0.3 MHz above its 13 MHz floor,
because a lower R1 takes current from the ring wherever VTUNE sits below
VIN (ss_cold). The R1 switches are 9 % wider, which keeps each at about a
tenth of its segment (89 ohm against 954 ohm for the LSB at ff_hot, bcs
sheet, 0.47 V on the source). Widening them by the full 1.168 made
layout/vco.py stop with "the switch row is wider than the cell" (the LSB
switch needs an eighth finger), so the widths stop where the finger count
stays. The longer bleed puts the code-1000 beat near 1.85 MHz, for the
reason in the drift section below.

The drawn cell follows from the netlist: 150.6 um x 132.1 um (was 129.8 um
high), since R1's body is now 15 pieces of 58.45 um, taller than the 56.9
um pieces before.

### Figures before and after

Ring figures from ring_noise (one main ring at code 1000 and VIN 0.30 V);
f_REF and beat centre from session runs at code 1000 and VIN 0.30 V;
sample ranges from beat_mc.

| figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| K, ring_noise | 7.335 / 8.483 MHz/V | 6.693 / 7.744 MHz/V | 7.851 / 9.061 MHz/V |
| snr_pn_db | 57.413 / 58.605 | 58.861 / 59.985 | 56.285 / 57.502 |
| p_vco_uw | 13.838 / 14.070 | 7.953 / 8.034 | 23.016 / 23.469 |
| f_REF, session run | 22.250 / 22.744 MHz | 13.004 / 13.299 MHz | 35.229 / 35.958 MHz |
| f_REF, beat_mc samples | - | 12.964..12.976 / 13.253..13.284 MHz | 35.148..35.168 / 35.868..35.905 MHz |
| beat at code 1000, session run | 2.016 / 1.854 MHz | 1.994 / 1.831 MHz | 1.894 / 1.743 MHz |
| step a code, least to largest | 0.125..0.146 / 0.124..0.150 MHz | 0.080..0.093 / 0.078..0.094 MHz | 0.174..0.211 / 0.176..0.212 MHz |
| beat_low / beat_high, 3 samples | - | 1.131 / 2.918 then 1.070 / 3.031 MHz | 0.914 / 3.002 then 0.805 / 3.145 MHz |
| fdc_margin, 3 samples | - | 44.13 / 40.56 ns | 32.17 / 29.26 ns |
| drift_beat_low / high, 3 samples | - | - | 0.631 / 2.758 then 0.620 / 2.950 MHz |
| code_nominal | - | 8 / 10 | 8 / 9 |

Every "before" figure is a run of commit 4e0bd11 with its own `make
reduced`. The ring's VDD power rises by 1 to 2 % a ring. In
session runs at tt the main ring at code 1000 draws 13.74 uW (13.51 before)
and the replica 14.38 uW (14.16 before), so the three rings add some 0.7 to
0.9 uW to the converter's 44.3 uW at tt. The converter bench was not run.

The largest step is 0.212 MHz at ff_hot, code 14 to 15 (0.211 MHz before), so
STEP_MHZ stays 0.21 and THRESHOLD stays floor(12.8 x 2.105) = 26. The step
laws of the controller bench (0.08, 0.13 and 0.19 MHz a code) still span the
measured steps, and cal_ctrl.sv and tb.sv are unchanged.

### What binds: the drift case at ff_hot

drift_beat_low (a fast die calibrated at 0.70 V and 0 C, then run at 0.80 V
and 70 C with its code held) sets how far K can go. A session-run sweep of
the fast process separates the cause. At code 1000 the beat is 2.133 MHz at
0.70 V and 0 C, 2.105 MHz at 0.80 V and 0 C, 1.900 MHz at 0.70 V and 70 C and
1.876 MHz at 0.80 V and 70 C, so heat, not supply, takes 11 % of the beat.
The 1 um rppd of the bleed gains only 1.2 % over the same 70 C (180.8 to
183.0 kohm, bcs), so the loss is the ring's own frequency per current. Below
code 1000 the hot die loses more, since the trim steps grow with f_REF (0.13
to 0.16 MHz cold, 0.18 to 0.21 MHz hot): code 5 reads 1.77 MHz cold and 1.33
MHz hot.

The branch search of beat_mc ends a cold die up to one step plus two counts
under the threshold, and the lowest reachable code sets drift_beat_low. Each
10 % of K takes about 0.08 MHz from it at +100 mV. beat_mc at ff_hot, 3
samples, gave:

| K at ff_hot, session run | bleed | drift_beat_low, 3 samples |
|---|---|---|
| 7.75 MHz/V (before) | 785 um | 0.631 to 0.727 MHz |
| 8.90 MHz/V (+15 %) | 785 um | 0.586 to 0.670 MHz |
| 8.90 MHz/V (+15 %) | 826 um | 0.576 to 0.643 MHz |
| 9.10 MHz/V (+17.5 %) | 785 um | 0.443 to 0.594 MHz (missed in sample 1) |
| 9.30 MHz/V (+20 %) | 785 um | 0.508 to 0.535 MHz |

The sample dies differ from one netlist to the next (another piece count
draws another sequence), so three samples show the spread, not a trend. A
model from the session-run beat tables at 0 C and 70 C (the controller's
branch search over the cold counts, a common beat shift of sigma 60 kHz, a
pair offset of sigma 67 kHz) gives the share of dies under 0.5 MHz:

| K at ff_hot | bleed effect x1.00 | x0.95 | x0.92 | x0.90 |
|---|---|---|---|---|
| 7.75 MHz/V | 0 % | 0 % | 0 % | 0 % |
| 8.30 MHz/V | 1.5 % | 0.03 % | 0 % | 0 % |
| 8.90 MHz/V | 20 % | 2.2 % | 0.13 % | 0.03 % |
| 9.30 MHz/V | 40 % | 15 % | 2.3 % | 0.6 % |

With the centre kept at 2.0 MHz, the drift row leaves room for a few
percent more K at most (1.5 % of dies under 0.5 MHz at +7 %), while snr_pn at
ff_hot needs some 9 % to reach 57 dB. A smaller
bleed lowers the code-1000 beat, so the cold search ends on a higher code,
where the hot steps make up for the hot loss. The bleed at 849 um (x0.93)
with K +15 % keeps the modelled share near 0.1 % and puts the code-1000 beat
at 1.85 / 1.83 / 1.74 MHz (tt / ss_cold / ff_hot). K +20 % would need the
centre near 1.7 MHz at ff_hot, close to the 1.6 MHz floor of beat_code1000.

### Checks on the final netlist

| run | figures |
|---|---|
| ring_noise, ff_hot | snr_pn_db 57.502, kvco 9.0608 MHz/V, p_vco 23.469 uW, fom 162.97 dB |
| ring_noise, tt | snr_pn_db 58.605, kvco 8.4833 MHz/V, p_vco 14.070 uW |
| ring_noise, ss_cold | snr_pn_db 59.985, kvco 7.7442 MHz/V, p_vco 8.034 uW |
| beat_mc, ss_cold, 3 samples | f_ref 13.253..13.284 MHz, beat_low 1.0702, beat_high 3.0313 MHz, fdc_margin 40.56 ns, pair offset +0.017..+0.039 MHz |
| beat_mc, ff_hot, 3 samples | beat_low 0.8047, beat_high 3.1447 MHz, fdc_margin 29.26 ns, drift 0.620 / 2.950 MHz |
| beat_mc, ff_hot, 10 samples | beat_low 0.7968, beat_high 3.1447 MHz, fdc_margin 28.8 ns, drift 0.5812 / 3.0282 MHz, pair offset -0.096..+0.101 MHz |
| vco_start, ff_hot | start_ic 0.064 us, start_ramp 0.084 us |
| vco_inl, tt | inl 0.0144 %, kvco_diff 8.437 MHz/V, code 9 |
| vco.toml vco_beat, ss_cold | f_vco 15.130, f_ref 13.299, beat 1.8305 MHz |

At ss_cold the FDC edge rule now allows a beat up to f_REF / 4 = 3.32 MHz
against the 3.03 MHz reached (before, 3.24 MHz against 2.92 MHz).

## Noise estimate

ring_noise estimates one main ring's in-band frequency noise from .noise
and short transients, since ngspice has no periodic noise analysis. Each
ring device's df/dV_g comes from a 2 mV source in series with its gate (one
vco a deck, frequency fitted over ten periods): every one of the 16 PMOS, 16
NMOS and 16 latch devices one way, scaled by the A2 device's central
difference over its one-sided slope. The ring's nodes are not alike (below),
so each device counts with its own slope. Each device's gate-referred spectrum comes from .noise
at its on-bias, the tune network's from .noise referred to VIN and times K
(its rppd thermal noise checks against 4kT Re(Z) within 0.1 %). The white
part uses Gamma_rms of a 16-node ring (Hajimiri and Lee, "A General Theory
of Phase Noise in Electrical Oscillators"). SNR_pn is (K A)^2 / 2 over the
integral of both rings' S_f from 76 Hz (2^17 clocks at 10 MHz) to 20 kHz,
A = 0.1414 V. The fit S_f(f) = a / f + b is what the real-number model
uses. ring_noise runs inside the model bench, which prints its figures.

ring_noise at each corner (`signoff sim`, schematic ring, estimates from
.noise):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNR_pn, 76 Hz to 20 kHz | 58.33 dB | 58.81 dB | 57.34 dB |
| SNR_pn, 10 Hz to 20 kHz | 57.27 dB | 57.76 dB | 56.26 dB |
| df/dV_g PMOS, NMOS, latch | -4.98, +1.86, -0.84 MHz/V | -4.68, +1.07, -0.66 MHz/V | -5.37, +2.96, -1.06 MHz/V |
| S_vg at 1 kHz PMOS, NMOS, latch | 335, 272, 616 nV/rtHz | 323, 265, 593 nV/rtHz | 354, 284, 646 nV/rtHz |
| a, b | 52971 Hz^2, 4.94 Hz^2/Hz | 40287 Hz^2, 3.71 Hz^2/Hz | 76949 Hz^2, 6.37 Hz^2/Hz |
| share PMOS, NMOS, latch, tune, white | 63, 6, 6, 5, 21 % | 68, 2, 5, 5, 20 % | 58, 11, 8, 4, 19 % |
| white FOM | 162.5 dB | 162.1 dB | 162.9 dB |

Those figures took the A2 device of each kind for all 16, which the ring
does not bear out. PMOS df/dV_g of every node at ff_hot, schematic ring
(session run of ring_noise's decks, +2 mV one way), MHz/V:

| driving node | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| A | -5.37 | -7.45 | -5.39 | -8.74 | -5.50 | -7.44 | -5.52 | -8.63 |
| B | -5.64 | -7.42 | -5.44 | -8.52 | -5.72 | -7.31 | -5.37 | -8.59 |

The devices that drive the tapped nodes (A0, B0, A4, B4, loaded by the
restorers' 4 um PMOS) are the most sensitive and those that drive odd nodes
the least; the rms is 6.88 MHz/V against A2's 5.39, so the one-device
estimate was some 2 dB low on the PMOS part. ring_noise now counts every
device (above). On the extracted vco, every device counted (`signoff sim
signoff/gonbeat.toml ring_noise`, session runs of commit 4e0bd11):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNR_pn, 76 Hz to 20 kHz | 57.41 dB | 58.86 dB | 56.29 dB |
| K | 7.33 MHz/V | 6.69 MHz/V | 7.85 MHz/V |
| df/dV_g rms PMOS, NMOS, latch | -5.74, +1.98, -1.08 MHz/V | -4.58, +1.25, -0.78 MHz/V | -6.50, +3.19, -1.22 MHz/V |
| spread of PMOS slopes, max - min over mean | 20 % | 10 % | 24 % |
| share PMOS, NMOS, latch, tune, white | 68, 5, 8, 4, 15 % | 67, 3, 7, 5, 18 % | 65, 10, 8, 3, 14 % |
| a, b | 71250 Hz^2, 4.56 Hz^2/Hz | 40293 Hz^2, 3.34 Hz^2/Hz | 108270 Hz^2, 6.09 Hz^2/Hz |
| CPU | 10.3 min | 8.5 min | 11.6 min |

That missed snr_pn at ff_hot by 0.71 dB. With the input gain raised (Input
gain, above) the same bench prints 58.61 / 59.99 / 57.50 dB at tt / ss_cold
/ ff_hot (K 8.48 / 7.74 / 9.06 MHz/V, fit a 72560 / 41968 / 108970 Hz^2, b
4.60 / 3.36 / 6.13 Hz^2/Hz).

On the schematic the fast corner bound too (0.34 dB of margin by the one-device figures): its NMOS df/dV_g is 2.8 times
that at ss_cold. The feedforward resistors give under 0.02 % of the
in-band noise. Not in the estimate: the input path (front end and in_short),
the tap restorers, mismatch and codes other than 1000. On the first-cut
ring the same bench gives 57.5 / 56.6 / 56.4 dB over 10 Hz to 20 kHz,
against the review's quasi-static check of 57.2 / 56.4 / 55.7 dB (ring
devices only, 1/f only).

## Sampler resolution

mixer_res and fdc_res bisect a data edge onto the sampling edge (40 halvings,
both edge directions) and print the resolution time against the time the
next register leaves: for the mixer's stage A one replica period less stage
B's setup (f_REF measured in the same deck from the replica cell, the clock
and data driven through a copy of the tap restorer), for the StrongARM the
clock high phase less flip-flop A's setup (the clock through the core's
buffer, IN from a real dff_mix, FD into a level shifter). Runs of
2026-12-20 (nominal by `signoff sim`, samples from signoff's own sample
decks; the fdc rows with the present saff, ten samples at ss_cold and five
at tt and ff_hot), margins in ns:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| mixer_margin, nominal | 33.57 | 52.48 | 22.22 |
| mixer_margin, least of 10 samples | 32.20 | 9.25 | 21.81 |
| fdc_res_margin, nominal | 41.85 | 38.47 | 45.56 |
| fdc_res_margin, least of the samples | 39.22 | 27.44 | 43.58 |

The bisection meets ngspice's integration floor after 15 to 25 halvings (a
few fs from the balance at tt, some 0.3 ps at ss_cold), beyond which the
printed time follows the numerics, so the figures are optimistic where the
floor comes early. A copy of the nominal ss_cold fdc deck with reltol 1e-6
prints 26.38 ns.

The first StrongARM missed at ss_cold in three of ten samples (worst -5.84
ns). A scratch deck holds saff with the clock high and IN settled, finds the
balance with a source between OA and OB (its current's zero, to below
1e-15 A), then opens it and times the growth from 10 uV and from 0.1 uV to
0.2 V; the difference over ln 100 is the regeneration time constant tau.
Session runs, ss_cold nominal unless a corner is named:

| latch | gates at the balance | current, both sides | tau |
|---|---|---|---|
| first: NMOS 0.6u/0.5u, PMOS 1.5u/0.2u | 0.31 V | 0.14 uA | 2.04 ns |
| PMOS l = 0.13 / 0.25 / 0.35 / 0.5 um | | | 2.80 / 1.96 / 2.01 / 2.28 ns |
| NMOS l = 0.35 / 0.7 um | | | 2.54 / 1.89 ns |
| NMOS 2u/0.7u, PMOS 2u/0.25u | 0.30 V | 0.41 uA | 1.52 ns |
| NMOS 3u/0.7u, PMOS 3u/0.25u | 0.30 V | 0.61 uA | 1.51 ns |
| present: NMOS 0.3u/0.3u, PMOS 0.15u/0.25u, loads 0.15u/4u | 0.40 V | 0.34 uA | 0.84 ns |
| present at tt / ff_hot | | 0.91 / 3.9 uA | 0.41 / 0.13 ns |
| first at tt / ff_hot | | 1.75 / 8.1 uA | 0.31 / 0.11 ns |

At the balance the NMOS sources sit 3 mV above ground, so the input pair and
tail cost nothing there, and a double-tail or PMOS-first StrongARM, whose
balance is the same cross-coupled pair, would not help (not simulated). At
0.70 V and 0 C the NMOS and PMOS thresholds add to more than the supply
(0.36 V for a 0.5 um NMOS, 0.43 V for a 0.3 um PMOS, the kit's models at
VGS = 0.35 V), so any cross-coupled CMOS pair balances in weak inversion,
and sizing levels off near 1.5 ns. Long always-on PMOS loads from VDD to OA
and OB carry the current at the balance instead and lift the NMOS pair to
near threshold; 4 um long, their current moves little over the corners
(0.17, 0.34, 0.53 uA at ss_cold, tt, ff_hot) and they draw only while the
clock is high and one side is low.

Attempts at ss_cold (fdc_res, least of ten samples): sizing for gm/C (NMOS
2u/0.7u, PMOS 2u/0.25u) 4.71 ns, and 4.97 ns nominal at reltol 1e-6, at the
physical limit, not kept; the loads (present cell) 27.44 ns. The added
devices change the order of the mismatch draws, so sample N after the
change is not the die of sample N before.

The present saff at tt (session runs, scratch decks): 273 nA at 10 MHz with
IN steady and 311 nA with IN changing every clock (first cell 145 and 183
nA), about 0.1 uW more a FDC; input-referred offset 1.4 mV nominal, -17.5 to
+22.4 mV in five samples (first cell -10.4 to +17.2 mV); kickback on IN
+43/-39 mV with IN high (first cell +34/-37 mV). Pin loads are unchanged:
the tail, precharge, input pair and SR latch keep their sizes.

## Layout of the vco cell

layout/vco.py draws `vco` with klayout.db and the kit's PCells (`make
layout`, build/layout/vco.gds), reading every device's kind and size from
analog/ring_vco.sp and analog/tune_net.sp, so that a size change needs no
edit of the script. Inside one p+ guard frame sit the ring block (VTUNE
rail, the NMOS row with ring NMOS, latches and tap NMOS, the ring channel,
the PMOS row in one n-well, the feedforward row) and the tune block (trim
switches under their segments, the rppd row). The ring row holds the
0-degree tap circuit, a dummy inverter, the eight stage pairs in the order
0 7 1 6 2 5 3 4 (every ring node within two pairs), a dummy inverter and the
90-degree tap circuit, all in one orientation. Long rppd resistors are cut
into pieces of at most 60 um with R2's spread among R1's, with dummies and
p+ bars at both ends. Area 150.6 um x 129.8 um, 0.059 mm2 for the three
cells. doc/plots/vco_layout.png is drawn by layout/plot.py.

signoff/vco.toml judges the drawn cell: DRC (no violation; density and
antenna rules not run), LVS (104 devices and 10 ports match), C-only
extraction (1121 fF of wiring), and its row beat_code1000, the beat of one
cell at code 1000 against the replica's setting (1.6 to 2.4 MHz: the trim
reaches about +/-0.65 MHz at ss_cold, and 0.4 MHz of it is left for the
pair offset and the input common mode). Layout helper runs of `signoff run
signoff/vco.toml`:

| corner | f_main, schematic / extracted | f_REF, schematic / extracted | beat, schematic / extracted |
|---|---|---|---|
| tt | 24.560 / 24.266 MHz | 22.553 / 22.252 MHz | 2.007 / 2.014 MHz |
| ss_cold | 15.290 / 14.998 MHz | 13.289 / 13.004 MHz | 2.001 / 1.994 MHz |
| ff_hot | 37.255 / 37.133 MHz | 35.391 / 35.235 MHz | 1.863 / 1.897 MHz |

On the extracted cell f_REF at ss_cold falls to 13.00 MHz, on the 13 MHz
floor of the FDC edge rule, with no margin left.

## The drawn vco in the benches

Every gonbeat bench simulates the drawn vco: signoff/gonbeat.toml gives the
cell its layout and points its `extracted` key at build/layout/vco_reduced.spice,
which `make reduced` writes from Magic's C-only extraction (`signoff
extract`) with layout/reduce.py. Magic writes each finger of a transistor
as a device of its own and keeps the dummies, 151 transistors and 82
resistors against 104 devices in the schematic, and ngspice's time goes
into device evaluation, so the extracted cell took twice the schematic's
time. reduce.py writes each set of parallel fingers (one gate, bulk, size
and pair of ends) as one device with m fingers of the mean junction areas
and perimeters, and leaves out the 14 dummies whose every terminal is on one
net; every capacitor and every other resistor stays as extracted. Junction
charge and current are linear in area and perimeter, and the kit scales an
instance's mismatch by 1/sqrt(m), so m copies stand for the fingers; ng
does not (below). Session runs of vco_beat at tt (`signoff sim
signoff/vco.toml vco_beat`, then its deck by hand):

| netlist | f_main | f_REF | beat | CPU |
|---|---|---|---|---|
| schematic, KLU | 24.560 MHz | 22.553 MHz | 2.0070 MHz | 42 s |
| Magic's extraction, KLU | 24.266 MHz | 22.252 MHz | 2.0136 MHz | 82 s |
| Magic's extraction, Sparse | | | 2.0137 MHz | 214 s |
| reduced, fingers as ng | 25.959 MHz | 23.823 MHz | 2.1360 MHz | 57 s |
| reduced, fingers as m | 24.266 MHz | 22.253 MHz | 2.0138 MHz | 44 s |

Under Sparse the extraction's coupling capacitors fill in the factors; every
deck that holds a vco (not .noise) now runs with KLU. The converter at tt on
the reduced cell (`signoff sim signoff/gonbeat.toml converter --corner tt`,
session run of commit 4e0bd11 on a loaded machine): code 1000 at DONE,
cal_cycles 80, beat0 2.029 MHz on both halves, counts -19 -9 0 9 19, power
44.28 uW, 60.5 CPU-minutes and 27 minutes of wall time, the same cost as
the schematic. vco_start at tt: 0.102 us from every held state.

## Crossed corners

benches/crossed/crossed.toml runs each block's shortest bench once, outside
CI (`make crossed`), where the specification's ranges cross: slow and cold
at the high supply, slow and hot at the low supply, fast and hot at the low
supply, fast and cold at the high supply, and passives against transistors
(ss MOS with bcs resistors and capacitors at 0.70 V and 0 C, ff MOS with
wcs at 0.80 V and 70 C). The 1.2 V rail is at the end of its range that
weakens the switches. Run of 2026-12-20 (`make crossed`, schematic ring):

| corner | f_REF | start_ic, start_ramp | nominal code, beat0 | beat low / high | FDC edge margin |
|---|---|---|---|---|---|
| ss, 0.80 V, 0 C | 18.40 MHz | 0.13, 0.23 us | 8, 2.013 MHz | 1.252 / 2.782 MHz | 53.0 ns |
| ss, 0.70 V, 70 C | 16.77 MHz | 0.16, 0.14 us | 10, 2.013 MHz | 1.248 / 2.894 MHz | 9.3 ns |
| ff, 0.70 V, 70 C | 29.44 MHz | 0.09, 0.07 us | 9, 2.046 MHz | 1.073 / 3.026 MHz | 25.9 ns |
| ff, 0.80 V, 0 C | 31.04 MHz | 0.08, 0.10 us | 7, 1.977 MHz | 0.996 / 2.946 MHz | 51.1 ns |
| ss MOS, bcs passives, 0.70 V, 0 C | 14.98 MHz | 0.20, 0.20 us | 4, 2.022 MHz | 1.069 / 2.998 MHz | 23.5 ns |
| ff MOS, wcs passives, 0.80 V, 70 C | 31.45 MHz | 0.15, 0.14 us | 10, 1.942 MHz | 1.086 / 2.803 MHz | 49.0 ns |

Every figure holds its row. The passives against the transistors move the
nominal code furthest (4 at ss MOS with fast passives), inside the trim's
reach. The samplers at the same corners (`signoff sim` of mixer_res and
fdc_res, nominal): mixer margin 28.3 ns (ff MOS, wcs passives) to 50.4 ns,
fdc_res margin 30.4 ns (ss, 0.70 V, 70 C) to 46.1 ns, every one met.

The same run on the extracted vco, with the present tune network and
StrongARM (`make crossed` on commit 859ae53, 41 CPU-minutes, 6 minutes of
wall time):

| corner | f_REF | start_ic, start_ramp | nominal code, beat0 | beat low / high | FDC edge margin | mixer, fdc_res margin |
|---|---|---|---|---|---|---|
| ss, 0.80 V, 0 C | 18.50 MHz | 0.16, 0.24 us | 9, 1.971 MHz | 1.106 / 2.973 MHz | 52.2 ns | 34.0, 37.6 ns |
| ss, 0.70 V, 70 C | 16.76 MHz | 0.15, 0.15 us | 12, 2.067 MHz | 1.097 / 2.949 MHz | 9.4 ns | 36.0, 24.8 ns |
| ff, 0.70 V, 70 C | 29.83 MHz | 0.08, 0.08 us | 9, 1.924 MHz | 0.816 / 3.037 MHz | 24.1 ns | 28.8, 44.2 ns |
| ff, 0.80 V, 0 C | 31.58 MHz | 0.07, 0.09 us | 8, 1.989 MHz | 0.886 / 3.120 MHz | 48.3 ns | 28.0, 45.5 ns |
| ss MOS, bcs passives, 0.70 V, 0 C | 14.99 MHz | 0.25, 0.25 us | 6, 2.019 MHz | 0.938 / 3.114 MHz | 23.4 ns | 47.9, 38.5 ns |
| ff MOS, wcs passives, 0.80 V, 70 C | 31.95 MHz | 0.07, 0.10 us | 11, 2.020 MHz | 1.046 / 3.009 MHz | 46.5 ns | 25.7, 45.6 ns |

Nothing failed. The least margin is the FDC edge rule at ss, 0.70 V, 70 C
(9.4 ns), where f_REF is high for a slow die.

## Wire load estimates

Every net of a block that is not drawn carries an estimated wire load to
VSS, about 0.1 fF per um of the route it will have, in the block's own file
(nets inside a cell) or in gonbeat_core (nets between cells). The vco cell
takes its wiring from its extracted layout once drawn.

| nets | route | load |
|---|---|---|
| inside dff_mix, fdc, saff, lvl_up | about 10 um inside a cell | 1 fF each |
| CALB (in_short), M (bench drivers) | | 2 fF, 1 fF |
| XP, XN, PHP, PHN, CAL | input switch or tap to its neighbours, about 50 um | 5 fF |
| R0, R90 | replica taps across four mixers, about 150 um | 15 fF |
| QIP, QQP, QIN, QQN, FDL0 to FDL3 | mixer to FDC, FDC to level shifter, about 20 um | 2 fF |
| CLKL, CLK, CLKB | 0.75 V clock to four FDCs, 1.2 V clock in | 15, 10, 1 fF |
| FD0 to FD3 | to the logic, about 100 um | 10 fF |
| VCM, TRIM0 to TRIM3 | along the three vco cells, about 200 um | 20 fF |

## Converter run time

The converter bench runs one calibration deck a corner: reset with the
rings stopped, the search with gonbeat_dig in Icarus through d_cosim, to
one clock after the search's last decision. The five DC steps start at the
code that it found, side by side, each its own deck held at that code and
started from a differential .ic with three settle cycles; the 0 mV step
also gives beat0 and power. The calibration deck is CI's longest serial
run, so it keeps the normal priority, the steps run at nice 5 and every
other command bench's ngspice runs at nice 19: when more runs than cores
are waiting, the calibration decks get their cores first. A prediction of
the code from the rings alone, to start the steps at once, missed at tt
and ss_cold in the CI run of commit eb8c9fd (a count near the threshold)
and wasted ten step decks, so the bench does not predict.

The step cap was measured again on a 0 mV step deck at tt, code 1001, on
the drawn vco before its sleep switch (session runs):

| step cap | time points (rejected) | Newton iterations | beat, mean of P and N |
|---|---|---|---|
| 0.25 ns | 16080 (627) | 70903 | 2.0021 MHz |
| 0.5 ns | 9551 (867) | 52096 | 2.0178 MHz |
| 1 ns | 8333 (1989) | 54801 | not read |

The 0.5 ns cap saved a quarter of the iterations there, but in the
converter run at tt that followed (session run, drawn vco with its sleep
switch) the -100 and -200 mV steps stopped on 'timestep too small' at
nodes vinn and xdck.m after 13 iterations a point, and ran again with the
bench's tighter options. The decks keep the 0.25 ns cap.

Profile of the first cut at tt (0.6 us, one thread): 31 % of the time points
rejected, 7 to 10 Newton iterations a point, 88 % of the time in device
evaluation at some 5 ms an iteration. Session runs of 0.6 us, split by block
and by setting, found where it goes:

| deck, 0.6 us at tt | accepted / rejected points | iterations | CPU |
|---|---|---|---|
| whole core, XSPICE (trtol cut to 1) | 2296 / 1032 in 0.5 us | 15423 | 79 s in 0.5 us |
| the same, xtrtol 7 | stopped at 0.49 us, Newton failure | | |
| no XSPICE, trtol 7 | stopped at 0.14 us, Newton failure | | |
| three vcos and in_short alone, trtol 7 | 996 / 358 | 7110 | 8 s |
| plus the four mixers | 893 / 249 | 10598 | 24 s |
| plus the clock buffer | 958 / 283 | 10810 | 28 s |
| plus the four FDCs | stopped at 0.57 us, Newton failure | | |
| FDCs with 1 fF on every inner net | 938 / 281 | 11573 | 74 s |
| whole core, 1 fF wire loads, XSPICE, xtrtol 4 | 1282 / 458 | 10731 | 54 s |

A step deck with trtol 4 stopped on Newton failures in four of five runs
(nodes trim2, vcm and others), after 10 to 15 iterations a point. Capped at
0.25 ns, the same deck ran with 5 iterations a point and few rejections, at
the same cost. rshunt 1 nS on every node carried decks past failures that
stopped them at 1 pS; it adds some 0.3 uA in all, which the power figure
includes. The calibration deck at tt (9.5 us, xtrtol 4, before the cap)
took 19 CPU-minutes: 27020 accepted and 10914 rejected points, 7.5
iterations an accepted point.

## Converter at each corner

Session runs of 2026-12-20 (`signoff sim signoff/gonbeat.toml converter
--corner C`, schematic vco; the low-rail line is `make converter-lowrail`,
ss_cold with the 1.2 V rail at 1.08 V):

| corner | code | cal_cycles | beat0 P / N | counts at -200 .. +200 mV | least step | power | ERR |
|---|---|---|---|---|---|---|---|
| tt | 1000 | 80 | 1.999 / 1.999 MHz | -19 -9 0 9 19 | 9 | 43.2 uW | 0 |
| ss_cold | 1001 | 80 | 2.219 / 2.219 MHz | -17 -8 0 8 17 | 8 | 26.3 uW | 0 |
| ff_hot | 1000 | 80 | 1.833 / 1.833 MHz | -20 -10 0 10 20 | 10 | 70.0 uW | 0 |
| ss_cold, 1.08 V rail | 1001 | 80 | 2.133 / 2.133 MHz | -17 -9 0 9 17 | 8 | 26.2 uW | 0 |

Power is judged at tt only. Both halves read the same beat because the
nominal corners have no mismatch.

On the extracted vco, with the present tune network and StrongARM (CI run
of commit a449a82):

| corner | code | cal_cycles | beat0 P / N | counts at -200 .. +200 mV | least step | power | ERR |
|---|---|---|---|---|---|---|---|
| tt | 1001 | 80 | 2.136 / 2.136 MHz | -22 -10 0 10 22 | 10 | 45.5 uW | 0 |
| ss_cold | 1011 | 80 | 2.113 / 2.113 MHz | -19 -10 0 10 19 | 9 | 27.5 uW | 0 |
| ff_hot | 1001 | 80 | 1.899 / 1.899 MHz | -23 -11 0 11 23 | 11 | 75.1 uW | 0 |

The higher K gives two to three more counts at full scale. The low-rail run
was not repeated on this netlist.

## The real-number model

model/gonbeat_model.sv models the analog core from CLK, CAL and TRIM to
FD[3:0] in real numbers. Each main ring's phase integrates

    f(v, code) = scale(code) (k0 + k1 v + k2 v^2 + k3 v^3) + f_flicker(t)

plus a random walk of variance (b / 2) dt for the white part, where v is
its input less VCM (VCM while CAL is high, as in_short does). f_flicker is
a bank of sixteen Lorentzians, three a decade from 10 Hz, each of variance
a ln r, which sum to a / f between their corners. The replica's phase is
f_REF t: R0 rises at k / f_REF and R90 a quarter period later, and at each
edge its mixers take the main rings' PH0 (high in the first half of a
cycle), so a beat edge moves to the next replica edge, as the flip-flops
move it. The FDCs sample on CLK's rising edge and compare with the last
sample. The phase is advanced at every replica edge and every CLK edge.

The model bench (benches/model.py, every corner) makes its parameters
from block runs at the same corner: the replica at code 1000 and the
controller's search on transistors (benches/trim.py), a sweep of the P
ring through in_short at the code found (nine inputs, VCM +/- 100 mV), a
cubic fitted to it, a quadratic in the code through the codes that the
search measured for scale(code), and ring_noise's fit S_f = a / f + b (an
estimate from .noise, labelled as one in ring_noise's lines). Then
cal_ctrl calibrates the model, the model holds five inputs (32 clocks and
2048 clocks each), and a 4.96 kHz, -20 dBV differential sine runs for
2^17 + 128 clocks with noise (seed 1). dsp decimates by 64
(156.25 kHz, 2048 samples, the tone on bin 65) and measures.

Before its SNDR is believed the bench checks the model against the
transistors: its 32-clock counts at the five inputs within 1.5 counts of
the transistors' frequencies at the model's code, and the model's phase
read without quantization (4 times the two rings' phase difference a
clock, through the same decimation) against ring_noise's fit: the mean
over the measurement's noise bins of each bin's power over the fit's
within three standard deviations of one record. kvco_err_pct compares the
model's differential K, from its 2048-clock counts at +/-200 mV, with the
transistors' from the sweep.

MODEL_TABLE

One record of 13 ms is one draw of the noise: at tt the model's SNDR over
eight seeds ran from 57.6 to 59.5 dB (session runs, the model's tt
parameters from CI); the bench uses seed 1 at every corner.

Neither stretch row is met: sndr_60 misses by 0.7 to 3.6 dB and sndr_40k
at ss_cold and ff_hot. Over 40 kHz the quantization itself is near 54 dB:
dsp's tests found an ideal beat quantizer with 4.1 MHz/V a half at 51.2 dB
over 40 kHz with its error tonal (HD7 at -54.5 dBc), 65.7 dB over 20 kHz.

A circuit fault that moves the model's figures (the second planted circuit
fault): two slips were tried, each in a copy, model bench at ff_hot
(session runs, with the model's first noise generator, failure 38).

| slip | K at ff_hot | model sndr | snr_pn | caught |
|---|---|---|---|---|
| none (session run) | 9.06 MHz/V | 56.42 dB | 57.50 dB | - |
| in_short pass switches at 0.15 um for 5 um | 8.60 MHz/V | 55.69 dB | 57.50 dB | no |
| R1's fixed segment 1.5 times too long | 6.26 MHz/V | 54.55 dB | 54.38 dB | by snr_pn |

The narrow pass switch raised k3 from 0.21 to 3.8 MHz/V^3 (THD -64 dBc)
and cost only 0.7 dB. R1's long segment cost K a third and 1.9 dB of the
model's SNDR, short of the sndr row but past snr_pn's; it is the planted
fault r1_fixed_segment_long (fails spec:snr_pn, the row that the model
bench prints from ring_noise's measurement).

## Decimation and SNDR measurement

dsp/ reads the FD bitstream file (a header with f_CLK and the clock count,
then one line of four bits a clock; a short, long or garbled file is an
error naming its line), forms D, decimates it with a second-order CIC
(gain 1, the two fill outputs dropped) and measures a tone: a 4-term
Blackman-Harris window (sidelobes under -92 dB), the signal and each
harmonic +/-5 bins, noise from the sixth bin to the band edge with the
floor under the tones interpolated from clean bins nearby, harmonics 2 to
9 folded into 0 to fs/2 counted as distortion where they land in band.
Given the input's phase, a tone more than 90 degrees off is an inverted
polarity and an error. tests/test_dsp.py (53 tests, about 4 s) checks it
on bitstreams from an ideal beat quantizer with known white noise added:
42.26 dB measured against 42.38 dB expected at 0.04 counts rms, 48.34
against 48.33, 53.81 against 54.08, 39.69 against 39.72 over 40 kHz; a
doubled noise power reads 3.1 dB lower, outside the +/-1 dB tolerance.

## The logic and its flow

rtl/gonbeat_dig.sv holds cal_ctrl and the output register (DOUT = FD a
clock later, 0 in reset). flow/ runs it through the kit's stock OpenROAD
flow (ORFS, ihp-sg13g2) with the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty as its corners, 35 % utilisation, clock tree leaves of 8,
the tracks at 0.48 / 0.42 um and no decap fill. The SDC holds CLK at
100 ns, FD arriving up to 65 ns after the rising edge (the FDCs move FD
after falling edges, plus 15 ns allowed for the clock buffer, flip-flop,
XOR and lvl_up), RST_N and the outputs at 20 ns, 0.35 pF on each TRIM
line and 5 % derate both ways. benches/ctrl_flow/run.sh (session run,
signoff sim) gave 320 cells (31 flip-flops), a 142 um square die,
0 violations (65 in the first routing iteration), setup and hold slack of
33.03 and 0.351 ns at the slow corner, 34.06 and 0.121 ns at the fast one
(removal from RST_N), in about 1.5 CPU-minutes. The flow's `make lvs`
fails as installed and is left out; its KLayout DRC, run once by hand,
reports only metal density and coverage rules over the bare block. The
slack uses the flow's one nominal RC set at both corners.

The controller bench (ctrl_rtl) runs gonbeat_dig
against the model: 89 cases, each a parameter set scaled from the model's
tt set, every decision checked against a reference search from the fd
that the logic sees, DONE at edge 80, ERR as the case expects, and the
beat centre within 2.0 +/- 0.3 MHz where ERR is low; its reset test checks
every output for X or Z in reset and 110 edges after. The planted logic
fault (the decision compare `>=` for `>`) made 29 cases fail, all on the
reference search; the beat check alone would not have caught it (0.256 MHz
worst).

### Sleep and the synchronisers

gonbeat_dig now takes SLEEP and drives EN. RST_N asserts at once and is
released through two flops on CLK; SLEEP passes two flops with no reset
(they only hold samples of the pin and fill within the two edges that the
reset release takes). cal_ctrl has three modes: the search, the wake
check and the held code. EN is low in reset and in sleep. Every search
start waits WAKE = 13 clocks with EN and CAL high (1 us for the rings'
start, then three settle clocks), so DONE comes 92 clocks after the
release: 2 for the synchroniser, 13 + 16 + 1 for the first step and 3 x 20
for the others. After a sleep that followed DONE, the wake check counts
16 clocks after its WAKE wait: a count that fails the search's tests
raises ERR with DONE, a sum more than 3 counts from the threshold (one
trim step, 12.8 x 0.21 = 2.69 counts, rounded) reruns the search from
1000, and otherwise DONE rises with the code kept, 32 clocks after SLEEP
falls. A sweep on the model (session run) of 2460 dies that did not move
while asleep, five f_REF settings and beats of 1.40 to 2.60 MHz, read 23
to 29 on wake, so every one kept its code; a threshold of 2 counts would
have rerun 67 of them. The model (model/gonbeat_model.sv) takes EN: its
main rings' phases stop while EN is low, and each ring starts after its
own delay counted from EN's rise.

ctrl_rtl holds 114 cases, with the sleep cases: sleep after DONE at each
corner's parameters, sleep during the search, during its wake wait and
during the wake check, reset while asleep, SLEEP and RST_N changing on,
just before and just after a clock edge (every edge checks each
synchroniser's output against the pin and every output against the
reference, so a split state would show), a dead half after wake, and dies
moved by +/-0.5 MHz while asleep (the search reruns and ends within
0.08 MHz of the centre) or by 0.05 MHz (code kept). The reset test covers
EN. The listed late start (a ring starting 0.7 us after EN) now passes,
since the first count waits for the ring. In a session run the planted
logic fault made 45 cases fail. The flow (session run, benches/ctrl_flow)
gave 427 cells with 41 flip-flops on a 24,874 um2 die, 0 violations, and
slack 0.370 ns (slow) and 0.128 ns (fast). SLEEP and RST_N are constrained
like the old RST_N (20 ns input delay), which only keeps each pin's wire
to its first flop short; EN carries 0.35 pF like a TRIM line.

## Sleep in the circuit

EN low opens a 28 um NMOS switch at the VSS end of each vco's R2, the
replica's bleed leg (its REF is EN), in_short's pass and shorting switches
(their gates are EN and not CAL, EN and CAL) and the replica's own input
switch, a twin of the pass switches, and clk_buf (NAND2 of CLK and EN and
an inverter) stops the 0.75 V clock low. With R1 and R2 open, VTUNE
floats up until the ring NMOS are off and every ring node sits near VDD.

The R2 switch is part of R2 and the calibration tracks it; it must stay
under 0.2 % of R2 at ff_hot and code 1111 (the lowest R2). On the
extracted vco (session runs at the operating point, V(R2B) over the
voltage across R2) the switch drawn at 24 um in 1.75 um fingers took
0.214 %, one 24 um device in the schematic 0.185 %; at 28 um it takes
0.181 % at ff_hot, 0.136 % at tt and 0.107 % at ss_cold. The vco cell
grew from 20,187 to 21,026 um2 with the switch's own row (signoff/vco.toml,
session run: DRC clean, LVS match, beat_code1000 unchanged at 1.852,
1.831 and 1.747 MHz).

The start from sleep is measured on one vco (benches/vco_wake.sp): the
operating point with EN low, in_short open, is the state that a long
sleep leaks into (VTUNE 0.67 to 0.76 V, every ring node within 25 mV of
VDD); EN then rises through a 1.2 V driver. Session runs with five
mismatch samples a corner: 0.032 to 0.047 us at tt, 0.065 to 0.088 us at
ss_cold, 0.020 to 0.027 us at ff_hot, about a CPU-minute a run.

The core's sleep deck (benches/sleep.sp) starts asleep from its operating
point with EN low, wakes at 0.1 us (wake_us from that state), runs 1.8 us
and sleeps again for 2.3 us, with the 10 MHz clock running all along. The
VDD current is averaged over the last 0.7 us and the 0.7 us before; it
still falls as about 1/t, because the rings go on charging each floating
VTUNE (about 1 pF a vco) after EN falls. Session runs, extracted vco:

| corner | sleep_vdd_na (window before) | sleep_pin_na | wake_us |
|---|---|---|---|
| tt | 63.3 (82.1) | 0.0002 | 0.081 |
| ff_hot | 291 (346) | 0.0010 | 0.168 |

An earlier form of the deck (running first, then asleep, then woken,
schematic vco) gave 19.0 nA and 0.330 us at ss_cold. The pins show spikes
of 15 to 20 nA for some 0.2 ns at clock edges, which average out to under
2 pA; the row takes the window's average, the leakage. rshunt is left out
of this deck: its 1 nS on every node would add some 0.3 uA.

The ring's K has its own row in the vco's configuration (benches/vco_k.sp:
the input stepped from 0.20 to 0.40 V through 1 kohm at code 1000), 7 to
10 MHz/V; session runs gave 8.41, 7.69 and 8.95 MHz/V at tt, ss_cold and
ff_hot. Both planted circuit faults are aimed at it: the ring PMOS at the
NMOS size gave 10.23 and 11.31 MHz/V at tt and ff_hot, R1's fixed segment
1.5 times too long 5.80 and 6.20 MHz/V (session runs on copies).

## Failures and fixes

1. **Tap inverter could not take the ring's swing.** Symptom: the tap never
   toggled. Cause: the ring nodes swing between VTUNE and VDD, so a plain
   inverter on VSS sees VGS = VTUNE when off; a cross-coupled restorer with
   a rail-to-rail NMOS pair overpowered its PMOS. Fix: a restorer whose
   pull-down is two NMOS in series, one gated by the ring node itself.
2. **Feedforward resistors stalled the ring.** Symptom: 31 kohm of
   feedforward gave a stable mid-rail point at tt. Cause: at these currents
   the inverters' output resistance is far above 31 kohm. Fix: hundreds of
   kohm, drawn in rhigh to keep the node capacitance down.
3. **Ring devices 4u/0.65u needed too much V*.** Symptom: 0.18 V of
   headroom at ss_cold. Cause: W/L 6. Fix: W/L near 25 at the same area.
4. **Print step set the time step.** Symptom: 3 CPU-minutes a ring. Cause:
   ngspice limits the step to the print step. Fix: `tran 1n T 0 0.2n`.
5. **The ring held A(i) = B(i) at ff_hot.** Symptom: vco_start printed no
   start at ff_hot from the latched common-mode state and from the
   operating point; a 42 mV kick decayed in 30 ns. Cause: at the bcs rhigh
   sheet and 70 C the 114 um feedforward was about 230 kohm, and the 0.5u/1u
   latch had a twentieth of the strength of the PMOS holding each high node.
   Fix, from a sweep of each mechanism alone at ff_hot: feedforward 0.5u x
   57u (170 kohm at tt, 115 at ff_hot) and latch 1.5u/0.32u, together about
   twice what starts the ring. The latched branch still exists at ff_hot
   above 0.63 V but is unstable: the ring leaves it within 0.11 us.
6. **vco_start's 50 us ramp showed nothing.** Symptom: a supply ramp from
   0 V stays on the symmetric branch and can't find a stuck ring, and it
   cost 5 to 11 CPU-minutes. Fix: the quasi-static form of a slow rail: the
   DC solution followed up from 0 V and the latched branch followed down
   from VDD, in 10 mV steps, then a 2 us transient from each point at 0.60
   to 0.80 V. The first-cut ring fails this deck at ff_hot.
7. **Trim unit 2.6x too small.** Symptom: one step was 0.29 % of R, +/-0.22
   MHz of range at ss_cold. Cause: segment lengths computed for 1 um rppd
   drawn 2.2 um wide. Fix: lengths from the measured 2.2 um rppd (117.5 ohm
   per um plus 32 ohm of heads); the unit is 0.95 % of R, since 0.76 % still
   fell short of +/-0.6 MHz at ss_cold. Each switch has a tenth of its
   segment's resistance at the weakest drive (ff_hot, 1.08 V rail).
8. **Ring PMOS flicker.** Symptom: the rings' in-band flicker comes 86 to
   98 % from the ring PMOS. Fix: the PMOS gate area doubled (11.4u/0.45u),
   R1 and R2 scaled by 0.86 and the bleed shortened to re-centre f_REF and
   the beat.
9. **A dead half calibrated without ERR.** Symptom: with one ring stuck the
   search ended at 1111, DONE and no ERR. Cause: ERR looked only at the sum
   of the last step. Fix: ERR also when either half's own count is below 2
   in any step, or the halves differ by more than 5 counts (0.78 MHz; a
   0.2 MHz pair offset with rounding reads 5 at most).
10. **ERR unknown with fd unknown.** Symptom: the reset test found 93
    unknown outputs. Cause: ERR was assigned from a comparison of an X
    count. Fix: the decisions go through if statements, so an unknown count
    keeps the trial bit and raises ERR.
11. **Half limit 3 raised ERR on good dies.** Symptom: 8 sweep runs at
    ff_hot read 2 counts on one half in the first step and still calibrated.
    Fix: half limit 2.
12. **StrongARM flip-flop stuck half-discharged.** Symptom: the saff sat
    20 to 50 ns between states when IN moved at the decision. Cause: once
    IN settled, the losing side had no path to ground. Fix: an always-on
    short between the input pair's drains.
13. **StrongARM and mixer latches slow at ss_cold.** Symptom: 45 ns saff
    settling, and a 47 ns mixer time constant. Cause: the sg13_lv threshold
    is far higher at l = 0.13 um (reverse short-channel effect). Fix:
    long-channel latch devices; a third mixer flop.
14. **Newton failures in the converter decks.** Symptom: decks stopped with
    'timestep too small' at changing nodes, after 10 to 15 iterations a
    point. Cause: the FDCs' sub-fF inner nets and time steps near 1 ns, on
    which Newton diverges (the kit's MOS models have no limiting). Fix: the
    wire load estimates on every net, a 0.25 ns step cap and 1 nS rshunt
    (converter run time, above).
15. **Noise bench: rings sharing one transient.** Symptom: device effects
    wandered 20 to 40 ppm from window to window. Cause: every ring's edges set
    the steps of the others. Fix: one vco a deck; a zero-volt deck stays
    within 4.4 ppm against effects of 30 to 500 ppm.
16. **Gear moves an oscillator's frequency.** Symptom: the reference ring
    ran 400 ppm off with gear at reltol 1e-4, and the PMOS effect was
    lopsided (-329 / +280 ppm). Cause: gear's numerical damping. Fix:
    ring_noise integrates with trap at reltol 1e-5.
17. **A stronger latch and feedforward raised the PMOS's weight.** Symptom:
    SNR_pn fell to 55.5 / 56.0 / 54.5 dB with the start-up fix alone.
    Cause: the PMOS's df/dV_g rose by 24 to 60 %. Fix: failure 8, the
    doubled PMOS gate area.
18. **Layout: tap NMOS sources open.** Symptom: LVS put three source
    strips on their own nets. Cause: the 0.15 um PCell's contact strip starts
    20 nm inside the Activ, where the rail strip started. Fix: rail strips
    overlap the device by 0.2 um.
19. **Layout: bleed node shorted to VSS.** Symptom: LVS put one bleed rppd
    end on VSS. Cause: a p+ bar ran through the switch row. Fix: the bars
    stop above the channel.
20. **Layout: DRC on contacts, vias and pins.** Symptom: 134 Cnt.b, 16 V1.a,
    one V1.b, 8 Pin.f_M2 and 2 M2.d errors. Causes: guard bars placed
    contacts where they cross the frame; drain stripes 0.13 um apart each
    landed a via; rounding left a second guard bar; pins overhung their
    tracks, and some tracks were under the least area. Fix: each in the
    generator.
21. **Layout: ring 5.5 % slow at tt.** Symptom: the extracted ring ran 5.5 %
    slow. Cause: ring tracks 0.6 um apart put 15 to 20 fF of wiring on each
    ring node. Fix: a 1.0 um pitch in the ring channel (12.5 to 15.3 fF).
22. **Layout: spurious junction on VTUNE.** Symptom: a dummy NMOS with every
    terminal on VTUNE was extracted with a 126 um2 junction (about 0.2 pF).
    Cause: Magic gives a shorted device its node's whole Metal1 area. Fix:
    NMOS dummies tied to VSS.
23. **Resolution benches: measures printed as figures.** Symptom: signoff
    read every .meas result as a figure. Fix: the measures write to
    /dev/null; a failed one still voids the run.
24. **Resolution benches: nodesets did not hold the latches.** Symptom: the
    first stop fired at t = 0. Cause: the operating point put stage A's
    slave in the other state. Fix: .ic on the slave nodes.
25. **A printed note voided the converter's figures.** Symptom: signoff
    counted no value at tt. Cause: the bench had printed a note of a rerun.
    Fix: reruns go to reruns.txt in the run folder.
26. **Extracted vco twice as slow.** Symptom: vco_beat took 82 CPU-seconds
    on Magic's extraction against 42 on the schematic (214 under Sparse).
    Cause: Magic writes every finger and dummy as a device, 233 against 104,
    and the coupling capacitors fill in Sparse's factors. Fix: KLU, and
    layout/reduce.py merges the fingers as m copies (44 s). Written as one
    device with ng fingers instead, the ring ran 7 % fast: PSP's nf changes
    the junction and overlap capacitances that the extraction already holds.
27. **One ring device stood for sixteen.** Symptom: on the extracted vco
    snr_pn at ff_hot fell from 57.3 to 56.6 dB with the A2 devices' slopes,
    and every PMOS ran between -5.4 and -8.6 MHz/V on the schematic too.
    Cause: the nodes are unlike: the devices that drive the tapped nodes
    (A0, B0, A4, B4) are the most sensitive, those that drive odd nodes the
    least. Fix: ring_noise counts all 48 ring devices, each by its own slope.
28. **A recovered operating point read as an error.** Symptom: beat_mc and
    ring_noise runs stopped on 'singular matrix' on the extracted vco,
    whose bleed leg is a chain of rppd pieces left floating when REF is off.
    Cause: the warning printed on stderr lands inside other lines, so the
    bench's pattern for the recovered case missed it. Fix: a run is
    recovered when every gmin stepping it started completed; a failed one
    is an error.
29. **StrongARM regenerating in weak inversion.** Symptom: fdc_res missed at
    ss_cold in three of ten samples (worst -5.84 ns). Cause: at the balance
    the cross-coupled NMOS and PMOS carry the same current, and at 0.70 V
    and 0 C their thresholds add to more than the supply: tau 2.04 ns, and
    sizing reaches only 1.5 ns. Fix: long always-on PMOS loads on OA and OB
    set the current at the balance (tau 0.84 ns), with smaller latch pairs.
30. **K +20 % left the drift row at the edge.** Symptom: drift_beat_low
    0.508 MHz at ff_hot (3 samples), 0.443 MHz at K +17.5 %. Cause: a fast
    die's beat at a held code falls 11 % from 0 C to 70 C, more below code
    1000 where the hot steps grow, and K adds to that loss at +100 mV. Fix:
    K +15 % and the bleed lengthened to 849 um, so that the cold search
    ends on a higher code.
31. **Full-size R1 switches did not fit the cell.** Symptom: layout/vco.py
    stopped with "the switch row is wider than the cell". Cause: the R1 LSB
    switch at 31.2 um needs an eighth finger. Fix: 3.5 / 7 / 14 / 28 um,
    about a tenth of each segment at ff_hot.
32. **Icarus took no array into a function.** Symptom: "Subroutine ports
    with unpacked dimensions are not yet supported" for the model's
    coefficient arrays. Fix: one function a ring on the module's arrays.
33. **Parameter names compared as strings read nothing.** Symptom: vvp
    stopped with "%cmp/u operand width mismatch" on every parameter line.
    Cause: $fscanf's %s into a string variable and a case on it. Fix: the
    name read into a 16-character vector.
34. **The model's noise looked 1.9 dB low.** Symptom: the model's phase
    read without quantization gave 60.5 dB where ring_noise's fit gave
    58.6 dB. Cause: the fit was integrated from 76 Hz, the measurement
    counts noise only above its lowest bins (some 400 Hz), and a third of
    the in-band flicker lies below. Fix: the fit over the measurement's own bins.
35. **Held-input counts judged at the wrong code.** Symptom: at ss_cold
    the model's counts read 1.1 from the transistors'. Cause: the model
    calibrated to code 1011, the transistors' search to 1010 (a count on
    the threshold, with noise), and the check took the transistors' code.
    Fix: the expectation at the model's code through scale(code).
36. **A controller case changed with its place in the list.** Symptom:
    the listed miss and one worst case did not repeat once placed in the
    bench. Cause: the model's noise ran on through every case. Fix: each
    case restarts the model with its own seed.
37. **CIC through BLAS on every core.** Symptom: cic2 took 0.12 CPU-s on
    several cores for half a million samples. Cause: a matrix-vector
    product through multithreaded BLAS. Fix: element-wise products and
    sums, 0.004 s on one thread.
38. **A planted fault's run stopped on the model's noise check.** Symptom:
    in CI (commit 0c53b10) the model bench under r1_fixed_segment_long
    stopped at ss_cold: the model's phase read without quantization was
    1.9 dB noisier than ring_noise's fit, against a 1.5 dB tolerance, so
    signoff could not judge the fault. Cause: two. The model's xorshift64
    generator, with Box-Muller on consecutive pairs, gave white noise whose
    power over the band moved by some 16 % rms from seed to seed (eight
    seeds at tt, white part alone), against about 5 % from splitmix64; and
    an SNR compared with a fixed tolerance leans on the few lowest bins,
    where one record holds little of the flicker. Fix: splitmix64, and the
    check is now the mean over the noise bins of each bin's power over the
    fit's (through the CIC's droop), held within three standard deviations
    of one record (each bin exponential, neighbours correlated through the
    window): at tt over eight seeds the mean moved -0.63 to +0.72 dB against
    a band of -1.78 to +1.26 dB.
39. **The listed late-start miss passed after the generator changed.**
    Symptom: late_n_window0_unseen passed (the bench counts that as a
    failure). Cause: its miss hung on one noise sequence: one count more in
    the first window cleared the MSB, as it should. Fix: the case runs
    quiet, with a pair offset of 0.2 MHz for 0.1, which shows the late
    start alone: +0.46 MHz with no ERR.
40. **A planted fault's build failed in the kit's PCell library.** Symptom:
    in CI (commit d28781f) r1_fixed_segment_long's `make reduced` stopped
    in layout/vco.py with "No such file or directory:
    '/tmp/via_stack_code_pre.py'". Cause: the PCell library writes that
    file in the temporary folder and deletes it, and signoff built the two
    circuit faults' layouts at once. Fix: `make layout` gives each build its
    own temporary folder.
41. **The drawn sleep switch took too much of R2.** Symptom: 0.214 % of R2
    at ff_hot and code 1111, over 0.2 %. Cause: the short fingers that keep
    the switch row low conduct less than one wide device of the same
    width (0.185 %). Fix: 28 um, 0.181 %.
42. **A ring with its input held did not sleep.** Symptom: in the first
    vco_wake deck, VIN held at 0.30 V through 1 kohm, VTUNE stayed near
    0.43 V with EN low and the ring kept running at tt. Cause: R1 to a
    driven input drains VTUNE; only in_short's open pass switch lets it
    float. Fix: the deck drives VIN through in_short, as the core does.
43. **A runaway die passed the ERR limit.** Symptom: ctrl_rtl's runaway
    case (a beat near 4.5 MHz at every code) ends at 0000 with ERR low, now
    a listed miss. Cause: an FDC takes at most one transition a clock, so
    near 4.5 MHz the counts read 47 to 53, not about 58, and the last
    count (47 or 49 with the noise draws) can fall inside the limit of 48.
    It was marginal before: the old logic fails it with another bench
    seed. Not mended: a test for a search that ends at 0000 more than a
    step above the threshold (or at 1111 below it) would change ERR's
    definition.
44. **The worst-beat cases had moved.** Symptom: with the WAKE wait, the
    controller bench's worst low and high cases were no longer the worst.
    Fix: the sweep that chose them (7260 cases, no ERR) was rerun and its
    new worst cases put in; the worst is -0.285 MHz at ff_hot.
45. **SLEEP left untimed failed the flow's setup check.** Symptom: with
    SLEEP declared a false path, the first synchroniser flop's D pin
    showed as unconstrained. Fix: SLEEP is constrained like RST_N.
46. **The model gave an FD edge in sleep.** Symptom: a parameter restart
    while EN was low zeroed the ring phases and gave one edge. Fix: a
    restart while asleep leaves the phases alone.
47. **The calibration deck's operating point needed source stepping.**
    Symptom: the converter's calibration deck, which starts with EN low,
    stopped the bench on "Dynamic gmin stepping failed". Cause: with R1
    and R2 open each VTUNE hangs on the rings' subthreshold currents and
    rshunt alone, and both gmin steppings failed before source stepping
    found the point. Fix: benches/spicerun.py takes an operating point as
    found when every solve that started stepping ended with a stepping
    completed (gmin or source); a stepping that failed outright still
    fails the run.
48. **ngspice's stop condition ended the deck with a convergence message.**
    Symptom: with `stop when` DONE and CAL, the calibration deck printed
    "Too many iterations without convergence" at the stop, and linearize
    filled the rest of the interval to tstop. Fix: the deck runs to a
    fixed end one clock after the search's last decision, which the bench
    computes from cal_ctrl's WAKE, SETTLE and WINDOW.
49. **The INL bench's repeat figure looked misprinted.** Symptom: signoff
    would not judge repeat_ppm = 0.0003 against its 2 ppm limit ("seems
    not to be printed in ppm"). Cause: after the sleep switch the repeated
    point agreed to well under a thousandth of a ppm at tt. Fix: the bench
    gives as_printed for repeat_ppm.

## Open limits

- A runaway die near 4.5 MHz at every code can end the search at 0000
  with ERR low (Failures and fixes, 43); the controller bench keeps it as a
  listed miss.
- The stretch rows sndr_60 and sndr_40k are not met (The real-number
  model).
- Both halves aliased in their mixers agree with each other, so ERR stays
  low; the alias rule (f_REF >= 13 MHz at ss_cold, beat <= 3.5 MHz) is what
  prevents it.
- One ring with its tune network draws 14.1 uW at tt against 11 uW in the
  power budget (ring_noise on the extracted vco): the doubled PMOS adds some
  20 % of node capacitance at a frequency that f_REF >= 13 MHz at ss_cold
  fixes. The power row (50 uW) is met with 45.5 uW.
- snr_pn holds at ff_hot by 0.5 dB, and K cannot rise further without
  the drift row (Input gain); the next reserve is a lower f0 with a
  double-edge mixer.
- The converter bench costs about 60 CPU-minutes a corner at tt, over the
  25 minutes of wall time a corner that the budget allows on a loaded
  machine (README, run times).
