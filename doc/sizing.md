# Sizing

`python -m aitsizer size` (or `make size`) sizes ota_mmzcc for the least layout area
under the rows of `signoff/ota_mmzcc.limits.toml`. It reads the corners, VDD, CL,
IREF and each row's common modes from the limits file, so the same amplifier can be
sized to another table with `--limits FILE`. A row that the sizer does not know, or a
missing binding row, stops it with a message and a non-zero exit.

The sizer does not yet reach a sizing that meets every constraint with its margin at
all ten corners, so it writes nothing, and `make size` is not part of `make test`.
Its best point meets every binding limit of the specification in the model at every
corner (section "Search"); the rows still open are in `signoff/pending`
(`miss:sizing_ota_mmzcc`, `miss:servo_source_saturation`).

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

`tests/test_sizer_op.py` netlists the schematic of a fixed search candidate
(`tests/cases/ota_mmzcc_candidate.json`) and runs a direct ngspice .op in the
unity-gain follower at sf_0c and fs_70c, VCM 0.25 V, against the sizer's operating
point. In a run of the same check on 2026-12-24 (the test's code, also at tt_0c),
the largest differences were 3.5 mV (OUT, at fs_70c, where the follower's offset
moves OUT off VCM) and 0.7 % (MPG at fs_70c); every other node was within 1 mV.

## Search

The run `python -m aitsizer size --generations 1` (2026-12-24, 79 s, 186 evaluations
in one generation and two coordinate passes, starting from the best point of the
longer searches made while the circuit was settled) wrote nothing. Its best point has
an area of 14,604 um2 by the drawn boxes, and at every corner the worst of its common
modes is:

| corner | DC gain (dB) | GBW at Cc +12.2 % (kHz) | PM at Cc -11.6 % (deg) | supply (uA) |
|---|---|---|---|---|
| tt_0c | 46.64 | 11.87 | 50.98 | 0.233 |
| tt_70c | 42.92 | 11.77 | 52.43 | 0.275 |
| ss_0c | 48.30 | 11.06 | 49.30 | 0.214 |
| ss_70c | 44.26 | 11.13 | 50.86 | 0.255 |
| ff_0c | 45.39 | 12.59 | 52.64 | 0.252 |
| ff_70c | 41.50 | 13.23 | 54.36 | 0.315 |
| sf_0c | 52.87 | 10.63 | 48.85 | 0.206 |
| sf_70c | 42.35 | 11.01 | 52.20 | 0.256 |
| fs_0c | 47.02 | 12.69 | 51.89 | 0.252 |
| fs_70c | 44.01 | 18.27 | 54.38 | 0.421 |

Every binding limit holds in the model at every corner, but these constraints miss
their margins:
- DC gain at ff_70c: 41.50 dB against 41.5 dB with the margin; with MC at -3 sigma it
  is 40.63 dB;
- GBW at sf_0c: 10.63 kHz against 11 kHz with the margin;
- tail headroom: short of 4 UT plus 10 mV by 6.3 mV at fs_0c, 2.0 mV at sf_0c and
  0.1 mV at ss_0c;
- pair headroom at fs_70c: short by 2.9 mV;
- mirror outputs at sf_0c: MNB and MF at 64 mV of VDS, 7 mV under 3 UT, because the
  pfet diodes MPB and MZ sit at 0.436 V of VSG there;
- the cross-coupled loop factor at sf_0c: 0.806 at +3 sigma against 0.8;
- area: 14,604 um2 against 13,500 um2 (15,000 less the margin), before any routing.

The trade is the one of section "Diodes at the skew corners": lower pfet diode
density for sf_0c costs supply current and mirror accuracy at fs_70c, longer L for
gain at ff_70c raises every VSG at sf_0c, and area grows with each.
