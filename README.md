# aitsizer

aitsizer sizes low-voltage CMOS operational amplifiers on SKY130 for the smallest
layout area. It reads gm/ID tables made with ngspice, solves the amplifier's
pole-zero equations in closed form, minimises area under the specification with
scipy, and hands the sizes to an xschem schematic and a KLayout layout drawn from
the project's own device primitives. A size counts only when the amplifier still
meets its specification after layout extraction.

The first block is ota_mmzcc, a 0.5 V bulk-driven, current-reuse two-stage OTA
with multipath Miller zero-cancellation compensation. Its specification is
`signoff/ota_mmzcc.limits.toml`, a locked copy that is never edited. The
specification sets every row with VDD at 0.5 V, and the block claims no supply
tolerance. With VDD 5 % low (0.475 V), the GBW fails its row at sf_0c, VCM 0.4 V
(9.76 kHz), and the DC gain fails at VCM 0.4 V at every 70 C corner (36.54 dB at
ff_70c). At 0.45 V the DC gain fails at VCM 0.4 V at every corner (28.83 dB at
sf_70c). These figures come from the openloop testbench on the committed schematic
(`signoff sim signoff/ota_mmzcc.toml openloop --schematic --at vdd=0.475,0.45`,
2026-12-25).

## Commands

| command | what it does |
|---|---|
| `make ota` | the main job on the built-in ota_mmzcc specification. For now it builds the gm/ID tables, draws the central cells, netlists their schematics and runs sign-off. |
| `make test` | the tests: the gm/ID tables, pytest, every layout and netlist built from source, the guard-ring check, the pending-list check and the whole sign-off run. It fails when sign-off fails. |

Smaller steps are make targets too: `make tables` (gm/ID tables into
`build/tables/`, described in the note "gm/ID tables"), `make charts` (the tables' charts
into `doc/tables/`), `make model-check` (the small-signal models against ngspice,
described in the note "Small-signal model"), `make layout` (GDS into `build/gds/`),
`make netlist` (xschem netlists into `build/netlist/`), `make cells` (rewrites the
committed schematics from `designs/*/sizes.json`), `make guard-ring`, `make sweep`
(the primitives at more sizes through DRC, LVS and extraction), `make size`,
`make bode` (Bode plots of the open loop into `doc/bode/`, described in the note
"Sizing", section "Bode plots"), `make plots` (those and the step and noise plots
of the note "Testbenches") and `make signoff`. The testbenches of ota_mmzcc and
their figures at every corner are described in the note "Testbenches". The cells are described in the note "Central cells".

`make size` (`python -m aitsizer size [--limits FILE] [--out DIR] [--generations N]
[--stretch]`) sizes ota_mmzcc for the least area under every row of a limits file,
by default `signoff/ota_mmzcc.limits.toml`, at every corner and common mode. It
prints its progress, each corner's figures and binding constraint, and writes
`sizes.json`, `predictions.json`, `devices.json` (the devices file of the lookups
check) and the xschem schematic and symbol only when every
constraint holds with its margin; otherwise it names each row and corner that it
missed, with the best figure, and exits 1. The method, the margins and the
written sizing are in the note "Sizing". On the built-in specification it finds no
sizing today: none of three attempts holds the cross-coupled loop factor along X's way
up with every other margin (Sizing, "Latch constraint: attempts"), so the committed
sizing comes from the sizer before that constraint, and its open loop latches at the
slow-nfet, fast-pfet corners (listed in `signoff/pending`).

## Table lookups

`python -m aitsizer lookups` checks the gm/ID tables against ngspice for the devices
that a sizing looked up. You give it a JSON list of those devices (name, device, nets
D, G, S and B, finger_width, fingers and length) and a bench, which is a deck body
with the sources and the cell as instance `xdut`, but no models. The command finds
each device in the cell's netlist by its nets, model, finger width and length, and
simulates the bench's operating point. It then looks every finger up in the table and
simulates the device alone at the same bias, one kit device a finger. It also
simulates two and four times the finger count, but these points are copies of the
same fingers at the same bias and equal the first by construction; the command says
so, and fails if they differ (Tables, "Lookup check"). The worst relative errors are printed as `gmid_err_pct`, `idw_err_pct`,
`gmgds_err_pct` and `gmbid_err_pct` (gm/ID, ID/W, gm/gds and gmb/ID, in %). Devices
whose drain and source share a net, such as dummies, are left out.

The sizing writes its devices file as `designs/ota_mmzcc/devices.json`, and
`python -m aitsizer cells` rebuilds it from `sizes.json` beside the schematic. The
bench `benches/lookups_ota.spice` holds ota_mmzcc in the unity-gain follower with
`{vdd}`, `{vcm}`, `{cl}` and `{iref}` as parameters.

Under signoff the command takes the netlist, the model header, the process, the
temperature and its run folder from the `SIGNOFF_` variables. Outside signoff you
give `--corner tt_0c` and `--netlist FILE`, and it runs in `build/lookups/tt_0c`.
Signoff's header defines the bench's parameters, and outside signoff you give each
one with `--param NAME=VALUE`. A parameter that nothing defines stops the command
before any simulation. The tables are read from `build/tables` unless you give
`--tables DIR`. For example, at tt_0c on the schematic:

    make netlist
    python -m aitsizer lookups --devices designs/ota_mmzcc/devices.json \
        --bench benches/lookups_ota.spice --netlist build/netlist/ota_mmzcc.spice \
        --corner tt_0c --param vdd=0.5 --param vcm=0.25 --param cl=15p --param iref=50n

`make lookups-check` runs the command on a bulk-driven test stage
(`tests/cases/lookups_*`) at the ten corners, prints the four figures of each, and
fails when a run fails or a figure is above the limit of its specification row.
`TABLES=DIR` and `LOOKUP_CORNERS="tt_0c ss_70c"` select other tables or fewer corners.

## Predictions against ngspice

`python -m aitsizer predict` compares the DC gain, GBW and phase margin that the
sizer wrote in `designs/ota_mmzcc/predictions.json` with ngspice on the netlist that
signoff gives it. It runs the netlisted openloop and loop testbenches
(`build/benches/openloop.spice` and `loop.spice`) with the cell as instance `xdut`.
Each run deck takes the testbench's body, without its title, its models, its
temperature, its own copy of the cell and its own values of `vdd`, `vcm`, `cl` and
`iref`, and includes signoff's model header and netlist in their place.

| Figure | Error |
|---|---|
| `gbw_err_pct` | GBW, relative to the simulated GBW, in % |
| `pm_err_deg` | phase margin of the unity-gain follower, from the loop bench's double injection, absolute, in degrees |
| `gain_err_db` | DC gain, absolute, in dB |

The command reads the corner, the parameters, the header, the netlist and its run
folder from the `SIGNOFF_` variables, which signoff sets and which you can also set
yourself. It exits 1 when a simulation fails, a figure is missing or is not a finite
number, the predictions hold no entry for the corner or the common mode, or the load
and reference current differ from those of the sizing. `--predictions FILE` and
`--benches DIR` select another predictions file and another folder of testbenches.

## Sign-off

The project signs off with the `signoff` command, which runs DRC (KLayout's SKY130
deck and Magic's full rules), LVS (Magic and netgen), RC extraction and every
bench of the specification at every corner on the extracted netlist. Its last line
is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, the one list of open
items, which CI prints.

`signoff/met` lists the rows that have been met at least once. `make test` fails
when a pending row covers one of them, so a met row can't quietly be reopened.

## Tools

You need these on your PATH, with `PDK_ROOT` pointing at the folder that holds
sky130A:

| tool | used for |
|---|---|
| ngspice | tables and benches |
| xschem | schematics and netlists, with the kit's xschemrc |
| KLayout and its Python module `klayout` | layout drawing and the guard-ring check |
| Magic, netgen | extraction, DRC and LVS inside `signoff` |
| OpenVAF | the Verilog-A model (not built yet) |
| signoff | the sign-off command |

Python 3.11 with numpy, scipy, sympy, klayout, matplotlib and pytest. `.ci/run` installs the
Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `aitsizer/` | the tool: command line, kit data, layout primitives and cells, views, checks |
| `designs/` | each cell's `sizes.json` and its generated xschem schematic |
| `signoff/` | the sign-off configuration, the locked limits, `pending` and `met` |
| `tests/` | pytest tests; `tests/faults/` holds the planted faults |
| `doc/` | the design review and short reports |
