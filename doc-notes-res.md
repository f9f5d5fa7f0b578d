# Sampler resolution notes (mixer_res, fdc_res), for the design notes

Two deck benches judge how long the two asynchronous samplers of the
converter take to resolve a sample that lands on their clock edge, against
the time that the next register leaves them. Both run at every corner and
in 10 mismatch samples a corner (rows mixer_margin and fdc_res_margin).

## What the benches do

| bench | sampler | balanced edge | resolution time | time it has |
|---|---|---|---|---|
| mixer_res | dff_mix stage A | D edge bisected onto the rising replica clock edge, 40 halvings of a bracket of half a replica period | rising CLK (50 %) to the last time stage A's output SB1 is inside 20..80 % of VDD | one replica period, less stage B's setup |
| fdc_res | the StrongARM flip-flop in fdc | IN edge bisected onto the rising 10 MHz clock edge, 40 halvings of a 16 ns bracket | rising CLK (50 %) to the last time the sampler output S is inside 20..80 % of VDD | the clock high phase at the fdc pin, less flip-flop A's setup |

Each figure is the worse of the two edge directions (D or IN rising and
falling). The resolution time is the longest seen in any run of the search.
A run that ends with the output still in the band counts its whole length,
so a sample that never resolves gives a negative margin.

Sources and loads are those of the core:

- mixer_res first runs the replica (the vco cell at VIN = 0.30 V, code 1000,
  REF high) for 0.6 us and takes f_REF from four periods, with each tap
  loaded by 15 fF and two mixer clock inputs. It also takes the swing, the
  20..80 % edges and the duty of ring node A0. The sampler runs then leave
  the ring out and drive a copy of the tap restorer, inverter and dummy of
  ring_vco with those ring-node edges, once for CLK (period 1/f_REF) and
  once for D (one edge). CLK carries 15 fF and a second mixer's clock
  inverter, D carries 5 fF and a second mixer's D inverter, and Q drives an
  FDC input (its inverter and a StrongARM held in precharge).
- fdc_res drives the fdc clock from a 10 MHz 1.2 V source through drv12 and
  the clock buffer of gonbeat_core (CLK 10 fF, CLKB 1 fF, CLKL 15 fF), with
  the clock pins of the other three FDCs as gate loads. IN is the Q of a
  real dff_mix, whose clock edge is the bisected one (its stages hold the
  new value in A and B and the old one in C, so Q moves on that edge). FD
  drives a lvl_up on the corner's 1.2 V rail.

Setup. Stage B of the mixer cannot be given a late input without a
metastable stage A, so its setup is taken as stage A's own: after the
balance search, ten more halvings find the latest D that stage A still takes
with a clock-to-Q at most 10 % over that of a clean sample, and the setup is
the time from D's inverted copy at stage A's master (DB, which stands where
SB1 stands for stage B) leaving the band to the clock edge. Flip-flop A of
the fdc is measured in place: with IN early, ten halvings shorten the clock
high phase until A's clock-to-Q from the falling edge grows 10 %, and the
setup is the time from S leaving the band to that falling edge. Where A
still takes S from the shortest pulse tried (ten halvings of the width), the
figure is a bound and the deck says so.

Each search run stops as soon as its outcome is known: stage A's output at
the new rail, or back at the old one once the master has resolved (MB1
beyond 10 or 90 % of VDD) or once the slave has closed; the StrongARM
resolved either way with S at its rail; flip-flop A at its new level.

## Results

Runs of 2026-12-20 on this machine. Nominal: `signoff sim
signoff/gonbeat.toml BENCH --corner C --samples 0`. Samples 1 and 2: `signoff
sim ... --samples 2`. Samples 3 to 10: ngspice on signoff's own sample deck
with the seed changed, which is the deck that `--samples 10` writes. Margins
in ns.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| mixer_margin, nominal | 33.57 | 52.48 | 22.22 |
| mixer_margin, least of 10 samples | 32.20 (sample 3) | 9.25 (sample 9) | 21.81 (sample 7) |
| fdc_res_margin, nominal | 42.78 | 30.81 | 45.00 |
| fdc_res_margin, least of 10 samples | 41.98 (sample 5) | -5.84 (sample 5) | 43.47 (sample 10) |

mixer_margin is met in every run. fdc_res_margin misses at ss_cold in
samples 1, 5 and 6 (-1.12, -5.84 and -0.91 ns); the other seven samples give
2.8 to 31.0 ns.

| run | edge | resolution (ns) | time it has (ns) | setup (ns) | margin (ns) |
|---|---|---|---|---|---|
| mixer_res, ss_cold, sample 9 | D falling | 63.26 | 72.51 | -0.16 | 9.25 |
| mixer_res, ss_cold, sample 9 | D rising | 39.45 | 71.55 | 0.79 | 32.10 |
| mixer_res, tt, nominal | D falling | 8.15 | 41.72 | -0.11 | 33.57 |
| mixer_res, ff_hot, nominal | D falling | 3.55 | 25.77 | -0.04 | 22.22 |
| fdc_res, ss_cold, sample 5 | IN rising | 55.51 (run ended in the band) | 49.68 | 0.84 | -5.84 |
| fdc_res, ss_cold, sample 1 | IN falling | 52.04 | 50.92 | -0.51 | -1.12 |
| fdc_res, ss_cold, sample 6 | IN falling | 51.23 | 50.33 | 0.07 | -0.91 |
| fdc_res, ss_cold, nominal | IN falling | 19.55 | 50.36 | 0.10 | 30.81 |

f_REF measured by mixer_res (nominal): 24.04 MHz at tt, 13.80 MHz at
ss_cold, 38.86 MHz at ff_hot. Ring node A0 swings 0.30 to 0.77 V at tt with
20..80 % edges of 3.4 ns rising and 1.2 ns falling (0.21 to 0.72 V, 5.4 and
1.9 ns at ss_cold).

## Failures and findings

1. **The search reaches the simulator's floor before 40 halvings.** Symptom:
   the resolution time grows by about tau ln 2 a halving and then stops
   growing, or jumps at random, after 15 to 25 halvings. At tt (mixer, D
   rising) it grew from 2.93 ns at 0.63 ps from the balance to 3.60 ns at
   2.4 fs and then stayed at 3.63 ns. At ss_cold (fdc, IN falling) it
   reached 15.9 ns at 0.49 ps and then moved between 14.3 and 19.6 ns. Cause:
   a data edge a few femtoseconds (tt) to some 0.3 ps (ss_cold) from the
   balance changes the latch's start by less than the integration error of
   gear at reltol 1e-4, so deeper halvings only follow that error. The
   printed figure is then the hang at the floor, not at 2^-40 of the
   bracket, and it moves with small changes to the deck: mixer_res at
   ss_cold nominal printed 55.7 ns and then 12.4 ns for D falling when the
   ring-node ramp estimate moved by 1 ps. A deck with reltol 1e-6, abstol
   1e-15 and vntol 1e-9 went the whole way for the fdc (50.8 ns at halving
   40, ss_cold nominal, IN falling, margin about -0.4 ns, 161 CPU seconds
   for that one direction) but not for the mixer (22.1 ns from halving 22
   on, ss_cold nominal, D rising). Open: the figures are optimistic wherever
   the floor comes early. Carrying the growth a halving, measured over the
   clean halvings, on to halving 40 would remove the dependence on
   numerics; the benches do not do it.
2. **The StrongARM does not resolve a 40-halving sample at ss_cold.**
   Symptom: three of ten mismatch samples miss at ss_cold (samples 1, 5
   and 6). In sample 1 (IN falling) the deepest runs sat with OA = OB =
   0.31 V and DA, DB at 4 mV from 4 ns to about 44 ns after the clock edge,
   then diverged at about 1.7 ns a factor e. In one run S left the band at
   52.0 ns, after the 50.4 ns high phase; in three others the precharge came
   first and S stayed at its old rail. In sample 5 (IN rising) S was still
   in the band 5 ns after the falling edge. Cause: at the balance both latch
   pairs of saff sit in weak inversion (0.31 V on the NMOS gates over
   sources at 4 mV, 0.39 V on the PMOS gates), so the regeneration time
   constant is near 2 ns, and 40 halvings of a 16 ns bracket ask for 28 time
   constants. The nominal corner and the seven other samples pass with
   searches that met the floor early (item 1); the nominal deck with tight
   tolerances misses as well. Open, in the block (not changed here): the
   latch's regeneration at ss_cold.
3. **The mixer's hang runs past the falling clock edge.** At ss_cold the
   master's hang is cut by the falling edge (some 33 ns after the rising
   one) and the slave, closing on an undecided value, carries on: stage A's
   output left the band up to 63.3 ns after the edge (sample 9, D falling)
   against 72.5 ns. The margin is met in every run and is thinnest at
   ss_cold (9.3 ns), where item 1 also applies.
4. **The output of stage A hides the late side.** On the late side of the
   balance SB1 never enters the band, since the master's balance point maps
   above 80 % of VDD at SB1. Those runs are stopped on the master (MB1 back
   at its old rail after a clean clock-to-Q) instead of after the falling
   edge, which cut the run time by 10 to 15 %.
5. **Nodesets did not hold the latches.** The operating point put stage A's
   slave in the state of the other D level in the falling-D direction, so
   the first stop fired at t = 0. Fix: .ic on the slave nodes (held during
   the operating point), as the converter decks do.
6. **A rise time from two edges.** At tt the 20..80 % ring-node rise came out
   -64 ns, the two crossings taken on different edges. Fix: both crossings
   after the preceding falling 50 % crossing.
7. **Measure results printed as figures.** ngspice prints every .meas result
   as "name = value", which signoff reads as a figure. Fix: the measures
   write to /dev/null; a failed one still prints its error and voids the run.
8. **Flip-flop A's setup is about zero.** Its master closes on the local
   clock, two inverters after CLKL, so it still takes S up to 0.5 ns after
   the falling edge of CLKL (setup -0.5 to +0.7 ns at ss_cold). At ff_hot it
   takes S even from the shortest clock pulse, and the setup printed there
   is a bound.

## Run time

CPU seconds of one run, both edge directions, measured with /usr/bin/time.
Nominal runs were made two at a time; the sample runs shared the machine
with other work, which stretched some of them.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| mixer_res, nominal | 64 | 48 | 61 |
| mixer_res, samples 3 to 10 | 53 to 98 | 56 to 84 | 59 to 81 |
| fdc_res, nominal | 105 | 92 | 83 |
| fdc_res, samples 3 to 10 | 88 to 139 | 96 to 116 | 83 to 94 |

With 10 samples at three corners each bench costs some 30 (mixer) and 50
(fdc) CPU-minutes a CI run.

The hand-run block benches (benches/blocks/dff_mix_tb.sp, fdc_tb.sp) stay:
they check edge counts, power, clock-to-Q and FD read timing, which the two
new benches do not.
