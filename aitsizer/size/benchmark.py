"""Benchmark of the sizer: its wall time against ngspice on the result"""

import sys
import tempfile
import time
from pathlib import Path

from aitsizer.designs import OTA
from aitsizer.size import command
from aitsizer.size.opcheck import RAW, OpCheckError, deck, fingers, read_cell
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, read_raw, run
from aitsizer.views.xschem import netlist

VCM = 0.25


def simulate_once(spice, corner, iref, folder):
    """One ngspice .op and .ac of the follower at a corner; the seconds it took"""
    ports, instances = read_cell(Path(spice).read_text())
    text = deck(spice, corner, VCM, iref, ports, fingers(instances), ac=True)
    start = time.monotonic()
    try:
        run(folder, text, "bench.sp")
        plots = read_raw(Path(folder) / RAW)
    except SpiceError as error:
        raise OpCheckError(f"the .op and .ac at {corner.name} failed: {error}") from error
    if len(plots) != 2:
        raise OpCheckError(f"{folder}: {len(plots)} plots, not an .op and an .ac")
    return time.monotonic() - start


def main(out=None, generations=None):
    """Size with the given settings, then run one .op and .ac of the result at every
    corner, and print both times and their ratio"""
    spec = read(DEFAULT)
    folder = Path(out or tempfile.mkdtemp(prefix="size-benchmark-"))
    start = time.monotonic()
    code = command.main(out=folder / "design", generations=generations)
    sizing = time.monotonic() - start
    if code != 0:
        print(f"benchmark: the sizing exited {code}; nothing to simulate", file=sys.stderr)
        return code

    spice = netlist(folder / "design" / f"{OTA}.sch", folder / "netlist" / f"{OTA}.spice")
    total = 0.0
    for corner in spec.corners:
        seconds = simulate_once(spice, corner, spec.condition("iref"), folder / "runs" / corner.name)
        print(f"benchmark: .op and .ac at {corner.name}: {seconds:.1f} s")
        total += seconds
    print(f"benchmark: sizing {sizing:.0f} s, ngspice .op and .ac at {len(spec.corners)} corners "
          f"{total:.0f} s, ratio {sizing / total:.1f}")
    return 0
