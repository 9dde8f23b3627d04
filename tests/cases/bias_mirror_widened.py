"""Supply current of ota_mmzcc with one bias-mirror device widened threefold"""

# The planted fault bias_mirror_widened triples MNB's fingers; this run also triples
# MT's and MPO's in turn, and prints the loop bench's largest idd_ua over the corners
# of the specification at VCM 0.1, 0.25 and 0.4 V against the supply_current row.
# Usage, from the repository's root, after make benches:
#     python3 tests/cases/bias_mirror_widened.py [jobs]

import copy
import json
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.designs import OTA, write_views  # noqa: E402
from aitsizer.size.spec import DEFAULT, read  # noqa: E402
from aitsizer.spice import figure, header, run  # noqa: E402
from aitsizer.views.xschem import netlist  # noqa: E402

DEVICES = ("MNB", "MT", "MPO")
VCMS = (0.1, 0.25, 0.4)
CL, IREF = 15e-12, 50e-9
BENCH = Path("build/benches/loop.spice")


def bench_body():
    """The netlisted loop bench without its own copy of the cell"""
    text = BENCH.read_text()
    cell = re.search(r"^\.subckt ota_mmzcc .*?^\.ends\s*$", text, re.S | re.M | re.I)
    if cell is None:
        raise SystemExit(f"{BENCH} holds no subcircuit ota_mmzcc")
    return text[:cell.start()] + text[cell.end():]


def point(job):
    root, name, at, vcm, body, cell = job
    deck = (header(f"loop with {name} widened at {at.name}, VCM {vcm:g} V", at.process, at.temp)
            + f".param vdd={at.vdd:g} vcm={vcm:g} cl={CL:g} iref={IREF:g}\n" + body + cell)
    log = run(Path(root) / name / f"{at.name}_{vcm:g}", deck, "loop.sp")
    return name, at.name, vcm, figure(log, "idd_ua")


def main(jobs):
    spec = read(DEFAULT)
    limit = spec.rows["supply_current"].high
    sizes = json.loads((Path("designs") / OTA / "sizes.json").read_text())
    body = bench_body()
    work = []
    with tempfile.TemporaryDirectory() as root:
        for name in (None,) + DEVICES:
            trial = copy.deepcopy(sizes)
            if name:
                trial["devices"][name]["fingers"] *= 3
            label = name or "none"
            schematic, _ = write_views(trial, Path(root) / label, "python tests/cases/bias_mirror_widened.py")
            cell = netlist(schematic, Path(root) / label / f"{OTA}.spice").read_text()
            work += [(root, label, at, vcm, body, cell) for at in spec.corners for vcm in VCMS]
        with ProcessPoolExecutor(jobs) as pool:
            rows = list(pool.map(point, work))
    print(f"| widened threefold | largest idd_ua (uA) | where | limit (uA) |")
    print("|---|---|---|---|")
    for label in ("none",) + DEVICES:
        mine = [row for row in rows if row[0] == label]
        worst = max(mine, key=lambda row: row[3])
        print(f"| {label} | {worst[3]:.3f} | {worst[1]}, VCM {worst[2]:g} V | {limit:g} |")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
