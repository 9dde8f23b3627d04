# Sizing

`python -m aitsizer size` (or `make size`) sizes ota_mmzcc for the least layout area
under the rows of `signoff/ota_mmzcc.limits.toml`. It reads the corners, VDD, CL,
IREF and each row's common modes from the limits file, so the same amplifier can be
sized to another table with `--limits FILE`. A row that the sizer does not know, or a
missing binding row, stops it with a message and a non-zero exit.

The sizing in `designs/ota_mmzcc` was written by `make size` on 2026-12-25 (section
"Sizing of ota_mmzcc"), before the sizer held the cross-coupled loop factor along X's
way up (section "Open-loop latch"). It meets every other constraint below with its
margin at all ten corners and all seven common modes of the specification, in the
model; `make size` has found no sizing that also holds the new constraint (section
"Latch constraint: attempts"), and the committed sizing's open loop latches at sf_0c
and sf_70c (`miss:open_loop_latch`). Two rules of the plan are not met as written
either, and stay in `signoff/pending` with their figures: the pfet diodes' nfet feeds
(`miss:diode_feed_saturation`) and the servo's current source
(`miss:servo_source_saturation`) are not held at 3 UT, for the reasons in sections
"Diodes at the skew corners" and "The pair's gate".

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
point, with the extraction's parasitics (n-well, the wiring of the candidate's own
cells and channels on X, Y, S, Z, G and OUT and between X, Y, OUT and S, section
"Parasitic allowances from extraction", and Cc's 4.3 % from plate to plate), go into the model of `aitsizer/model/mmzcc.py`, whose
roots are found for a whole population at once. Area comes from the islands, the
pair and the MIM as the primitives draw them (`aitsizer/size/area.py`).

Constraints and the margins kept beyond each limit:

| constraint | rule |
|---|---|
| dc_gain | 1.5 dB above the limit; with MC's Vth 3 sigma on the side that lowers its current, the limit itself (the 3 sigma shift is that case's margin) |
| gbw | 10 % above the limit with Cc at +12.2 % and the bias current 2 sigma of its mismatch low (see below) |
| phase_margin | 2 deg above the limit, follower's loop, Cc at -11.6 %; the model reads the loop bench's phase margin up to 1.52 deg high (section "Testbenches on the schematic") |
| supply_current | 10 % below the limit, IREF included, with the bias current 2 sigma high |
| tail and pair | VSD of 4 UT plus 10 mV |
| mirror outputs (MNB, M4, MF, MO, MPO) | VDS of 3 UT plus 5 mV; the servo's MG and MPG are exempt (section "The pair's gate") |
| diodes (MNR, MPB, M3, MZ) | VDS above the tables' least VDS (10 mV) by 5 mV |
| reference | IREF node at least 4 UT below VDD |
| cross-coupled loop factor | at most 0.8 with MC's Vth 3 sigma on the side that raises its current, at the balanced X and along X's way up to S (section "Open-loop latch") |
| area | 10 % below the limit |

The bias current's mismatch is the Pelgrom sum over the bias chain: the reference
diode MNR, its copy MNB, the pfet diode MPB and the tail MT, each device's sigma of Vth
(the combined library's sw_mm_vth0 of its model over the square root of its gate area)
times its gm/ID at the operating point. Every mirror off PB carries it. Two sigma is
about the worst of the 30 samples of the binding rows under mismatch (Testbenches,
"Binding rows under mismatch"), where the committed sizing's one-finger MNB and MPB
left the GBW under its limit on 50 of 360 points. The offset sigma and the cross-coupled
nfet's 3 sigma shift take the same constants.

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
`python -m pytest -s tests/test_sizer_op.py` on 2026-12-25, the sizing's largest
differences were 2.1 mV at sf_0c and 2.5 mV at fs_70c, both at OUT, where the
follower's offset moves OUT off VCM, and 0.3 % (MC at sf_0c, MG at fs_70c) in
current. The candidate's were 3.5 mV (OUT, fs_70c) and 0.7 % (MPG, fs_70c).

## Closed-form estimate

`tests/test_sizer_estimate.py` takes the written sizing's gm, gds and capacitances at
tt_0c, VCM 0.25 V, and works the DC gain, the GBW and the output pole out in closed
form against the tool's roots. In its run of 2026-12-25
(`python -m pytest -s tests/test_sizer_estimate.py`): DC gain 53.36 dB against
53.39 dB; GBW 15.68 kHz against 15.28 kHz with the output pole's roll-off, and
19.14 kHz (+25.3 %) from gmb1 / (2 pi Cc) alone; output pole 22.38 kHz against
24.86 kHz. With gmb1 and gm2 swapped the GBW estimate is 35 % off, so the test tells
them apart.

## Search

The search is scipy's differential evolution from a fixed start, then a coordinate
search of single steps and of compound moves (a mirror family scaled together, a
group's L or finger width changed at constant W/L), and, only when the coordinate
search ends outside the constraints, a pair search of every two single steps
together. The evolution costs both ends and the middle of the common-mode range; the
coordinate and pair searches cost all seven common modes, because a constraint can
bind between those three: in a search of 2026-12-25 that costed three, the
cross-coupled loop factor at sf_0c missed by 0.010 at a middle common mode of the
final check. The operating point freezes each candidate at the pass in which it
settles, so a candidate costs the same alone as in any batch
(`tests/test_sizer_batch.py`: 0 of 21 candidates differ; 20 of 21 differed, by up to
0.018 of the cost, when the passes ran until the whole batch had settled, which
also let a final point that was inside the constraints in its batch miss the tail
headroom by 13 uV alone). A pass counts as settled below 10 uV of change, under the
least slack of the committed sizing (the tail headroom's 27 uV at sf_0c). With the
earlier 0.1 mV, a point could settle further from its fixed point than that slack.
The later passes resolve S to 2.4 uV, so every point of the committed sizing still
settles within the 40 passes, in the same time.

The search starts from a hand design of the specification (section "Start from the
specification"). Until 2026-12-25 it started from a remembered point, the end of an
earlier search, so that every search of the default specification returned the same
sizing whatever the rows asked.

Before the search, the command refuses a specification that no sizing can meet, in
seconds and without writing anything (`aitsizer/size/bounds.py`). It refuses a corner
whose VDD lies past the tables' VGS and VDS range (0.65 V) and a current limit at
or under IREF. It also refuses a GBW row above gm / (2 pi CL), where gm is the tables'
largest gm/ID (37.69 /V, the nfet at ff) times the current limit less IREF. The output
devices carry no more than that current, and the phase margin needs the second pole,
near gm / CL, above GBW. For the default specification (1.0 uA, 50 nA, 15 pF) the bound
is 380 kHz. A diode's VGS is searched over the range where VGS = VDS lies inside the
tables, and an operating point that did not settle is reported apart from one with a
bias outside the tables. The evolution stops once its best violation has not fallen
for 15 generations.

`python -m aitsizer size --start FILE` starts the search from a sizes.json instead of
the hand design: its sizes are mapped back to the search variables (L and finger width
on the table's sets, the same in each group, M2 on its mirror rule) and a sizing that
the variables cannot give again exactly is refused before the search.

## Start from the specification

`aitsizer/size/start.py` designs the start the way you would by hand, from the rows
and the gm/ID tables, at tt_0c and the middle common mode. For the default
specification it reads as follows.

1. Targets carry the sizer's margins: GBW 10 kHz times 1.10 and times 1.122 for the
   high MIM corner (12.34 kHz), phase margin 47 deg, DC gain 41.5 dB.
2. Node voltages come from the headroom rules. S sits one servo nfet VGS above VSS
   and Y one load nfet VGS. The tables give each VGS shift over the corners at a held
   current density (S from -96 mV at sf_70c to +31 mV at fs_0c, Y from -122 to
   +29 mV). S is set as high as the tail's 4 UT and 5 mV allow at every corner, and Y
   under it by the pair's headroom at every corner: S 0.370 V and Y 0.216 V.
3. The output stage sets the second pole at GBW times tan(PM + 20 deg), 29.1 kHz, so
   gm_out = 2 pi 29.1 kHz CL = 2.74 uS. M2's gm/ID at VGS Y gives its current
   (81.6 nA). The feed-forward mirror MO carries half, the source MPO the other half.
4. Currents follow by ratio. The tail equals MPO's current (40.8 nA) and the pair and
   the load take half each. The servo runs at a twelfth of the tail, the feed-forward
   diode at an eighth of MO, and the pfet bias branch at IREF / 32. The supply at
   tt_0c (182.5 nA) times 1.9, the spread to the worst corner, must stay under 90 % of
   the row.
5. L comes from the gain. The two stage gains, gmb1 / (gds1 + gds4) and
   gm2 / (gds2 + gds_MPO), are read over every corner at each device's held current
   density. The four lengths of least sum whose product exceeds the gain target 2.5
   times are taken (pair 4 um, load 0.5 um, output 2 um, sources 4 um). The estimate
   leaves out MC, MO and the corners' VDS, and reads 12 dB above the model's least
   gain on this start. A larger factor picks longer L, whose capacitance costs more
   phase margin than the gain it gives: the start's summed violation is 91.1 with a
   factor of 1.5, 68.7 with 2.5 and 81.4 with 3. The pfet sources also need the least L whose current rises by no
   more than 20 % from the tail's VSD to VDD less the least VCM at every corner.
6. MC gets one finger of the least width at the longest L, and stage 1's gain is taken
   without it. On X's way up its current grows 150 to 800 fold at sf_0c (section
   "Latch constraint: attempts"), so any MC that adds gain latches there.
7. Finger widths and counts come from the current densities. Each group's diode, or
   its one device, gets the widest finger width of the set that leaves it a finger at
   its bias, and the others take its fingers times their current ratio. The servo nfet
   takes the size whose one finger comes nearest its current, and M2's trim is set so
   that its rule gives the designed count.
8. Cc = 0.75 gmb1 / (2 pi GBW), where 0.75 is the ratio that the openloop bench read
   at tt_0c (section "Testbenches on the schematic"). That gives 1.85 pF, a side of
   30.3 um.

The start for the default specification has area 12,131 um2 on the area model and a
summed violation of 68.7. Its GBW at the high MIM corner is 61 % short at worst, its
phase margin 5.6 deg and its DC gain 4.3 dB short, and the tail headroom misses by
2.9 mV. The hand estimate is coarse, and the search is left to close these.

From this start, `python -m aitsizer size` (60 generations at most, the evolution
stopped after 15 without a fall of its best violation, then 6 coordinate passes and 3
pair rounds) reached no sizing that meets every constraint, on the default
specification or on any of the three variants in `tests/cases`. The four runs of
2026-12-25 ran side by side on this machine, each with two threads:

| limits | generations | time (s) | summed violation at the end | constraints missed |
|---|---|---|---|---|
| default | 40 | 647 | 15.7 | tail headroom 16.5 mV short at ss_0c and 23.0 mV at fs_0c, GBW 0.3 % at sf_0c, pair headroom 0.7 mV at fs_70c, area 16.4 % over its target (about 15,700 um2) |
| CL 20 pF (`limits_cl_20p.toml`) | 25 | 562 | 22.9 | tail headroom up to 30.2 mV short (fs_0c), GBW 59.7 % short at sf_0c with a bias outside the tables, DC gain 0.06 dB at ff_70c |
| GBW 9 kHz (`limits_gbw_9k.toml`) | 19 | 474 | 21.9 | GBW 59.8 % short at sf_0c with a bias outside the tables, 20.4 % at ss_0c, DC gain 0.55 dB at ff_70c, tail headroom 16.5 mV at fs_0c |
| PM 40 deg (`limits_pm_40.toml`) | 48 | 660 | 12.6 | tail headroom up to 15.3 mV short (fs_0c), DC gain 0.08 dB at ff_70c, latch factor 0.007 over at sf_0c, area 1.4 % over |

After the tables were extended to 0.65 V and the settle tolerance cut to 10 uV (section
"Search"), the default run was repeated the same day (427 s, the evolution stopped at
16 generations without a point better than the start). It ended at a summed violation
of 20.82, with the tail headroom 17.9 mV short at fs_0c and 3.8 mV at ss_0c, GBW 50.7 %
short at sf_0c with a bias outside the tables, the DC gain 0.67 dB short at ff_70c and
the area 10.5 % over its target. The figures below are those of the first run.

The first default run meets DC gain, GBW, phase margin and supply current at every
corner but one GBW point, and holds the latch constraint. It misses the tail headroom at the
cold corners, where S rises with the servo nfet's VGS, and the area. The remembered
start reached a summed violation of 3.24 on the same specification (section "Latch
constraint: attempts", first attempt), so the hand design is a worse start for this
specification than the end of an earlier search. The committed sizing stays the one
of section "Sizing of ota_mmzcc", made from the remembered start with the latch
constraint not held. The failed cases are listed as `miss:sizing_from_hand_start` and
`miss:sizing_variants`.

`tests/test_sizer_looser.py` checks that a looser specification never sizes worse. A
short search (2 generations of a population of 1, one coordinate pass, the fixed seed)
runs on the default specification and on each of four variants with one row loosened:
area 20,000 um2, GBW 9 kHz, phase margin 40 deg, supply current 1.2 uA. None of these
short searches meets every constraint, so the test compares the summed violation.
In its first run of 2026-12-25, with the sum of device islands as the area, the
default ended at 40.16. The GBW variant ended at 37.76 and the phase-margin variant at
37.51, while the area and current variants ended at 40.16, because neither row binds
there. Section "Floorplan" gives the figures with the box and the wiring allowances in
the model.

## Supplies past 0.5 V

The gm/ID tables reach VGS and VDS of 0.65 V (note "gm/ID tables", section "Grid"), so
the sizer takes supplies up to 0.65 V. `tests/cases/limits_vdd_0v6.toml` is the
specification with VDD 0.6 V at every corner. `python -m aitsizer size --limits
tests/cases/limits_vdd_0v6.toml --out build/vdd_0v6` (2026-12-25, from the hand-designed
start, 60 generations, 6 coordinate passes, 6,248 evaluations in 481 s) meets every
constraint, the latch constraint included, with an area of 4,756 um2. The evolution
reached a first feasible point of 7,382 um2 and the coordinate passes took it down. A
second run after the settle tolerance was cut to 10 uV wrote the same sizes.

`tests/cases/vdd_0v6.toml` runs the openloop, loop and predict benches on that sizing's
schematic at the variant's corners. Its run of the same day
(`signoff run tests/cases/vdd_0v6.toml --only spec -j 7`, 13 s) meets every row:

| row | worst | where | limit |
|---|---|---|---|
| DC gain | 42.01 dB | ff_70c, VCM 0.4 V | at least 40 dB |
| GBW | 16.51 kHz | sf_0c, VCM 0.4 V | at least 10 kHz |
| phase margin | 50.03 deg | ss_0c, VCM 0.1 V | at least 45 deg |
| supply current | 0.749 uA | fs_70c, VCM 0.1 V | at most 1 uA |
| predicted GBW error | 1.94 % | sf_0c, VCM 0.4 V | at most 25 % |
| predicted PM error | 1.12 deg | fs_70c, VCM 0.25 V | at most 8 deg |
| predicted gain error | 0.66 dB | ss_70c, VCM 0.1 V | at most 3 dB |

The extra 100 mV relieves the cold corners' tail headroom that no 0.5 V search has
met, and the area falls to about a third of the committed 0.5 V sizing. The open-loop
hysteresis study was not run on this sizing.

## Sizing of ota_mmzcc

`make size` (2026-12-25, from the remembered start that the search then used, with the
factor of section "Open-loop latch" computed but not held): 60 generations, 6
coordinate passes and 3 pair rounds, 9,948 evaluations in 686 s. The search now starts
from the hand design of section "Start from the specification", and no run from it
has yet met every constraint, so this sizing stays committed. Area 13,275 um2 by the drawn boxes, with Cc 29.4 um by 29.4 um (1.75 pF at the
kit's typical density). The sizes, in um:

| device | finger width | fingers | L |
|---|---|---|---|
| MNR | 0.5 | 32 | 0.5 |
| MNB | 0.5 | 1 | 0.5 |
| MPB | 5 | 1 | 4 |
| MT | 5 | 39 | 4 |
| MPG | 5 | 3 | 4 |
| MG | 1 | 1 | 4 |
| M1A, M1B | 5 | 52 | 4 |
| M3, M4 | 3 | 34 | 0.5 |
| MF | 3 | 12 | 0.5 |
| MC | 1 | 3 | 2 |
| MZ | 5 | 4 | 4 |
| MO | 5 | 30 | 4 |
| MPO | 5 | 39 | 4 |
| M2 | 5 | 96 | 1 |

The worst of the seven common modes at each corner, with the constraint of least
slack there:

| corner | DC gain (dB) | GBW at Cc +12.2 % (kHz) | PM at Cc -11.6 % (deg) | supply (uA) | binding constraint, slack |
|---|---|---|---|---|---|
| tt_0c | 45.37 | 12.54 | 49.66 | 0.246 | pair headroom, +9.67 mV |
| tt_70c | 42.82 | 12.47 | 51.16 | 0.293 | saturation, +6.29 mV |
| ss_0c | 46.46 | 11.54 | 47.70 | 0.222 | PM, +0.95 deg |
| ss_70c | 43.82 | 11.72 | 49.30 | 0.269 | saturation, +6.29 mV |
| ff_0c | 44.57 | 13.37 | 51.64 | 0.268 | pair headroom, +6.51 mV |
| ff_70c | 41.72 | 14.07 | 53.35 | 0.339 | DC gain, +0.22 dB |
| sf_0c | 52.13 | 11.15 | 46.72 | 0.212 | tail headroom, +0.03 mV |
| sf_70c | 42.27 | 11.71 | 50.73 | 0.273 | saturation, +6.29 mV |
| fs_0c | 44.94 | 13.32 | 51.21 | 0.266 | tail headroom, +0.23 mV |
| fs_70c | 43.87 | 19.38 | 53.01 | 0.455 | pair headroom, +2.36 mV |

The margins are thin everywhere: the worst DC gain is 1.72 dB above the limit
(ff_70c), the worst GBW 11 % above it at the high MIM corner (sf_0c), and the worst
phase margin 1.72 deg above it at the low MIM corner (sf_0c), where the tail headroom
binds. Layout parasitics beyond the allowances of section "Method", and mismatch, are
not in these figures. The area by device, from the same run:

| device | gate (um2) | box (um2) | well (um2) | total (um2) |
|---|---|---|---|---|
| MNR | 8.00 | 112.19 | 0.00 | 112.19 |
| MNB | 0.25 | 17.46 | 0.00 | 17.46 |
| MPB | 20.00 | 127.97 | 31.60 | 159.56 |
| MT | 780.00 | 1505.43 | 239.12 | 1744.55 |
| MPG | 60.00 | 200.47 | 42.52 | 242.98 |
| MG | 4.00 | 65.10 | 0.00 | 65.10 |
| M1A and M1B | 2080.00 | 4355.89 | 625.70 | 4981.59 |
| M3 | 51.00 | 195.73 | 0.00 | 195.73 |
| M4 | 51.00 | 195.73 | 0.00 | 195.73 |
| MF | 18.00 | 84.50 | 0.00 | 84.50 |
| MC | 6.00 | 59.05 | 0.00 | 59.05 |
| MZ | 80.00 | 236.71 | 47.98 | 284.69 |
| MO | 600.00 | 1179.19 | 189.97 | 1369.15 |
| MPO | 780.00 | 1505.43 | 239.12 | 1744.55 |
| M2 | 480.00 | 1078.02 | 0.00 | 1078.02 |
| Cc | | 940.26 | | 940.26 |
| total | | | | 13275.14 |

The layout's bounding box will be larger than this sum by its routing and spacing; the
area row (15,000 um2) is measured on the layout.

The predictions at each corner and common mode are in `designs/ota_mmzcc/predictions.json`.
Among them, the offset sigma at VCM 0.25 V is 5.78 mV at tt_0c and 5.53 mV at tt_70c,
above the stretch row's 3 mV, which the sizer holds only under `--stretch`; the
input noise at 1 kHz is 0.91 uV/rtHz at tt_0c and at most 1.03 uV/rtHz at any corner.

## Operating point at tt_0c

From the run of `make size` of section "Sizing of ota_mmzcc", at tt_0c and VCM 0.25 V
with OUT at VCM. Currents are whole devices; a pfet's voltages are VSG, VSD and VBS;
the margin is VDS less the device's rule.

| device | ID (nA) | VGS (V) | VDS (V) | VSB (V) | gm/ID (1/V) | margin (V) | rule |
|---|---|---|---|---|---|---|---|
| MNR | 50.00 | 0.333 | 0.333 | 0.000 | 30.70 | +0.323 | diode |
| MNB | 1.46 | 0.333 | 0.199 | 0.000 | 30.70 | +0.189 | feed |
| MPB | 1.46 | 0.301 | 0.301 | 0.000 | 23.89 | +0.291 | diode |
| MT | 54.24 | 0.301 | 0.130 | 0.000 | 23.89 | +0.036 | 4 UT |
| MPG | 4.41 | 0.301 | 0.357 | 0.000 | 23.89 |  | servo |
| MG | 4.41 | 0.370 | 0.143 | 0.000 | 28.47 |  | servo |
| M1A | 26.86 | 0.226 | 0.113 | -0.120 | 25.24 | +0.019 | 4 UT |
| M1B | 27.39 | 0.227 | 0.110 | -0.120 | 25.20 | +0.016 | 4 UT |
| M3 | 26.90 | 0.259 | 0.259 | 0.000 | 30.08 | +0.249 | diode |
| M4 | 26.86 | 0.259 | 0.256 | 0.000 | 30.08 | +0.186 | 3 UT |
| MF | 9.07 | 0.259 | 0.180 | 0.000 | 30.08 | +0.170 | feed |
| MC | 0.48 | 0.256 | 0.259 | 0.000 | 33.92 |  | none |
| MZ | 9.07 | 0.320 | 0.320 | 0.000 | 23.03 | +0.310 | diode |
| MO | 67.21 | 0.320 | 0.250 | 0.000 | 23.04 | +0.179 | 3 UT |
| MPO | 56.36 | 0.301 | 0.250 | 0.000 | 23.89 | +0.179 | 3 UT |
| M2 | 123.58 | 0.256 | 0.250 | 0.000 | 32.64 |  | none |

Nodes: IREF 0.333, PB 0.199, S 0.370, G 0.143, X 0.256, Y 0.259, Z 0.180 V.

## Phase margin probe

The loop bench measures the follower's loop gain by Middlebrook's double injection. A
voltage injected between OUT and INN alone reads T = -V(OUT)/V(INN), which leaves out
the current that INN's well and the pair's gate draw from OUT: about 2.1 pF at
crossover at sf_0c, VCM 0.25 V, on the sizing of 2026-12-24. The bench therefore runs
a second .ac with the voltage source off and a current injected into INN, and combines
the two as T = (Tv Ti - 1) / (Tv + Ti + 2). ngspice names the first run's plot `ac1`,
so the combination reads `ac1.tv` after the second run.

The second simulation is a replica-loaded broken loop
(`tests/cases/loop_replica.spice`): a 1 GH inductor closes the follower for DC, INN is
driven through 1 F, and OUT drives a second copy of the amplifier's INN at the same
point, so OUT carries INN's load while the loop is open. It leaves out only what the
main INN draws because OUT moves, so it should read a little above the double
injection. `python3 tests/cases/loop_probe_study.py` runs the bench and the replica at
every corner and VCM 0.1, 0.25 and 0.4 V on the committed sizing; its run of 2026-12-25:

| corner | VCM (V) | double injection (deg) | voltage alone (deg) | replica (deg) | replica - double | voltage - double |
|---|---|---|---|---|---|---|
| tt_0c | 0.1 | 53.020 | 55.776 | 53.035 | +0.015 | +2.756 |
| tt_0c | 0.25 | 54.091 | 56.635 | 54.107 | +0.016 | +2.543 |
| tt_0c | 0.4 | 57.424 | 59.782 | 57.441 | +0.017 | +2.358 |
| tt_70c | 0.1 | 54.746 | 57.424 | 54.767 | +0.022 | +2.678 |
| tt_70c | 0.25 | 54.740 | 57.233 | 54.758 | +0.018 | +2.492 |
| tt_70c | 0.4 | 58.781 | 61.071 | 58.800 | +0.019 | +2.290 |
| ss_0c | 0.1 | 51.146 | 53.979 | 51.166 | +0.020 | +2.833 |
| ss_0c | 0.25 | 52.272 | 54.887 | 52.293 | +0.021 | +2.615 |
| ss_0c | 0.4 | 55.534 | 58.026 | 55.556 | +0.022 | +2.492 |
| ss_70c | 0.1 | 53.062 | 55.814 | 53.092 | +0.030 | +2.752 |
| ss_70c | 0.25 | 53.069 | 55.624 | 53.091 | +0.022 | +2.555 |
| ss_70c | 0.4 | 57.105 | 59.465 | 57.128 | +0.023 | +2.360 |
| ff_0c | 0.1 | 54.826 | 57.504 | 54.837 | +0.011 | +2.678 |
| ff_0c | 0.25 | 55.817 | 58.284 | 55.828 | +0.012 | +2.467 |
| ff_0c | 0.4 | 59.128 | 61.405 | 59.141 | +0.013 | +2.277 |
| ff_70c | 0.1 | 56.703 | 59.285 | 56.717 | +0.014 | +2.583 |
| ff_70c | 0.25 | 56.634 | 59.047 | 56.647 | +0.013 | +2.413 |
| ff_70c | 0.4 | 60.702 | 62.905 | 60.716 | +0.014 | +2.203 |
| sf_0c | 0.1 | 50.282 | 53.285 | 50.306 | +0.025 | +3.003 |
| sf_0c | 0.25 | 50.024 | 53.689 | 50.054 | +0.031 | +3.666 |
| sf_0c | 0.4 | 52.012 | 55.942 | 52.047 | +0.035 | +3.931 |
| sf_70c | 0.1 | 54.205 | 56.885 | 54.227 | +0.022 | +2.681 |
| sf_70c | 0.25 | 54.154 | 56.738 | 54.175 | +0.022 | +2.584 |
| sf_70c | 0.4 | 57.735 | 60.565 | 57.761 | +0.026 | +2.830 |
| fs_0c | 0.1 | 54.583 | 57.339 | 54.594 | +0.012 | +2.757 |
| fs_0c | 0.25 | 55.708 | 58.226 | 55.721 | +0.013 | +2.518 |
| fs_0c | 0.4 | 59.129 | 61.433 | 59.142 | +0.014 | +2.304 |
| fs_70c | 0.1 | 56.692 | 59.339 | 56.704 | +0.012 | +2.646 |
| fs_70c | 0.25 | 56.256 | 58.711 | 56.262 | +0.006 | +2.455 |
| fs_70c | 0.4 | 60.385 | 62.595 | 60.392 | +0.007 | +2.210 |

The replica reads 0.006 to 0.035 deg above the double injection, and a voltage alone
2.20 to 3.93 deg above it. `tests/test_benches.py` holds the bench's phase margin to the
replica's within 0.1 deg at tt_0c, VCM 0.25 V: about three times the replica's own
largest difference, and 22 times smaller than the voltage probe's least error. On the
bench of 2026-12-24, which injected a voltage only, that test fails (53.481 deg against
the replica's 50.992 deg on that sizing).

## Open-loop latch

The cross-coupled nfet MC, gate on X and drain on Y, raises the gain by returning part
of X's current through the mirror. In the open loop, once OUT has reached a rail,
nothing holds X below S. MC runs in weak inversion, so its current grows e-fold with
every n UT that X rises; where it comes to take what M1B gives Y, the mirror turns off,
and X stays at S with Y near VSS: a second DC solution.

`tests/cases/dc_hysteresis.py` sweeps the open loop's INN up and down across the
follower's point (3 mV either side in 0.5 uV steps, and rail to rail in 0.5 mV steps),
forces X rail to rail at the follower's INN, and starts ngspice from X low and from X
high. On the sizing of 2026-12-24 (`tests/cases/ota_mmzcc_latching.json`), in its run
of 2026-12-25 at sf and fs, cold and hot, and every VCM of the table (742 s):

- sf_0c has hysteresis at every VCM: 1.0 mV of INN at 0.1 V, then 10, 30.5, 67, 112,
  158.5 and 205.5 mV from 0.15 to 0.4 V. At 0.4 V the stage latches 0.485 mV above the
  follower's INN and releases 205 mV below it. Forcing X finds three solutions there:
  X 0.2139 V (the balanced one), 0.2473 V (unstable) and 0.4170 V (latched, Y 9.5 mV).
- sf_70c has hysteresis from VCM 0.3 V: 1.5, 7.0 and 18.0 mV.
- fs_0c and fs_70c have none.
- The unity-gain follower has one DC solution at all 28 points; the gain at the
  follower's point reads as the sizer predicts (52.82 dB against 52.68 dB at sf_0c,
  0.4 V). The review's second solution (OUT 12.9 mV, X 0.247 V) was the unstable one.

The small-signal loop factor at the balanced X cannot see this: 0.57 at sf_0c, 0.4 V,
where the stage latches, and 0.43 at fs_70c, 0.1 V, where it does not. The sizer
therefore follows X up (`latch_curve` in `aitsizer/size/op.py`): it forces X from its
balanced value towards S in 12 steps, with S and each side's VSG held, splits the
tail's current over the pair by their VSD, settles Y where M3 and MC take what M1B
gives, and takes the current that pulls X back, M4's less M1A's. The loop factor along
the way is the most, over the chords from the balanced X, of one less that current's
rise over what the pair's and the mirror's output conductance alone would give; for a
short chord it is the small-signal factor, and it passes 1 where a second solution
lies. On the same sizing, with MC nominal, it reads 0.88 at sf_0c, 0.1 V (hysteresis of
1 mV), 1.43 to 8.28 at 0.15 to 0.4 V (three solutions), 0.72 at sf_70c, 0.25 V (none),
0.86 at 0.3 V (1.5 mV), 1.11 and 1.49 at 0.35 and 0.4 V (three solutions), and 0.35 to
0.48 at fs_0c and fs_70c (none). `tests/test_latch.py` checks it against ngspice: the
sizer's solutions at sf_0c, 0.4 V are 0.2137 and 0.2462 V against ngspice's 0.2139 and
0.2473 V, and at fs_70c, 0.1 V both find one.

The sizer holds this factor, with MC's Vth 3 sigma on the side that raises its
current, at most 0.8 at every corner and common mode, as it holds the small-signal
one (constraint `latch_swing`). No sizing found so far meets it: see section
"Latch constraint: attempts".

The committed sizing of section "Sizing of ota_mmzcc" latches as well. The same study
on it (run of 2026-12-25, 916 s) finds hysteresis at sf_0c at every VCM, 2.5 mV of INN
at 0.1 V up to 207.0 mV at 0.4 V (latching 0.37 mV above the follower's INN and
releasing 206.6 mV below it), and at sf_70c from VCM 0.25 V, 1.0 to 20.5 mV; none at
fs_0c or fs_70c, and one solution of the follower everywhere. The sizer's factor at
+3 sigma reads 2.00 to 8.98 at sf_0c and 1.14 to 2.41 at sf_70c there. It also passes
0.8 at fs_70c (0.95), where ngspice finds no hysteresis with MC nominal, and at tt_70c
(1.02) and ff_70c (0.96), which the study did not sweep. `tests/test_latch.py` holds the case as an up and down
sweep at sf_0c, VCM 0.4 V, which fails on this sizing and is listed
(`miss:open_loop_latch`).

## Latch constraint: attempts

Why `latch_swing` is hard to meet: MC's current at X = S is e^((S - X)/n UT) times its
balanced current, and at sf_0c S sits 0.15 to 0.20 V above X, because the servo nfet
MG, in triode there with G near VSS, no longer holds S one nfet VGS above VSS. That is a
factor of 150 to 800, so an MC that cannot latch at sf_0c returns little at the hot
corners, where its gain is needed, and the gain has to come from elsewhere: more
current in the output stage, which costs the tail and pair their headroom, or longer
devices, which cost area and phase margin. Three attempts, each run on 2026-12-25 with
the constraint in place and the sizer as committed:

1. `python -m aitsizer size` from the remembered start of that day, now kept in
   `tests/cases/latch_attempts.py` (60 generations, 6
   coordinate passes, 3 pair rounds): summed violation 3.24, with area 16.8 %
   over its target (about 15,770 um2, over the area row's 15,000 um2 before any routing),
   the DC gain at ff_70c 41.27 dB (0.23 dB short of its margin), and the tail
   headroom 2.3 and 10.6 mV short at ss_0c and fs_0c; the factor holds.
2. By hand from the same start (`python3 tests/cases/latch_attempts.py hand`): the
   start itself reads a factor of 9.27 at worst (sf_0c); MC at one finger leaves it at
   6.09 and drops the least DC gain to 38.23 dB; MC at one finger of W 0.5 um and
   L 8 um brings the factor to 0.06 and the DC gain at ff_70c to 37.15 dB; L of 2 um on
   the mirror and the output stage as well gives 38.65 dB, with the phase margin at the
   low MIM corner 7.4 deg short of its margin at sf_0c and the area at 14,422 um2.
3. The sizer from the last of those points
   (`python3 tests/cases/latch_attempts.py search`): summed violation 4.33, area
   13,194 um2, factor 0.60 at worst and least DC gain 41.38 dB (0.12 dB short of its
   margin at ff_70c), but the tail headroom 5.7 to 20.4 mV short of 4 UT and 5 mV at
   ss_0c, sf_0c, fs_0c and fs_70c, and GBW at the high MIM corner 2.2 % short of its
   margin at sf_0c.

The best of them, the third, meets the area and every binding row's limit in the model
but not the margins and headroom that the sizer keeps, so the latch constraint is not
shown out of reach: a start computed from the specification (issue 18) or a longer
search may yet meet it. The committed sizing therefore comes from `make size` with the
factor computed but not held (section "Sizing of ota_mmzcc"), and its open loop
latches (`miss:open_loop_latch`, `miss:sizing_latch_swing`). Past the search, the way
out is a servo that holds S at sf_0c, or an MC whose gate cannot follow X to S; both
change the circuit.

## Bias chain under mismatch: attempts

The committed sizing draws MNB, which copies IREF into the pfet diode MPB at 1/32 of
it, as one finger of W 0.5 um and L 0.5 um, and MPB as one finger. Its Vth sigma of
10.9 mV moves every mirror off PB by 29 % at tt_0c (the sizer's estimate, 34.5 %), and
the GBW under mismatch misses its limit on 50 of 360 points (Testbenches, "Binding rows
under mismatch"). The sizer now holds GBW and supply current with the bias current
2 sigma off (section "Method"), and the committed sizing misses that by far (summed
violation 148). Three runs of `python -m aitsizer size` with the constraint, on
2026-12-25, none of which meets every constraint, so none is written:

| attempt | start | summed violation | time (s) | not met |
|---|---|---|---|---|
| 1 | the committed sizing (`--start designs/ota_mmzcc/sizes.json`) | 19.71 | 937 | tail headroom at ss_0c and fs_0c (7.0 and 16.1 mV), DC gain at ff_70c and fs_70c (0.76 and 0.20 dB), GBW at sf_0c 52 % short with a bias outside the tables, area 2.4 % over its target |
| 2 | the committed sizing with MNR and MNB at L 4 um and MNB and MPB at 4 fingers (`tests/cases/ota_mmzcc_bias_chain.json`) | 20.43 | 655 | tail headroom at ss_0c and fs_0c (9.9 and 23.3 mV), pair headroom at fs_70c (6.7 mV), DC gain at ff_70c (0.44 dB), GBW at sf_0c 46 % short with a bias outside the tables, area 3.6 % over |
| 3 | the hand design (`make size`) | 23.98 | 767 | tail headroom at four corners (up to 28.2 mV), DC gain at four corners (up to 1.59 dB), GBW at ss_0c and sf_0c, phase margin at sf_0c (1.33 deg), latch factor at sf_0c |

The second start meets the binding rows on every mismatch sample at tt_0c, sf_70c and
sf_0c in simulation (Testbenches, "Binding rows under mismatch"), but misses the
sizer's latch constraint at sf_0c and its headroom margins, as the committed sizing
does; the search from it trades the latch factor for headroom and GBW at sf_0c. The
bias chain is therefore not shown out of reach: the search, not the bias chain, is what
fails, as in section "Latch constraint: attempts". The sizing stays as committed, the
GBW and gain rows under mismatch stay listed, and `miss:sizing_bias_chain` in the
pending list names these runs.

## Floorplan

`aitsizer/layout/floorplan.py` places the pair, pmirror, nmirror and Cc in rows folded
to one common width, with a routing channel between rows that holds a track (0.60 um,
met3's width and space) for every net that crosses it, and at least the n-well spacing
where two n-wells face each other. It computes each cell's box from the cells' own
geometry without drawing, tries the fold widths at which some cell's fold changes and
every split of the four cells into rows, and keeps the least box. `make layout` draws
the placed block into build/gds/ota_mmzcc.gds, whose box equals the computed one to the
grid at the design's sizes and at four sweep sizings (`tests/test_floorplan.py`);
the channels are not routed yet, and signoff keeps checking ota_mmzcc by its schematic.

At the committed sizes the rows fold at 109.03 um: pmirror (102.01 x 47.42 um) on top,
nmirror (68.08 x 29.39 um) and Cc (31.68 x 29.68 um) side by side, bd_pair (109.03 x
60.53 um) at the bottom, channels of 3.60 um (6 nets) and 4.80 um (8 nets). The box is
109.03 um by 146.03 um, 15,921.7 um2, for 5,018.2 um2 of gate (31.5 %); the sum of one
island per device that the sizer used, with the pair and mirrors as now drawn, is
14,255.2 um2. The box is over the area row's 15,000 um2, and 18 % over the 13,500 um2
that the sizer keeps. Computing it takes 5.8 to 8 ms at the design's sizes, and over 100
sizings drawn at random from the sizer's search space (fixed seed) a median of 8.1 ms
and at most 20.5 ms (`test_box_time_over_random_sizings` in `tests/test_floorplan.py`,
2026-12-25, with three sizer runs sharing the machine), inside the 50 ms budget. That test freezes the objects that
exist before it starts, so that the interpreter's full garbage collection, which takes
30 to 60 ms in a process that has loaded scipy and the tables, is not timed. It lands
on a few calls in 300, whatever those calls compute. Before the rows were worked
out once for every arrangement the figures were 14 to 22 ms and at most 76.5 ms.

The sizer's area is now this box (`Evaluator.area`), with its 10 % margin below the
area row. No run of the sizer with it meets every constraint, with the circuit as it is
or with any of four changes, so the committed sizing stays, and section "Floorplan:
attempts" gives the runs. With the box as the area, `tests/test_sizer_looser.py` runs a
short search (2 generations) on the default specification and on each of area, GBW,
phase margin and supply current loosened alone. With the box and the wiring allowances
in the model the default ends at summed violation 76.95, the looser area at 75.61, the
looser GBW at 70.65 and the looser supply current at 76.95, but the looser phase margin
at 77.54 (`pytest -s tests/test_sizer_looser.py`, 2026-12-25). Neither end meets the
constraints, and that case stays in as a listed miss.

## Parasitic allowances from extraction

The model added fixed wiring until this section's change: 23 fF on X and on Y and
6.8 fF on OUT (twice the wiring of the provisional bd_pair and nfet_unit), with Cc's
plate parasitics. With the
pair and the mirror arrays drawn at the design's sizes (Central cells, "bd_pair" and
"pmirror and nmirror"), `aitsizer/size/parasitics.py` gives the wiring of the three
cells from their geometry: twelve measures of each pair of nets (contact columns beside
gates, column runs to the buses, met2 buses side by side, met3 tracks and their
crossings, gate poly past the diffusion), each with one coefficient fitted on `signoff
extract signoff/ota_mmzcc.toml bd_pair pmirror nmirror` at the design's sizes
(2026-12-25), and checked against a second extraction with every finger count halved,
which the fit never saw:

| node | design's sizes: model / extraction (fF) | fingers halved: model / extraction (fF) | today's allowance (fF) |
|---|---|---|---|
| X to ground | 187.4 / 189.8 (-1.3 %) | 96.5 / 98.9 (-2.5 %) | 23 |
| Y to ground | 149.9 / 147.1 (+1.9 %) | 77.8 / 78.3 (-0.7 %) | 23 |
| S to ground | 238.2 / 232.2 (+2.6 %) | 117.6 / 115.7 (+1.6 %) | none |
| Z to ground | 150.7 / 149.2 (+1.0 %) | 86.4 / 88.1 (-1.9 %) | none |
| G to ground | 384.9 / 389.2 (-1.1 %) | 178.2 / 182.1 (-2.1 %) | none |
| OUT to ground | 216.9 / 226.7 (-4.3 %) | 113.4 / 120.2 (-5.7 %) | 6.8 |
| PB to ground | 280.4 / 282.2 (-0.7 %) | 155.3 / 155.5 (-0.1 %) | none |
| X to Y | 12.6 / 13.2 (-4.7 %) | 7.6 / 7.8 (-2.6 %) | none |
| X to OUT | 40.2 / 39.0 (+3.1 %) | 19.9 / 19.1 (+4.6 %) | none |
| X to S | 55.2 / 58.0 (-4.8 %) | 24.4 / 25.8 (-5.7 %) | none |
| Y to S | 58.7 / 61.4 (-4.5 %) | 27.7 / 29.2 (-4.9 %) | none |

"To ground" holds every coupling to a rail, the substrate or another node not listed,
the driven inputs included (X to INP 38.3 fF, Y to INN 38.3 fF); the input wells are
the model's own cwell. On a third sizing with other widths, lengths and counts in
every group the worst node was off by 17.5 % (X to Y), and the tests hold every node
within 20 % (`tests/test_parasitics.py`). X carries 300 fF in all, Y 222 fF and OUT
227 fF, ten to thirty times the fixed allowances that the model used before.

The model now takes them (`cell_wiring` in `aitsizer/size/evaluate.py`): for each
candidate, the wiring of its own pair and mirror arrays from these measures, plus each
node's length in the floorplan's channels at the fitted capacitance of a met3 track
(0.053 fF a um; at the committed sizes 90 um on X, 111 um on Y and 74 um on OUT, about
5 fF a node). X, Y, S, Z, G and OUT carry theirs to ground, and X to Y, X to OUT, X to S
and Y to S are capacitors between the nodes; X to OUT joins Cc in the closed form.
PB's wiring is left out: the diode MPB holds PB, which the model takes as AC ground.
The wiring is that of the cells drawn alone, at their own fold widths; in the block
they fold at the floorplan's width, which moves the rows but not the devices of each
cell. The fixed 23 fF and 6.8 fF are gone.

Second simulation. `tests/cases/wiring_check.py` writes the committed schematic's
netlist with these allowances added as capacitors (build/wired/: 192 fF on X, 156 fF
on Y, 221 fF on OUT, 40 fF from X to OUT) and prints the model's figures;
`signoff run tests/cases/wiring_check.toml --only spec -j 3` (40 s, 2026-12-25) runs
openloop and loop on it with Cc at its low and high MIM corner. Worst over the row's
common modes, GBW with Cc at its high MIM corner and PM at its low:

| corner | model: GBW (kHz) | simulated: GBW (kHz) | model: PM (deg) | simulated: PM (deg) |
|---|---|---|---|---|
| tt_0c | 12.16 | 11.90 | 48.10 | 47.85 |
| ss_0c | 11.19 | 10.95 | 46.05 | 45.95 |
| sf_0c | 10.79 | 10.51 | 45.29 | 45.01 |

The model reads GBW 2.2 to 2.7 % high and the phase margin 0.10 to 0.28 deg high, both
inside the margins that the sizer keeps (10 % and 2 deg). The committed sizing, made
before the allowances, keeps 0.01 deg of phase margin at sf_0c with Cc at its low MIM
corner once its cells' wiring is added (46.73 deg without it, section "MIM crossing"),
and 0.51 kHz of GBW at the high MIM corner; the routed block adds the channels' own
coupling. No sizing made with the allowances in the model meets every constraint yet
(section "Floorplan: attempts").

## Floorplan: attempts

With the floorplan's box as the area and the wiring allowances in the model, no run of
the sizer meets every constraint. Three runs of `python -m aitsizer size` with the
circuit as it is and eight runs of `tests/cases/floorplan_attempts.py`, four changes
from two starts each, were made on 2026-12-25 with the default settings (60
generations, 6 coordinate passes, 3 pair rounds, the fixed seed). The script makes its
change in its own process only and writes the best point, its box and each missed
constraint to build/attempts/. A fourth run with the circuit as it is, from the
bias-chain copy of section "Bias chain under mismatch: attempts", was cut off by a
restart of the machine and is not counted.

The four changes:

1. `tail_group`: MT, the tail source, in a group of its own, so that its finger width
   and L can leave those of the other PB mirrors. Today all four share the pbias group,
   whose L of 4 um comes from the output source's gain at the slow-pfet cold corners.
2. `tail_servo_group`: MT and MPG, the servo's source, together in a group of their
   own.
3. `cc_over_rows`: Cc placed over pmirror or nmirror, right of the array's met3 tracks,
   wherever it fits there at the fold width, so that it takes no room of its own. The
   plate's coupling to the buses under it is not counted and the block is not drawn,
   so this attempt bounds what the change can give.
4. `wide_load`: the load nfets M3, M4 and MF allowed 80 fingers instead of 40, and the
   output nfet M2 192 instead of 96, so that the load can run at half the current
   density while M2 keeps the mirror rule. This one came after the analysis below. A
   start whose M2 sat at the old cap of 96 takes the count that the mirror rule gives
   without the cap.

The summed violation is the cost less 10, the box is 13,500 um2 times one less the area
slack, and a headroom figure is the shortfall against the sizer's margin of 4 UT and
5 mV.

| run | circuit | start | summed violation | box (um2) | not met |
|---|---|---|---|---|---|
| 1 | as it is | hand design | 8.82 | 14,780 | tail headroom at ss_0c, sf_0c, fs_0c and fs_70c (up to 25.4 mV at fs_0c), pair headroom at fs_70c (11.5 mV), DC gain at ff_70c and fs_70c (0.14 and 0.18 dB), GBW at sf_0c 9.9 % (bias 2 sigma off), phase margin at sf_0c |
| 2 | as it is | committed sizing | 11.68 | 20,630 | tail headroom at ss_0c, sf_0c and fs_0c, phase margin at ss_0c and sf_0c, DC gain at ff_70c and fs_70c, GBW at sf_0c 12.3 %, pair headroom at fs_70c |
| 3 | as it is, with `--stretch` | committed sizing | 24.16 | 13,162 | tail headroom, DC gain, GBW at sf_0c 24 %, phase margin at ss_70c, and the stretch rows |
| 4 | `tail_group` | committed sizing | 15.11 | 14,473 | tail headroom at five corners (up to 30.9 mV at fs_0c), DC gain at four (up to 1.17 dB at ff_70c), GBW at sf_0c 51.7 % with its bias outside the tables, phase margin at sf_0c 0.67 deg |
| 5 | `tail_group` | hand design | 10.23 | 17,054 | tail headroom at ss_0c, sf_0c and fs_0c (up to 20.1 mV), DC gain at ff_70c 1.12 dB, GBW at sf_0c 13.0 % |
| 6 | `tail_servo_group` | committed sizing | 21.03 | 13,348 | tail headroom at five corners (up to 43.7 mV at fs_0c), pair headroom at fs_70c 23.3 mV, DC gain at three corners (up to 1.37 dB), GBW at ss_0c and sf_0c (52.9 %, bias outside the tables) |
| 7 | `tail_servo_group` | hand design | 16.01 | 17,440 | tail headroom at four corners (up to 35.8 mV), GBW at five corners (28.3 % at sf_0c), phase margin at sf_0c 1.82 deg, DC gain at ff_70c 0.24 dB |
| 8 | `cc_over_rows` | committed sizing | 13.59 | 19,049 | tail headroom at ss_0c, sf_0c and fs_0c (up to 22.1 mV), DC gain at four corners (up to 1.37 dB), GBW at sf_0c 24.4 %, phase margin at sf_0c 0.28 deg |
| 9 | `cc_over_rows` | hand design | 11.49 | 16,070 | tail headroom at ss_0c and fs_0c (up to 15.1 mV), pair headroom at fs_70c 3.0 mV, DC gain at three corners (up to 0.86 dB), GBW at sf_0c 33.1 % with its bias outside the tables, phase margin at sf_0c, latch factor at sf_0c |
| 10 | `wide_load` | committed sizing | 9.77 | 16,725 | tail headroom at ss_0c, fs_0c and fs_70c (up to 26.9 mV at fs_0c), DC gain at four corners (up to 0.81 dB at ff_70c), GBW at sf_0c 11.4 % |
| 11 | `wide_load` | hand design | 20.42 | 24,186 | tail headroom at ss_0c and fs_0c (up to 28.7 mV), DC gain at three corners (up to 0.90 dB), GBW at sf_0c 51.4 % with its bias outside the tables, phase margin at sf_0c 0.16 deg |

Runs 1 to 3 are `python -m aitsizer size`, run 1 with no start given and runs 2 and 3
with `--start designs/ota_mmzcc/sizes.json`. Runs 4 to 11 are
`python3 tests/cases/floorplan_attempts.py NAME` and `... NAME hand`, 7,100 to 11,500
evaluations each. The best of them, run 1, still misses by 8.82, and run 10 by 9.77.

The box is not the binding constraint. Runs 3 and 6 reach boxes under 13,500 um2, and
every run, whatever its box, misses the same three things: the tail headroom at the
cold corners with slow pfets or slow nfets, the DC gain at ff_70c, and the GBW at
sf_0c with the bias current 2 sigma off. They pull against each other, which is what
section "The pair's gate" describes: at slow pfets and cold the bulk-driven pair needs
a large VSG, G falls towards VSS, the servo nfet MG enters triode and S rises towards
VDD, which takes the tail source's headroom. Longer pfet sources buy the gain at
ff_70c but cost area, and shorter ones return area but lose gain. None of the first
three changes moves that balance. With its L freed (runs 4 and 5) the search gave MT 4
and 2 um while the other PB mirrors went to 8 and 4 um, and the tail headroom still
missed by 16 to 31 mV, because MT's L does not move S. With the servo's source beside
it (runs 6 and 7) MT and MPG went to L 1.5 um in run 6, which gave the smallest box
and the worst headroom. Placing Cc over the rows takes 339 um2 from the box at the
committed sizes (15,583 against 15,921.7 um2), and runs 8 and 9 spent the room on
larger devices without meeting the headroom. Forward body bias on the pfet current
sources, the floorplan issue's fourth suggestion, was not tried. It lowers their
threshold, but a source in weak inversion needs 3 to 4 UT of VSD to stay saturated
whatever its threshold, so it would not give MT the headroom that binds, and the
sources would need an n-well apart from the other pfets on VDD and a bias of their
own.

The operating point of the sizer's model at the committed sizes (`Evaluator.evaluate`
on designs/ota_mmzcc/sizes.json, 2026-12-25) shows how little room S has at the cold
corners with slow nfets. At fs_0c the stack from VSS to VDD is the load diode's VGS
(Y at 0.297 V, X at 0.287 to 0.294 V), the pair's VSD (0.104 to 0.114 V) and MT's VSD
(0.099 to 0.102 V). The tail and pair headroom each need 4 UT and 5 mV, 99.2 mV at
0 C, so the load's VGS may take at most 0.302 V of the 0.5 V supply, and the servo,
which holds S at MG's VGS (0.398 to 0.401 V there), has about 5 mV of window. At
sf_0c the pair's VSG of 0.318 to 0.395 V takes G down to 5 to 28 mV, MG leaves
saturation, and S follows the pair up to 0.401 V. Every run above misses the tail or
pair headroom at these corners because the load's nfet VGS at slow nfets and cold is
nearly the supply less two saturation voltages. With 100 mV more, the hand-designed
start met every constraint on the area model of its day (section "Supplies past
0.5 V").

The fourth change, `wide_load`, gave the search room for a load at a lower current
density, and the search did not take it. Runs 10 and 11 lengthened M3 and M4 to L 2 um
at 46 and 58 fingers (W/L of 69 and 145, against the committed 204 at L 0.5 um), a
higher density, because the DC gain at ff_70c asks for longer load devices, and the
tail headroom still missed by 20 to 29 mV. A lower load density therefore costs the
gain at the hot corners, and what the sizing needs next is a load whose voltage does
not rise with the gain that it gives, for example load nfets with forward body bias in
a p-well of their own over deep n-well, or more of the gain taken in the output stage.
Until such a change is made,
the area row stays listed with the committed sizing's placed box of 15,921.7 um2, and
the least box of any run, 13,162 um2 (run 3), which misses other constraints.

The stretch row's 8,000 um2 is further still. At the 31.5 % of gate over box of the
committed block, 8,000 um2 holds about 2,520 um2 of gate. The best points of runs 4
to 11 keep 4,135 to 8,755 um2 of gate, 26 to 70 % of it in the pfet current sources and
the feed-forward pfets, whose L of 4 to 8 um holds the gain at the hot corners. The
offset stretch row needs more gate, not less: M3 and M4 carry 87 % of the offset
variance (Testbenches, "Offset"), so bringing the predicted 4.263 mV at tt_0c to 3 mV
needs their gate areas about 2.4 times the committed ones. The best figure for the
stretch row is the 13,162 um2 of run 3, which holds every stretch row in its cost and
still misses by 24.16.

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
- loop prints `pm_deg` from Middlebrook's double injection in the follower: a
  voltage injected between OUT and INN, then a current into INN, each in its own .ac
  run, combined as T = (Tv Ti - 1) / (Tv + Ti + 2) (section "Phase margin probe").
  It also prints `idd_ua`, the current of the VDD source with the reference's, and
  `iin_na`, the larger current into an input well.
- predict (`python -m aitsizer predict`) runs the same two netlisted decks on the
  netlist that signoff gives and prints the errors of `predictions.json`.
- lookups runs the lookups command on the sized devices (`designs/ota_mmzcc/devices.json`)
  in the follower.

Checks of the benches (`tests/test_benches.py`, tt_0c, VCM 0.25 V, run of
2026-12-25): the loop bench's PM, 54.09 deg, against the replica-loaded broken loop,
54.11 deg (bound 0.1 deg; section "Phase margin probe"); GBW, 14.78 kHz, against
gm1 / (2 pi Cc) = 19.63 kHz from the .op (ratio 0.75, held to 0.6 to 1.0, since the
output pole can only lower it) and against the prediction 15.28 kHz (-3.3 %);
`idd_ua` 0.24276 uA against the sum of the .op's branch currents, 0.24274 uA.

From the run `signoff run signoff/ota_mmzcc.toml --only spec` of 2026-12-25 on the
schematic of section "Sizing of ota_mmzcc": at each corner the worst figure over the
row's common modes, with the sizer's prediction (nominal Cc) in brackets and the common
mode where it falls; the worst corner of each row is in bold. The phase margin is the
loop bench's double injection.

| corner | DC gain (dB) | GBW (kHz) | PM (deg) | supply (uA) | predicted GBW error (%) | predicted PM error (deg) | predicted gain error (dB) |
|---|---|---|---|---|---|---|---|
| tt_0c | 45.70 (45.37) at 0.4 V | 13.25 (13.62) at 0.4 V | 53.02 (53.62) at 0.1 V | 0.246 (0.246) at 0.1 V | 3.92 at 0.1 V | 0.60 at 0.1 V | 0.42 at 0.1 V |
| tt_70c | 43.13 (42.82) at 0.4 V | 13.16 (13.56) at 0.4 V | 54.74 (55.76) at 0.25 V | 0.293 (0.293) at 0.1 V | 3.83 at 0.1 V | 1.12 at 0.1 V | 0.32 at 0.4 V |
| ss_0c | 46.69 (46.46) at 0.4 V | 12.18 (12.51) at 0.4 V | 51.15 (51.55) at 0.1 V | 0.222 (0.222) at 0.1 V | 3.67 at 0.1 V | 0.44 at 0.4 V | **0.61 at 0.1 V** |
| ss_70c | 44.14 (43.82) at 0.4 V | 12.37 (12.72) at 0.4 V | 53.07 (53.94) at 0.1 V | 0.269 (0.270) at 0.1 V | 3.84 at 0.1 V | 0.89 at 0.25 V | 0.45 at 0.1 V |
| ff_0c | 44.99 (44.57) at 0.4 V | 14.09 (14.55) at 0.4 V | 54.81 (55.63) at 0.1 V | 0.268 (0.268) at 0.1 V | 4.11 at 0.1 V | 0.82 at 0.1 V | 0.42 at 0.4 V |
| ff_70c | **42.02 (41.72) at 0.4 V** | 14.80 (15.33) at 0.4 V | 56.61 (57.83) at 0.25 V | 0.339 (0.339) at 0.1 V | 4.10 at 0.1 V | **1.42 at 0.1 V** | 0.30 at 0.4 V |
| sf_0c | 51.93 (52.29) at 0.1 V | **11.69 (12.07) at 0.4 V** | **50.02 (50.59) at 0.25 V** | 0.212 (0.212) at 0.1 V | 3.47 at 0.1 V | 0.56 at 0.25 V | 0.36 at 0.1 V |
| sf_70c | 42.49 (42.27) at 0.4 V | 12.33 (12.71) at 0.4 V | 54.15 (55.18) at 0.25 V | 0.273 (0.273) at 0.1 V | 3.48 at 0.1 V | 1.15 at 0.1 V | 0.22 at 0.4 V |
| fs_0c | 45.40 (44.94) at 0.4 V | 14.12 (14.49) at 0.4 V | 54.58 (55.20) at 0.1 V | 0.266 (0.266) at 0.1 V | 3.86 at 0.1 V | 0.61 at 0.1 V | 0.51 at 0.1 V |
| fs_70c | 44.30 (43.87) at 0.4 V | 20.47 (21.13) at 0.4 V | 56.26 (57.48) at 0.25 V | **0.454 (0.455) at 0.1 V** | **4.50 at 0.1 V** | 1.34 at 0.1 V | 0.43 at 0.4 V |

Every binding row holds on the schematic at every corner and common mode: DC gain
42.02 dB at worst (ff_70c, VCM 0.4 V), GBW 11.69 kHz (sf_0c, 0.4 V), PM 50.02 deg
(sf_0c, 0.25 V) and supply current 0.454 uA (fs_70c, 0.1 V). The predicted rows hold
with room: 4.5 % on GBW, 1.42 deg on PM and 0.61 dB on gain at worst; the model reads
GBW 3.5 to 4.5 % high and PM 0.4 to 1.4 deg high, against 4 % and 3 deg when the bench
injected a voltage only and the model left out the pair's source, gate and wells
(Small-signal model, "What was left out"). The sizer's phase-margin margin, 2 deg, is
set above the largest of these errors, 1.42 deg here and 1.52 deg on a sizing made with
a 1 deg margin the same day. The four lookup rows are met at 29 of their 30 points
(worst gm/ID 0.25 %, ID/W 2.35 %, gm/gds 6.31 % and gmb/ID 0.43 %, from the command's
logs of the same run); at sf_0c, VCM 0.4 V, the servo nfet MG runs at 5.0 mV of VDS,
under the tables' least VDS, and the command stops there.

## MIM crossing

The second review's case R2.3: the transistors at each corner of the specification,
with Cc, the MIM, at its low and its high corner (the kit's res and cap corners move
together; ota_mmzcc holds no resistor). The configuration
`tests/cases/mim_crossing.toml` names the 20 crossed corners and the four binding rows
with the specification's limits, so signoff builds each crossed corner's models itself;
it runs outside CI. The table is printed by `tests/cases/mim_crossing_table.py` from
the runs `signoff run tests/cases/mim_crossing.toml --only spec -j 7` (36 s on this
8-core machine) and `signoff run signoff/ota_mmzcc.toml --only spec -j 7` (94 s), both
of 2026-12-25 on the committed sizing. Each figure is the worst over the row's common
modes (GBW over seven, PM over three).

| corner | GBW (kHz), nominal | GBW (kHz), low MIM | GBW (kHz), high MIM | PM (deg), nominal | PM (deg), low MIM | PM (deg), high MIM |
|---|---|---|---|---|---|---|
| tt_0c | 13.25 | 14.28 | 12.26 | 53.02 | 49.64 | 56.19 |
| tt_70c | 13.16 | 14.21 | 12.17 | 54.74 | 51.26 | 57.91 |
| ss_0c | 12.18 | 13.12 | 11.29 | 51.15 | 47.76 | 54.31 |
| ss_70c | 12.37 | 13.35 | 11.46 | 53.07 | 49.59 | 56.23 |
| ff_0c | 14.09 | 15.25 | 13.04 | 54.81 | 51.45 | 57.95 |
| ff_70c | 14.80 | 16.02 | 13.66 | 56.61 | 53.16 | 59.80 |
| sf_0c | 11.69 | 12.56 | **10.85** | 50.02 | **46.73** | 53.10 |
| sf_70c | 12.33 | 13.31 | 11.42 | 54.15 | 50.75 | 57.30 |
| fs_0c | 14.12 | 15.27 | 13.07 | 54.58 | 51.18 | 57.75 |
| fs_70c | 20.47 | 22.16 | 18.89 | 56.26 | 52.71 | 59.49 |

Every crossing meets the four rows: the least GBW is 10.85 kHz (sf_0c, high MIM, VCM
0.4 V) and the least phase margin 46.73 deg (sf_0c, low MIM, VCM 0.25 V). DC gain and
supply current do not move with Cc (largest change 2e-05 dB and 0 uA), so they stay
at 42.02 dB (ff_70c) and 0.454 uA (fs_70c). tt_0c of the crossing run equals the
project's run in all 20 of its values, so both runs read the same circuit.

The MIM corners move GBW by -7.5 to +8.3 % and the phase margin by -3.5 to +3.2 deg.
The sizer holds GBW at Cc +12.2 % and PM at Cc -11.6 % (section "Method"), and predicted
these two figures at sf_0c as 11.15 kHz and 46.72 deg (section "Sizing of ota_mmzcc"),
against 10.85 kHz and 46.73 deg here. No crossing misses a row, so none is kept as a row
of the project's configuration. The margins left are thin: 0.85 kHz of GBW and 1.73 deg
of phase margin, before layout parasitics and mismatch.

## Bode plots

`make bode` runs the netlisted openloop bench, the deck that signoff runs, at three
points and draws its gain and phase into `doc/bode/` (generated by
`python -m aitsizer bode`, which the PNG files name). The plotted unity-gain frequency
must equal the bench's `gbw_khz` within 0.1 % or the command fails; the predicted GBW of
`predictions.json` is drawn beside it. From the run of 2026-12-25 on the committed
sizing:

| point | gain at 0.1 Hz (dB) | GBW (kHz) | predicted GBW (kHz) | 180 deg + phase at GBW (deg) | plot |
|---|---|---|---|---|---|
| tt_0c, VCM 0.25 V | 53.23 | 14.775 | 15.278 | 54.71 | `doc/bode/openloop_tt_0c_vcm0.25.png` |
| sf_0c, VCM 0.4 V, least GBW | 52.26 | 11.688 | 12.071 | 53.91 | `doc/bode/openloop_sf_0c_vcm0.4.png` |
| sf_0c, VCM 0.25 V, least phase margin | 58.31 | 13.075 | 13.506 | 51.10 | `doc/bode/openloop_sf_0c_vcm0.25.png` |

The last column is the phase margin read from the open loop's phase at its unity-gain
frequency. The loop bench's double injection reads 0.62 deg less at tt_0c (54.09 deg)
and 1.08 deg less at sf_0c, VCM 0.25 V (50.02 deg). The circuits differ at INN:
openloop holds it at AC ground through 1 F, while in the follower it is tied to OUT,
whose load then includes INN's well; the cause of the difference was not studied
further. Under 1 Hz the phase rises
above 0 deg because the 1 GH inductor from OUT to INN starts to close the loop (section
"Testbenches on the schematic"); the gain is read at 0.1 Hz, where this does not reach
it.
