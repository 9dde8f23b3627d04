# gm/ID tables

The sizer never runs ngspice inside its search. It reads each device's small-signal
behaviour from tables that ngspice sweeps once per device and process corner, and
interpolates in them. A table holds one finger of nfet_01v8_lvt or pfet_01v8_lvt
over temperature, length, finger width and the three terminal voltages, so the
sizer can scale any size in the grid by its number of fingers. You build every
table with:

```
make tables
```

which runs `python -m aitsizer tables` and writes one file per device and corner
into `build/tables/`. A table whose inputs have not changed is skipped, and
`--force` rebuilds it anyway. `--out DIR` writes elsewhere, `--jobs N` sets the
number of ngspice runs at once (one per core by default) and `--grid FILE` takes
another grid.

## Grid

The grid is `aitsizer/gmid/grid.toml`. Every voltage is in the device's own sense,
so a pfet's axes are VSG, VSD and VBS, and a bulk voltage below 0 is forward bias.

| axis | values |
|---|---|
| corner | tt, ss, ff, sf, fs |
| temperature | 0, 27 and 70 C |
| VGS | -0.2 to 0.65 V in steps of 10 mV (86 points) |
| VDS | 0.01 to 0.65 V in steps of 10 mV (65 points) |
| VSB | -0.4 to 0.5 V in steps of 0.1 V (10 points) |
| L of nfet_01v8_lvt | 0.5, 1, 2, 4 and 8 um |
| finger width of nfet_01v8_lvt | 0.5, 1, 3 and 5 um |
| L of pfet_01v8_lvt | 0.5, 1, 1.5, 2, 4 and 8 um |
| finger width of pfet_01v8_lvt | 0.5, 1, 3 and 5 um |

The lengths and finger widths sit on the edges of the kit's model bins. The model
parameters step at a bin edge, so an interval between two neighbouring grid points
never spans an edge, and interpolation stays within one bin. pfet_01v8_lvt has an
extra length edge at 1.5 um. The narrowest finger is 0.5 um for both devices,
inside the lowest width bin, because pfet_01v8_lvt at exactly 0.55 um (its next
width edge) stops at ff with a negative Pclm in BSIM4's parameter check for L of
4 um and more. A size is a finger width of the set, a finger count and L, so a device's width
scales exactly with its finger count.

Capacitances and Vth change slowly with the drain voltage, so they are saved on
every fifth drain point only (0.05 to 0.65 V in steps of 50 mV). Noise is taken at
1 kHz on a coarser grid still, at VDS 0.05, 0.1, 0.25 and 0.5 V and VSB -0.4, -0.2,
0, 0.2 and 0.5 V, with the full gate axis.

Each device and corner is one ngspice run with one model load. The deck holds one
single-finger instance per length and finger width, all on shared gate, drain and
bulk sources, and it steps through the temperatures and bulk voltages in turn.
The deck sets `wnflag=1`, as every deck of the project does, so the bin follows
the finger width.

## File format

Each table is a compressed NumPy archive named after its device and corner (for
example `pfet_01v8_lvt_tt.npz`). Every quantity is per finger, and currents are
magnitudes in the device's own sense.

| array | axes | unit | stored as |
|---|---|---|---|
| id | temp, length, width, vsb, vds, vgs | A | float32 |
| gm_id, gmb_id, gds_id | temp, length, width, vsb, vds, vgs | 1/V | float16 |
| cgg, cgs, cgd, cdd | temp, length, width, vsb, vds_coarse, vgs | fF | float16 |
| vth | temp, length, width, vsb, vds_coarse, vgs | V (magnitude) | float16 |
| sid_thermal, sid_flicker | temp, length, width, noise_vsb, noise_vds, vgs | A^2/Hz at 1 kHz | float32 |

The axis values are stored beside the arrays under their own names (temp, length,
width, vsb, vds, vgs, vds_coarse, noise_vds and noise_vsb), in C, um and V. The
array `meta` holds a JSON text with the device, the corner, the axis order of each
group, the units and the generator. cgs and cgd are stored with the sign that
makes them positive.

The array `key` is a SHA-256 digest of the ngspice deck and of every model file
that the corner's section of the kit's combined library includes. A build skips a
table whose stored key matches, so a change of grid or of kit rebuilds exactly the
tables that it touches.

## Lookup

`load_table(device, corner, folder)` opens one table, and `look` interpolates a
quantity at a bias. The arguments broadcast like NumPy arrays.

```python
from aitsizer.gmid.table import load_table

table = load_table("pfet_01v8_lvt", "tt", "build/tables")
table.look("gm_id", 27, 1.0, 1.0, vgs=0.3, vds=0.25)            # 18.9 /V
table.look("id_w", 27, 1.0, 1.0, vgs=[0.2, 0.3], vds=0.25, vsb=-0.2)
table.at_gm_id(20, 27, length=1.0, width=1.0, vds=0.25)         # VSG 0.260 V
```

The positional arguments are temperature (C), L (um) and finger width (um), and
VSB defaults to 0. Besides the stored arrays you can ask for gm, gmb, gds, gm_gds,
id_w (A/um of finger width) and ft (Hz, from gm and cgg). `at_gm_id` returns VGS,
ID/W, gm/gds, gmb/ID and fT where gm/ID equals the target. Interpolation is linear,
on a log scale for L, for the drain current and for the noise.

A bias outside the grid raises `OutsideTable` with the axis, the value and the
range, because the tables never extrapolate. A missing or unreadable file raises
`TableError`.

## Build time

These figures come from one build of all ten tables on two cores,
`taskset -c 0,1 python3 -m aitsizer tables --jobs 2 --force` under `/usr/bin/time -v`,
on 2026-12-25, with the gate and drain axes up to 0.65 V. Each sweep ran on one core.

| corner | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| tt | 39.9 s, 24.8 MB | 45.5 s, 31.3 MB |
| ss | 41.8 s, 24.4 MB | 44.0 s, 29.1 MB |
| ff | 39.5 s, 25.2 MB | 44.3 s, 33.3 MB |
| sf | 38.4 s, 25.3 MB | 45.2 s, 27.7 MB |
| fs | 36.5 s, 24.2 MB | 39.6 s, 34.6 MB |

The whole build took 219 s of wall time and 383 s of CPU time, and no process
exceeded 384 MB of resident memory. The ten tables take 280 MB together. Extending
the axes from 0.5 V to 0.65 V raised the build on all eight cores of this machine from
67 s to 84 s (the clean-clone CI run and a rebuild of the same day), and the tables
from 173 MB to 280 MB. The raw files of a running sweep go to the system's temporary
folder and are deleted once the table is written, and a failed sweep keeps them and
names their folder.

## Charts

You draw the charts from the tables in `build/tables/` with:

```
make charts
```

which runs `python -m aitsizer charts` and writes one PNG per device into
`doc/tables/`. `--tables DIR` reads the tables from another folder and `--out DIR`
writes the charts elsewhere. The step fails when a table that it needs is missing.

Each chart shows one finger of W 1 um at L 0.5, 1, 2, 4 and 8 um, at VDS 0.25 V
and VSB 0 V. The corners are tt at 27 C and the device's slow-cold and fast-hot
extremes. In weak inversion sf makes nfet_01v8_lvt faster and pfet_01v8_lvt much
slower than tt, and fs does the reverse.

| device | slow-cold | fast-hot |
|---|---|---|
| nfet_01v8_lvt | fs at 0 C | sf at 70 C |
| pfet_01v8_lvt | sf at 0 C | fs at 70 C |

The four panels give gm/ID against ID/W, gm/gds against gm/ID, fT against gm/ID,
and gmb/ID against VSB. The gate curves start at the gate voltage of the largest
gm/ID, so leakage near VGS 0 cannot fold a curve back. The bulk panel holds VGS at
0.25 V rather than gm/ID, because below VGS 0.5 V the two extremes share no gm/ID
over the whole VSB axis. The range that each corner reaches at L 1 um is:

| device | corner | VSB -0.4 V | VSB 0 V | VSB 0.5 V |
|---|---|---|---|---|
| nfet_01v8_lvt | tt 27 C | 14.7 to 27.0 /V | 21.1 to 29.6 /V | 25.6 to 31.2 /V |
| nfet_01v8_lvt | fs 0 C | 19.2 to 29.8 /V | 25.3 to 32.5 /V | 30.3 to 34.2 /V |
| nfet_01v8_lvt | sf 70 C | 10.8 to 23.4 /V | 15.8 to 25.8 /V | 20.8 to 27.2 /V |
| pfet_01v8_lvt | tt 27 C | 7.0 to 22.1 /V | 11.6 to 26.8 /V | 17.4 to 29.2 /V |
| pfet_01v8_lvt | sf 0 C | 15.1 to 26.8 /V | 20.2 to 30.2 /V | 27.1 to 32.2 /V |
| pfet_01v8_lvt | fs 70 C | 3.6 to 14.4 /V | 4.8 to 18.7 /V | 7.2 to 23.1 /V |

Both charts below were made by `make charts` from the tables of the build under
Build time. Each PNG names its generator and
its tables in its bottom line.

![gm/ID charts of nfet_01v8_lvt](tables/nfet_01v8_lvt.png)

![gm/ID charts of pfet_01v8_lvt](tables/pfet_01v8_lvt.png)

## Comparison with ngspice

The figures of this section come from `python -m pytest -s tests/test_tables.py`
on the tables of the build above, 2026-12-24.

At every length of both sets, a table point at ss and 0 C (VGS 0.3 V, VDS 0.25 V,
VSB 0.1 V, finger width 1 um) matches a fresh deck of the device alone. The worst
errors are 0.000 % on ID, 0.042 % on gm, 0.033 % on gmb, 0.047 % on gds and 0.024 %
on cgg, against a limit of 1 %. Each length lies in another model bin than its
neighbours, so the sweep never kept an old bin.

Between grid lines in L and in every bias, at finger widths of the set, the table
holds the lookup limits of the specification:

| point | gm/ID | ID/W | gm/gds | gmb/ID |
|---|---|---|---|---|
| nfet tt 27 C, L 1.5, W 1, VGS 0.315, VDS 0.137, VSB 0.05 | 0.57 % | 4.18 % | 2.33 % | 0.54 % |
| nfet ss 0 C, L 6, W 5, VGS 0.405, VDS 0.213, VSB 0.33 | 0.04 % | 1.25 % | 0.02 % | 0.02 % |
| pfet tt 27 C, L 3, W 3, VSG 0.285, VSD 0.163, VBS -0.15 | 0.12 % | 1.28 % | 5.44 % | 0.11 % |
| pfet fs 70 C, L 0.7, W 1, VSG 0.245, VSD 0.092, VBS -0.27 | 2.48 % | 3.36 % | 3.60 % | 4.58 % |
| limit | 5 % | 10 % | 15 % | 5 % |

A finger width between two of the set is less accurate. A pfet of W 0.7 um and
L 0.7 um at tt 27 C reads ID/W 14.2 % high, because the interval from 0.5 to 1 um
spans the bin edge at 0.55 um. This case is listed in `signoff/pending`.

As a hand calculation in weak inversion (tt 27 C, L 1 um, W 1 um, VGS 0.15 V, VDS 0.25 V), the
slope of ln ID over two gate points gives n = 1.314 for the nfet and 1.619 for the
pfet, and gm/ID from the table equals 1/(n UT) within 0.1 % (29.42 and 23.89 /V).
gmb/gm is 0.229 and 0.301, against n - 1 of 0.314 and 0.619, so the simple relation
misses by 27 % and 51 %. BSIM4's interface-trap and DIBL terms raise n above
1 + Cdep/Cox, while gmb follows Cdep alone. This case is listed in
`signoff/pending` too.

## Lookup check

`python -m aitsizer lookups` checks the lookups of a sized circuit. It finds each
device that the sizing looked up in the netlist by its terminal nets, takes each
finger's operating point from an .op of the bench, looks the device up in its
table, and compares with an .op of the device alone, one kit device a finger with
the finger's W, L, area and perimeter, at the same bias. It prints the worst error of
gm/ID, ID/W, gm/gds and gmb/ID as `gmid_err_pct`, `idw_err_pct`, `gmgds_err_pct`
and `gmbid_err_pct`. Devices whose source and drain share a net, such as dummies,
are left out.

The command also prints points at twice and four times each finger count. These
2x and 4x points are copies of the 1x fingers at the same bias, so they equal the
1x point by construction, and the output says so. They test only that the
instances of the direct deck are identical, and the command fails when a copy's
error is more than 1e-6 percentage points from the 1x error (as it would be if
each instance drew its own mismatch). The worst errors are taken from the 1x point.

No DC figure of a device drawn as the block draws it differs from its copies
either. The layout places the fingers of a device in one diffusion row with a dummy
at each end. Magic extracts one nf=1 device a finger, and the netlists give each
finger half of each shared diffusion (AD and AS of 0.15 um times W, PD and PS of
W + 0.3 um). The schematic writes the same instances. Area and perimeter set only the junction currents and
capacitances. The table gives the largest change of the four figures over 2 and 4
fingers drawn in other ways, against as many copies of the extracted finger, in %.
The devices are the input pair pfet M1A of ota_mmzcc (W 5 um, L 4 um) and its
mirror nfet M3 (W 5 um, L 1 um), both held at their bias of tt_0c (M1A at VSG
0.228 V, VSD 0.109 V and its bulk 0.114 V forward, M3 at VGS and VDS 0.259 V; run:
`python tests/cases/lookups_multifinger_forms.py`, 2026-12-25).

| fingers drawn as | M1A tt_0c | M1A fs_70c | M1A sf_0c | M3 tt_0c | M3 fs_70c | M3 sf_0c |
|---|---|---|---|---|---|---|
| copies of the finger | 0 | 0 | 0 | 0 | 0 | 0 |
| unshared fingers (AD 0.3 W, PD W + 0.6 um) | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 |
| fingers without area or perimeter | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 | < 1e-7 |
| one kit instance with nf 2 or 4 | < 1e-7 | 1.70 | 4.01 | < 1e-7 | 1.88 | 2.30 |

Only the kit's multi-finger instance differs, and only away from tt, because the
kit's corner shift of Vth reads its total W. The block never draws a device that
way, and the binning rows of the specification measure it. The direct deck copies
each finger's NRD and NRS in squares, swapped with drain and source where the finger
is turned (the schematic writes 0.29/W for both, and the kit's default is 0.14/W).
Before it did, the worst ID/W and gm/gds errors of ota_mmzcc at fs_70c, VCM 0.1 V,
read 0.4021 % and 1.9519 %, and with the copy they read 0.4016 % and 1.9511 %
(`python -m aitsizer lookups` on the schematic's netlist, 2026-12-25).

Until ota_mmzcc exists, `make lookups-check` runs it at all ten corners on a test
stage of the project's own: a bulk-driven pfet pair (2 fingers of 3 um, L 2 um a
side) on a pfet tail (4 fingers of 3 um, L 1 um) with an nfet mirror load (4
fingers of 5 um, L 0.5 um a side), at VDD 0.5 V, 40 nA in the tail and the pair's
bulk junctions 0.15 V forward. The worst errors, in %, from `make lookups-check` on
the tables above, 2026-12-24:

| corner | gm/ID | ID/W | gm/gds | gmb/ID |
|---|---|---|---|---|
| tt_0c | 0.086 | 0.158 | 0.505 | 0.154 |
| tt_70c | 0.019 | 0.098 | 0.092 | 0.058 |
| ss_0c | 0.091 | 0.084 | 0.930 | 0.166 |
| ss_70c | 0.042 | 0.072 | 0.253 | 0.063 |
| ff_0c | 0.079 | 0.158 | 0.456 | 0.145 |
| ff_70c | 0.006 | 0.091 | 0.125 | 0.064 |
| sf_0c | 0.132 | 0.140 | 0.268 | 0.197 |
| sf_70c | 0.041 | 0.086 | 0.100 | 0.076 |
| fs_0c | 0.024 | 0.052 | 1.256 | 0.036 |
| fs_70c | 0.016 | 0.080 | 0.425 | 0.037 |
| limit | 5 | 10 | 15 | 5 |

Every device of the stage sits on the table's L and finger-width grid, so the
errors come from interpolation in the three voltages alone. The planted fault
`table_vsb_reversed` reads the tables with the VSB axis reversed, and the check
fails at every corner (at tt_0c, gm/ID 26.9 %, ID/W 92.0 % and gm/gds 27.3 %).
