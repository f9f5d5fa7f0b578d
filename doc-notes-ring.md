## Ring VCO: start-up, trim unit and PMOS area

Unless a bench is named, the figures below come from session runs of one
`vco` deck a point: VIN 0.30 V, 10 fF on each tap, a differential start,
0.1 us of settling and a 0.3 us window, 1 ns print step with 0.2 ns maximum
step, gear with reltol 1e-4, and the corner's model lines as `signoff sim`
writes them. The beat is the main ring at VIN 0.30 V minus the replica
(code 1000, REF high) of the same corner. These decks were not kept.

### Ring held A(i) = B(i) at ff_hot

Symptom: at ff_hot the ring stayed in the latched common-mode state (even
nodes 0.46 V, odd nodes 0.76 V) from the .ic start, and a 42 mV
differential kick decayed. vco_start printed start_ic_us = 2 (no start).

Cause: with the kit's rhigh at its bcs sheet and 70 C, the 0.5u x 114u
feedforward resistor is about 230 kohm, and the 0.5u/1u latch NMOS has about
a twentieth of the strength of the ring PMOS that holds each high node. The
inverters keep their rails against both. A DC sweep of the supply, followed
down from the latched state, shows that branch from 0.48 V up to 0.80 V,
and the ring stays on it at 0.70 and 0.80 V (vco_start, old ring, session
run at ff_hot).

Each mechanism was swept alone at ff_hot with the 8u/0.32u PMOS, from the
latched pattern with nothing to break the A/B symmetry but numerical
residue (start: the third rising edge of PH0):

| feedforward (rhigh 0.5u wide) | latch NMOS | start |
|---|---|---|
| 114u (337 kohm at tt) | 0.5u/1u | none in 1 us |
| 114u | 1u/0.32u | none in 1 us |
| 114u | 1.5u/0.32u | 0.24 us |
| 114u | 2u/0.32u | 0.15 us, f 7 % lower |
| 92u (270 kohm) | 0.5u/1u | none in 1 us |
| 73u (215 kohm) | 0.5u/1u | 0.10 us |
| 57u (170 kohm) | 0.5u/1u | 0.10 us |
| 37u (110 kohm) | 0.5u/1u | 0.07 us, f 10 % higher |

A latch above about 2u/0.32u slows the ring (4u/0.32u: 23 % lower
frequency), and the first cut's notes record that 31 kohm of feedforward
gave a stable mid-rail point at tt.

Fix: rhigh 0.5u x 57u (about 170 kohm at tt, 115 kohm at ff_hot, 225 kohm
at ss_cold) and a 1.5u/0.32u latch. With the final 11.4u/0.45u PMOS the
feedforward alone starts the ring at ff_hot in 0.12 us, and the latch
alone nearly does (0.77 us with the 114u resistor). Together they give
about twice the feedforward conductance that starts the ring, and the
resistor stays more than five times the 31 kohm that stalled it at tt.
The latched branch still exists at ff_hot (from 0.63 V up), but it is
unstable: the ring leaves it in under 0.11 us. The feedforward raises the
frequency by some 3 % at a given current, and the inverters still set the
stage delay.

### vco_start: quasi-static supply rise

The 50 us ramp was neither the 1 ms ramp nor quasi-static, and cost 5 to
11 CPU-minutes a corner. The deck now holds all sixteen ring nodes through
the operating point and releases them at t = 0, and runs 2 us transients:

- ic: even nodes at VDD, odd nodes at 0 V (the latched common-mode pattern);
- op: the plain operating point (the symmetric mid-rail point);
- up: the DC solution followed up from 0 V in 10 mV steps, at 0.60, 0.65,
  0.70, 0.75 and 0.80 V (up to the corner's VDD), each at its own supply;
- down: the latched branch, followed down from VDD from the latched
  pattern, at the same points, where that branch exists.

A DC sweep from 0 V alone stays on the symmetric branch, which never
latches, so it cannot show a stuck ring: the down sweep does. start_ic_us
is the later of ic and op. start_ramp_us is the latest of the up and down
points inside the supply range (0.70 V up). Points below 0.70 V are printed
only: at ss_cold the ring needs 0.65 us to start at 0.60 V. The first-cut ring fails this deck at ff_hot (start_ic_us = 2,
start_ramp_us = 2), so the deck sees the fault. The 1 ms ramp itself was
not run.

### Trim unit

Symptom: one code step was 0.29 % of R, giving +/-0.22 MHz of beat at
ss_cold against the +/-0.6 MHz that the trim must cover.

Cause: segment lengths were computed for 1 um wide rppd and drawn 2.2 um
wide (the R1 MSB, 35.1 um, was 4.2 kohm instead of 9.1).

Fix: lengths from the 2.2 um rppd on transistors at tt, R = 117.5 ohm per um
plus 32 ohm of heads a segment (fitted from 10, 100 and 1000 um
instances). At 0.76 % of R a unit still fell short (+0.56 / -0.59 MHz at
ss_cold), so the unit is 0.95 % of R at code 1000. Each switch has a tenth
of its segment's resistance at ff_hot with 1.08 V on the gate and 0.47 V
on the source (Ron x W = 3.1 kohm um there, 0.74 kohm um with the source
at 0 V), and the widths double from MSB to LSB so that the ratio holds for
every bit. Each segment is one rppd instance.

### PMOS gate area and re-centring

The PMOS is 11.4u/0.45u (5.13 um2, W/L 25.3), twice the 8u/0.32u gate area.
At the old tune network the frequency fell 14 to 18 % (f_REF 12.1 MHz at
ss_cold): the charge per cycle and node, I / (16 f V*), rose from 87 fF to
about 104 fF at tt. R1 and R2 were scaled by 0.86 at a fixed ratio
(129 kohm and 18.92 kohm at code 1000, ratio 6.82), and the bleed leg was
shortened to 785 um for a 2.0 MHz beat centre. The feedforward now carries
about twice the current of the first cut, and rhigh's flicker coefficient
is some ten times rppd's, so the noise bench should count it with the ring
devices.

### Frequency plan

Code 1000, VIN 0.30 V; K from VIN 0.25 to 0.35 V; the steps are those of
one half's beat between neighbouring codes.

| corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_main | 24.56 MHz | 15.29 MHz | 37.25 MHz |
| f_REF | 22.55 MHz | 13.29 MHz | 35.39 MHz |
| beat centre | 2.006 MHz | 2.001 MHz | 1.861 MHz |
| K | -7.33 MHz/V | -6.75 MHz/V | -7.70 MHz/V |
| beat at code 0 / 15 | 0.965 / 3.020 MHz | 1.327 / 2.652 MHz | 0.419 / 3.273 MHz |
| step, least to largest | 0.126 to 0.152 MHz | 0.080 to 0.097 MHz | 0.169 to 0.212 MHz |
| VDD current, main ring | 17.78 uA | 11.14 uA | 27.01 uA |
| VDD current, replica | 18.08 uA | 11.51 uA | 27.25 uA |
| V* (VDD - VTUNE), main | 0.436 V | 0.471 V | 0.391 V |
| start_ic_us, start_ramp_us | 0.112, 0.112 | 0.231, 0.231 | 0.081, 0.108 |

The step grows with the code (R falls), by about 20 % from code 0 to 15,
and the MSB step is some 5 % smaller than its neighbours. Beat by code:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.965 | 1.091 | 1.218 | 1.347 | 1.475 | 1.608 | 1.741 | 1.877 | 2.006 | 2.146 | 2.286 | 2.430 | 2.572 | 2.719 | 2.868 | 3.020 |
| ss_cold | 1.327 | 1.407 | 1.489 | 1.571 | 1.656 | 1.740 | 1.827 | 1.913 | 2.001 | 2.089 | 2.180 | 2.271 | 2.365 | 2.458 | 2.554 | 2.652 |
| ff_hot | 0.419 | 0.596 | 0.773 | 0.955 | 1.131 | 1.317 | 1.503 | 1.692 | 1.861 | 2.055 | 2.252 | 2.453 | 2.649 | 2.857 | 3.061 | 3.273 |

Start-up figures are from `signoff sim signoff/gonbeat.toml vco_start` at
each corner. With three mismatch samples at ff_hot (`--samples 3`)
start_ic_us is 0.048 to 0.052 and start_ramp_us 0.054 to 0.080. The deck
costs 1.7, 1.0 and 3.8 CPU-minutes at tt, ss_cold and ff_hot.

vco_inl on the new cell (`signoff sim`, one corner each): inl_pct 0.028 /
0.0028 / 0.060 % and repeat_ppm 3.02 / 0.68 / 0.30 at tt / ss_cold /
ff_hot; inl_lowrail_pct 0.029 % at ss_cold. The cubic term of the
single-ended curve is some 0.2 to 0.3 kHz at +/-100 mV, and the residue of f_diff
alternates in sign from point to point (+/-0.8 kHz at tt, +/-1.9 kHz at
ff_hot), so the INL figures at tt and ff_hot measure the bench's numerics,
not the curve.

### Power over the ring budget

One ring with its tune network draws 13.3 uW from VDD at tt (17.78 uA),
against 11 uW a ring in the power budget. The first cut was already at
11.9 uW (15.9 uA). The doubled PMOS adds about 20 % of node capacitance,
and f_REF >= 13 MHz at ss_cold fixes the frequency. The taps take 1.2 uA of
the 17.8 (the same ring without them draws 16.6 uA and runs 2.5 % faster),
so the ring and tune network alone are about 12.1 uW at 24.6 MHz. The three
rings together are about 4 uW above the first cut, which measured 37.3 uW for
the whole converter at tt.
