# aitsizer

aitsizer sizes low-voltage CMOS operational amplifiers on SKY130 for the smallest
layout area. It reads gm/ID tables made with ngspice, solves the amplifier's
pole-zero equations in closed form, minimises area under the specification with
scipy, and hands the sizes to an xschem schematic and a KLayout layout drawn from
the project's own device primitives. A size counts only when the amplifier still
meets its specification after layout extraction.

The first block is ota_mmzcc, a 0.5 V bulk-driven, current-reuse two-stage OTA
with multipath Miller zero-cancellation compensation. Its specification is
`signoff/ota_mmzcc.limits.toml`, a locked copy that is never edited.

## Commands

| command | what it does |
|---|---|
| `make ota` | the main job on the built-in ota_mmzcc specification. For now it builds the gm/ID tables, draws the central cells, netlists their schematics and runs sign-off. |
| `make test` | the tests: the gm/ID tables, pytest, every layout and netlist built from source, the guard-ring check, the pending-list check and the whole sign-off run. It fails when sign-off fails. |

Smaller steps are make targets too: `make tables` (gm/ID tables into
`build/tables/`, described in `doc/tables.md`), `make charts` (the tables' charts
into `doc/tables/`), `make layout` (GDS into `build/gds/`),
`make netlist` (xschem netlists into `build/netlist/`), `make cells` (rewrites the
committed schematics from `designs/*/sizes.json`), `make guard-ring`, `make sweep`
(the primitives at more sizes through DRC, LVS and extraction) and
`make signoff`. The cells are described in `doc/cells.md`.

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
