"""Central cells"""

from dataclasses import dataclass

import klayout.db as db

from aitsizer.kit import RULES
from aitsizer.layout.draw import DBU, Canvas, snap, via1
from aitsizer.layout.primitives import (METAL1_STRIP, RING_METAL, TAP_WIDTH,
                                        mim_cap, mos_row, tap_ring)

# Clearances inside a well island: diffusion to the ring's tap, top and bottom
RING_SIDE = 0.40
RING_TOP = 0.80
BUS = 0.30
BUS_PITCH = 0.60
FIRST_BUS = -0.45


@dataclass
class PairSize:
    finger_width: float = 4.0
    fingers: int = 4
    length: float = 1.0

    def check(self):
        if self.fingers < 4 or self.fingers % 4:
            raise ValueError(f"bd_pair needs a finger count that is a multiple of 4, not {self.fingers}")


@dataclass
class MimSize:
    width: float = 30.0
    length: float = 30.0


def island_roles(active):
    return ["dummy"] + ["active"] * active + ["dummy"]


def column_nets(active, drain):
    """Nets of the contact columns of an island: dummies on the source at both ends"""
    nets = ["S", "S"]
    for index in range(active):
        nets.append(drain if index % 2 == 0 else "S")
    nets.append("S")
    return nets


def bd_pair(layout, size=PairSize(), name="bd_pair"):
    """Common-centroid bulk-driven pfet_01v8_lvt pair, A B B A over three well islands.

    Each island is one n-well closed by an n-tap ring on that device's bulk. The
    ports are met2 buses that run across the cell: S DA DB G BA BB.
    """
    size.check()
    canvas = Canvas(layout, name)
    r = RULES
    width = size.finger_width
    islands = [("A", size.fingers // 2), ("B", size.fingers), ("A", size.fingers // 2)]

    # vertical plan shared by every island
    bus_y = {"S": FIRST_BUS, "DA": FIRST_BUS - BUS_PITCH, "DB": FIRST_BUS - 2 * BUS_PITCH}
    lowest_metal = min(bus_y.values()) - 0.16
    inset = (TAP_WIDTH - RING_METAL) / 2
    inner_bottom = snap(lowest_metal - r["met1_space"] - inset - 0.06)
    inner_top = width + RING_TOP
    bulk_y = {"A": inner_bottom - TAP_WIDTH / 2, "B": inner_top + TAP_WIDTH / 2}

    x_well = 0.0
    wells = []
    gate_y = None
    for device, active in islands:
        roles = island_roles(active)
        margin = r["nwell_tap"] + TAP_WIDTH + RING_SIDE
        x_diff = x_well + margin
        row = mos_row(canvas, "pfet", width, size.length, roles, x0=x_diff, y0=0.0)
        inner = (row.diff[0] - RING_SIDE, inner_bottom, row.diff[2] + RING_SIDE, inner_top)
        outer = tap_ring(canvas, "n", inner)
        grow = r["nwell_tap"]
        well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        canvas.rect("nwell", *well)
        wells.append(well)

        # source and drain columns down to their buses
        drain = "D" + device
        for (x1, y1, x2, y2), net in zip(row.column_metal, column_nets(active, drain)):
            cx = (x1 + x2) / 2
            target = bus_y[net]
            canvas.rect("met1", x1, target - 0.16, x2, y1)
            via1(canvas, cx, target)

        # gates up to the G bus
        low, high = row.gate_bar
        gate_y = (low + high) / 2
        for gx1, gx2 in row.active:
            via1(canvas, (gx1 + gx2) / 2, gate_y)

        # bulk: the ring's top (B) or bottom (A) side to its bus
        y = bulk_y[device]
        span = outer[2] - outer[0]
        for fraction in (0.25, 0.5, 0.75):
            via1(canvas, snap(outer[0] + span * fraction), y)
        x_well = well[2] + r["nwell_space"]

    # buses across the cell, labelled at the left end
    left = wells[0][0]
    right = wells[-1][2]
    buses = [("S", bus_y["S"]), ("DA", bus_y["DA"]), ("DB", bus_y["DB"]), ("G", gate_y),
             ("BA", bulk_y["A"]), ("BB", bulk_y["B"])]
    for net, y in buses:
        canvas.rect("met2", left, y - BUS / 2, right, y + BUS / 2)
        canvas.port("met2", net, left, y - BUS / 2, left + BUS, y + BUS / 2)
    return canvas.cell


def cmim(layout, size=MimSize(), name="cmim"):
    """cap_mim_m3_1 with TOP on met4 and BOT on a met3 tab at its left"""
    canvas = Canvas(layout, name)
    capm, bottom = mim_cap(canvas, size.width, size.length)
    tab = 2.0
    canvas.rect("met3", bottom[0] - tab, bottom[1], bottom[0], bottom[3])
    canvas.port("met3", "BOT", bottom[0] - tab, bottom[1], bottom[0] - tab + 1.0, bottom[1] + 1.0)
    cx = (capm[0] + capm[2]) / 2
    cy = (capm[1] + capm[3]) / 2
    canvas.port("met4", "TOP", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    return canvas.cell


CELLS = {"bd_pair": bd_pair, "cmim": cmim}


def write_gds(name, path, **sizes):
    layout = db.Layout()
    layout.dbu = DBU
    cell = CELLS[name](layout, **sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()
