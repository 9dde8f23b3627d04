"""Layout area of ota_mmzcc"""

from functools import lru_cache
from typing import NamedTuple

import klayout.db as db

from aitsizer.kit import RULES
from aitsizer.layout.cells import (PAIR_WIDTH, FetSize, MimSize, Plan, bd_pair, cmim_box, island,
                                   island_roles, pair_islands)
from aitsizer.layout.draw import DBU, Canvas
from aitsizer.size.topology import BY_NAME, DEVICES

PAIR = ("M1A", "M1B")
PAIR_NAME = "M1A/M1B"
DUMMIES = island_roles(0).count("dummy")


class Row(NamedTuple):
    name: str
    kind: str
    gate_um2: float
    dummy_um2: float
    box_um2: float
    well_um2: float

    @property
    def total_um2(self):
        return self.box_um2 + self.well_um2


def _extent(cell):
    box = cell.dbbox()
    return round(box.width(), 6), round(box.height(), 6)


@lru_cache(maxsize=None)
def _drawn(kind, width, fingers, length, fold=PAIR_WIDTH):
    """Width and height (um) of one cell drawn into a scratch layout.

    kind is nfet or pfet (one island) or pair (bd_pair folded into rows of at most
    fold um).
    """
    layout = db.Layout()
    layout.dbu = DBU
    size = FetSize(width, fingers, length)
    if kind == "pair":
        return _extent(bd_pair(layout, size, width=fold))

    # draw one island on the two buses of nfet_unit
    canvas = Canvas(layout, kind)
    plan = Plan.below(width, ["S", "D"])
    island(canvas, kind, size, fingers, 0.0, plan, "D", plan.ring_bottom_y)
    return _extent(canvas.cell)


def _count(fingers):
    count = int(fingers)
    if count != fingers or count < 1:
        raise ValueError(f"finger count {fingers} must be a whole number of at least 1")
    return count


def device_box(kind, finger_width, fingers, length):
    """Width and height (um) of the island of one device with its end dummies"""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind}")
    return _drawn(kind, float(finger_width), _count(fingers), float(length))


def pair_box(finger_width, fingers, length, fold=PAIR_WIDTH):
    """Width and height (um) of bd_pair folded into fold um, fingers being each device's own count"""
    return _drawn("pair", float(finger_width), _count(fingers), float(length), float(fold))


def mim_box(side, length=None):
    """Width and height (um) of cmim, square unless length is given"""
    side = float(side)
    x1, y1, x2, y2 = cmim_box(MimSize(side, side if length is None else float(length)))
    return round(x2 - x1, 6), round(y2 - y1, 6)


def well_strip(width, height):
    """Area (um2) of half the n-well spacing around a well of width by height"""
    space = RULES["nwell_space"]
    return (width + space) * (height + space) - width * height


def _fet(name, entry):
    try:
        return entry["finger_width"], entry["fingers"], entry["length"]
    except KeyError as error:
        raise ValueError(f"size of {name} has no {error}") from None


def _fet_row(name, kind, finger_width, fingers, length):
    try:
        if kind == "pair":
            width, height = pair_box(finger_width, fingers, length)
            dummies = 2 * pair_islands(FetSize(finger_width, _count(fingers), length)) * DUMMIES
            fingers = 2 * fingers
        else:
            width, height = device_box(kind, finger_width, fingers, length)
            dummies = DUMMIES
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    unit = finger_width * length
    well = well_strip(width, height) if kind in ("pfet", "pair") else 0.0
    return Row(name, kind, fingers * unit, dummies * unit, width * height, well)


def breakdown(sizes):
    """One row per island, the pair and Cc, in the order of topology.DEVICES"""
    devices = sizes.get("devices", {})
    missing = [name for name in BY_NAME if name not in devices]
    if missing:
        raise ValueError(f"sizes have no entry for {', '.join(missing)}")
    unknown = sorted(set(devices) - set(BY_NAME))
    if unknown:
        raise ValueError(f"sizes name devices that ota_mmzcc lacks: {', '.join(unknown)}")

    # size the islands, with the pair in the place of M1A
    rows = []
    for device in DEVICES:
        if device.name == PAIR[1]:
            continue
        size = _fet(device.name, devices[device.name])
        if device.name == PAIR[0]:
            if size != _fet(PAIR[1], devices[PAIR[1]]):
                raise ValueError(f"{PAIR[0]} and {PAIR[1]} share one bd_pair and need one size")
            rows.append(_fet_row(PAIR_NAME, "pair", *size))
        else:
            rows.append(_fet_row(device.name, device.kind, *size))

    # add Cc
    if "cc" not in sizes:
        raise ValueError("sizes have no entry for cc")
    try:
        width, length = sizes["cc"]["width"], sizes["cc"]["length"]
        box_width, box_height = mim_box(width, length)
    except KeyError as error:
        raise ValueError(f"size of cc has no {error}") from None
    except ValueError as error:
        raise ValueError(f"cc: {error}") from None
    rows.append(Row("Cc", "mim", 0.0, 0.0, box_width * box_height, 0.0))
    return rows


def objective(sizes):
    """Layout area (um2) of ota_mmzcc's islands, pair and Cc"""
    return sum(row.total_um2 for row in breakdown(sizes))


def table(rows):
    """The rows of breakdown() as printable text"""
    lines = [f"{'device':<8} {'kind':<5} {'gate':>9} {'dummy':>9} {'box':>10} {'well':>9} {'total':>10}"]
    for row in rows:
        lines.append(f"{row.name:<8} {row.kind:<5} {row.gate_um2:9.2f} {row.dummy_um2:9.2f} "
                     f"{row.box_um2:10.2f} {row.well_um2:9.2f} {row.total_um2:10.2f}")
    total = sum(row.total_um2 for row in rows)
    lines.append(f"{'total':<8} {'um2':<5} {'':>9} {'':>9} {'':>10} {'':>9} {total:10.2f}")
    return "\n".join(lines)
