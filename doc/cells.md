# Central cells

The first cells of ota_mmzcc are drawn in KLayout's Python API from the project's
own primitives in `aitsizer/layout/`. Each cell's size comes from its
`designs/CELL/sizes.json`, which also feeds the generated xschem schematic, so the
layout and the schematic can't drift apart. You rebuild both with:

```
make cells     # schematics from sizes.json (committed)
make layout    # GDS into build/gds/
make netlist   # xschem netlists into build/netlist/
make signoff   # DRC, LVS, RC extraction and the rest of sign-off
```

## bd_pair

The bulk-driven input pair: two pfet_01v8_lvt whose n-wells are the inputs. The
devices are split A B B A over three n-well islands, so both have their centroid
at the cell's centre. Each island holds one device with a dummy at each end of its
row, and an n-tap ring on that device's bulk net closes the island. The dummies
tie gate, source and drain to S, so LVS drops them as shorted devices.

| port | metal | function |
|---|---|---|
| S | met2 | common source, to the tail |
| DA | met2 | drain of device A |
| DB | met2 | drain of device B |
| G | met2 | gates of both devices |
| BA | met2 | bulk (n-well) of device A, the first input |
| BB | met2 | bulk (n-well) of device B, the second input |

The ports are met2 buses that run across the whole cell, labelled at its left
edge. Source and drain columns drop on met1 to their buses below the row; the
gates meet in a poly bar above it and rise to the G bus.

The provisional size is a finger width of 4 um, 4 fingers a side and L of 1 um,
until the sizer gives one. The well islands cost area: at this size the cell is
27.58 um by 8.03 um (221.47 um2) for 32 um2 of active gate and 24 um2 of dummy
gate. The islands are 1.27 um apart (n-well spacing), and each adds 0.99 um left and
right of its diffusion (0.40 um to the tap, a 0.41 um tap and 0.18 um of well
past it).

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

## ota_mmzcc

The amplifier's schematic `ota_mmzcc.sch` and symbol `ota_mmzcc.sym` are written
by `write_views` in `aitsizer/designs.py` from the sizes in
`designs/ota_mmzcc/sizes.json`, which the sizer writes. The schematic holds only kit
devices. Every device of `aitsizer/size/topology.py` is drawn one kit device a
finger, with a dummy at each end of its row that ties gate, source and drain to the
device's source and keeps its bulk. The pair M1A and M1B is drawn as bd_pair, so it
takes that cell's dummies instead: four on INP for the two islands of M1A and two on
INN for M1B, all on S. Cc is one cap_mim_m3_1 with its top plate (c0) on X and its
bottom plate (c1) on OUT.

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
`tests/cases/size_sweep.txt`, and runs each through DRC, LVS and extraction. The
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
well, as bd_pair's A side has two islands. An n-well tapped to another net, such as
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

| check | time (s) |
|---|---|
| drc | 3 |
| lvs | 1 |
| pex | 1 |
| spec (binning bench, 10 corners) | 2 |
| faults (2 planted) | 5 |

The whole `.ci/run` took 125 s, of which pytest took 72 s, mostly in the ngspice
runs of the MIM model and binning tests.
