"""Lookups check of the test stage at every corner"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LIMITS = Path("signoff/ota_mmzcc.limits.toml")
CASE = ("--devices", "tests/cases/lookups_devices.json",
        "--bench", "tests/cases/lookups_bench.spice",
        "--netlist", "tests/cases/lookups_stage.spice")
FIGURES = ("gmid", "idw", "gmgds", "gmbid")
LABELS = {"gmid": "gm/ID", "idw": "ID/W", "gmgds": "gm/gds", "gmbid": "gmb/ID"}
OUT = Path("build/lookups-check")


def limits(path=LIMITS):
    """Largest error of each figure, from the specification's lookup rows"""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        match = re.fullmatch(r"lookups\.(\w+)_err_pct", row.get("figure", ""))
        if match and "max" in row:
            found[match.group(1)] = float(row["max"])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no limit for {', '.join(missing)}")
    return found


def figures(text):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}_err_pct = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of {name}_err_pct")
        values[name] = float(found[0])
    return values


def one(corner, tables):
    command = [sys.executable, "-m", "aitsizer", "lookups", *CASE, "--corner", corner,
               "--tables", tables, "--out", str(OUT)]
    result = subprocess.run(command, capture_output=True, text=True)
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lookups.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return corner, None, f"exit {result.returncode}: {last}"
    try:
        return corner, figures(result.stdout), ""
    except ValueError as error:
        return corner, None, f"cannot read the figures: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/lookups_check.py")
    parser.add_argument("corners", nargs="+", help="PROCESS_TEMPc, such as tt_0c")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    bounds = limits()

    # run the corners, two ngspice runs at a time by default
    print(f"lookups-check: {len(args.corners)} corners, tables {args.tables}", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for corner, values, problem in pool.map(lambda corner: one(corner, args.tables), args.corners):
            results[corner] = (values, problem)
            print(f"lookups-check: {corner} {'done' if values else 'FAILED'}", flush=True)

    # table of the worst errors, one row a corner
    print(f"{'corner':8s}" + "".join(f"{LABELS[name] + ' %':>12s}" for name in FIGURES))
    failures = []
    for corner in args.corners:
        values, problem = results[corner]
        if values is None:
            print(f"{corner:8s}" + "".join(f"{'-':>12s}" for _ in FIGURES))
            failures.append(f"{corner}: the lookups run failed, {problem}")
            continue
        print(f"{corner:8s}" + "".join(f"{values[name]:12.3f}" for name in FIGURES))
        for name in FIGURES:
            if not values[name] <= bounds[name]:
                failures.append(f"{corner}: {name}_err_pct {values[name]:.3f} % is above its limit "
                                f"of {bounds[name]:g} %")
    print(f"{'limit':8s}" + "".join(f"{bounds[name]:12g}" for name in FIGURES))

    for failure in failures:
        print(f"lookups-check: FAIL {failure}")
    print(f"lookups-check: {len(args.corners)} corners, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
