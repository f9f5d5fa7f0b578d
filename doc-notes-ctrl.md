# Controller notes (cal_ctrl), for the design notes

Figures come from the ctrl_rtl bench (`bash benches/ctrl_rtl/run.sh`, Icarus
13, no corners) and from sweeps run by hand with the bench's own beat source
and reference search, which were not kept. "Sweep" below means 3 corners x 4
weight sets x centre 0 to 15 by 0.1 (weight units, reachable centres only) x
pair offset 0, +/-0.17 and +/-0.2 MHz x 8 phase pairs x 2 replica phases,
through the replica's sampling edges.

## ERR rule

ERR rises with DONE, on the 80th edge after release as before, when any of
these held in any of the four steps:

| rule | limit | what it catches |
|---|---|---|
| one half's count (FD0 + FD1, or FD2 + FD3) | below 2 (0 or 1 transitions in 16 cycles) | a dead or stuck half, a ring that runs during only part of the search |
| the two halves' counts apart | more than 5 | a half aliased in its mixers, a dead half beside a running one, a broken pair |
| sum of the last step (as before) | below 8 or above 48 | both halves dead, runaway or slow beat |

The limits have these reasons:

- Half limit 2. In a die whose centre the trim can reach, the lowest trial
  beat of a half is 0.57 MHz. That case has the centre at code 15 at ff_hot
  with the 0.19 MHz step, so trial 1000 sits 7 steps low, less half of a
  0.2 MHz offset. That is 3.6 counts. A half's count can round down by up
  to 2, because its I and Q channels each keep a whole count, so it still
  reads at least 2. A dead half reads 0. In the sweep, the lowest half count
  of any reachable die was 3.
- Spread limit 5 (0.78 MHz). Both halves are sampled by the same replica
  edges (R0 for I, R90 for Q) and counted over the same clock window. Their
  difference is therefore 6.4 x (f_N - f_P) plus the four channels' whole-count
  rounding, which is under 4 in total. With the design's 3-sigma pair offset
  of 0.2 MHz that is under 5.3, so 5 at most. With the measured +/-0.17 MHz
  it is 5 at most as well. The limit never trips for an offset below 0.31 MHz
  (1.8x the measured offset), and in the sweep a good die never read more
  than 3. The limit always trips for halves more than 1.4 MHz apart, and in
  the bench's cases it tripped at 1.3 MHz.

## Threshold from the measured step

A bit is cleared once the whole-number count passes THRESHOLD + 0.5, and the
search ends up to one step below that point. The switching point is therefore
put half a step above the 2.0 MHz centre: THRESHOLD = floor(12.8 x (2.0 +
step / 2)). The step is STEP_MHZ in rtl/cal_ctrl.sv, one line, set to the
largest measured step: 0.19 MHz a code at ff_hot (0.25 MHz per 1 % of R x
0.76 % of R a code). That gives 26, and 26 holds for any step from 0.063 to
0.218 MHz. The bench takes the step from the controller and derives its
reference threshold by the same rule.

| threshold | ss_cold (0.08) | tt (0.13) | ff_hot (0.19) | worst |
|---|---|---|---|---|
| 26 (from the step) | -0.120 .. +0.182 | -0.221 .. +0.190 | -0.247 .. +0.179 | 0.247 MHz |
| 27 (the first cut's) | -0.043 .. +0.288 | -0.091 .. +0.278 | -0.171 .. +0.266 | 0.288 MHz |

The table gives the final mean-beat error in MHz over the sweep. No
reachable die raised ERR at either threshold.

## Failures met

1. **A dead half calibrated without ERR.** Symptom: with the P ring stuck
   and N running, the search ended at 1111 with a last count of 16 to 21,
   DONE and no ERR. Run against the present bench, the first cut's logic
   (with threshold 26) fails the 14 cases of a dead half, an aliased half,
   a late ring or a broken pair, with ERR 0 in each. Cause:
   ERR looked only at the sum of the last step. Fix: the half and spread
   rules above, checked at every step and held to the end of the search.
2. **Threshold 27 sat high with the resized trim step.** Symptom: the
   sweep put the final beat up to +0.288 MHz at ss_cold. Cause: 27 was set
   for a 0.3 MHz step. Fix: the threshold follows from the measured step
   (26), which gives a worst error of 0.247 MHz.
3. **ERR unknown after reset with fd unknown.** Symptom: the new reset test
   found 93 unknown outputs with the first cut's logic. ERR was X after DONE
   whenever fd was X or Z. Cause: ERR was assigned from a comparison of the
   X count. Fix: the ERR and trim decisions go through if statements. An
   unknown count keeps the trial bit and raises ERR, so reset_unknowns = 0.
   A synthesized netlist (Yosys, generic gates) passes all 91 cases. With fd
   held at X, its outputs go X, as any X-accurate netlist must.
4. **Half limit 3 raised ERR on dies that calibrated.** Symptom: 8 runs of
   the first sweep at ff_hot read 2 counts on one half in step 0. Those dies
   still ended within 0.26 MHz. Cause: at steps of 0.91 nominal, their centre
   lay beyond code 1111, so trial 1000 beat near 0.45 MHz a half. The
   rounding took up to 2 more counts off. Fix: half limit 2.

## Limits of the rule (not fixed)

- **A ring that starts a few edges into the first window.** The ring loses
  fewer counts than the spread limit must allow, so ERR stays low while
  step 0's decision is wrong. Swept over start edges 4 to 19 and reachable
  centres, with no ERR, 135, 97 and 58 of about 3100 runs a corner ended
  outside +/-0.3 MHz (ss_cold, tt, ff_hot), up to +0.55 MHz. The bench
  records one such run, late_n_window0_unseen (+0.551 MHz, ERR 0), without
  judging it. A ring that starts before the first window or after it is
  caught or harmless.
- **Both halves aliased.** If the replica runs so slow that both beats
  exceed f_REF/2, the halves agree and the count falls as the code rises.
  The search runs to 1111 with a last count of 8 to 18, and ERR stays low
  except at the extreme (scratch runs at the three corners, not a bench
  case). The alias rule (f_REF >= 13 MHz, beat <= 3.5 MHz) is what prevents
  it.
