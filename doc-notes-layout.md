## vco layout

### Floorplan

layout/vco.py draws `vco` with klayout.db and the kit's PCells, one PCell
variant at a time, and writes build/layout/vco.gds (`make layout`). Every
device's kind, width, length and resistor length is read from
analog/ring_vco.sp and analog/tune_net.sp; only the topology (which device
sits in which column, which resistor is split into pieces) is written in the
script. Finger counts follow from the width: ring devices are cut into
fingers of at most 6 um, all other MOS into fingers of at most 4 um, each a
multiple of 10 nm.

The cell has two blocks inside one p+ guard frame.

| block | contents, bottom up |
|---|---|
| ring | VTUNE rail; NMOS row (ring NMOS, latches, tap NMOS); ring channel; PMOS row in one n-well with an n+ tie on three sides; p+ bar; feedforward row |
| tune | trim switches; switch channel; bottom channel; rppd row; top channel |

The ring row holds, left to right, the 0-degree tap circuit, a dummy
inverter, the eight stage pairs in the order 0 7 1 6 2 5 3 4, a dummy
inverter and the 90-degree tap circuit. A pair is the A inverter, the two
latch NMOS and the B inverter, all in one orientation; the fold keeps every
ring node within two pairs. Each feedforward rhigh is drawn as two series
pieces above its own pair, joined at the top, so that both ends land on the
ring channel through Metal3. Dummy rhigh pieces
close the row at both ends. The dummy inverters are tied to VSS (NMOS) and
VDD (PMOS) alone.

The rppd row holds the bleed leg (1 um wide) at the left and the R1/R2
group (2.2 um wide) at the right, each between a dummy strip and a p+ bar.
R1's and R2's long resistors are cut into pieces of at most 60 um, and the
R2 pieces are spread evenly among the R1 pieces; the trim segments follow
R1 then R2 for each bit. LVS merges the series pieces. Each switch is placed
under the segment that it shorts.

Routing: Metal1 stripes from every terminal into a channel, Metal2 tracks
in the channels (assigned left edge first), Metal3 lanes across rows. The
ring channel uses a 1.0 um track pitch to keep the coupling between ring
nodes down. Ports are Metal2 pins at the frame (VIN, REF at the left;
TRIM0 to TRIM3 at the right; PH0 left, PH90 right) and Metal1 pins on the
VDD tie and the guard frame (VSS).

Area: 150.6 um x 129.8 um = 19,540 um2 inside the guard frame, or 0.059 mm2
for the three cells.

### Failures met

**Tap NMOS sources open.** Symptom: LVS found three NMOS source strips on
their own nets at the 0-degree and 90-degree tap circuits. Cause: the PCell
of a 0.15 um wide device has dog-bone contacts, and its Metal1 strip starts
20 nm inside the Activ edge, where the drawn rail strip started. Fix: rail
strips overlap the device by 0.2 um.

**Bleed node shorted to VSS.** Symptom: LVS put one rppd end of the bleed
leg on VSS and left RBA unmatched. Cause: the p+ bar between the bleed and
R1/R2 groups ran down through the switch row and touched the bleed switch.
Fix: the bars stop above the bottom channel.

**Guard ring contacts.** Symptom: 134 Cnt.b errors along the frame. Cause:
the horizontal bars placed their own contacts where they overlap the frame's
sides. Fix: bars keep their contacts clear of the sides they cross.

**Stacked Via1.** Symptom: 16 V1.a errors in the ring channel. Cause: an
inverter's NMOS and PMOS drain strips are 0.13 um apart, and each landed
its own via on the same track. Fix: stripes of one net closer than a via
pitch share one via.

**Doubled guard bar.** Symptom: one V1.b error on the right frame. Cause:
the cell width was rounded up to 0.5 um, which left the rppd row's last bar
0.15 um from the frame as a second bar. Fix: no rounding; the frame is the
last bar.

**Pins.** Symptom: 8 Pin.f_M2 errors. Cause: pin boxes were wider than the
end of their track. Fix: Metal2 is drawn under each pin.

**Short tracks.** Symptom: 2 M2.d errors. Cause: two stripes of one net a
few tens of nm apart gave a track under the least Metal2 area. Fix: tracks
are stretched to 0.16 um2.

**Switch row past the frame.** Symptom: the generator stopped. Cause: with
60 um pieces the trim segments sit at the right end, and switches placed
under them ran past the frame. Fix: a second pass packs the switches back
from the frame.

**Ring node coupling.** Symptom: on the first drawn cell the extracted ring
ran 5.5 % slow at tt (23.20 MHz against 24.56 MHz on the schematic, beat
1.931 MHz against 2.007 MHz), with 15 to 20 fF of wiring on each ring node
and 6.3 fF between A7 and B7 alone. Cause: ring tracks at a 0.6 um pitch
(0.3 um gaps), with complementary nodes on neighbouring tracks over some
20 um. Fix: a 1.0 um pitch in the ring channel; the nodes now carry 12.5 to
15.3 fF (mean 14.0 fF) and the largest pair coupling is 3.8 fF (A7 to B7).

**Junction on VTUNE.** Symptom: the extracted netlist gave the NMOS dummy
inverter (gate, drain and source on VTUNE) a source junction of 126 um2 and
0.89 mm, some 0.2 pF from VTUNE to the substrate that the layout does not
have. Cause: for a device whose source and drain share a node, Magic's
netlist takes that node's whole Metal1 area and perimeter as the junction.
Fix: the NMOS dummies are tied to VSS, where the same figures fall between
VSS and the substrate; the PMOS dummies were on VDD already.

**Feedforward in four pieces.** Symptom: folding each rhigh into four
14.25 um pieces cut the area to 17,390 um2, but the extracted ring ran 1 %
slower again (f_REF 12.86 MHz at ss_cold, under the plan's 13 MHz) and the
bench took twice the CPU time at tt (460 s, 288 s of it in matrix
factoring, against 226 s). Cause: the pieces at a 1.56 um pitch and their
extra joins added coupling between ring nodes (1,055 capacitors against
831). Fix: two pieces, as drawn.

**Bench start.** Symptom: vco_beat measured no edge. Cause: from a plain
operating point a schematic ring without mismatch sits on its symmetric
mid-rail point, and `{vdd}` is not substituted inside `.control`. Fix: the
supply rises in 20 ns, and the deck reads vdd through `.csparam`.

### Bench and row

benches/vco_beat.sp runs two cells at code 1000 and VIN 0.30 V (through
1 kohm): one as a main ring and one with REF high (the replica's setting).
It prints both frequencies from 16 periods of PH0 after the fourth rising
edge, and their difference. Row beat_code1000 holds that beat to 1.6 to
2.4 MHz: the trim reaches about 0.65 MHz either side of the code-1000 beat
at ss_cold (1.33 to 2.65 MHz over codes 0 to 15), and keeping the untrimmed
beat within 0.4 MHz of 2.0 MHz leaves 0.2 MHz of that reach for the 3-sigma
P-N ring offset and some for the input common mode.

| corner | f_main, schematic / extracted | f_REF, schematic / extracted | beat, schematic / extracted |
|---|---|---|---|
| tt | 24.560 / 24.266 MHz | 22.553 / 22.252 MHz | 2.007 / 2.014 MHz |
| ss_cold | 15.290 / 14.998 MHz | 13.289 / 13.004 MHz | 2.001 / 1.994 MHz |
| ff_hot | 37.255 / 37.133 MHz | 35.391 / 35.235 MHz | 1.863 / 1.897 MHz |

The drawn cell runs 0.3 to 2.2 % slower than the schematic, and its beat
moves by at most 0.034 MHz. The replica's f_REF at ss_cold falls to
13.00 MHz on the extracted cell, on the plan's 13 MHz floor for the FDC
edge rule with no margin left.

On the extracted cell the bench costs 93, 86 and 140 CPU-seconds at tt,
ss_cold and ff_hot with KLU. Under Sparse the same tt run took 226 s, 109 s
of it factoring the matrix that the cell's 831 coupling capacitors fill in.
KLU gave the same figures to 0.1 kHz.

### Checks

| check | result |
|---|---|
| signoff run signoff/vco.toml -j 2 | SIGNOFF PASS: lock, pex (1,121 fF of wiring), LVS (104 devices and 10 ports match), DRC (no violation; density and antenna rules not run), spec (beat_code1000 at three corners, extracted, no mismatch samples), faults; 4 min of wall time, 5.7 CPU-minutes |
| planted fault ring_sources_to_ground | caught by LVS: VTUNE merged into VSS |
| sizes changed in the schematics, no script edit (ring PMOS 14u/0.5u, one latch NMOS 2u, rhigh 70u, R1 MSB 95.3u, R2 LSB switch 50u, bleed 700u) | DRC clean, LVS match, cell 184.1 x 136.0 um |
| inner probes on the extracted cell, v(x1.xr.a0), v(x1.vtune), v(x1.xt.r1a0) in .ic and .control | signoff rewrites them to the extracted names (x1.xr_a0) and the run resolves them |

Signoff's area figure, 19,828 um2, counts the port pins outside the frame.
