"""Command line"""

import argparse
import sys
import tomllib
from pathlib import Path

from aitsizer.kit import KitError, check_kit

SPEC = Path("signoff/ota_mmzcc.limits.toml")
CONFIG = Path("signoff/ota_mmzcc.toml")
GENERATOR = "python -m aitsizer cells"


def spec_kit(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("kit", "")


def step_cells(args):
    from aitsizer.designs import CELL_NAMES, OTA, PORTS, instances, load_sizes, write_views
    from aitsizer.size.command import COMMAND, write_devices
    from aitsizer.views.xschem import write_schematic
    for cell in args.cells or CELL_NAMES + (OTA,):
        if cell == OTA:
            # the sizer's views and devices file, rebuilt from its sizes.json with its own header
            sizes = load_sizes(OTA)
            schematic, symbol = write_views(sizes, Path(args.out) / OTA, COMMAND)
            devices = write_devices(sizes, Path(args.out) / OTA)
            print(f"schematic: {schematic}\nsymbol: {symbol}\ndevices: {devices}")
            continue
        path = Path(args.out) / cell / f"{cell}.sch"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_schematic(path, cell, PORTS[cell], instances(cell, load_sizes(cell)), GENERATOR)
        print(f"schematic: {path}")
    return 0


def step_layout(args):
    from aitsizer.designs import CELL_NAMES, OTA, load_sizes
    from aitsizer.layout import floorplan
    from aitsizer.layout.cells import write_gds
    for cell in args.cells or CELL_NAMES + (OTA,):
        path = Path(args.out) / f"{cell}.gds"
        if cell == OTA:
            plan = floorplan.write_gds(path, load_sizes(OTA))
            print(f"layout: {path} {plan.width:.2f} x {plan.height:.2f} um, rows folded at "
                  f"{plan.fold:.2f} um, channels not routed")
            continue
        box = write_gds(cell, path, size=load_sizes(cell))
        print(f"layout: {path} {box.width():.2f} x {box.height():.2f} um")
    return 0


def unsigned_layouts(config=None):
    """Cells that the sign-off configuration checks by their schematic alone (layout = "")"""
    with open(config or CONFIG, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("layout") == ""}


def step_netlist(args):
    from aitsizer.designs import CELL_NAMES, OTA
    from aitsizer.views.xschem import netlist
    for cell in args.cells or CELL_NAMES + (OTA,):
        source = Path("designs") / cell / f"{cell}.sch"
        target = Path(args.out) / f"{cell}.spice"
        netlist(source, target)
        print(f"netlist: {target}")
    return 0


def step_guard_ring(args):
    from aitsizer.checks import guard_ring
    files = args.cells
    if not files:
        # Leave out a block that sign-off does not check by its layout yet: ota_mmzcc is
        # placed but not routed, so no label of INP or INN reaches a well
        try:
            unsigned = unsigned_layouts()
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            print(f"error: cannot read {CONFIG}: {error}", file=sys.stderr)
            return 2
        files = []
        for path in sorted(Path("build/gds").glob("*.gds")):
            if path.stem in unsigned:
                print(f"note: {path.name} is left out, {CONFIG} checks {path.stem} without its layout")
            else:
                files.append(str(path))
    return guard_ring.main(files)


def step_tables(args):
    from aitsizer.gmid.sweep import GRID, build_all
    return build_all(args.grid or GRID, args.out, workers=args.jobs, force=args.force,
                     devices=args.cells or None)


def step_charts(args):
    from aitsizer.gmid.charts import write_charts
    from aitsizer.gmid.sweep import TABLES, TableError
    from aitsizer.gmid.table import OutsideTable
    try:
        write_charts(args.tables or TABLES, args.out, devices=args.cells or None)
    except (TableError, OutsideTable) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def step_lookups(args):
    from aitsizer.gmid.lookups import main
    if not args.devices or not args.bench:
        print("error: lookups needs --devices and --bench", file=sys.stderr)
        return 2
    return main(args.devices, args.bench, args.corner, args.netlist, args.tables, args.out,
                args.param)


def step_model_check(args):
    from aitsizer.model.check import main
    return main([args.out] + (["--write"] if args.write else []))


def step_pending(args):
    from aitsizer.checks import pending
    return pending.main(args.cells)


def step_size_benchmark(args):
    from aitsizer.size.benchmark import main
    return main(out=args.out, generations=args.generations)


def step_predict(args):
    from aitsizer.size.predict import main
    return main(args.predictions, args.benches)


def step_bode(args):
    from aitsizer.size.predict import PredictError
    from aitsizer.spice import SpiceError
    from aitsizer.views.bode import main
    try:
        return main(out=args.out)
    except (SpiceError, PredictError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def step_size(args):
    from aitsizer.size.command import main
    return main(limits=args.limits, out=args.out, tables=args.tables, stretch=args.stretch,
                generations=args.generations, start=args.start)


STEPS = {
    "cells": (step_cells, "designs", "write each cell's xschem schematic from its sizes"),
    "layout": (step_layout, "build/gds", "draw each cell's GDS and the placed ota_mmzcc"),
    "netlist": (step_netlist, "build/netlist", "netlist each schematic with xschem"),
    "guard-ring": (step_guard_ring, "", "check the n-tap ring of every input well"),
    "pending": (step_pending, "", "fail when a pending row covers a met row"),
    "tables": (step_tables, "build/tables", "sweep the gm/ID tables of every device and corner"),
    "charts": (step_charts, "doc/tables", "draw each device's gm/ID charts from its tables"),
    "model-check": (step_model_check, "build/model", "check the small-signal models against ngspice .ac and .pz"),
    "size": (step_size, "designs/ota_mmzcc", "size ota_mmzcc for the least area under the specification"),
    "size-benchmark": (step_size_benchmark, "build/size-benchmark", "time the sizing against ngspice .op and .ac of its result"),
    "lookups": (step_lookups, "build/lookups", "check the sized devices' table lookups against a direct .op"),
    "bode": (step_bode, "doc/bode", "draw Bode plots of the open loop at tt_0c and the least GBW and phase margin"),
    "predict": (step_predict, "", "compare the sizer's gain, GBW and phase margin with ngspice on signoff's netlist"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aitsizer")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("cells", nargs="*", help="cells or files; all when none is given")
    parser.add_argument("--out", help="output folder")
    parser.add_argument("--kit", help="process kit (default: the specification's)")
    parser.add_argument("--grid", help="sweep grid of the tables (default: aitsizer/gmid/grid.toml)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    parser.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    parser.add_argument("--write", action="store_true", help="model-check: rewrite the test netlists in tests/cases/model")
    parser.add_argument("--limits", help="size: limits file (default: signoff/ota_mmzcc.limits.toml)")
    parser.add_argument("--stretch", action="store_true", help="size: hold the stretch rows as constraints")
    parser.add_argument("--generations", type=int, help="size: generations of the search (default: 60)")
    parser.add_argument("--start", help="size: a sizes.json to start the search from (default: the "
                                        "hand design of the specification)")
    parser.add_argument("--devices", help="lookups: JSON list of the devices that the sizing looked up")
    parser.add_argument("--bench", help="lookups: deck body with the cell as instance xdut")
    parser.add_argument("--corner", help="lookups: PROCESS_TEMPc, such as tt_0c (default: signoff's)")
    parser.add_argument("--netlist", help="lookups: the cell's netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--param", action="append", metavar="NAME=VALUE",
                        help="lookups: a parameter of the bench, with --corner (repeat for each)")
    parser.add_argument("--tables", help="charts, lookups: folder of the gm/ID tables (default: build/tables)")
    parser.add_argument("--predictions", help="predict: predictions file (default: designs/ota_mmzcc/predictions.json)")
    parser.add_argument("--benches", help="predict: folder of the netlisted openloop and loop decks (default: build/benches)")
    args = parser.parse_args(argv)
    function, default_out, _ = STEPS[args.step]
    args.out = args.out or default_out
    try:
        check_kit(args.kit or spec_kit(SPEC))
    except (KitError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return function(args)
