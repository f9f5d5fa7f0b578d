# saff at the slow, cold corner: notes for the design notes

## Sampler resolution (replaces the fdc_res rows and the paragraph below the table)

Runs of fdc_res with the present saff (`signoff sim`, ten samples at
ss_cold and five at tt and ff_hot from signoff's own sample decks, nominal
with `--samples 0`), margins in ns:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| fdc_res_margin, nominal | 41.85 | 38.47 | 45.56 |
| fdc_res_margin, least of the samples | 39.22 (5) | 27.44 (10) | 43.58 (5) |

The ten ss_cold samples print 27.44 to 38.21 ns (resolution 12.2 to 22.6 ns).
The devices added to saff change the order of the mismatch draws, so sample
N of these runs is not sample N of the runs before.

The bisection still meets ngspice's integration floor long before 40
halvings, so the printed resolution is optimistic. A copy of the nominal
ss_cold deck with reltol 1e-6 prints a margin of 26.38 ns (resolution
23.96 ns). The same copy with the latch that sizing alone gave (below)
prints 4.97 ns, against 21.20 ns from the deck as it stands.

### Why the old latch was slow

A scratch deck holds saff with the clock high and IN settled, finds the
balance with a voltage source between OA and OB (the zero of its current,
refined by Newton steps to 1e-14 A or less), then opens the source and times
the growth from two offsets, 10 uV and 0.1 uV, to 0.2 V. The difference
of the two times divided by ln 100 is the regeneration time constant tau.
Session runs, ss_cold nominal unless a corner is named:

| latch | gates at the balance | current, both sides | tau |
|---|---|---|---|
| old: NMOS 0.6u/0.5u, PMOS 1.5u/0.2u | 0.31 V | 0.14 uA | 2.04 ns |
| PMOS l = 0.13 / 0.25 / 0.35 / 0.5 um | | | 2.80 / 1.96 / 2.01 / 2.28 ns |
| NMOS l = 0.35 / 0.7 um | | | 2.54 / 1.89 ns |
| NMOS 2u/0.7u, PMOS 2u/0.25u | 0.30 V | 0.41 uA | 1.52 ns |
| NMOS 3u/0.7u, PMOS 3u/0.25u | 0.30 V | 0.61 uA | 1.51 ns |
| new: NMOS 0.3u/0.3u, PMOS 0.15u/0.25u, loads 0.15u/4u | 0.40 V | 0.34 uA | 0.84 ns |
| NMOS 0.3u/0.3u, PMOS 0.3u/0.25u, loads 0.15u/2u | 0.44 V | 0.66 uA | 0.60 ns |
| new at tt / ff_hot | | 0.91 / 3.9 uA | 0.41 / 0.13 ns |
| old at tt / ff_hot | | 1.75 / 8.1 uA | 0.31 / 0.11 ns |

At the balance the NMOS sources (DA, DB) sit 3 mV above ground: the input
pair and the tail cost nothing there, so a double-tail or PMOS-first
StrongARM, whose balance is the same cross-coupled inverter pair, would not
help (not simulated). The balance of any cross-coupled CMOS pair lies where
the NMOS and the PMOS carry the same current, and at 0.70 V and 0 C the two
thresholds add to more than the supply (0.36 V for a 0.5 um NMOS, 0.43 V for
a 0.3 um PMOS, from the kit's models at VGS = 0.35 V): both devices sit in
weak inversion, where the current per unit of gate capacitance is set by
the supply alone. Sizing only trades the devices' capacitance against the
fixed loads (wire, precharge, SR latch), and the table shows it levels off
near 1.5 ns.

A current that does not come through the cross-coupled PMOS lifts the
balance: a long PMOS from VDD to each output with its gate on VSS. At the
balance the loads carry the current and the NMOS pair sits near threshold
(0.40 V on its gates). The loads are 4 um long so that their current moves
little between corners (0.17, 0.34 and 0.53 uA at ss_cold, tt and ff_hot,
at VSG = VDS = VDD) and matches well; they draw only while the clock is high
and one output is low. With the loads setting the current, a smaller NMOS
pair (less capacitance) and a minimum PMOS pair are faster.

### Figures at tt (session runs, scratch decks)

- saff average current at 10 MHz, fed from its own source inside fdc, clock
  through the core's clock buffer, IN from a 0.6u/0.3u inverter: 273 nA
  with IN steady, 311 nA with IN changing every clock (old saff 145 and
  183 nA). The loads add about 0.13 uA, 0.1 uW a FDC at 0.75 V, 0.4 uW for
  the four.
- Input-referred offset, INP and INN at 0.375 V +/- d/2, 20 halvings of d:
  1.4 mV nominal; -17.5, 20.7, 10.5, 22.4 and -4.2 mV in samples 1 to 5
  (old saff 1.7 mV; -10.4, 17.2, 13.3, 16.3, -3.9 mV).
- Kickback on IN, same driver with 2 fF: with IN high it swings +43/-39 mV
  (old +34/-37 mV), with IN low +18/-12 mV (old +14/-12 mV), largest at
  the falling clock edge.

benches/blocks/fdc_tb.sp (copies with the corner lines swapped, nominal):
no failures at tt, ss_cold and ff_hot. At tt one FDC draws 0.33 uW (old
0.24 uW), clk_cin_ff is 2.10 fF (old 2.10 fF), saff_tres_ns 3.3 (old 4.0),
apertures 501 and 608 ps (old 513 and 626 ps); at ss_cold 0.23 uW and
saff_tres_ns 8.0, at ff_hot 0.47 uW and 2.1 ns.

Pin loads of saff and fdc are unchanged: the tail, the precharge devices,
the input pair, the fdc input inverter and the SR latch keep their sizes,
so the clock load (and the XT, XP, XK copies in fdc_res) and the IN
capacitance are as before.

## Attempts (fdc_res_margin at ss_cold)

1. Sizing for gm/C at the balance: NMOS pair 2u/0.7u, PMOS pair 2u/0.25u
   (tau 1.52 ns). fdc_res: ss_cold, least of ten samples 4.71 ns (all ten
   met, resolution up to 46.1 ns); nominal tt 40.56, ss_cold 21.20, ff_hot
   45.89 ns; least of five samples at tt 39.74 ns, at ff_hot 44.07 ns. With
   reltol 1e-6 the nominal ss_cold deck prints 4.97 ns: the figures sit at
   the physical limit, no margin for the numerical floor to hide. Not kept.
2. Rail-biased loads (the present cell): ss_cold, least of ten samples
   27.44 ns; nominal tt 41.85, ss_cold 38.47, ff_hot 45.56 ns; least of
   five samples at tt 39.22 ns, at ff_hot 43.58 ns; reltol 1e-6, nominal
   ss_cold: 26.38 ns. Kept.

## Failure for the list

**StrongARM regenerating in weak inversion.** Symptom: fdc_res missed at
ss_cold in three of ten mismatch samples (worst -5.84 ns), and with reltol
1e-6 missed nominally. Cause: at the balance the cross-coupled NMOS and PMOS
carry the same current, and at 0.70 V and 0 C their thresholds add to more
than the supply, so both sit in weak inversion: tau 2.04 ns, and sizing
alone reaches only 1.5 ns. Fix: long always-on PMOS loads on OA and OB set
the current at the balance (NMOS pair near threshold, tau 0.84 ns), with
smaller latch pairs; about 0.1 uW a FDC at tt.

## Open limits

The fdc_res_margin item is met: the pending row can go.

## CPU time (fdc_res, one run, this cell)

| corner | CPU-minutes |
|---|---|
| tt | 1.7 (1.9 nominal) |
| ss_cold | 2.1 (2.4 nominal; 5.2 with reltol 1e-6) |
| ff_hot | 1.6 (1.8 nominal) |
