# gonbeat

gonbeat is an open-loop ring-VCO ADC for energy-harvesting sensor chips on
IHP SG13G2. It runs unregulated from the 0.70 to 0.80 V harvester rail, from
0 to 70 C, and aims at 54 dB SNDR over a 20 kHz band. A replica ring sets
f_REF about 2 MHz below the two main rings at every corner, flip-flop mixers
turn each main ring into a beat of a few MHz in quadrature, and XOR FDCs
count the beat edges at 10 MHz. Level shifters pass the four FDC bitstreams
to the 1.2 V logic (gonbeat_dig), where a start-up search (cal_ctrl) sets a
4-bit trim of both tune networks and a register passes the bitstreams out.
SLEEP stops every ring and opens every static path of the core between
bursts; the code is kept and checked on wake.
Decimation is off-chip, in the Python package dsp/. The datasheet is
doc/datasheet.md.

## Block diagram

```
 VINP -> in_short -XP-> vco P (tune_net+ring_vco) -PH0-> dff_mix IP (CLK=R0)  -> fdc -> lvl_up -> FD0
                                                     \-> dff_mix QP (CLK=R90) -> fdc -> lvl_up -> FD1
 VINN -> in_short -XN-> vco N (same cell)          -PH0-> dff_mix IN (CLK=R0)  -> fdc -> lvl_up -> FD2
                                                     \-> dff_mix QN (CLK=R90) -> fdc -> lvl_up -> FD3
 VCM  -> in_short -XR-> vco R (same cell: REF=EN, TRIM=1000) -PH0=R0, PH90=R90 (replica quadrature taps)
 CLK (10 MHz, 1.2 V) -> clk_buf (NAND with EN, 0.75 V) -> fdc;  CLK -> gonbeat_dig
 RST_N, SLEEP -> gonbeat_dig (1.2 V): synchronisers, cal_ctrl -> CAL, EN, TRIM[3:0], DONE, ERR; output register -> DOUT[3:0]
```

The converter output is D = count(FD2, FD3) - count(FD0, FD1), which rises
with VINP - VINN.

## Results

Worst figure of each row over its corners and mismatch samples, from this
session's CI run (`bash .ci/run` with an empty HOME on a clean clone of
commit e71cfc0, 2026-12-21 from 06:40; 111 minutes, SIGNOFF PASS for gonbeat and for the drawn vco; the run exited 1 on the CPU-time script, see run times). Transistor figures are on the
extracted vco (the drawn cell, Magic's C-only extraction with its fingers
merged) and the schematics of the other blocks, which are not drawn; model
figures come from the real-number model, on parameters that the model
bench measured on those transistors at the same corner.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| sndr | >= 54 dB | 58.35 | 59.77 | 57.49 | model |
| sndr_60 (stretch) | >= 60 dB, not met | 58.35 | 59.77 | 57.49 | model |
| sndr_40k (stretch) | >= 54 dB over 40 kHz, not met | 53.39 | 53.58 | 53.44 | model |
| cal_cycles | <= 100 cycles | 92 | 92 | 92 | transistors |
| beat0_p, beat0_n | 1.5 to 2.5 MHz | 2.140 | 2.018 | 2.128 | transistors |
| counts_rise (least step) | >= 1 count | 11 | 9 | 10 | transistors |
| beat_low (10 samples) | >= 0.5 MHz | 0.948 | 1.047 | 0.790 | transistors |
| beat_high (10 samples) | <= 3.5 MHz | 3.047 | 3.014 | 3.138 | transistors |
| inl | <= 0.1 % | 0.0129 | 0.0021 | 0.0380 | transistors |
| power | <= 50 uW, tt only | 45.8 | - | - | transistors |
| kvco_model | <= 5 % | 0.009 | 0.051 | 0.540 | model against transistors |
| start_ic | <= 1 us | 0.081 | 0.274 | 0.064 | transistors |
| start_ramp | <= 1 us | 0.097 | 0.274 | 0.084 | transistors |
| ctrl_rtl | 0 failures | 0 | - | - | RTL around the model, 114 cases, one listed miss |
| ctrl_reset | 0 unknowns | 0 | - | - | RTL |
| flow_violations | 0 | 0 | - | - | OpenROAD flow |
| slack_slow | >= 0 ns | 0.370 | - | - | OpenROAD flow, 5 % derate |
| slack_fast | >= 0 ns | 0.128 | - | - | OpenROAD flow, 5 % derate |
| own: cal_err | 0 | 0 | 0 | 0 | transistors |
| own: fdc_margin (10 samples) | >= 0 ns | 21.8 | 40.1 | 29.0 | transistors |
| own: drift_beat_low (10 samples) | >= 0.5 MHz | - | - | 0.570 | transistors |
| own: drift_beat_high (10 samples) | <= 3.5 MHz | - | - | 2.934 | transistors |
| own: inl_lowrail | <= 0.1 % | - | 0.0336 | - | transistors |
| own: repeat | <= 2 ppm | 0.0003 | 0.1599 | 1.8129 | transistors |
| own: snr_pn (estimate from .noise) | >= 57 dB | 58.6 | 60.0 | 57.4 | transistors (ring_noise in the model bench) |
| own: ring_fom (stretch, estimate) | >= 160.5 dB | - | - | 163.0 | transistors |
| own: start_sleep (5 samples) | <= 1 us | 0.047 | 0.088 | 0.027 | extracted vco |
| own: sleep_vdd, sleep_vdd_hot | <= 100 nA; <= 2000 nA at ff_hot | 63.3 | 19.3 | 291.2 | transistors |
| own: sleep_pin | <= 10 nA | 0.0002 | 0.0015 | 0.0010 | transistors |
| own: wake | <= 1 us | 0.081 | 0.485 | 0.168 | transistors |
| vco.toml: beat_code1000 | 1.6 to 2.4 MHz | 1.852 | 1.831 | 1.747 | extracted vco |
| vco.toml: kvco_ring | 7 to 10 MHz/V | 8.41 | 7.69 | 8.95 | extracted vco |

Every row is met except the two stretch rows. Counts over 32
clocks at -200, -100, 0, +100, +200 mV (same run, code 1010 at every
corner): -22 -11 0 11 22 at tt, -19 -10 0 10 19 at ss_cold, -23 -10 0 10 23
at ff_hot. Untrimmed P-N ring offset (beat_mc, same run): -0.043 to +0.085 MHz at tt, -0.024 to +0.064 MHz at ss_cold, -0.071 to +0.111 MHz at ff_hot. The drawn
vco (signoff/vco.toml, same run): SIGNOFF PASS, DRC clean, LVS match,
21,026 um2; its K row (vco_k) 8.41 / 7.69 / 8.95 MHz/V; the planted
circuit faults ring_pmos_at_nmos_size and r1_fixed_segment_long and the
layout fault caught. The logic fault decision_compare_off_by_one: caught by ctrl_rtl in the same run.
dsp's tests: 54 passed.

Not in CI: the resolution rows mixer_margin, fdc_res_margin and fd_launch
run by `make resolution` and stand in signoff/pending with their last
figures (fdc_res_margin at least 25.4 ns, fd_launch at most 12.3 ns at
ss_cold in session runs; mixer_margin last run on the vco before its sleep
switch).

## Set-up and the two commands

The project needs a machine with ngspice, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under $FLOW_HOME, KLayout's Python module, the
IHP SG13G2 kit under $PDK_ROOT and `signoff` on PATH; .ci/run checks each
and installs the Python packages of requirements.txt (numpy, pytest, and
matplotlib for the plots).
`signoff` is the sign-off tool that the project needs: it runs the benches
at the corners of signoff/gonbeat.limits.toml and holds each figure to its
row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which .ci/run prints before and after the run.

    bash .ci/run          # installs what it uses, then runs the tests: make test
    make converter        # the whole converter at the typical corner, prints its figures

`make test` runs dsp's tests (pytest, which prints how many passed and
failed) and then `signoff run` on every configuration in signoff/, side by
side; either failing fails it. .ci/run also prints the CPU time of every
ngspice run, sampled from /proc every 5 s while `make test` runs
(.ci/cputime.py). Other targets run what CI does not: `make resolution`
(the mixer's and the FDC's resolution benches and FD's launch delay, 5
mismatch samples a corner, benches/resolution/resolution.toml), `make model` (the
model bench at tt), `make flow` (gonbeat_dig through the OpenROAD flow into
build/flow), `make converter-lowrail` (the converter at ss_cold with the 1.2
V rail at 1.08 V), `make crossed` (each block's shortest bench at the
crossed corners of benches/crossed/crossed.toml), `make plots RUN=folder`
(the datasheet's plots from a run's folders) and `make model-case` (the
model's tt parameters for the controller bench, tests/cases/model_tt.txt).

## Bench run times

CPU minutes of every ngspice run in the CI run named above, as .ci/run
prints them (.ci/cputime.py samples each run's CPU time from /proc every
5 s, so a run loses up to 5 s at its end). This machine runs a converter
Newton iteration in about 14 ms (4600 equations), twice the 7 ms that the
CI budget of the plan was set on, so every figure here is about twice
that of the earlier tables.

The table that .ci/run prints at the end of a run (build/cputime.md) was not written in that run (see below). From the run's ngspice logs: the calibration decks took 47, 41 and 51 minutes of analysis time at tt, ss_cold and ff_hot (200k, 171k and 219k Newton iterations), each at about 91 % of a core; the five DC steps of a corner about 15 CPU-minutes each.

The whole of .ci/run took 111 minutes of wall time on 8 cores (803
CPU-minutes of user time): far over the project's budget of 60 and close
to CI's limit of 120. Both configurations ended SIGNOFF PASS; the run
exited 1 only because .ci/cputime.py stopped on a fault's path without a
corner and wrote no table (mended after the run, not run through CI
again). The three calibration decks, which keep the normal priority while
every other command bench's runs yield, ran at about 91 % of a core each;
they end 92 clocks after reset and take 41 to 51 CPU-minutes, so the
converter alone (one calibration deck, then five DC steps of some 15
CPU-minutes each, a corner) sets a floor near 70 minutes. The budget is not
met on this machine: the locked rows' benches alone (the converter, beat_mc,
the model, vco_inl, vco_start) take some 700 CPU-minutes here. The
resolution benches (some 90 CPU-minutes) run outside CI (`make
resolution`).

## Files

| path | what |
|---|---|
| analog/ | one block a file: tune_net, ring_vco, vco, in_short, clk_buf, dff_mix, saff, fdc, lvl_up, gonbeat_core |
| rtl/ | cal_ctrl.sv (the start-up trim search) and gonbeat_dig.sv (the 1.2 V logic top with the output register) |
| model/gonbeat_model.sv | the real-number model of the analog core |
| dsp/ | second-order CIC decimation of D and the SNDR measurement (Python; `python3 -m dsp FILE --fin HZ --band HZ --ratio 64`) |
| flow/ | gonbeat_dig's configuration for the kit's stock OpenROAD flow |
| benches/ | converter, beat_mc, vco_inl, model (command benches on benches/spicerun.py and benches/trim.py; the model bench runs benches/ring_noise.py's measurement and model/tb.sv), vco_start, vco_wake, sleep, mixer_res, fdc_res (decks), ctrl_rtl (controller bench around the model), ctrl_flow (the flow script), drivers.sp (1.2 V drivers), crossed/ (crossed corners) |
| signoff/ | gonbeat.limits.toml (the locked copy), gonbeat.toml (benches and own rows), vco.toml (the drawn cell), pending |
| layout/ | vco.py draws the vco cell (`make layout`, build/layout/vco.gds, never committed); reduce.py merges the fingers of Magic's extraction into the netlist that the benches simulate (`make reduced`, build/layout/vco_reduced.spice); plot.py draws doc/plots/vco_layout.png |
| tests/ | test_dsp.py (dsp's tests), cases/ (the model's tt parameters, generated by `make model-case`), faults/ (planted faults, each a patch applied to a copy by signoff) |
| doc/ | datasheet.md, design-notes.md (sizing runs, each failure with its cause and fix), design_review.rst (the review table), plots/ (the datasheet's plots and the scripts that draw them) |
