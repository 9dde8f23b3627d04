# Central cells

The first cells of ota_mmzcc are drawn in KLayout's Python API from the project's
own primitives in `aitsizer/layout/`. Each cell's size comes from its
`designs/CELL/sizes.json` (bd_pair's from the amplifier's), which also feeds the
generated xschem schematic, so the layout and the schematic can't drift apart. You rebuild both with:

```
make cells     # schematics from sizes.json (committed)
make layout    # GDS into build/gds/
make netlist   # xschem netlists into build/netlist/
make signoff   # DRC, LVS, RC extraction and the rest of sign-off
```

## bd_pair

The bulk-driven input pair: two pfet_01v8_lvt, A and B, whose n-wells are the
inputs. It is drawn at the size of M1A and M1B in `designs/ota_mmzcc/sizes.json`
(equal sizes, as `ota_sizes` checks), so the pair has no size file of its own and
always matches the design. The finger count of each device must be a multiple of 4.

The pair is folded into rows no wider than a width that the floorplan gives, 145 um
unless it gives another. Rows pair up as a quad, A B over B A, and the pair takes
as few row pairs as fit the width, each centred on the cell. Both islands of a
device in a row pair hold the same even number of fingers, so the two devices have
their gate centroid at the cell's centre in x and in y, and both ends of every
island are sources. Each island is one device's n-well, closed by an n-tap ring on
that device's bulk net, with a dummy at each end of its row. The dummies tie gate,
source and drain to S, so LVS drops them as shorted devices. A p-tap strip on li1
and met1 runs in every gap between wells, and the floorplan ties it to VSS.

| port | metal | function |
|---|---|---|
| S | met3 | common source, to the tail |
| DA | met3 | drain of device A (X) |
| DB | met3 | drain of device B (Y) |
| G | met3 | gates of both devices |
| BA | met3 | bulk (n-well) of device A, the first input |
| BB | met3 | bulk (n-well) of device B, the second input |

Each row carries six met2 buses across the cell. Below the diffusion run the two
drain buses with S between them (DA, S, DB from the top in an A B row, DB, S, DA in
a B A row), so that S screens X from Y. The gate
bus runs on the poly bar above the diffusion, and the two bulk buses run on the ring
lines, each device tapping its ring to its own. The bulk bus at the bottom of a row
is that of the device whose drain bus runs beside it, so the buses that face each
other across the gap between two rows carry the same net. Met3 straps join the rows:
DA at the left edge, DB at the right edge, and BA, S, G and BB over the gap in the
middle. The ports are labelled on the straps at the top edge.

At the design's size (5 um fingers, 52 a device, L 4 um) the fold gives these boxes:

| width (um) | row pairs | fingers an island | box (um) | area (um2) |
|---|---|---|---|---|
| 246.63 or more | 1 | 26 | 246.63 x 19.33 | 4,767 |
| 143.43 to 246.62 | 2 | 14, 12 | 143.43 x 39.93 | 5,727 |
| 109.03 to 143.42 | 3 | 10, 8, 8 | 109.03 x 60.53 | 6,600 |
| 91.83 to 109.02 | 4 | 8, 6, 6, 6 | 91.83 x 81.13 | 7,450 |

The default of 145 um gives two row pairs, since the bare quad would be 247 um long
and each further row pair costs about 860 um2. At 145 um the cell holds 2,080 um2 of
active gate and 320 um2 of dummy gate (16 dummies), so active gate fills 36.3 % of
the box. Each island adds 0.99 um left and right of its diffusion (0.40 um to the
tap, a 0.41 um tap and 0.18 um of well past it), and the wells are 1.27 um apart
(n-well spacing) in both directions.

The wiring capacitance of the cell at the design's size, summed over each pair of
nets from `signoff extract signoff/ota_mmzcc.toml bd_pair` (2026-12-25), is given
below in fF. The substrate column is the node that Magic names `untied_substrate`.

| net | S | DA | DB | G | BA | BB | substrate | total |
|---|---|---|---|---|---|---|---|---|
| S | | 57.96 | 57.93 | 49.44 | 34.62 | 32.97 | 0.30 | 233.23 |
| DA | 57.96 | | 1.97 | 31.28 | 38.30 | 5.68 | 2.56 | 137.74 |
| DB | 57.93 | 1.97 | | 31.29 | 5.67 | 38.33 | 2.70 | 137.90 |
| G | 49.44 | 31.28 | 31.29 | | 109.73 | 113.28 | 9.70 | 344.71 |
| BA | 34.62 | 38.30 | 5.67 | 109.73 | | 27.26 | 343.24 | 558.82 |
| BB | 32.97 | 5.68 | 38.33 | 113.28 | 27.26 | | 349.71 | 567.23 |

Drawn by the previous code as one row 482.38 um long, with the buses in the order
S, DA, DB, the same size gave 126.77 fF on DA and 132.35 fF on DB in the same
extraction, of which 41.67 fF lay between them. Folded, the drains carry 137.74 fF
and 137.90 fF, because their buses run 574 um each over four rows, but only 1.97 fF
joins them, and the two are equal.

## cmim

A cap_mim_m3_1 capacitor, provisionally 30 um by 30 um. The bottom plate is met3
(port BOT, on a 2 um tab at the left) and the top plate is met4 (port TOP),
reached through a via3 array on a 1 um pitch.

The kit's model gives exactly 2.0 fF/um2 of area and 0.15 fF/um of perimeter at
tt (1818 fF for 30 um by 30 um), which `tests/test_mim_model.py` compares with
ngspice. RC extraction adds 78.3 fF from BOT to TOP on this cell (4.3 %), and the
sizer must count it as part of Cc.

## nfet_unit

One nfet_01v8_lvt with a dummy at each end, closed by a p-tap ring on its bulk. It
proves the nfet primitive and the p-tap ring through sign-off, and it is the unit
from which the first-stage load will be built. Ports D, G, S and B are met2
buses. The provisional size is a finger width of 2 um, 4 fingers and L of 1 um.

## pmirror and nmirror

The mirror arrays of ota_mmzcc at the sizes of `designs/ota_mmzcc/sizes.json`, drawn by
the mirror-row primitive of `aitsizer/layout/mirror.py`. A row holds the fingers of
several devices on one gate net and one source net:

- A device's fingers pair up around their drain column (S D S), so every column
  between two devices is on the source. Half of each device's pairs go to each half of
  the row, the right half the mirror image of the left, and the pairs are interleaved
  in proportion to their counts. So each mirror ratio is a ratio of fingers and each
  device's centroid lies within one finger pitch of the row's centre; the sizer picks
  odd counts (1 and 3 here), whose last finger sits in the middle, the smallest devices
  nearest it, and a finger left without a partner ends on its drain at a diffusion
  break (0.57 um more row). The only case that no single row can centre is three or
  more one-finger devices on one gate; it is still drawn exactly.
- One dummy at each end of every row, with gate, drain and source on the source net
  (VDD or VSS): no dummy's drain sits on a signal net, where an off device's leakage
  would add to currents of nanoamps.
- pfets sit in one n-well on VDD, nfets on the substrate; a tap strip runs along the
  whole row above and below it, so no row breaks LU.3 however long it is, and the
  source columns drop onto the strip below. Drains go to met2 buses, and each net is
  joined by a met3 track that carries its port label.
- A family too long for a row folds into rows of at most 75 um (the cell's width
  argument), which makes pmirror near square; every row takes an equal share of each
  device's pairs, the rest going to the middle rows.

| cell | rows (fingers) |
|---|---|
| pmirror, PB (W 5 um, L 4 um) | six rows of MT and MPO, 6 to 8 fingers each, with MPG's 3 and MPB's 1 spread over three of them |
| pmirror, Z (W 5 um, L 4 um) | {MZ 2, MO 10} twice, {MO 10} |
| nmirror | {MNR 32, MNB 1} on IREF; {MG 1} on S; {M3 34, M4 34, MF 12} on Y; {MC 3} and two rows of {M2 48} on X |

Ports: pmirror VDD PB S G OUT Z; nmirror VSS IREF PB Y X Z OUT G S. The schematics
are generated from sizes.json with the same row plan (`python -m aitsizer cells`).

Areas from `signoff run signoff/ota_mmzcc.toml --only drc,lvs,pex,rebuilt -j 2`
(2026-12-25), beside the sizer's one island per device (`aitsizer/size/area.py`):

| cell | box | active gate | gate over box | the sizer's islands |
|---|---|---|---|---|
| pmirror | 71.91 um x 69.29 um, 4,982.6 um2 | 2,320.0 um2 | 46.6 % | 4,755.2 um2, 5,545.5 um2 with their well strips |
| nmirror | 68.09 um x 29.39 um, 2,001.0 um2 | 618.25 um2 | 30.9 % | 1,807.8 um2 |

nmirror is 11 % over its islands because the short MG and MC rows (13.8 and 12.4 um)
each take a band of the full width; placed beside the IREF row they would save about
10 %. drc, lvs and pex of the two cells took 4.0, 1.9 and 4.9 s (pmirror) and 4.3,
0.8 and 3.6 s (nmirror) with `-j 2`, each cell alone in a copy of the configuration.

Wiring capacitance from `signoff extract signoff/ota_mmzcc.toml pmirror nmirror`
(2026-12-25), summed over each net's pieces, in fF:

| cell | net to VDD or VSS | between nets |
|---|---|---|
| pmirror | PB 187.3, Z 85.7, OUT 60.4, S 24.1, G 4.6 | OUT-PB 40.8, OUT-Z 38.6, PB-S 38.5, OUT-S 31.0, G-OUT 14.7, G-S 13.7, G-PB 1.7, PB-Z 0.5 |
| nmirror | X 105.9, Y 61.0, OUT 38.9, IREF 25.9, Z 7.1, S 5.6, G 4.6, PB 2.6 | OUT-X 39.0, X-Y 11.2, IREF-PB 9.3, Y-Z 8.0, X-Z 6.1, S-Y 3.5, G-IREF 3.3, G-S 2.0, the rest under 0.1 |

X carries 105.9 fF to VSS and 39.0 fF to OUT in nmirror alone (M2's 96 fingers and the
mirror's drain bus), against the 23 fF of wiring that the sizer allowed on X and Y
when this table was made; the sizer's allowances now come from these extractions
(Sizing, "Parasitic allowances from extraction"). pmirror has no
substrate tap of its own, so its extraction shows the n-well's 540.3 fF from VDD to
the substrate as a separate net.

## ota_mmzcc

The amplifier's schematic `ota_mmzcc.sch` and symbol `ota_mmzcc.sym` are written
by `write_views` in `aitsizer/designs.py` from the sizes in
`designs/ota_mmzcc/sizes.json`, which the sizer writes. The schematic holds only kit
devices. Every device of `aitsizer/size/topology.py` is drawn one kit device a
finger, with a dummy at each end of its row that ties gate, source and drain to the
device's source and keeps its bulk. The pair M1A and M1B is drawn as bd_pair, so it
takes the dummies of the bd_pair that was drawn when the sizing was made, A B B A
over three islands: four on INP for the two islands of M1A and two on INN for M1B, all
on S. The folded bd_pair has two for every island of each device (eight on INP and
eight on INN at the design's size); the schematic and the sizer's model take those
once the floorplan places the pair and the amplifier is sized again
(`miss:ota_pair_dummies` in the pending list). Cc is one cap_mim_m3_1 with its top
plate (c0) on X and its bottom plate (c1) on OUT.

The sizes must give every device a finger width, a whole number of fingers and a
length, and Cc a width and a length. M1A and M1B must have equal sizes with a finger
count that is a multiple of 4, as bd_pair needs.

| port | direction | function |
|---|---|---|
| VDD | inout | supply |
| VSS | inout | ground |
| INP | in | input, the bulk of M1A |
| INN | in | input, the bulk of M1B |
| OUT | out | output |
| IREF | in | reference current, into the diode MNR |

The symbol netlists as `x1 VDD VSS INP INN OUT IREF ota_mmzcc`. To place it in
another schematic, you add its folder to `XSCHEM_USER_LIBRARY_PATH`, which the
kit's xschemrc appends to the symbol search path.

## Primitives and rules

The primitives keep these distances, which the tests in `tests/test_primitives.py`
hold because neither deck checks every implant enclosure:

| rule | value |
|---|---|
| nsdm or psdm past diffusion and tap | 0.125 um |
| lvtn past the gate | 0.18 um |
| npc past a poly contact | 0.1 um |
| finger width | 0.42 um to 25 um, on the 5 nm grid |
| L | 0.35 um (pfet) or 0.15 um (nfet) to 10 um, on the 5 nm grid |
| gate to gate, across a contact column | 0.30 um |
| diffusion edge to a gate contact pad | 0.27 um |

A pfet_01v8_lvt or nfet_01v8_lvt needs the lvtn layer, or LVS reads the plain
device. A gate contact narrower than a licon is widened on the poly bar.

Every length on the 5 nm grid is drawn. When L is an odd multiple of 5 nm (0.355 um,
say), the middle of the gate falls 2.5 nm off the grid, so its contacts are placed
2.5 nm to one side of it. Every edge then stays on the grid and every cut keeps its
exact size. Rows of cuts are stepped on their pitch from one snapped first cut,
because snapping each cut on its own rounds half-grid positions alternately up and
down and closes the space between neighbours.

The finger width is held to 25 um because of latch-up. Magic's LU.2 and LU.3 rules
need every diffusion within 15 um of a tap contact, and in an island only the ring's
contacts above and below the row reach its middle. With the buses under the row,
that reach covers rows up to about 26.7 um wide. A wider device takes more fingers.

`make sweep` draws both devices at seven more sizes, listed in
`tests/cases/size_sweep.txt`, and runs each through DRC, LVS and extraction. Each
size is set in a copy of the project, bd_pair's as the size of M1A and M1B. The
list spans finger widths from 0.42 um to the widest allowed, 25 um, and L from the
least of each device to 10 um, with lengths and widths that are odd multiples of
5 nm. It is part of `make test`.

## Fingers in the schematics and decks

The schematics draw one kit device a finger (W is the finger width, nf 1), with the
dummies as devices of their own, just as Magic extracts the layout. A single device
with nf fingers would bin by its finger width only under `.option wnflag=1`, and
even then the kit's corner shift of the threshold voltage reads the device's total
W, so at ss, ff, sf and fs it carries up to 12.6 % more or less than its fingers
(design review, row C.6). Each finger's drain and source get half of the
diffusion between two gates (area W x 0.15 um, perimeter W + 0.30 um), as in the
extracted netlist.

Every deck that the project writes starts with the header of `aitsizer/spice.py`:
the combined library at a corner, `.option wnflag=1` and the temperature. Its run
helper fails on a non-zero exit and on any error line of the log. Signoff's
`[spice] options` sets the option too. The bench `binning` holds nfet_unit's four
fingers to one finger within 1 % at every corner, on the schematic and on the
extraction; its two rows for kit devices with nf fingers miss at the non-typical
corners and stay listed in `signoff/pending`.

## Guard-ring check

RC extraction can't see a missing tap ring, so `make guard-ring` checks the input
wells of each GDS. An input well is an n-well whose n-tap reaches, through the
contacts and metals up to met4, a label of one of the cell's input ports: INP and
INN unless the cell names its own (bd_pair's are BA and BB, its bulks; cmim and
nfet_unit have none). Every input port must have at least one such well, so a ring
tied to VDD, or a block with one input well, fails; a port may have more than one
well, as each side of bd_pair has several islands. An n-well tapped to another net, such as
the VDD well of the pfet mirrors with its tap strip, is no input well and is only
noted. A well that holds a pfet_01v8_lvt gate and whose tap reaches no label, or
that has no tap, fails, because the check can't tell whether it is an input well;
so does an n-tap that joins an input net to another net. An input well must be
closed by a tap ring with nsdm on its input net, an li1 loop over it and a met1
loop over that. Shapes that meet only
at a corner point are not joined, so a ring closed through a point counts as open.
Only cuts that lie inside both layers they join are counted, and each side needs
one licon and one mcon per um of its inner length, and two at least.

A single licon on n-tap (about 185 ohm) would hold the well at nanoampere leakage,
so the density is for injected current during latch-up, which must not lift one
part of a side. At one cut per um no point of the tap (120 ohm/sq, 0.41 um wide)
is more than about 150 ohm from a licon, and no point of the li1 strap (12.8 ohm/sq)
more than about 20 ohm from an mcon. The drawn ring has about three cuts per um.

## Sign-off figures

From the signoff run of a clean clone's `.ci/run` on 2026-12-24 (signoff 1.6c,
8 cores), after the repairs of design review rows C.1 to C.7. The verdict was OPEN:
the binding rows of ota_mmzcc had no bench or layout then, and the two binning rows
of kit devices with nf fingers miss at the non-typical corners; all stood in
`signoff/pending`. The benches of the binding rows have run on the schematic since
(Sizing, "Testbenches on the schematic"); the cells' figures below are from the
earlier run.

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| bd_pair | 221.47 | 63.98 |
| cmim | 977.44 | 99.64 |
| nfet_unit | 53.04 | 8.90 |

The bd_pair row is the provisional pair of that run (4 um, 4 fingers, L 1 um). Drawn
at the design's size, `signoff run signoff/ota_mmzcc.toml --only drc,lvs,pex -j 2`
on 2026-12-25 gives bd_pair 5,727.16 um2 and 1,343.92 fF of wiring, pmirror
4,982.6 um2 and nmirror 2,001.0 um2. With a configuration that lists bd_pair alone,
at `-j 2`, drc takes 4 s, lvs 1 s and pex 6 s.

| check | time (s) |
|---|---|
| drc | 3 |
| lvs | 1 |
| pex | 1 |
| spec (binning bench, 10 corners) | 2 |
| faults (2 planted) | 5 |

The whole `.ci/run` took 125 s, of which pytest took 72 s, mostly in the ngspice
runs of the MIM model and binning tests.
