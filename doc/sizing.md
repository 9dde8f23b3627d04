# Sizing

`python -m aitsizer size` (or `make size`) sizes ota_mmzcc for the least layout area
under the rows of `signoff/ota_mmzcc.limits.toml`. It reads the corners, VDD, CL,
IREF and each row's common modes from the limits file, so the same amplifier can be
sized to another table with `--limits FILE`. A row that the sizer does not know, or a
missing binding row, stops it with a message and a non-zero exit.

The sizer does not yet reach a sizing that meets every constraint at all ten
corners, so it writes nothing, and `make size` is not part of `make test`. The
open row is `unbuilt:sizer` in `signoff/pending`.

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
| MO | pfet | OUT | Z | VDD | VDD | feed-forward mirror output and output load |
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
| dc_gain | 1.5 dB above the limit, also with MC's Vth 3 sigma on the side that lowers its current |
| gbw | 10 % above the limit with Cc at +12.2 % |
| phase_margin | 3 deg above the limit, follower's loop, Cc at -11.6 % |
| supply_current | 10 % below the limit, IREF included |
| tail and pair | VSD of 4 UT plus 10 mV |
| mirror outputs (MNB, MPG, M4, MF, MO) | VDS of 3 UT plus 5 mV |
| diodes (MNR, MPB, M3, MZ) | VDS above the tables' least VDS (10 mV) by 5 mV |
| reference | IREF node at least 4 UT below VDD |
| cross-coupled loop factor | at most 0.8 with MC's Vth 3 sigma on the side that raises its current |
| area | 10 % below the limit |

The search is scipy's differential evolution with integer finger counts, L and
finger width from the table's sets, Cc's side continuous, a fixed seed and a fixed
count of generations, followed by a coordinate search of single steps.

## Diodes at the skew corners

At a fixed current density pfet_01v8_lvt needs about 0.45 V more VSG at sf_0c than at
fs_70c. Read from the tables (`build/tables`, this session's sweep), a pfet diode of
W 3 um and L 0.5 um sits at VSG 0.394 V at sf_0c and under 10 mV at fs_70c at 12 nA
a finger, and no finger width, L or density of the tables keeps a pfet diode's VSD at
3 UT at fs_70c while it leaves its nfet feed 3 UT at sf_0c. So the pfet diodes MPB
and MZ are held only inside the rails (the plan's rule for diodes), and each mirror
output is held at 3 UT. A diode near 1 UT at fs_70c lets its outputs carry about
twice the ratio, which the supply-current constraint then sees at that corner.

## The pair's gate

At the fast-pfet corners the servo lifts G above S: the bulk-driven pair runs with a
negative VSG there, down to about -0.16 V at fs_70c. The tables therefore sweep VGS
from -0.2 V.
