# gonbeat

gonbeat is an open-loop ring-VCO ADC for energy-harvesting sensor chips on
IHP SG13G2. It runs unregulated from the 0.70 to 0.80 V harvester rail, from
0 to 70 C, and aims at 54 dB SNDR over a 20 kHz band. A replica ring sets
f_REF about 2 MHz below the two main rings at every corner, flip-flop mixers
turn each main ring into a beat of a few MHz in quadrature, and XOR FDCs
count the beat edges at 10 MHz. Level shifters pass the four FDC bitstreams
to the 1.2 V logic, where a start-up search (cal_ctrl) sets a 4-bit trim of
both tune networks. Decimation is off-chip.

## Block diagram

```
 VINP -> in_short -XP-> vco P (tune_net+ring_vco) -PH0-> dff_mix IP (CLK=R0)  -> fdc -> lvl_up -> FD0
                                                     \-> dff_mix QP (CLK=R90) -> fdc -> lvl_up -> FD1
 VINN -> in_short -XN-> vco N (same cell)          -PH0-> dff_mix IN (CLK=R0)  -> fdc -> lvl_up -> FD2
                                                     \-> dff_mix QN (CLK=R90) -> fdc -> lvl_up -> FD3
 VCM  ----------------> vco R (same cell: REF=1, TRIM=1000) -PH0=R0, PH90=R90 (replica quadrature taps)
 CLK (10 MHz, 1.2 V) -> clock buffer (0.75 V) -> fdc;  CLK -> cal_ctrl
 FD[3:0] -> cal_ctrl (1.2 V): CAL -> in_short; TRIM[3:0] -> vco P, vco N; DONE, ERR
```

The converter output is D = count(FD2, FD3) - count(FD0, FD1), which rises
with VINP - VINN.

## Results

Worst figure of each row over its corners and mismatch samples, from this
session's CI run (`bash .ci/run` on a clean clone of commit eb8c9fd,
2026-12-20 from 10:15; the figures are the run's own values and its bench
logs). Every transistor figure is from the schematic: the vco cell is drawn
and extracted, but the converter's benches do not yet use its extracted
netlist (signoff/pending). That run ended SIGNOFF FAIL, on one thing fixed
since: two of its 30 beat_mc runs (ss_cold sample 9, and the cold search of
ff_hot sample 8) stopped on a recovered operating-point warning that the
bench read as an error, so their rows had no value. The figures of those
rows below are over the other runs.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| sndr (model) | >= 54 dB | - | - | - | pending: model not built |
| sndr_60, sndr_40k (stretch) | >= 60 dB; >= 54 dB over 40 kHz | - | - | - | not built |
| cal_cycles | <= 100 cycles | 80 | 80 | 80 | met |
| beat0_p, beat0_n | 1.5 to 2.5 MHz | 1.999 / 1.999 | 2.219 / 2.219 | 1.833 / 1.833 | met |
| counts_rise (least step) | >= 1 count | 9 | 8 | 10 | met |
| beat_low (10 samples) | >= 0.5 MHz | 1.062 | 1.171 (9 samples) | 0.955 | met in the runs that ended |
| beat_high (10 samples) | <= 3.5 MHz | 2.950 | 2.918 (9 samples) | 3.005 | met in the runs that ended |
| inl | <= 0.1 % | 0.0093 | 0.0016 | 0.0349 | met on the schematic vco |
| power | <= 50 uW | 43.2 | - | - | met (tt only) |
| kvco_model | <= 5 % | - | - | - | pending: model not built |
| start_ic | <= 1 us | 0.112 | 0.231 | 0.081 | met |
| start_ramp | <= 1 us | 0.112 | 0.231 | 0.108 | met |
| ctrl_rtl | 0 failures | 0 of 91 cases (one listed miss) | - | - | met |
| ctrl_reset | 0 unknowns | 0 | - | - | met |
| flow_violations, slack_slow, slack_fast | 0; >= 0 ns | - | - | - | pending: flow not built |
| own: cal_err | 0 | 0 | 0 | 0 | met |
| own: fdc_margin (10 samples) | >= 0 ns | 22.8 | 40.3 (9 samples) | 31.3 | met in the runs that ended |
| own: drift_beat_low / high (10 samples) | 0.5 to 3.5 MHz | - | - | 0.627 / 2.708 (9 samples) | met in the runs that ended |
| own: inl_lowrail | <= 0.1 % | - | 0.0286 | - | met |
| own: repeat | <= 2 ppm | 0.0001 | 0.25 | 0 | met |
| own: snr_pn (estimate) | >= 57 dB | 58.3 | 58.8 | 57.3 | met |
| own: ring_fom (stretch, estimate) | >= 160.5 dB | - | - | 162.9 | met |
| own: mixer_margin (5 samples) | >= 0 ns | 35.3 | 11.7 | 24.5 | met |
| own: fdc_res_margin (5 samples) | >= 0 ns | 42.0 | -5.84 | 43.6 | pending: StrongARM at ss_cold |
| vco.toml: beat_code1000 (extracted vco) | 1.6 to 2.4 MHz | 2.014 | 1.994 | 1.897 | met |

The drawn vco (signoff/vco.toml, same CI run): DRC clean, LVS match (104
devices, 10 ports), 19,540 um2. Untrimmed P-N ring offset (beat_mc, the
same runs): -0.074 to +0.049 MHz at tt, -0.039 to +0.048 at ss_cold, -0.127
to +0.046 at ff_hot.

## Set-up and the two commands

The project needs a machine with ngspice, Icarus Verilog, Yosys, KLayout's
Python module, the IHP SG13G2 kit under $PDK_ROOT and `signoff` on PATH.
`signoff` is the sign-off tool that the project needs: it runs the benches
at the corners of signoff/gonbeat.limits.toml and holds each figure to its
row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which .ci/run prints before and after the run.

    bash .ci/run          # installs what it uses, then runs the tests: make test
    make converter        # the whole converter at the typical corner, prints its figures

`make test` runs `signoff run` on every configuration in signoff/. Other
targets run what CI does not: `make converter-lowrail` (the converter at
ss_cold with the 1.2 V rail at 1.08 V) and `make crossed` (each block's
shortest bench at the crossed corners of benches/crossed/crossed.toml).

## Bench run times

CPU minutes a corner, one ngspice thread a run, measured in this
project's session runs of 2026-12-20 with `time` around `signoff sim` (the
machine was shared with other runs, which stretches CPU time by up to about
1.5x). A later machine may have fewer cores: CI's wall time is about the
sum of this table over the corners and samples, divided by the cores.

| bench | tt | ss_cold | ff_hot | runs a CI run | note |
|---|---|---|---|---|---|
| converter | 62 | 98 | 72 | 3 | one calibration deck (9.6 us, about 20 CPU-minutes at tt) and five 3.56 us DC steps that start at DONE (tt: 27 minutes of wall time, final commit); the ss_cold and ff_hot figures are from the earlier flow, in which the steps ran at a predicted code, twice at ss_cold |
| beat_mc, one sample | not timed | 1.5 | not timed | 30 | ff_hot also runs the search at 0.70 V and 0 C |
| vco_inl | not timed | not timed | 3.9 | 3 | ss_cold runs the 1.08 V rail case too |
| vco_start | 1.7 | 1.0 | 3.8 | 3 | quasi-static supply rise |
| ring_noise | 1.8 | 1.5 | 2.1 | 3, and 3 for its planted fault | 14 decks a corner |
| mixer_res, one sample | 1.1 | 0.8 | 1.0 | 15 | |
| fdc_res, one sample | 1.8 | 1.5 | 1.4 | 15 | |
| ctrl_rtl | under 0.1 | - | - | 1 | RTL, no corners |
| signoff/vco.toml, whole | 5.7 in all | | | 1 | DRC, LVS, extraction, beat row at three corners, layout fault |
| crossed corners (`make crossed`) | 22 in all | | | not in CI | six corners, vco_start and beat_mc |

This session's CI run (commit eb8c9fd) took 64 minutes of wall time and 446
CPU-minutes on 8 cores, over the project's budget of 60 minutes (aim 30).
In that commit the converter started its DC steps at a code predicted by a
search on the rings alone; the prediction missed at tt and ss_cold, and ten
step decks (some 100 CPU-minutes) were run for nothing. The steps now start
when the co-simulated controller writes its code at DONE. Two runs outside
CI shared the machine for part of that time.

## Files

| path | what |
|---|---|
| analog/ | one block a file: tune_net, ring_vco, vco, in_short, dff_mix, saff, fdc, lvl_up, gonbeat_core |
| rtl/cal_ctrl.sv | the start-up trim search (1.2 V logic) |
| benches/ | converter, beat_mc, vco_inl, ring_noise (command benches on benches/spicerun.py and benches/trim.py), vco_start, mixer_res, fdc_res (decks), ctrl_rtl (controller bench), drivers.sp (1.2 V drivers), crossed/ (crossed corners) |
| signoff/ | gonbeat.limits.toml (the locked copy), gonbeat.toml (benches and own rows), vco.toml (the drawn cell), pending |
| layout/ | vco.py draws the vco cell (`make layout`, build/layout/vco.gds, never committed); reduce.py merges the fingers of Magic's extraction into the netlist that the benches simulate (`make reduced`, build/layout/vco_reduced.spice); plot.py draws doc/plots/vco_layout.png |
| tests/faults/ | planted faults, each a patch applied to a copy by signoff |
| doc/ | design-notes.md (sizing runs, each failure with its cause and fix), design_review.rst (the review table) |
