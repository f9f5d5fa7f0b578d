# gonbeat design notes

Each design failure met so far, with its cause and its fix, and the runs
that sized the design. "Session run" means a run made by hand during the
design session of 2026-12-19 from the deck named; those decks and their
waveforms were not kept unless a bench is named.

## First run: one ring at three corners (issue 1, DR1, DR6)

Deck: ring_vco alone with an ideal VTUNE source stepped through
V* = VDD - VTUNE = 0.60 to 0.34 V, 0.6 us a step (session run). Ring current
I and frequency f per corner (ring devices 8u/0.32u):

| V* (V) | tt f / I | ss_cold f / I | ff_hot f / I |
|---|---|---|---|
| 0.50 | 53.5 MHz / 38.0 uA | 24.2 MHz / 15.8 uA | 99.0 MHz / 78.5 uA |
| 0.46 | 34.7 / 22.0 | 12.2 / 7.1 | 75.4 / 53.8 |
| 0.42 | 20.1 / 11.3 | 5.0 / 2.7 | 54.3 / 34.7 |
| 0.38 | 10.1 / 5.1 | (below 0.42 V not resolved) | 36.5 / 20.7 |

The charge per cycle, I / (16 f V*), is 80 to 100 fF a node and moves
little, so f = I / (16 C V*) holds. Solving the tune network
I = (VDD - V* - VIN)/R1 + (VDD - V*)/R2 - Gb V* against these curves
(session script) gave R1 = 150 kohm, R2 = 22 kohm: V* = 0.47 / 0.43 / 0.38 V,
f = 15.0 / 24.7 / 38.1 MHz, K = -7.0 / -7.9 / -8.4 MHz/V at
ss_cold / tt / ff_hot. So f_REF spreads 2.6x, not the 4 to 7x that DR1
feared, because W/L = 25 keeps V* low and the headroom VDD - V* from
collapsing at ss_cold; K spreads only +/-10 % because it depends on V*, not
on the headroom. A 250 kohm bleed leg put the replica 1.93 to 2.03 MHz below
the mains at code 1000 at all three corners (estimate).

Check on transistors (session run, main vco at code 1000 and the replica,
VIN = 0.30 V, 3 us): f_main / f_REF / beat = 26.08 / 24.03 / 2.06 MHz at tt,
15.81 / 13.79 / 2.02 MHz at ss_cold, 40.80 / 38.83 / 1.96 MHz at ff_hot;
VDD current of the two rings 31.3 uA at tt. f_REF at ss_cold is 13.8 MHz,
above the 13 MHz that DR10 asks for.

Trim sizing from the same curves: the beat moves 0.105 MHz per 1 % of R at
ss_cold, 0.17 at tt and 0.25 at ff_hot. One unit of 0.76 % of R gives 16
codes over -5.3 to +6.1 % of R: +/-0.6 MHz of beat at ss_cold and 0.19 MHz a
step at ff_hot, inside the plan's 0.3 MHz step.

## Failures and fixes

1. **Tap inverter could not take the ring's swing.** The ring nodes swing
   VTUNE..VDD; a plain inverter on VSS sees VGS = VTUNE (0.25 to 0.45 V)
   when 'off'. First fix, a cross-coupled restorer with PMOS inputs, failed
   too: its rail-to-rail NMOS pair (VGS = VDD) beat the PMOS (VGS = V*) and
   the tap never toggled (session run, tt). Fix: the pull-down path is two
   NMOS in series, one gated by the ring node itself (nearly off at
   VGS = VTUNE), one by the cross couple; PMOS 4u/0.13u against NMOS
   0.15u/1u.
2. **Feedforward resistors stalled the ring.** rppd 0.5u x 60u (31 kohm)
   made a stable mid-rail DC point at V* = 0.40 V (all A and B at 0.53 V):
   at those currents the inverters' output resistance is far above 31 kohm.
   310 kohm (rppd 0.5u x 600u) oscillated, but its area added some 27 fF a
   node (C_eff 120 fF instead of 57). Fix: 310 kohm in rhigh (0.5u x 114u),
   a fifth of the area.
3. **Ring devices 4u/0.65u needed too much V*.** At ss_cold the ring needed
   0.52 V for 8 uA, leaving 0.18 V of headroom. Fix: 8u/0.32u (same 2.56 um2
   area for matching, W/L 25): some 60 mV less V*.
4. **Simulation step set by the output step.** `tran 20p 6u 0 50p` took
   3 minutes a ring: ngspice limits the step to the print step. With
   `tran 1n T 0 0.2n` a ring costs about 10 s of CPU per us, with the
   frequency within 0.1 % of the 50 ps run.
5. **Converter run time (DR8).** One 26 us converter deck (three rings, four
   mixers, four FDCs, four level shifters, about 900 devices, cal_ctrl in
   d_cosim) cost 107 s of CPU per 0.3 us with gear and reltol 1e-3: about
   2.6 hours a corner on one thread. Causes: every device is evaluated at
   every Newton iteration (about 12 ms an iteration), 5 to 11 iterations a
   time point, and XSPICE cuts trtol to 1 when 'A' devices are present,
   which tripled the time points. trap was 20 % faster but stopped with
   'timestep too small' at a restorer node; xtrtol=7 stopped the same way;
   gmin, rshunt, vntol and abstol changed nothing. Fix: gear with xtrtol=4
   (1.45x), and the converter bench runs two decks side by side, each with
   its own reset and calibration (A: -200, -100, 0 mV; B: +100, +200 mV),
   one thread each; the bench checks that both reached the same code.
6. **Controller threshold.** Keeping or clearing each bit against 26 ends
   up to a whole step low (second review, case 3); 28 ended up to 0.33 MHz
   high in the controller bench (case large_step_worst). Counts are whole
   numbers, so the decision switches at threshold + 0.5; the centre is 25.6
   counts and half a 0.3 MHz step is 1.9 counts: 27. The controller bench
   then passes all 36 cases, worst beat error 0.225 MHz (ctrl_rtl bench).
7. **Mismatch with one ring a deck.** The trim search first ran the three
   rings in one deck, so that a sample drew the same devices in every deck;
   the rings that a deck did not measure sat unpowered but were still
   evaluated, and a sample took 10 to 18 minutes of CPU. Each ring now runs
   alone with a seed of its own derived from the sample's (1000 s + 1, 2, 3
   for P, N and the replica: benches/trim.py). A session run at ss_cold,
   sample 1, showed the draws act: P 15.829 MHz, N 15.718 MHz, replica
   13.760 MHz at code 1000. A later `.option seed` after signoff's header did
   not override it (three seeds gave the same frequency), so the bench writes
   the header anew with its own seed line.
8. **beat_mc cost.** With 0.3 + 0.6 us a point a sample took about 10
   minutes; settling 0.1 us (10 time constants of VTUNE) and a 0.3 us window
   (4 to 12 periods, crossings interpolated) brought it to 4 to 5 minutes
   at tt and ss_cold and 8 at ff_hot, where the held-code case runs a second
   search (session runs, loaded machine). The lowest and highest beats are
   taken at the lowest and highest reachable codes, where they lie: a beat
   rises with the code (each bit shorts a segment) and falls with its own
   input.
9. **INL numerics (DR9).** DR9 asked for 5 ps maximum steps. A ring costs
   about 2 ms a Newton iteration; 11 us at 5 ps is some 4 hours a corner.
   The bench uses 0.2 ns and reports repeat_ppm: 0.0001 ppm at tt and
   1.19 ppm at ss_cold (session runs), inside the 2 ppm row; the INL was
   0.014 % at tt and 0.004 % at ss_cold.
10. **StrongARM flip-flop stuck half-discharged (fdc).** With rail-to-rail
    inputs, once IN settles the input device on the losing side is off, so
    that side had no path to ground and the latch sat 20 to 50 ns between
    states when IN moved at the decision instant (block bench, tt and ss).
    Fix: an always-on short between the input pair's drains.
11. **StrongARM settling at ss_cold (fdc).** Even with the short, settling
    took about 45 ns at ss_cold: minimum-length latch devices barely conduct
    near mid-rail at a high threshold. Fix: long-channel cross-coupled pairs
    (NMOS 0.6u/0.5u, PMOS 1.5u/0.2u); settling 11 ns at ss_cold in the
    block bench. The 'previous sample' register is three flip-flops on
    alternate edges, so no register relies on a clock-to-Q versus hold race.
12. **Mixer latches could not settle at ss_cold (dff_mix).** The first
    two-flop cut had a 47.5 ns settling time constant at ss_cold; at a
    balanced sample Q moved on a falling clock edge (block bench: 4 misses
    at 20 and 25 MHz). Cause: the sg13_lv threshold is far higher at
    l = 0.13u. Fix: latch-loop devices NMOS 0.3u/0.5u and PMOS 0.6u/0.26u
    (tau 1.86 ns) and a third flop; Q lags two replica periods more, the
    same in every mixer. The margin at ss_cold and 25 MHz is thin (stage A
    settled in 35.99 ns against 36.0 ns, block bench).
13. **Phase noise short of the plan.** ring_noise (an estimate from .noise
    on one stage biased through tune_net, session runs) gives L(100 kHz)
    = -87.0 / -88.9 / -91.2 dBc/Hz and FOM 156.3 to 156.8 dB at ss_cold /
    tt / ff_hot, against the plan's FOM of 160.5 dB at ff_hot (stretch
    row ring_fom). The tune network's FM part is 10 to 14 dB under the
    stage's own noise. Open: the SNDR row waits for the model (issue 3),
    which will show whether this binds.
14. **Device count and simulation time.** The mixers (56 devices each) and
    FDCs (about 90 each with their flip-flop) are more than half of the
    converter's devices, and every device is evaluated at every Newton
    iteration. Open: a lighter mixer and FDC would shorten every converter
    run (DR8).
15. **Converter decks stop on numerics.** With gear and reltol 1e-3 the
    -200 mV deck stopped with 'timestep too small' at 0.58 us (node CALB of
    in_short) in two runs; rshunt = 1e12 and four other tolerance sets each
    carried it past (session runs to 0.75 us). In the first CI run of this
    session the +100 mV deck then stopped at 2.0 us at a ring node. The
    bench now reruns a stopped deck at once with other tolerances (abstol
    1e-10 and vntol 1e-5, then rshunt 1e10 and gmin 1e-10), and fails when
    none carries it. The kit's note (gear with reltol 1e-4) costs three
    times the run time, which CI can't hold.
16. **DR3 miss at ff_hot: the ring stays in A(i) = B(i).** vco_start
    (session runs by a helper, and the CI run) finds the ring stuck at
    ff_hot from the plain operating point and from the latched common-mode
    state: even nodes 0.46 V, odd nodes 0.76 V, VTUNE 0.45 V; a 42 mV
    differential kick decays below 0.1 mV in 30 ns, so it is a stable
    state, not a symmetry artefact. At tt and ss_cold the ring starts in
    0.31 us and 0.25 us; after a 50 us VDD ramp it oscillates at all three
    corners. Cause: at ff_hot the inverters hold their rails against the
    310 kohm feedforward and the weak latch. Open (row start_ic pending):
    stronger common-mode breaking at ff_hot, staying above the 31 kohm that
    made a mid-rail DC point at tt. The converter and the trim benches start
    each ring from a differential .ic, so their rows are not affected.
17. **Phase-noise estimate bias (ring_noise).** At the self-biased switching
    point (V*/2) the stage sits below threshold and the noise came out
    about 23 dB low (L_pm -112 dBc/Hz at tt, beyond what a ring can reach).
    The deck biases the stage where a node crosses mid-swing, with its
    input nearly at the end of its own swing, and averages rising and
    falling edges. Its 1/f part dominates at 100 kHz; the white part alone
    would give a FOM near 165 dB (printed, not judged).
18. **INL numerics at ff_hot (DR9).** In the CI run of 2026-12-20 the
    repeated point of the INL run moved 7.75 ppm at ff_hot (0.0001 ppm at
    tt, 1.19 at ss_cold), over the 2 ppm row, while the INL itself was
    0.038 %. The ring runs at 41 MHz there, so a 0.2 ns step is a larger
    share of a period. Open (row repeat pending): a smaller step for the
    INL run only at the fast corner, or longer windows.
19. **A printed note voided the converter's figures.** In the CI run of
    2026-12-20 the converter printed every figure at tt (cal_cycles 80,
    beat0 2.115 MHz both halves, counts -20 / -9 / 0 / +9 / +20, 37.3 uW),
    but signoff counted no value, because the bench had also printed a note
    that it reran the +100 mV deck. Fix: that note goes to reruns.txt in the
    run folder.
