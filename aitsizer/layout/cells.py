"""Central cells"""

from dataclasses import dataclass

import klayout.db as db

from aitsizer.kit import RULES
from aitsizer.layout.draw import DBU, VIA1_REACH, Canvas, cut_positions, snap, via1
from aitsizer.layout.mirror import ROW_WIDTH, array_frame, mirror_array, ota_families, plan_array
from aitsizer.layout.primitives import (RING_METAL, SD_END, SD_GAP, TAP_WIDTH, check_device, mim_cap,
                                        mos_row, tap_ring)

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


class Shifted:
    """A canvas whose shapes land dy um higher, so that a row drawn at y = 0 can be stacked"""

    def __init__(self, canvas, dy):
        self.canvas = canvas
        self.dy = dy

    def rect(self, layer, x1, y1, x2, y2):
        return self.canvas.rect(layer, x1, y1 + self.dy, x2, y2 + self.dy)

    def ring(self, layer, outer, width):
        x1, y1, x2, y2 = outer
        self.canvas.ring(layer, (x1, y1 + self.dy, x2, y2 + self.dy), width)


# Width (um) into which bd_pair folds unless the floorplan gives another. The sized
# pair (52 fingers of 5 um by L 4 um a device) folds at 145 um into two row pairs of
# 14 and 12 fingers an island, 143.43 um by 39.93 um. One row pair (the bare quad)
# would be 247 um long, and three row pairs take 6,600 um2 against 5,727 um2.
PAIR_WIDTH = 145.0
# Island side: well past the ring, ring, clearance to the diffusion
ISLAND_SIDE = RULES["nwell_tap"] + TAP_WIDTH + RING_SIDE
# met3 straps, and the clearance of an edge strap from the cell's side
STRAP = 0.40
STRAP_PITCH = 0.70
STRAP_EDGE = 0.15
# met3 straps over the gap between a row's islands, from left to right
MIDDLE_STRAPS = ("BA", "S", "G", "BB")


def island_width(size, active):
    """Width (um) of a pfet island as island() draws it, well included"""
    gates = active + island_roles(0).count("dummy")
    diffusion = snap(2 * SD_END + gates * size.length + (gates - 1) * SD_GAP)
    return round(diffusion + 2 * ISLAND_SIDE, 6)


def pair_row_width(size, active):
    return round(2 * island_width(size, active) + RULES["nwell_space"], 6)


def pair_folds(size):
    """Row pairs and the widest row of each fold of bd_pair, from one row pair up"""
    size.check_fingers(4, "bd_pair")
    units = size.fingers // 4
    for count in range(1, units + 1):
        base, extra = divmod(units, count)
        yield count, pair_row_width(size, 2 * (base + (extra > 0)))


def pair_rows(size, width=PAIR_WIDTH):
    """Active fingers of each island, one entry a row pair, with the pair folded into width.

    A row pair is the quad A B over B A, so each device has two islands of the same
    count in it, and every row pair is centred alone. An island holds an even count,
    so that both its ends are sources and its dummies tie to S.
    """
    for count, row_width in pair_folds(size):
        if row_width <= width + 1e-9:
            base, extra = divmod(size.fingers // 4, count)
            return [2 * (base + 1)] * extra + [2 * base] * (count - extra)
    raise ValueError(f"bd_pair needs {pair_row_width(size, 2):.2f} um for two fingers an island, "
                     f"more than the width of {width} um")


def pair_islands(size, width=PAIR_WIDTH):
    """Islands of each device of bd_pair"""
    return 2 * len(pair_rows(size, width))


def _ptap(canvas, x1, y1, x2, y2, along, clear=(0.0, 0.0)):
    """Straight p-tap strip with licons, li1, mcons and met1 along its length.

    along is "x" or "y". clear holds the lengths at the start and the end that stay
    free of cuts, where the strip crosses another one.
    """
    r = RULES
    canvas.rect("tap", x1, y1, x2, y2)
    grow = r["implant"]
    canvas.rect("psdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    half_metal = RING_METAL / 2
    if along == "x":
        centre = (y1 + y2) / 2
        start, stop = x1, x2
        metal = (x1, centre - half_metal, x2, centre + half_metal)
    else:
        centre = (x1 + x2) / 2
        start, stop = y1, y2
        metal = (centre - half_metal, y1, centre + half_metal, y2)
    canvas.rect("li1", *metal)
    canvas.rect("met1", *metal)
    for size, space, layer, end in ((r["licon"], r["licon_space"], "licon", r["tap_licon"]),
                                    (r["mcon"], r["mcon_space"], "mcon", r["met1_mcon_end"])):
        half = size / 2
        for position in cut_positions(start + max(end, clear[0]), stop - max(end, clear[1]), size, space):
            cx, cy = (position, centre) if along == "x" else (centre, position)
            canvas.rect(layer, cx - half, cy - half, cx + half, cy + half)


@dataclass
class PairFrame:
    """Where bd_pair puts its rows and straps, in um.

    rows holds (active fingers an island, order) from the bottom up. Row index i is
    shifted up by row_shift(i) from the plan's own y, so the lowest well starts at 0.
    straps holds the x of each net's met3 strap, and box the cell's bounding box as
    bd_pair draws it.
    """

    size: FetSize
    rows: list
    plans: dict
    well_bottom: float
    well_top: float
    pitch: float
    width: float
    straps: dict

    @property
    def middle(self):
        return snap(self.width / 2)

    def row_shift(self, index):
        return snap(index * self.pitch - self.well_bottom)

    def wells(self, index):
        """Bottom and top of the wells of row index"""
        dy = self.row_shift(index)
        return snap(dy + self.well_bottom), snap(dy + self.well_top)

    @property
    def box(self):
        return (0.0, self.wells(0)[0], self.width, self.wells(len(self.rows) - 1)[1])


def pair_frame(size, width=PAIR_WIDTH):
    """Frame of bd_pair folded into rows of at most width um, without drawing"""
    r = RULES
    check_device("pfet", size.finger_width, size.length)
    rows = [(active, order) for active in pair_rows(size, width) for order in ("AB", "BA")]
    plans = {order: Plan.below(size.finger_width, [f"D{order[0]}", "S", f"D{order[1]}"])
             for order in ("AB", "BA")}

    # Measure a row from its diffusion's bottom
    plan = plans["AB"]
    well_bottom = plan.ring_bottom_y - TAP_WIDTH / 2 - r["nwell_tap"]
    well_top = plan.ring_top_y + TAP_WIDTH / 2 + r["nwell_tap"]
    pitch = snap(well_top - well_bottom + r["nwell_space"])
    cell_width = max(pair_row_width(size, active) for active, _ in rows)
    middle = snap(cell_width / 2)

    # Place the met3 straps: DA and DB at the two edges, the rest over the middle
    straps = {"DA": STRAP_EDGE + STRAP / 2, "DB": cell_width - STRAP_EDGE - STRAP / 2}
    first = middle - (len(MIDDLE_STRAPS) - 1) * STRAP_PITCH / 2
    straps.update({net: first + index * STRAP_PITCH for index, net in enumerate(MIDDLE_STRAPS)})
    straps = {net: snap(x) for net, x in straps.items()}
    return PairFrame(size, rows, plans, well_bottom, well_top, pitch, cell_width, straps)


def bd_pair(layout, size, name="bd_pair", width=PAIR_WIDTH):
    """Common-centroid bulk-driven pfet_01v8_lvt pair, folded into rows of at most width um.

    Rows pair up as A B over B A, so both devices have their gate centroid at the
    cell's centre in x and y. Each island is one n-well closed by an n-tap ring on
    its device's bulk, with a dummy at each end of its row; a p-tap strip runs in
    every gap between wells. Each row carries met2 buses with S between DA and DB,
    and met3 straps join the rows. The ports S DA DB G BA BB are labelled on the
    straps at the top edge.
    """
    r = RULES
    frame = pair_frame(size, width)
    canvas = Canvas(layout, name)
    cell_width = frame.width
    middle = frame.middle

    # Draw the islands of each row and its buses
    bus_y = {net: [] for net in ("S", "DA", "DB", "G", "BA", "BB")}
    gaps = []
    for index, (active, order) in enumerate(frame.rows):
        dy = frame.row_shift(index)
        row_canvas = Shifted(canvas, dy)
        plan = frame.plans[order]
        island_span = island_width(size, active)
        x_left = snap((cell_width - pair_row_width(size, active)) / 2)
        # Run the second device's bulk at the bottom, beside its own drain bus, so that
        # the buses that face each other across the gap between two rows share a net
        bulk_y = {order[1]: plan.ring_bottom_y, order[0]: plan.ring_top_y}
        for device in order:
            _, gate_y = island(row_canvas, "pfet", size, active, x_left, plan, "D" + device,
                               bulk_y[device])
            x_left = snap(x_left + island_span + r["nwell_space"])
        rails = list(plan.bus_y.items())
        rails += [("G", gate_y), ("B" + order[1], bulk_y[order[1]]), ("B" + order[0], bulk_y[order[0]])]
        for net, y in rails:
            canvas.rect("met2", 0.0, dy + y - BUS / 2, cell_width, dy + y + BUS / 2)
            bus_y[net].append(snap(dy + y))
        gaps.append(frame.wells(index))

    # Tie the substrate between the wells: a strip in each gap between rows and one
    # between the islands of each row
    half_tap = TAP_WIDTH / 2
    end = r["implant"]
    for (_, top), (bottom, _) in zip(gaps, gaps[1:]):
        centre = snap((top + bottom) / 2)
        _ptap(canvas, end, centre - half_tap, cell_width - end, centre + half_tap, "x")
    for index, (bottom, top) in enumerate(gaps):
        low, high = bottom + end, top - end
        clear = [0.0, 0.0]
        if index:
            low = snap((gaps[index - 1][1] + bottom) / 2)
            clear[0] = TAP_WIDTH
        if index + 1 < len(gaps):
            high = snap((top + gaps[index + 1][0]) / 2)
            clear[1] = TAP_WIDTH
        _ptap(canvas, middle - half_tap, low, middle + half_tap, high, "y", tuple(clear))

    # Join the rows with met3 straps
    reach = r["via2"] / 2 + r["met3_via2"]
    for net, x in frame.straps.items():
        half = r["via2"] / 2
        for y in bus_y[net]:
            canvas.rect("via2", x - half, y - half, x + half, y + half)
        low, high = min(bus_y[net]) - reach, max(bus_y[net]) + reach
        canvas.rect("met3", x - STRAP / 2, low, x + STRAP / 2, high)
        canvas.port("met3", net, x - STRAP / 2, high - STRAP, x + STRAP / 2, high)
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


# met3 tab of cmim's bottom plate, left of the plate
MIM_TAB = 2.0
# Least plate side that mim_cap draws
MIM_LEAST = 1.0


def cmim_box(size):
    """Bounding box (um) of cmim as it is drawn"""
    if size.width < MIM_LEAST or size.length < MIM_LEAST:
        raise ValueError("a MIM plate below 1 um is not drawn")
    edge = RULES["capm_met3"]
    return (snap(-edge - MIM_TAB), -edge, snap(size.width) + edge, snap(size.length) + edge)


def cmim_pins(size):
    """x (um) of cmim's ports: BOT at the middle of its tab, TOP at the plate's middle"""
    x1 = cmim_box(size)[0]
    return {"BOT": snap(x1 + MIM_TAB / 2), "TOP": snap(snap(size.width) / 2)}


def cmim(layout, size, name="cmim"):
    """cap_mim_m3_1 with TOP on met4 and BOT on a met3 tab at its left"""
    canvas = Canvas(layout, name)
    capm, bottom = mim_cap(canvas, size.width, size.length)
    tab = MIM_TAB
    canvas.rect("met3", bottom[0] - tab, bottom[1], bottom[0], bottom[3])
    canvas.port("met3", "BOT", bottom[0] - tab, bottom[1], bottom[0] - tab + 1.0, bottom[1] + 1.0)
    cx = (capm[0] + capm[2]) / 2
    cy = (capm[1] + capm[3]) / 2
    canvas.port("met4", "TOP", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    return canvas.cell


PMIRROR_PORTS = ("VDD", "PB", "S", "G", "OUT", "Z")
NMIRROR_PORTS = ("VSS", "IREF", "PB", "Y", "X", "Z", "OUT", "G", "S")


def pmirror(layout, size, name="pmirror", width=ROW_WIDTH):
    """pfet mirrors of ota_mmzcc on PB and Z in one n-well on VDD.

    size maps each device of ota_mmzcc to its FetSize. Ports: VDD PB S G OUT Z.
    """
    return mirror_array(layout, name, "pfet", ota_families("pfet", size), list(PMIRROR_PORTS), width)


def nmirror(layout, size, name="nmirror", width=ROW_WIDTH):
    """nfet mirrors and the servo of ota_mmzcc on the substrate, between p-tap strips on VSS.

    size maps each device of ota_mmzcc to its FetSize. Ports: VSS IREF PB Y X Z OUT G S.
    """
    return mirror_array(layout, name, "nfet", ota_families("nfet", size), list(NMIRROR_PORTS), width)


def pmirror_frame(size, width=ROW_WIDTH):
    """Frame of pmirror, whose box and pins are those that pmirror draws"""
    return array_frame("pfet", plan_array(ota_families("pfet", size), width), PMIRROR_PORTS)


def nmirror_frame(size, width=ROW_WIDTH):
    """Frame of nmirror, whose box and pins are those that nmirror draws"""
    return array_frame("nfet", plan_array(ota_families("nfet", size), width), NMIRROR_PORTS)


CELLS = {"bd_pair": bd_pair, "cmim": cmim, "nfet_unit": nfet_unit, "pmirror": pmirror,
         "nmirror": nmirror}


def write_gds(name, path, **sizes):
    layout = db.Layout()
    layout.dbu = DBU
    cell = CELLS[name](layout, **sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()
