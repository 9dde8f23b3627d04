"""Cells of the project and their schematics"""

import json
from pathlib import Path

from aitsizer.layout.cells import FetSize, MimSize
from aitsizer.layout.primitives import finger_diffusion

DESIGNS = Path("designs")

PORTS = {
    "bd_pair": [("S", "inout"), ("DA", "inout"), ("DB", "inout"), ("G", "in"),
                ("BA", "in"), ("BB", "in")],
    "cmim": [("TOP", "inout"), ("BOT", "inout")],
    "nfet_unit": [("D", "inout"), ("G", "in"), ("S", "inout"), ("B", "inout")],
}


def load_sizes(cell, root=Path(".")):
    path = root / DESIGNS / cell / "sizes.json"
    data = json.loads(path.read_text())
    if data.get("cell") != cell:
        raise ValueError(f"{path} is not the size file of {cell}")
    if cell in ("bd_pair", "nfet_unit"):
        return FetSize(float(data["finger_width"]), int(data["fingers"]), float(data["length"]))
    if cell == "cmim":
        return MimSize(float(data["width"]), float(data["length"]))
    raise ValueError(f"no cell named {cell}")


def _fet(name, model, nets, size, fingers):
    """One kit device a finger, as Magic extracts them.

    A single instance with nf fingers bins by W/nf under wnflag, but the kit's corner
    shift of Vth (delvto) reads its total W, so at ss, ff, sf and fs it carries a few
    per cent more or less than its fingers extracted apart.
    """
    drain, gate, source, bulk = nets
    width = size.finger_width
    area, perimeter = finger_diffusion(width)
    return [{
        "symbol": f"sky130_fd_pr/{model}.sym",
        "name": f"{name}{index}",
        "pins": {"D": drain, "G": gate, "S": source, "B": bulk},
        "params": {"L": size.length, "W": width, "nf": 1, "mult": 1,
                   "ad": area, "as": area, "pd": perimeter, "ps": perimeter,
                   "model": model, "spiceprefix": "X"},
    } for index in range(1, fingers + 1)]


def instances(cell, size):
    # one dummy at each end of every island, with gate, source and drain on S
    if cell == "bd_pair":
        size.check_fingers(4, cell)
        model = "pfet_01v8_lvt"
        return [
            *_fet("MA", model, ("DA", "G", "S", "BA"), size, size.fingers),
            *_fet("MB", model, ("DB", "G", "S", "BB"), size, size.fingers),
            *_fet("MDUMA", model, ("S", "S", "S", "BA"), size, 4),
            *_fet("MDUMB", model, ("S", "S", "S", "BB"), size, 2),
        ]
    if cell == "nfet_unit":
        size.check_fingers(2, cell)
        model = "nfet_01v8_lvt"
        return [
            *_fet("MN", model, ("D", "G", "S", "B"), size, size.fingers),
            *_fet("MDUM", model, ("S", "S", "S", "B"), size, 2),
        ]
    if cell == "cmim":
        return [{
            "symbol": "sky130_fd_pr/cap_mim_m3_1.sym",
            "name": "C1",
            "pins": {"c0": "TOP", "c1": "BOT"},
            "params": {"W": size.width, "L": size.length, "MF": 1,
                       "model": "cap_mim_m3_1", "spiceprefix": "X"},
        }]
    raise ValueError(f"no cell named {cell}")


CELL_NAMES = tuple(PORTS)
