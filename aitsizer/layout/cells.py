"""Central cells"""

from dataclasses import dataclass

import klayout.db as db

from aitsizer.kit import RULES
from aitsizer.layout.draw import DBU, VIA1_REACH, Canvas, snap, via1
from aitsizer.layout.mirror import ROW_WIDTH, mirror_array, ota_families
from aitsizer.layout.primitives import RING_METAL, TAP_WIDTH, mim_cap, mos_row, tap_ring

# Clearances inside a well island: diffusion to the ring's tap, top and bottom
RING_SIDE = 0.40
RING_TOP = 0.80
BUS = 0.30
BUS_PITCH = 0.60
FIRST_BUS = -0.45


@dataclass
class FetSize:
    finger_width: float
    fingers: int
    length: float

    def check_fingers(self, multiple, cell):
        if self.fingers < multiple or self.fingers % multiple:
            raise ValueError(f"{cell} needs a finger count that is a multiple of {multiple}, "
                             f"not {self.fingers}")


@dataclass
class MimSize:
    width: float
    length: float


def island_roles(active):
    return ["dummy"] + ["active"] * active + ["dummy"]


def column_nets(active, drain):
    """Nets of the contact columns of an island: dummies on the source at both ends"""
    nets = ["S", "S"]
    for index in range(active):
        nets.append(drain if index % 2 == 0 else "S")
    nets.append("S")
    return nets


@dataclass
class Plan:
    """Vertical plan shared by the islands of a cell, in um from the diffusion's bottom"""

    bus_y: dict
    inner_bottom: float
    inner_top: float

    @classmethod
    def below(cls, finger_width, nets):
        bus_y = {net: FIRST_BUS - index * BUS_PITCH for index, net in enumerate(nets)}
        lowest_metal = min(bus_y.values()) - VIA1_REACH
        inset = (TAP_WIDTH - RING_METAL) / 2
        inner_bottom = snap(lowest_metal - RULES["met1_space"] - inset - 0.06)
        return cls(bus_y, inner_bottom, finger_width + RING_TOP)

    @property
    def ring_bottom_y(self):
        return self.inner_bottom - TAP_WIDTH / 2

    @property
    def ring_top_y(self):
        return self.inner_top + TAP_WIDTH / 2


def island(canvas, kind, size, active, x_left, plan, drain, bulk_y):
    """One device with a dummy at each end, closed by its own tap ring.

    A pfet island sits in an n-well of its own. Source and drain columns drop to
    the buses of the plan, the gates rise to a via row at gate_y, and the ring is
    tapped up to met2 at bulk_y. Returns the outer box (the well's for a pfet) and
    the gate row's y.
    """
    r = RULES
    well_margin = r["nwell_tap"] if kind == "pfet" else 0.0
    x_diff = x_left + well_margin + TAP_WIDTH + RING_SIDE
    row = mos_row(canvas, kind, size.finger_width, size.length, island_roles(active), x0=x_diff)
    inner = (row.diff[0] - RING_SIDE, plan.inner_bottom, row.diff[2] + RING_SIDE, plan.inner_top)
    outer = tap_ring(canvas, "n" if kind == "pfet" else "p", inner)
    if kind == "pfet":
        grow = r["nwell_tap"]
        outer = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        canvas.rect("nwell", *outer)

    # source and drain columns down to their buses
    for (x1, y1, x2, y2), net in zip(row.column_metal, column_nets(active, drain)):
        target = plan.bus_y[net]
        canvas.rect("met1", x1, target - VIA1_REACH, x2, y1)
        via1(canvas, (x1 + x2) / 2, target)

    # gates up to the gate bus
    low, high = row.gate_bar
    gate_y = (low + high) / 2
    for centre in row.active_centres:
        via1(canvas, centre, gate_y)

    # ring up to its bulk bus
    ring_x1 = inner[0] - TAP_WIDTH
    span = inner[2] - inner[0] + 2 * TAP_WIDTH
    for fraction in (0.25, 0.5, 0.75):
        via1(canvas, snap(ring_x1 + span * fraction), bulk_y)
    return outer, gate_y


def buses(canvas, left, right, rows):
    """met2 buses across the cell, each labelled as a port at its left end"""
    for net, y in rows:
        canvas.rect("met2", left, y - BUS / 2, right, y + BUS / 2)
        canvas.port("met2", net, left, y - BUS / 2, left + BUS, y + BUS / 2)


def bd_pair(layout, size, name="bd_pair"):
    """Common-centroid bulk-driven pfet_01v8_lvt pair, A B B A over three well islands.

    Each island is one n-well closed by an n-tap ring on that device's bulk. The
    ports are met2 buses that run across the cell: S DA DB G BA BB.
    """
    size.check_fingers(4, name)
    canvas = Canvas(layout, name)
    plan = Plan.below(size.finger_width, ["S", "DA", "DB"])
    bulk_y = {"A": plan.ring_bottom_y, "B": plan.ring_top_y}
    islands = [("A", size.fingers // 2), ("B", size.fingers), ("A", size.fingers // 2)]

    x_well = 0.0
    wells = []
    for device, active in islands:
        well, gate_y = island(canvas, "pfet", size, active, x_well, plan, "D" + device, bulk_y[device])
        wells.append(well)
        x_well = well[2] + RULES["nwell_space"]

    buses(canvas, wells[0][0], wells[-1][2],
          [("S", plan.bus_y["S"]), ("DA", plan.bus_y["DA"]), ("DB", plan.bus_y["DB"]),
           ("G", gate_y), ("BA", bulk_y["A"]), ("BB", bulk_y["B"])])
    return canvas.cell


def nfet_unit(layout, size, name="nfet_unit"):
    """One nfet_01v8_lvt with end dummies inside a p-tap ring: D G S B"""
    size.check_fingers(2, name)
    canvas = Canvas(layout, name)
    plan = Plan.below(size.finger_width, ["S", "D"])
    outer, gate_y = island(canvas, "nfet", size, size.fingers, 0.0, plan, "D", plan.ring_bottom_y)
    buses(canvas, outer[0], outer[2],
          [("D", plan.bus_y["D"]), ("G", gate_y), ("S", plan.bus_y["S"]), ("B", plan.ring_bottom_y)])
    return canvas.cell


def cmim(layout, size, name="cmim"):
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


def pmirror(layout, size, name="pmirror", width=ROW_WIDTH):
    """pfet mirrors of ota_mmzcc on PB and Z in one n-well on VDD.

    size maps each device of ota_mmzcc to its FetSize. Ports: VDD PB S G OUT Z.
    """
    ports = ["VDD", "PB", "S", "G", "OUT", "Z"]
    return mirror_array(layout, name, "pfet", ota_families("pfet", size), ports, width)


def nmirror(layout, size, name="nmirror", width=ROW_WIDTH):
    """nfet mirrors and the servo of ota_mmzcc on the substrate, between p-tap strips on VSS.

    size maps each device of ota_mmzcc to its FetSize. Ports: VSS IREF PB Y X Z OUT G S.
    """
    ports = ["VSS", "IREF", "PB", "Y", "X", "Z", "OUT", "G", "S"]
    return mirror_array(layout, name, "nfet", ota_families("nfet", size), ports, width)


CELLS = {"bd_pair": bd_pair, "cmim": cmim, "nfet_unit": nfet_unit, "pmirror": pmirror,
         "nmirror": nmirror}


def write_gds(name, path, **sizes):
    layout = db.Layout()
    layout.dbu = DBU
    cell = CELLS[name](layout, **sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()
