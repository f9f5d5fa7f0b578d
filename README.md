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
commit cceef67, 2026-12-20 from 22:45, 69 minutes; exit 0, SIGNOFF PASS
for gonbeat and for the drawn vco). The figures are the run's
own values and its bench logs. Transistor figures are on the extracted vco
(the drawn cell, Magic's C-only extraction with its fingers merged) and the
schematics of the other blocks, which are not drawn; model figures come
from the real-number model, on parameters that the model bench measured on
those transistors at the same corner.

| row | limit | tt | ss_cold | ff_hot | from | state |
|---|---|---|---|---|---|---|
| sndr | >= 54 dB | 59.33 | 59.72 | 56.62 | model | met |
| sndr_60 (stretch) | >= 60 dB | 59.33 | 59.72 | 56.62 | model | not met |
| sndr_40k (stretch) | >= 54 dB over 40 kHz | 53.32 | 53.50 | 53.28 | model | not met |
| cal_cycles | <= 100 cycles | 80 | 80 | 80 | transistors | met |
| beat0_p, beat0_n | 1.5 to 2.5 MHz | 2.136 / 2.136 | 2.113 / 2.113 | 1.899 / 1.899 | transistors | met |
| counts_rise (least step) | >= 1 count | 10 | 9 | 11 | transistors | met |
| beat_low (10 samples) | >= 0.5 MHz | 0.926 | 1.036 | 0.797 | transistors | met |
| beat_high (10 samples) | <= 3.5 MHz | 3.104 | 3.031 | 3.145 | transistors | met |
| inl | <= 0.1 % | 0.0144 | 0.0019 | 0.0247 | transistors | met |
| power | <= 50 uW | 45.5 | - | - | transistors | met (tt only) |
| kvco_model | <= 5 % | 0.012 | 0.512 | 0.086 | model against transistors | met |
| start_ic | <= 1 us | 0.101 | 0.239 | 0.064 | transistors | met |
| start_ramp | <= 1 us | 0.119 | 0.239 | 0.084 | transistors | met |
| ctrl_rtl | 0 failures | 0 of 89 cases (one listed miss) | - | - | RTL around the model | met |
| ctrl_reset | 0 unknowns | 0 | - | - | RTL | met |
| flow_violations | 0 | 0 | - | - | OpenROAD flow | met |
| slack_slow, slack_fast | >= 0 ns | 0.351 (slow), 0.121 (fast) | - | - | OpenROAD flow, 5 % derate | met |
| own: cal_err | 0 | 0 | 0 | 0 | transistors | met |
| own: fdc_margin (10 samples) | >= 0 ns | 21.6 | 39.9 | 28.8 | transistors | met |
| own: drift_beat_low / high (10 samples) | 0.5 to 3.5 MHz | - | - | 0.581 / 3.028 | transistors | met |
| own: inl_lowrail | <= 0.1 % | - | 0.0338 | - | transistors | met |
| own: repeat | <= 2 ppm | 0.19 | 0.10 | 0.38 | transistors | met |
| own: snr_pn (estimate from .noise) | >= 57 dB | 58.6 | 60.0 | 57.5 | transistors (ring_noise in the model bench) | met |
| own: ring_fom (stretch, estimate) | >= 160.5 dB | - | - | 163.0 | transistors | met |
| own: mixer_margin (5 samples) | >= 0 ns | 34.7 | 15.2 | 23.6 | transistors | met |
| own: fdc_res_margin (5 samples) | >= 0 ns | 39.2 | 27.4 | 43.6 | transistors | met |
| vco.toml: beat_code1000 | 1.6 to 2.4 MHz | 1.851 | 1.831 | 1.747 | extracted vco | met |

Counts over 32 clocks at -200, -100, 0, +100, +200 mV (same run): the
converter on transistors -22 -10 0 10 22 at tt (code 1001), -19 -10 0 10 19
at ss_cold (code 1011), -23 -11 0 11 23 at ff_hot (code 1001); the model
-22 -11 -1 11 22, -21 -10 0 9 21 and -23 -11 0 12 22 at the same codes.
Untrimmed P-N ring offset (beat_mc, same run): -0.061 to +0.082 MHz at tt,
-0.037 to +0.057 at ss_cold, -0.096 to +0.101 at ff_hot. K of one main ring
at the calibrated code: 8.44 / 7.78 / 8.98 MHz/V. The drawn vco
(signoff/vco.toml, same run): DRC clean, LVS match, 20,187 um2, 1101 fF of
wiring. The planted faults (same run): ring_pmos_at_nmos_size and
r1_fixed_segment_long caught by snr_pn, decision_compare_off_by_one by
ctrl_rtl, the vco layout fault by LVS. dsp's tests: 54 passed.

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
failed) and then `signoff run` on every configuration in signoff/; either
failing fails it. Other targets run what CI does not: `make model` (the
model bench at tt), `make flow` (gonbeat_dig through the OpenROAD flow into
build/flow), `make converter-lowrail` (the converter at ss_cold with the 1.2
V rail at 1.08 V), `make crossed` (each block's shortest bench at the
crossed corners of benches/crossed/crossed.toml), `make plots RUN=folder`
(the datasheet's plots from a run's folders) and `make model-case` (the
model's tt parameters for the controller bench, tests/cases/model_tt.txt).

## Bench run times

CPU minutes a corner, one ngspice thread a run, on the extracted vco,
measured in this project's session runs of 2026-12-20 with `time` around
`signoff sim` (user time; the machine was shared with other runs, which
stretches CPU time by up to about 1.5x). A later machine may have fewer
cores: CI's wall time is about the sum of this table over the corners and
samples, divided by the cores, and no less than the converter's calibration
deck at its slowest corner.

| bench | tt | ss_cold | ff_hot | runs a CI run | note |
|---|---|---|---|---|---|
| converter | 60.5 | 46.7 | 73.3 | 3 | one calibration deck (9.6 us, about 20 CPU-minutes at tt) and five 3.56 us DC steps that start at DONE; tt and ff_hot timed before the tune network's last change; ss_cold took 20 minutes of wall time |
| beat_mc, one sample | 1.7 | 1.5 | 3.4 | 30 | ff_hot also runs the search at 0.70 V and 0 C |
| vco_inl | 3.1 | 5.9 | 4.7 | 3 | ss_cold runs the 1.08 V rail case too |
| vco_start | 2.0 | 1.3 | 4.1 | 3 | quasi-static supply rise |
| model | 12.4 | 12.3 | 17.3 | 3, and 6 for its two planted circuit faults | ring_noise's 56 decks (about 10 CPU-minutes), the search and sweep of one ring, a model run in Icarus of 1 to 1.5 CPU-minutes; timed with a second model run (no noise) since dropped |
| mixer_res, one sample | 1.1 | 1.1 | 1.0 | 15 | tt and ff_hot timed on the schematic vco |
| fdc_res, one sample | 1.7 | 2.1 | 1.6 | 15 | |
| ctrl_rtl | under 0.1 | - | - | 2 | RTL around the model, no corners; once more for the logic fault |
| ctrl_flow | 1.5 | - | - | 1 | the OpenROAD flow, no corners |
| dsp's tests (pytest) | under 0.1 | - | - | 1 | 53 tests |
| signoff/vco.toml, row vco_beat | 1.5 | 1.1 | 2.2 | 1 | plus DRC, LVS, extraction and the layout fault, about 2 minutes |
| crossed corners (`make crossed`) | 41 in all | | | not in CI | six corners: vco_start, beat_mc, mixer_res, fdc_res |

This session's final CI run (commit cceef67) took 69 minutes of wall time
on 8 cores (509 CPU-minutes of user time), over the project's budget of 60
minutes and far from its aim of 30: the benches 52 minutes, the planted faults 15 minutes after them. The
model bench with its two planted circuit faults costs some 130
CPU-minutes; the three converter runs load the machine to two or three
times its cores while they run together.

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
