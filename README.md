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

RESULTS_TABLE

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
| converter | 61 | 98 | 72 | 3 | one calibration deck (9.6 us, about 20 CPU-minutes at tt) and five 3.56 us DC steps beside it; at ss_cold the steps ran twice (the rings' search predicted code 8, the controller found 9) |
| beat_mc, one sample | not timed | 1.5 | not timed | 30 | ff_hot also runs the search at 0.70 V and 0 C |
| vco_inl | not timed | not timed | 3.9 | 3 | ss_cold runs the 1.08 V rail case too |
| vco_start | 1.7 | 1.0 | 3.8 | 3 | quasi-static supply rise |
| ring_noise | 1.8 | 1.5 | 2.1 | 3, and 3 for its planted fault | 14 decks a corner |
| mixer_res, one sample | 1.1 | 0.8 | 1.0 | 15 | |
| fdc_res, one sample | 1.8 | 1.5 | 1.4 | 15 | |
| ctrl_rtl | under 0.1 | - | - | 1 | RTL, no corners |
| signoff/vco.toml, whole | 5.7 in all | | | 1 | DRC, LVS, extraction, beat row at three corners, layout fault |
| crossed corners (`make crossed`) | 22 in all | | | not in CI | six corners, vco_start and beat_mc |

CI_TIME

## Files

| path | what |
|---|---|
| analog/ | one block a file: tune_net, ring_vco, vco, in_short, dff_mix, saff, fdc, lvl_up, gonbeat_core |
| rtl/cal_ctrl.sv | the start-up trim search (1.2 V logic) |
| benches/ | converter, beat_mc, vco_inl, ring_noise (command benches on benches/spicerun.py and benches/trim.py), vco_start, mixer_res, fdc_res (decks), ctrl_rtl (controller bench), drivers.sp (1.2 V drivers), crossed/ (crossed corners) |
| signoff/ | gonbeat.limits.toml (the locked copy), gonbeat.toml (benches and own rows), pending |
| tests/faults/ | planted faults, each a patch applied to a copy by signoff |
| doc/ | design-notes.md (sizing runs, each failure with its cause and fix), design_review.rst (the review table) |
