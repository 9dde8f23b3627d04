"""Cells of the project and their schematics"""

import json
from pathlib import Path

from aitsizer.layout.cells import PAIR_WIDTH, FetSize, MimSize, island_roles, pair_islands
from aitsizer.layout.mirror import ROW_WIDTH, fold, ota_families
from aitsizer.layout.primitives import finger_diffusion
from aitsizer.size import topology
from aitsizer.views.xschem import write_schematic, write_symbol

DESIGNS = Path("designs")
OTA = "ota_mmzcc"

# Dummies of each device's row. The pair M1A and M1B is drawn as bd_pair, whose
# devices take the dummies of all their islands (pair_dummies).
ROW_DUMMIES = 2
PAIR = ("M1A", "M1B")
# The ota_mmzcc schematic and the sizer's model keep the pair's dummies of the earlier
# bd_pair, A B B A over three islands, until the floorplan places the folded bd_pair
# (signoff/pending, miss:ota_pair_dummies)
PAIR_DUMMIES = {"M1A": 4, "M1B": 2}
# The mirror arrays are drawn at the sizes of ota_mmzcc's own devices
MIRRORS = {"pmirror": "pfet", "nmirror": "nfet"}

PORTS = {
    "bd_pair": [("S", "inout"), ("DA", "inout"), ("DB", "inout"), ("G", "in"),
                ("BA", "in"), ("BB", "in")],
    "cmim": [("TOP", "inout"), ("BOT", "inout")],
    "nfet_unit": [("D", "inout"), ("G", "in"), ("S", "inout"), ("B", "inout")],
    "pmirror": [("VDD", "inout"), ("PB", "inout"), ("S", "inout"), ("G", "inout"),
                ("OUT", "inout"), ("Z", "inout")],
    "nmirror": [("VSS", "inout"), ("IREF", "inout"), ("PB", "inout"), ("Y", "inout"),
                ("X", "inout"), ("Z", "inout"), ("OUT", "inout"), ("G", "inout"), ("S", "in")],
}


def pair_dummies(size, width=PAIR_WIDTH):
    """Dummy fingers of each device of bd_pair folded into width (um), a dummy at each
    end of each island"""
    return pair_islands(size, width) * island_roles(0).count("dummy")


def load_sizes(cell, root=Path(".")):
    if cell in MIRRORS:
        return ota_sizes(load_sizes(OTA, root))[0]
    # bd_pair is the design's pair, so its size is that of M1A (equal to M1B)
    if cell == "bd_pair":
        fets, _ = ota_sizes(load_sizes(OTA, root))
        return fets[PAIR[0]]
    path = root / DESIGNS / cell / "sizes.json"
    data = json.loads(path.read_text())
    if data.get("cell") != cell:
        raise ValueError(f"{path} is not the size file of {cell}")
    if cell == "nfet_unit":
        return FetSize(float(data["finger_width"]), int(data["fingers"]), float(data["length"]))
    if cell == "cmim":
        return MimSize(float(data["width"]), float(data["length"]))
    if cell == OTA:
        return data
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


def mirror_instances(kind, fets, width=ROW_WIDTH):
    """Kit devices of a mirror array, one a finger, with the dummies of the rows it is drawn in"""
    devices = []
    for family in ota_families(kind, fets):
        rows = fold(family, width)
        size = FetSize(family.finger_width, 1, family.length)
        for member in family.devices:
            device = topology.BY_NAME[member.name]
            nets = (device.drain, device.gate, device.source, device.bulk)
            devices += _fet(device.name, device.model, nets, size, member.fingers)
        first = topology.BY_NAME[family.devices[0].name]
        dummy = (first.source, first.source, first.source, first.bulk)
        devices += _fet("MDUM" + first.name[1:], first.model, dummy, size,
                        sum(row.dummies for row in rows))
    return devices


def instances(cell, size, width=PAIR_WIDTH):
    if cell in MIRRORS:
        return mirror_instances(MIRRORS[cell], size)

    # one dummy at each end of every island, with gate, source and drain on S
    if cell == "bd_pair":
        dummies = pair_dummies(size, width)
        model = "pfet_01v8_lvt"
        return [
            *_fet("MA", model, ("DA", "G", "S", "BA"), size, size.fingers),
            *_fet("MB", model, ("DB", "G", "S", "BB"), size, size.fingers),
            *_fet("MDUMA", model, ("S", "S", "S", "BA"), size, dummies),
            *_fet("MDUMB", model, ("S", "S", "S", "BB"), size, dummies),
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


def _positive(value, integer=False):
    number = float(value)
    if number <= 0 or (integer and number != int(number)):
        raise ValueError(f"{value!r} is not a positive {'whole number' if integer else 'number'}")
    return int(number) if integer else number


def ota_sizes(sizes):
    """Size of every device of ota_mmzcc by name, and the size of Cc"""
    if sizes.get("cell", OTA) != OTA:
        raise ValueError(f"sizes of {sizes.get('cell')} are not the sizes of {OTA}")

    # Check the device list against the topology
    devices = sizes.get("devices") or {}
    missing = [device.name for device in topology.DEVICES if device.name not in devices]
    if missing:
        raise ValueError(f"sizes of {OTA} lack device {', '.join(missing)}")
    unknown = sorted(set(devices) - set(topology.BY_NAME))
    if unknown:
        raise ValueError(f"sizes of {OTA} name device {', '.join(unknown)}, which {OTA} does not have")

    # Read each device
    fets = {}
    for device in topology.DEVICES:
        entry = devices[device.name]
        try:
            fets[device.name] = FetSize(_positive(entry["finger_width"]),
                                        _positive(entry["fingers"], integer=True),
                                        _positive(entry["length"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"size of {device.name} needs a positive finger_width, a whole "
                             f"number of fingers and a positive length: {error}") from error

    # Check the pair against bd_pair, which draws both devices at one size
    if fets["M1A"] != fets["M1B"]:
        raise ValueError(f"M1A and M1B are drawn as one bd_pair, so their sizes must be equal, "
                         f"not {fets['M1A']} and {fets['M1B']}")
    fets["M1A"].check_fingers(4, "the pair M1A and M1B")

    # Read Cc
    try:
        cc = MimSize(_positive(sizes["cc"]["width"]), _positive(sizes["cc"]["length"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"sizes of {OTA} need cc with a positive width and length: {error}") from error
    return fets, cc


def ota_instances(sizes):
    """Kit devices of ota_mmzcc, one a finger, with the dummies of every row and Cc"""
    fets, cc = ota_sizes(sizes)
    devices = []
    for device in topology.DEVICES:
        size = fets[device.name]
        nets = (device.drain, device.gate, device.source, device.bulk)
        dummy = (device.source, device.source, device.source, device.bulk)
        devices += _fet(device.name, device.model, nets, size, size.fingers)
        dummies = PAIR_DUMMIES.get(device.name, ROW_DUMMIES)
        devices += _fet("MDUM" + device.name[1:], device.model, dummy, size, dummies)
    devices.append({
        "symbol": "sky130_fd_pr/cap_mim_m3_1.sym",
        "name": "CC",
        "pins": {"c0": topology.CC_TOP, "c1": topology.CC_BOTTOM},
        "params": {"W": cc.width, "L": cc.length, "MF": 1,
                   "model": "cap_mim_m3_1", "spiceprefix": "X"},
    })
    return devices


def write_views(sizes, out_dir, command):
    """Write the schematic and the symbol of ota_mmzcc into out_dir"""
    folder = Path(out_dir)
    schematic = write_schematic(folder / f"{OTA}.sch", OTA, topology.PORTS, ota_instances(sizes), command)
    symbol = write_symbol(folder / f"{OTA}.sym", OTA, topology.PORTS, command)
    return schematic, symbol
