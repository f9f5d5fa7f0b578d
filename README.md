# gonbeat

gonbeat is an open-loop ring-VCO ADC for energy-harvesting sensor chips on
IHP SG13G2. It runs unregulated from the 0.70 to 0.80 V harvester rail, from
0 to 70 C, and aims at 54 dB SNDR over a 20 kHz band. A replica ring sets
f_REF about 2 MHz below the two main rings at every corner; flip-flop mixers
turn each main ring into a beat of a few MHz in quadrature; XOR FDCs count
the beat edges at 10 MHz; level shifters pass the four FDC bitstreams to the
1.2 V logic, where a start-up search (cal_ctrl) sets a 4-bit trim of both
tune networks. Decimation is off-chip (issue 3: Python CIC and SNDR).

This is the first cut (issue 1): every analog block in transistors, the
controller in RTL co-simulated with them, and a bench for every transistor
row of the specification. The model, dsp/, the drawn ring and the logic's
flow are not built yet; signoff/pending lists them.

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

Worst figure of each row over its corners and mismatch samples, from the
CI run of this session (`bash .ci/run` on a clean clone of commit 3906abb,
started 2026-12-20 00:03; the figures are the benches' own lines in its run
folders; the converter printed them at tt after rerunning its +100 mV deck,
which had stopped on numerics, but its run was not counted: signoff reads
every printed line as a figure, and the bench had printed a note of the
rerun; it now writes that note to reruns.txt). That run ended SIGNOFF FAIL on
the rows start_ic and repeat at ff_hot, which it found and which are now on
signoff/pending; the commit that CI runs after this session is the first
with both fixes. Every ring is still the schematic one: the drawn and extracted
vco is issue 2 (signoff/pending). "pending" names a row on signoff/pending.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| sndr (model) | >= 54 dB | - | - | - | pending: model not built (issue 3) |
| sndr_60, sndr_40k (stretch) | >= 60 dB; >= 54 dB over 40 kHz | - | - | - | not built (issue 3) |
| cal_cycles | <= 100 cycles | 80 | not run | not run | pending at ss_cold, ff_hot (run time) |
| beat0_p, beat0_n | 1.5 to 2.5 MHz | 2.115 / 2.115 | not run | not run | pending at ss_cold, ff_hot (run time) |
| counts_rise | >= 1 count | -20, -9, 0, +9, +20: least step 9 | not run | not run | pending at ss_cold, ff_hot (run time) |
| beat_low (10 samples) | >= 0.5 MHz | 1.089 | 1.183 | 0.983 | met |
| beat_high (10 samples) | <= 3.5 MHz | 3.176 | 3.106 | 3.250 | met |
| inl | <= 0.1 % | 0.014 | 0.004 | 0.038 | met on the schematic ring |
| power | <= 50 uW | 37.3 | - | - | met (tt only, by the specification) |
| kvco_model | <= 5 % | - | - | - | pending: model not built (issue 3) |
| own: fdc_margin (10 samples) | >= 0 ns | 14.5 | 34.6 | 18.8 | met |
| own: drift_beat_low / high (10 samples, review case 1) | 0.5 to 3.5 MHz | - | - | 0.684 / 3.038 | met |
| own: inl_lowrail (review case 2) | <= 0.1 % | - | 0.028 | - | met |
| own: repeat (DR9) | <= 2 ppm | 0.0001 | 1.19 | 7.75 | pending: misses at ff_hot |
| own: start_ic (DR3) | <= 1 us | 0.31 | 0.25 | never | pending: ring stuck at ff_hot |
| own: start_ramp (50 us ramp) | <= 1 us | 0 | 0 | 0 | met |
| own: cal_err | 0 | 0 (code 1001) | not run | not run | pending at ss_cold, ff_hot (run time) |
| own: ctrl_rtl | 0 failures | 0 of 36 | - | - | met |
| own: ring_fom (stretch) | >= 160.5 dB | - | - | 156.3 | unmet (stretch, estimate) |

Untrimmed P-N ring offset (beat_mc, 10 samples a corner): -0.096 to
+0.144 MHz at tt, -0.081 to +0.111 at ss_cold, -0.126 to +0.168 at ff_hot.


## Set-up and the two commands

On a fresh machine of the project's kind (chip: ngspice, Icarus, Yosys, the
IHP SG13G2 kit under $PDK_ROOT and `signoff` on PATH), with this checkout:

    bash .ci/run          # installs what it uses, runs the tests (signoff run signoff/gonbeat.toml)
    make converter        # the whole converter at the typical corner, prints its figures

`make converter` runs `signoff sim signoff/gonbeat.toml converter --corner tt`
(five decks side by side, about 70 minutes on five cores). To run it at
another corner: `GONBEAT_CONVERTER_ALL=1 signoff sim signoff/gonbeat.toml
converter --corner ss_cold`.

The test command is `signoff run signoff/gonbeat.toml`. signoff is a tool
that the project needs (the sign-off of the chip machine); its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending, which .ci/run prints.

## Bench run times

Measured on this machine, one ngspice thread a run (session runs of
2026-12-19 on a loaded machine unless a CI run is named; CPU minutes).

| bench | tt | ss_cold | ff_hot | note |
|---|---|---|---|---|
| converter, one deck (reset, calibration, one 35-cycle step: 11.8 us) | about 70 | not run | not run | 1 us of the whole core costs about 6 CPU-minutes (gear, reltol 1e-3) |
| converter, one corner (five decks side by side) | about 6 CPU-hours, 75 to 90 minutes of wall time | - | - | over the 40 minutes that DR8 asked to report; CI runs tt only (signoff/pending) |
| beat_mc, one mismatch sample | 4.6 | 3.9 | 8.1 | ff_hot runs the held-code case too; 10 samples a corner |
| vco_inl | 7.6 | 11.0 | not timed | ss_cold runs the 1.08 V rail case too |
| vco_start (50 us ramp) | 8.1 | 5.2 | 11.3 | DR3's 1 ms ramp: over 48 CPU-minutes at tt, unfinished (estimate 1 to 3 hours a corner) |
| ring_noise | 1.9 | 1.6 | 2.8 | |
| ctrl_rtl | under 1 | - | - | RTL, no corners |


## Files

| path | what |
|---|---|
| analog/ | one block a file: tune_net, ring_vco, vco, in_short, dff_mix, saff, fdc, lvl_up, gonbeat_core |
| rtl/cal_ctrl.sv | the start-up trim search (1.2 V logic) |
| benches/ | converter, beat_mc, vco_inl (command benches), vco_start, ring_noise (decks), ctrl_rtl (controller bench), blocks/ (block decks run by hand) |
| signoff/ | gonbeat.limits.toml (locked copy), gonbeat.toml (benches and own rows), pending |
| docs/ | design-notes.md (each failure, cause and fix), review.md (the review table) |
