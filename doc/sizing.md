# Sizing

`python -m aitsizer size` (or `make size`) sizes ota_mmzcc for the least layout area
under the rows of `signoff/ota_mmzcc.limits.toml`. It reads the corners, VDD, CL,
IREF and each row's common modes from the limits file, so the same amplifier can be
sized to another table with `--limits FILE`. A row that the sizer does not know, or a
missing binding row, stops it with a message and a non-zero exit.

The sizing in `designs/ota_mmzcc` was written by `make size` (run of 2026-12-24,
section "Sizing of ota_mmzcc"). It meets every constraint below with its margin at all
ten corners and all seven common modes of the specification, in the model. Two
rules of the plan are not met as written, and stay in `signoff/pending` with their
figures: the pfet diodes' nfet feeds (`miss:diode_feed_saturation`) and the servo's
current source (`miss:servo_source_saturation`) are not held at 3 UT, for the reasons
in sections "Diodes at the skew corners" and "The pair's gate".

## Circuit

| device | type | drain | gate | source | bulk | function |
|---|---|---|---|---|---|---|
| MNR | nfet | IREF | IREF | VSS | VSS | reference diode |
| MNB | nfet | PB | IREF | VSS | VSS | feeds the pfet bias diode |
| MPB | pfet | PB | PB | VDD | VDD | pfet bias diode |
| MT | pfet | S | PB | VDD | VDD | tail |
| MPG | pfet | G | PB | VDD | VDD | servo current source |
| MG | nfet | G | S | VSS | VSS | servo, holds S one nfet VGS above VSS |
| M1A, M1B | pfet | X, Y | G | S | INP, INN | bulk-driven pair |
| M3, M4 | nfet | Y, X | Y | VSS | VSS | mirror load |
| MF | nfet | Z | Y | VSS | VSS | auxiliary nfet, feed-forward transconductor |
| MC | nfet | Y | X | VSS | VSS | cross-coupled nfet, partial positive feedback |
| MZ | pfet | Z | Z | VDD | VDD | feed-forward diode |
| MO | pfet | OUT | Z | VDD | VDD | feed-forward mirror output |
| MPO | pfet | OUT | PB | VDD | VDD | output current source |
| M2 | nfet | OUT | X | VSS | VSS | output common source |
| Cc | cap_mim_m3_1 | | | | | top plate on X, bottom plate on OUT |

Devices of one group share finger width and L, so each mirror ratio is a ratio of
finger counts. M2's finger count follows the mirror rule that puts X at the voltage
of Y, trimmed by one search variable.

## Method

At each corner and common mode, with OUT held at VCM as in the unity-gain follower,
the operating point is solved on the gm/ID tables by fixed-point passes over the bias
chain, the servo, the pair, the mirror and the output stage. Each diode's VGS is found
by bisection of VGS = VDS. The servo's S and G are found together by bisection on S:
at each S the pair takes its part of the tail current, which sets its VSG and so G,
and MG (gate S, drain G) must sink what MPG feeds G; where G falls under 10 mV, MG's
current is taken in proportion to its VDS. Currents follow the
mirror ratios off IREF at each device's own VDS. The small-signal values at that
point, with the extraction's parasitics (n-well, wiring on X, Y and OUT, and Cc's
4.3 % from plate to plate), go into the model of `aitsizer/model/mmzcc.py`, whose
roots are found for a whole population at once. Area comes from the islands, the
pair and the MIM as the primitives draw them (`aitsizer/size/area.py`).

Constraints and the margins kept beyond each limit:

| constraint | rule |
|---|---|
| dc_gain | 1.5 dB above the limit; with MC's Vth 3 sigma on the side that lowers its current, the limit itself (the 3 sigma shift is that case's margin) |
| gbw | 10 % above the limit with Cc at +12.2 % |
| phase_margin | 3 deg above the limit, follower's loop, Cc at -11.6 % |
| supply_current | 10 % below the limit, IREF included |
| tail and pair | VSD of 4 UT plus 10 mV |
| mirror outputs (MNB, M4, MF, MO, MPO) | VDS of 3 UT plus 5 mV; the servo's MG and MPG are exempt (section "The pair's gate") |
| diodes (MNR, MPB, M3, MZ) | VDS above the tables' least VDS (10 mV) by 5 mV |
| reference | IREF node at least 4 UT below VDD |
| cross-coupled loop factor | at most 0.8 with MC's Vth 3 sigma on the side that raises its current |
| area | 10 % below the limit |

The search is scipy's differential evolution with integer finger counts, L and
finger width from the table's sets, Cc's side continuous, a fixed seed and a fixed
count of generations, followed by a coordinate search of single steps.

## Diodes at the skew corners

At a fixed current density pfet_01v8_lvt needs about 0.45 V more VSG at sf_0c than at
fs_70c. Read from the tables (run: `python -m aitsizer tables`, 2026-12-24), a pfet
diode of W 3 um and L 0.5 um at 12 nA a finger sits at VSG 0.390 V at sf_0c and 16 mV
at fs_70c, and no finger width, L or density of the tables keeps a pfet diode's VSD at
3 UT at fs_70c while it leaves its nfet feed 3 UT at sf_0c. So the pfet diodes MPB
and MZ are held only inside the rails (the plan's rule for diodes), and each mirror
output but the servo's is held at 3 UT. A diode at a fraction of UT at fs_70c lets
its outputs carry more than their ratio there, which the supply-current constraint
then sees at that corner.

## The pair's gate

At the fast-pfet corners the servo lifts G above S: the bulk-driven pair runs with a
negative VSG there (-0.10 V at fs_70c, VCM 0.1 V, at the best point of the search).
The tables therefore sweep VGS from -0.2 V.

Over corners and common modes the pair's VSG spans about 0.49 V at one density: at the
best point of the search, from 0.393 V at sf_0c, VCM 0.4 V (bulk near its source)
down to -0.100 V at fs_70c, VCM 0.1 V (bulk forward-biased). G can reach neither rail: S at sf_0c must stay 4 UT below VDD,
and at fs_70c MPG, which feeds G from VDD, would need 3 UT of VSD. Together these
leave G about 0.47 V, less than the span. So the servo's current source MPG, like
the servo nfet MG, is let out of saturation: at fs_70c its VSD falls to 57 mV
against 3 UT of 89 mV, and the operating point takes its lower current as it is,
while the tail and pair headroom constraints hold S. This breaks the plan's rule that
every mirror output keeps its VDS, and stays listed in `signoff/pending`.

## Output stage

The output current source MPO takes its gate from PB, like the tail, so no branch of
the output stage takes its current from the first stage's operating point. The
feed-forward mirror MO adds the auxiliary path's current on top. With MO as the only
output load, the output branch followed the tail, the auxiliary nfet and the pfet
diode MZ in turn, and at fs_70c it drew six times its tt current (supply 0.94 uA at
the search's starting point).

## Operating point against ngspice

`tests/test_sizer_op.py` netlists a schematic and runs a direct ngspice .op in the
unity-gain follower at sf_0c and fs_70c, VCM 0.25 V, against the sizer's operating
point: once for a fixed search candidate (`tests/cases/ota_mmzcc_candidate.json`)
and once for the written sizing and its `predictions.json`. In the run of
`python -m pytest -s tests/test_sizer_op.py -k operating_point` on 2026-12-24, the
sizing's largest differences were 2.7 mV at sf_0c and 3.0 mV at fs_70c, both at OUT,
where the follower's offset moves OUT off VCM, and 0.5 % (MO at sf_0c) and 0.4 % (MG
at fs_70c) in current. The candidate's were 3.5 mV (OUT, fs_70c) and 0.7 % (MPG,
fs_70c).

## Closed-form estimate

`tests/test_sizer_estimate.py` takes the written sizing's gm, gds and capacitances at
tt_0c, VCM 0.25 V, and works the DC gain, the GBW and the output pole out in closed
form against the tool's roots. In its run of 2026-12-24
(`python -m pytest -s tests/test_sizer_estimate.py`): DC gain 52.36 dB against
52.22 dB; GBW 15.54 kHz against 14.83 kHz with the output pole's roll-off, and
19.20 kHz from gmb1 / (2 pi Cc) alone; output pole 21.43 kHz against 24.00 kHz. With
gmb1 and gm2 swapped the GBW estimate is 37 % off, so the test tells them apart.

## Search

The search is scipy's differential evolution from a fixed start (the best point of
the searches made while the circuit was settled), then a coordinate search of single
steps and of compound moves (a mirror family scaled together, a group's L or finger
width changed at constant W/L), and, only when the coordinate search ends outside the
constraints, a pair search of every two single steps together. The start in
`aitsizer/size/optimise.py` is the point that the pair search reached from an earlier
coordinate search.

## Sizing of ota_mmzcc

`make size` (2026-12-24): 60 generations and 6 coordinate passes, 6,195 evaluations in
758 s. Area 12,882 um2 by the drawn boxes, with Cc 29.4 um by 29.4 um (1.75 pF at the kit's typical density). The
sizes, in um:

| device | finger width | fingers | L |
|---|---|---|---|
| MNR | 0.5 | 31 | 0.5 |
| MNB | 0.5 | 2 | 0.5 |
| MPB | 5 | 2 | 4 |
| MT | 5 | 38 | 4 |
| MPG | 5 | 3 | 4 |
| MG | 1 | 2 | 8 |
| M1A, M1B | 5 | 52 | 4 |
| M3, M4 | 5 | 19 | 1 |
| MF | 5 | 4 | 1 |
| MC | 1 | 3 | 2 |
| MZ | 5 | 2 | 4 |
| MO | 5 | 14 | 4 |
| MPO | 5 | 46 | 4 |
| M2 | 5 | 85 | 1 |

The worst of the seven common modes at each corner, with the constraint of least
slack there:

| corner | DC gain (dB) | GBW at Cc +12.2 % (kHz) | PM at Cc -11.6 % (deg) | supply (uA) | binding constraint, slack |
|---|---|---|---|---|---|
| tt_0c | 44.33 | 12.25 | 51.66 | 0.226 | pair headroom, +5.0 mV |
| tt_70c | 42.60 | 12.16 | 52.19 | 0.263 | saturation, +6.3 mV |
| ss_0c | 45.55 | 11.34 | 50.15 | 0.207 | GBW, +3.1 % |
| ss_70c | 43.44 | 11.46 | 50.89 | 0.245 | GBW, +4.2 % |
| ff_0c | 43.79 | 13.03 | 53.03 | 0.244 | pair headroom, +3.1 mV |
| ff_70c | 41.68 | 13.66 | 53.61 | 0.299 | DC gain, +0.18 dB |
| sf_0c | 52.06 | 11.02 | 47.86 | 0.198 | GBW, +0.1 % |
| sf_70c | 42.68 | 11.48 | 51.80 | 0.247 | GBW, +4.4 % |
| fs_0c | 43.62 | 12.99 | 52.90 | 0.243 | pair headroom, +0.07 mV |
| fs_70c | 43.19 | 18.67 | 53.31 | 0.392 | pair headroom, +1.9 mV |

The margins are thin everywhere: the worst DC gain is 1.68 dB above the limit
(ff_70c), the worst GBW 10 % above it at the high MIM corner (sf_0c), and the worst
phase margin 2.9 deg above it at the low MIM corner (sf_0c). Layout parasitics beyond
the allowances of section "Method", and mismatch, are not in these figures. The area
by device, from the same run:

| device | gate (um2) | box (um2) | well (um2) | total (um2) |
|---|---|---|---|---|
| MNR | 7.75 | 109.14 | 0 | 109.14 |
| MNB | 0.50 | 20.51 | 0 | 20.51 |
| MPB | 40.00 | 164.22 | 37.06 | 201.27 |
| MT | 760.00 | 1469.18 | 233.65 | 1702.84 |
| MPG | 60.00 | 200.47 | 42.52 | 242.98 |
| MG | 16.00 | 152.80 | 0 | 152.80 |
| M1A and M1B | 2080.00 | 4355.89 | 625.70 | 4981.59 |
| M3 | 95.00 | 245.19 | 0 | 245.19 |
| M4 | 95.00 | 245.19 | 0 | 245.19 |
| MF | 20.00 | 82.95 | 0 | 82.95 |
| MC | 6.00 | 59.05 | 0 | 59.05 |
| MZ | 40.00 | 164.22 | 37.06 | 201.27 |
| MO | 280.00 | 599.20 | 102.59 | 701.79 |
| MPO | 920.00 | 1759.17 | 277.34 | 2036.52 |
| M2 | 425.00 | 959.05 | 0 | 959.05 |
| Cc | | 940.26 | | 940.26 |
| total | | | | 12882.42 |

The layout's bounding box will be larger than this sum by its routing and spacing; the
area row (15,000 um2) is measured on the layout.

The predictions at each corner and common mode are in `designs/ota_mmzcc/predictions.json`.
Among them, the offset sigma at VCM 0.25 V is 4.76 mV at tt_0c and 4.58 mV at tt_70c,
above the stretch row's 3 mV, which the sizer holds only under `--stretch`; the
input noise at 1 kHz is 0.94 uV/rtHz at tt_0c.

## Operating point at tt_0c

From the run of `make size-benchmark` (2026-12-24; the same settings and result as
`make size`), at tt_0c and VCM 0.25 V with OUT at VCM. Currents are whole devices;
a pfet's voltages are VSG, VSD and VBS; the margin is VDS less the device's rule.

| device | ID (nA) | VGS (V) | VDS (V) | VSB (V) | gm/ID (1/V) | margin (V) | rule |
|---|---|---|---|---|---|---|---|
| MNR | 50.00 | 0.334 | 0.334 | 0.000 | 30.67 | +0.324 | diode |
| MNB | 3.01 | 0.334 | 0.197 | 0.000 | 30.67 | +0.187 | feed |
| MPB | 3.01 | 0.303 | 0.303 | 0.000 | 23.83 | +0.293 | diode |
| MT | 54.65 | 0.303 | 0.136 | 0.000 | 23.83 | +0.042 | 4 UT |
| MPG | 4.55 | 0.303 | 0.365 | 0.000 | 23.83 | | servo |
| MG | 4.55 | 0.364 | 0.135 | 0.000 | 28.40 | | servo |
| M1A | 27.06 | 0.228 | 0.109 | -0.114 | 25.25 | +0.015 | 4 UT |
| M1B | 27.58 | 0.229 | 0.105 | -0.114 | 25.21 | +0.011 | 4 UT |
| M3 | 27.12 | 0.259 | 0.259 | 0.000 | 32.60 | +0.249 | diode |
| M4 | 27.06 | 0.259 | 0.255 | 0.000 | 32.60 | +0.185 | 3 UT |
| MF | 5.44 | 0.259 | 0.172 | 0.000 | 32.60 | +0.162 | feed |
| MC | 0.47 | 0.255 | 0.259 | 0.000 | 33.93 | | none |
| MZ | 5.44 | 0.328 | 0.328 | 0.000 | 22.68 | +0.318 | diode |
| MO | 37.57 | 0.328 | 0.250 | 0.000 | 22.70 | +0.179 | 3 UT |
| MPO | 68.53 | 0.303 | 0.250 | 0.000 | 23.83 | +0.179 | 3 UT |
| M2 | 106.09 | 0.255 | 0.250 | 0.000 | 32.65 | | none |

Nodes: IREF 0.334 V, PB 0.197 V, S 0.364 V, G 0.135 V, X 0.255 V, Y 0.259 V, Z 0.172 V.

## Benchmark

`make size-benchmark` (2026-12-24) sizes with the default settings and then runs one
ngspice .op and .ac of the written schematic, as the unity-gain follower, at each of
the ten corners. The sizing took 773 s (6,195 evaluations) and the ten .op and .ac
runs 84 s together (7.1 to 10.6 s each, most of it the loading of the kit's models),
a ratio of 9.2: the sizing costs about as much as 92 single-corner ngspice runs. Both
ran on one core each, on a machine where other runs shared the cores.

## Testbenches on the schematic

Two xschem testbenches, `benches/openloop.sch` and `benches/loop.sch`, are netlisted
by `make benches` into `build/benches/` and run by `signoff` on the cell's netlist at
each corner and common mode, with VDD at {vdd}, CL 15 pF on OUT and IREF 50 nA from a
source on the VDD node.

- openloop prints `gain_db` and `gbw_khz`. Its DC point is the unity-gain follower:
  a 1 GH inductor from OUT to INN closes the loop for DC, and 1 F from INN to ground
  opens it for AC, with INP at VCM and ac 1. The gain is read at 0.1 Hz, two decades
  under the dominant pole (18 to 56 Hz at tt_0c, ss_0c, ff_70c, sf_0c and fs_70c): below about 10 mHz the
  inductor loads OUT and the gain reads low (7 dB low at 1 mHz).
- loop prints `pm_deg` from a voltage injected between OUT and INN in the follower
  (Middlebrook's single injection), `idd_ua`, the current of the VDD source with the
  reference's, and `iin_na`, the larger current into an input well.
- predict (`python -m aitsizer predict`) runs the same two netlisted decks on the
  netlist that signoff gives and prints the errors of `predictions.json`.
- lookups runs the lookups command on the sized devices (`designs/ota_mmzcc/devices.json`)
  in the follower.

Checks of the benches (`tests/test_benches.py`, tt_0c, VCM 0.25 V, run of
2026-12-24): the loop probe's PM, 53.48 deg, against 180 deg plus the open loop's
phase at its unity-gain frequency, 51.50 deg (bound 2 deg); GBW, 14.25 kHz, against
gm1 / (2 pi Cc) = 19.70 kHz from the .op (ratio 0.72, held to 0.6 to 1.0, since the
output pole can only lower it) and against the prediction 14.83 kHz (-3.9 %);
`idd_ua` 0.22377 uA against the sum of the .op's branch currents, 0.22375 uA. The
single injection reads PM about 2.5 deg high here: voltage and current injection
together give 50.98 deg, because INN loads OUT with about 1.4 pF at crossover
(`miss:loop_probe_single_injection`).

From the run `signoff run signoff/ota_mmzcc.toml` of 2026-12-24 (verdict OPEN), on the
schematic: at each corner the worst figure over the row's common modes, with the
sizer's prediction (nominal Cc) in brackets and the common mode where it falls; the
worst corner of each row is in bold.

| corner | DC gain (dB) | GBW (kHz) | PM (deg) | supply (uA) | predicted GBW error (%) | predicted PM error (deg) | predicted gain error (dB) |
|---|---|---|---|---|---|---|---|
| tt_0c | 44.85 (44.33) at 0.4 V | 12.86 (13.29) at 0.4 V | 52.57 (55.38) at 0.1 V | 0.226 (0.226) at 0.1 V | 4.56 at 0.1 V | 2.81 at 0.1 V | 0.52 at 0.4 V |
| tt_70c | 43.23 (42.60) at 0.4 V | 12.75 (13.20) at 0.4 V | 53.18 (56.37) at 0.25 V | 0.263 (0.263) at 0.1 V | 4.80 at 0.1 V | 3.24 at 0.1 V | 0.63 at 0.4 V |
| ss_0c | 45.90 (45.55) at 0.4 V | 11.87 (12.29) at 0.4 V | 50.97 (53.82) at 0.1 V | 0.207 (0.207) at 0.1 V | 4.62 at 0.1 V | 2.85 at 0.1 V | 0.35 at 0.4 V |
| ss_70c | 44.04 (43.44) at 0.4 V | 12.00 (12.42) at 0.4 V | 51.82 (55.14) at 0.25 V | 0.244 (0.245) at 0.1 V | 4.91 at 0.1 V | 3.35 at 0.1 V | 0.61 at 0.4 V |
| ff_0c | 44.31 (43.79) at 0.4 V | 13.71 (14.15) at 0.4 V | 54.10 (56.78) at 0.1 V | 0.244 (0.244) at 0.1 V | 4.68 at 0.1 V | 2.68 at 0.1 V | 0.52 at 0.4 V |
| ff_70c | **42.31 (41.68) at 0.4 V** | 14.32 (14.84) at 0.4 V | 54.67 (57.75) at 0.25 V | 0.298 (0.299) at 0.1 V | 4.96 at 0.1 V | 3.13 at 0.1 V | **0.64 at 0.4 V** |
| sf_0c | 51.62 (52.06) at 0.1 V | **11.45 (11.92) at 0.4 V** | **50.27 (51.95) at 0.1 V** | 0.198 (0.198) at 0.1 V | 4.46 at 0.1 V | 1.68 at 0.1 V | 0.44 at 0.1 V |
| sf_70c | 43.28 (42.68) at 0.4 V | 11.98 (12.44) at 0.4 V | 52.88 (55.77) at 0.25 V | 0.247 (0.247) at 0.1 V | 4.73 at 0.1 V | 3.07 at 0.1 V | 0.60 at 0.4 V |
| fs_0c | 44.08 (43.62) at 0.4 V | 13.66 (14.11) at 0.4 V | 53.73 (56.64) at 0.1 V | 0.243 (0.243) at 0.1 V | 4.69 at 0.1 V | 2.92 at 0.1 V | 0.46 at 0.4 V |
| fs_70c | 43.78 (43.19) at 0.4 V | 19.54 (20.29) at 0.4 V | 54.01 (57.40) at 0.25 V | **0.390 (0.392) at 0.1 V** | **5.32 at 0.1 V** | **3.46 at 0.1 V** | 0.59 at 0.4 V |

Every binding row holds on the schematic at every corner and common mode: DC gain
42.31 dB at worst (ff_70c, VCM 0.4 V), GBW 11.45 kHz (sf_0c, 0.4 V), PM 50.27 deg
(sf_0c, 0.1 V) and supply current 0.390 uA (fs_70c, 0.1 V). The predicted rows hold
with room: 5.3 % on GBW, 3.5 deg on PM and 0.64 dB on gain at worst. The model reads
GBW about 4 % high and PM about 3 deg high throughout. The four lookup rows are met at
28 of their 30 points; at sf_0c, VCM 0.25 and 0.4 V, the servo nfet MG runs at 9.6 and
4.5 mV of VDS, under the tables' least VDS, and the command stops there. The whole
signoff run took 88 s for the spec check on this machine, its runs in parallel.

