# gonbeat review table

Each fault found in the plan's design reviews, the test or run that shows it
closed, and its state today. "Row" names a row of signoff/gonbeat.toml (own
rows) or of the locked specification; its figures are in the README's table
of results, from the CI run named there. A row listed in signoff/pending is
open.

## First review (DR1 to DR10)

| fault | shown by | state |
|---|---|---|
| DR1 trim can't follow f_REF | bleed leg in tune_net sets the centre (about 2.0 MHz at code 1000 at all corners, design notes "first run"); rows beat0_p, beat0_n at every corner | built; rows judged in CI |
| DR2 K and count error leave the window | rows beat_low, beat_high (10 samples a corner), beat0_p, beat0_n | built; rows judged in CI |
| DR3 ring stuck with A(i) = B(i) | feedforward resistors and latch in ring_vco; rows start_ic (from A(i) = B(i) and from the plain operating point), start_ramp (vco_start, a 50 us ramp); ERR in cal_ctrl: ctrl_rtl cases 'fd held at 0' and 'fd all ones'; row cal_err | open: the ring stays stuck at ff_hot (start_ic pending, design notes 16); the 1 ms ramp is on the pending list (run time) |
| DR4 bench search isn't the controller's | benches/trim.py: rounded count, threshold 27 as rtl/cal_ctrl.sv, both branches within 2 counts, worst over reachable codes; row fdc_margin | built |
| DR5 input switch outside the INL path | vco_inl runs through in_short with CAL low and its gates at the corner's 1.2 V rail; row inl; at ss_cold also at 1.08 V (row inl_lowrail) | built |
| DR6 phase noise at tt only, without the tune network | ring_noise: .noise on one stage biased through tune_net, with the network's FM part, at every corner; stretch row ring_fom at ff_hot; row sndr waits for the model (issue 3) | bench built; sndr pending |
| DR7 P-N offset budgeted low | ring devices 2.56 um2, tune rppd 2.2 um wide, separate instances; beat_mc prints pair_offset_mhz untrimmed; rows beat_low, beat_high | built |
| DR8 converter bench too long | measured: about 2.6 h a corner as one deck; the bench runs two decks side by side (design notes, failure 5); README table of run times | built; run time recorded |
| DR9 INL bench numerics | row repeat (repeat_ppm <= 2); maximum step 0.2 ns, not 5 ps (design notes) | built; 7.75 ppm at ff_hot: on the pending list |
| DR10 FDC edge rule at the slow corner | f_REF 13.8 MHz at ss_cold (design notes); row fdc_margin; counts_rise at ss_cold | built |

## Second review (cases of issue 4)

| case | shown by | state |
|---|---|---|
| 1 code found cold no longer fits hot | beat_mc at ff_hot: the search at 0.70 V and 0 C, the codes it reaches held at 0.80 V and 70 C, both extremes, every sample; rows drift_beat_low, drift_beat_high | built; rows judged in CI |
| 2 no corner runs the switches at slow process with a low 1.2 V rail | vco_inl at ss_cold runs the INL again with the switches' rail at 1.08 V; row inl_lowrail. The converter at that rail is not run | vco_inl built; the converter part on the pending list |
| 3 the search leaves up to a whole step | threshold 27 in rtl/cal_ctrl.sv and benches/trim.py (design notes, failure 6); ctrl_rtl bench checks 2.0 +/- 0.3 MHz | fixed |
