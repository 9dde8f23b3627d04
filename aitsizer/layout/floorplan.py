"""Floorplan of ota_mmzcc"""

import itertools
import math
from dataclasses import dataclass
from functools import lru_cache
from types import MappingProxyType

import klayout.db as db

from aitsizer.designs import OTA, ota_sizes
from aitsizer.kit import RULES
from aitsizer.layout.cells import (NMIRROR_PORTS, PMIRROR_PORTS, FetSize, MimSize, bd_pair, cmim, cmim_box,
                                   cmim_pins, nmirror, pair_folds, pair_frame, pmirror)
from aitsizer.layout.draw import DBU, nm
from aitsizer.layout.mirror import array_frame, folds, ota_families
from aitsizer.layout.primitives import check_device
from aitsizer.size import topology

# Height of a channel track: the wider of met2's and met3's width plus space (met3's
# 0.30 um and 0.30 um), so a net can take its run along a channel in either metal
PITCH = max(RULES["met2_width"] + RULES["met2_space"], RULES["met3_width"] + RULES["met3_space"])
# The search over fold widths goes from the unfolded cells down to the first width at
# which the cells stacked in one column are more than ASPECT times as tall as the
# widest of them. Narrower folds only add rows and their overhead.
ASPECT = 3.0

# Cells of the block, in their order from left to right within a row
CELLS = ("bd_pair", "pmirror", "nmirror", "cmim")
# Cells whose boxes end in n-well, which keep the n-well spacing between them
WELLS = ("bd_pair", "pmirror")

# Block nets of bd_pair's ports; its p-tap strips go to VSS
_A, _B = topology.BY_NAME["M1A"], topology.BY_NAME["M1B"]
PAIR_NETS = {"DA": _A.drain, "DB": _B.drain, "S": _A.source, "G": _A.gate, "BA": _A.bulk, "BB": _B.bulk}
PAIR_TAP = "VSS"
CC_NETS = {"TOP": topology.CC_TOP, "BOT": topology.CC_BOTTOM}
PORTS = tuple(name for name, _ in topology.PORTS)

NETS = {
    "bd_pair": frozenset(PAIR_NETS.values()) | {PAIR_TAP},
    "pmirror": frozenset(PMIRROR_PORTS),
    "nmirror": frozenset(NMIRROR_PORTS),
    "cmim": frozenset(CC_NETS.values()),
}


@dataclass(frozen=True)
class Cell:
    """A cell at one fold: its box in its own coordinates and the x of each net's pin there"""

    name: str
    box: tuple
    pins: MappingProxyType

    @property
    def width(self):
        return round(self.box[2] - self.box[0], 6)

    @property
    def height(self):
        return round(self.box[3] - self.box[1], 6)


@dataclass(frozen=True)
class Placed:
    """A cell placed in the block, its box's lower left corner at x, y (um)"""

    cell: Cell
    x: float
    y: float

    @property
    def name(self):
        return self.cell.name

    @property
    def box(self):
        return (self.x, self.y, round(self.x + self.cell.width, 6), round(self.y + self.cell.height, 6))

    @property
    def origin(self):
        """Where the cell's own origin lands in the block"""
        return round(self.x - self.cell.box[0], 6), round(self.y - self.cell.box[1], 6)

    def pin(self, net):
        return round(self.x - self.cell.box[0] + self.cell.pins[net], 6)


@dataclass(frozen=True)
class Channel:
    """A routing channel across the block between two rows of cells"""

    above: tuple
    below: tuple
    y: float
    width: float
    height: float
    nets: tuple


@dataclass(frozen=True)
class Floorplan:
    """Placement of ota_mmzcc's cells, in um from the box's lower left corner.

    fold is the width into which every cell folds its rows. rows lists the cells of
    each row from the top, gaps the boxes between cells that share a row, and
    lengths the estimated length of each net outside the cells. searched holds each
    fold width tried with the least box area found at it.
    """

    fold: float
    width: float
    height: float
    rows: tuple
    cells: MappingProxyType
    channels: tuple
    gaps: tuple
    lengths: MappingProxyType
    gate: float
    searched: tuple

    @property
    def area(self):
        return round(self.width * self.height, 6)


@dataclass(frozen=True)
class Arrangement:
    """Cells of each row from the top, with the channel between each two rows"""

    rows: tuple
    channel_nets: tuple
    channel_heights: tuple
    gap_widths: tuple

    def box(self, cells):
        """Width and height of the block for cells, a map of name to (width, height)"""
        return self.fit(_spans(zip(self.rows, self.gap_widths), cells))

    def fit(self, spans):
        """Width and height of the block from the width and height of each of its rows"""
        width = 0.0
        height = sum(self.channel_heights)
        for row in self.rows:
            row_width, row_height = spans[row]
            width = max(width, row_width)
            height += row_height
        return round(width, 6), round(height, 6)


def _spans(rows, cells):
    """Width and height of each row of cells, given as (row, gap widths) pairs"""
    spans = {}
    for row, gaps in rows:
        spans[row] = (sum(cells[name][0] for name in row) + sum(gaps), max(cells[name][1] for name in row))
    return spans


def _clearance(upper, lower):
    if any(name in WELLS for name in upper) and any(name in WELLS for name in lower):
        return RULES["nwell_space"]
    return PITCH


def arrangement(rows):
    """The channels of rows of cells, listed from the top.

    A net runs in every channel between its top and bottom rows. A net whose cells
    share one row, and a port whose cells do (every port is pinned on the box's left
    edge), takes a track in the channel below that row, or above the bottom row.
    """
    rows = tuple(tuple(row) for row in rows)
    if len(rows) < 2:
        raise ValueError("a floorplan needs two rows of cells at least")
    placed = [name for row in rows for name in row]
    if sorted(placed) != sorted(CELLS):
        raise ValueError(f"a floorplan places {', '.join(CELLS)} once each, not {', '.join(placed)}")
    row_nets = [frozenset().union(*(NETS[name] for name in row)) for row in rows]
    channels = [set() for _ in rows[1:]]
    for net in sorted(frozenset().union(*row_nets)):
        held = [index for index, nets in enumerate(row_nets) if net in nets]
        cells = sum(net in NETS[name] for name in placed)
        if held[0] != held[-1]:
            for index in range(held[0], held[-1]):
                channels[index].add(net)
        elif cells > 1 or net in PORTS:
            channels[min(held[0], len(channels) - 1)].add(net)
    heights = tuple(max(round(len(nets) * PITCH, 6), _clearance(upper, lower))
                    for nets, upper, lower in zip(channels, rows, rows[1:]))
    gaps = tuple(tuple(_clearance((left,), (right,)) for left, right in zip(row, row[1:])) for row in rows)
    return Arrangement(rows, tuple(tuple(sorted(nets)) for nets in channels), heights, gaps)


def _arrangements():
    """Every split of the cells into two or more rows, with pmirror no lower than nmirror.

    A block turned upside down has the same box, so one of each such two is kept.
    """
    found = []
    for rows in itertools.product(range(len(CELLS)), repeat=len(CELLS)):
        used = sorted(set(rows))
        if len(used) < 2 or used != list(range(len(used))):
            continue
        if rows[CELLS.index("pmirror")] > rows[CELLS.index("nmirror")]:
            continue
        found.append(arrangement([[name for name, row in zip(CELLS, rows) if row == index]
                                  for index in used]))
    return tuple(found)


ARRANGEMENTS = _arrangements()
# Rows of every arrangement with their gaps, each row once, so that the search works
# out a row's span once for all arrangements
ROWS = tuple({row: gaps for arranged in ARRANGEMENTS
              for row, gaps in zip(arranged.rows, arranged.gap_widths)}.items())


# Folding of each cell

class _Steps:
    """The folds of one row family whose widest rows are narrower than all before,
    found lazily from a generator of (widest row, fold)"""

    def __init__(self, source):
        self.source = iter(source)
        self.steps = []
        self.done = False

    def _more(self):
        for widest, fold in self.source:
            if not self.steps or widest < self.steps[-1][0] - 1e-9:
                self.steps.append((widest, fold))
                return True
        self.done = True
        return False

    def _first(self, fits):
        """Index of the first fold whose widest row fits, found as far as needed"""
        index = 0
        while True:
            while index >= len(self.steps):
                if self.done or not self._more():
                    return None
            if fits(self.steps[index][0]):
                return index
            index += 1

    def index_at(self, width):
        """Index of the fold taken at width, or None when none fits"""
        return self._first(lambda widest: widest <= width + 1e-9)

    def below(self, width):
        """Widest row of the first fold narrower than width, None when there is none"""
        index = self._first(lambda widest: widest < width - 1e-9)
        return None if index is None else self.steps[index][0]

    @property
    def widest(self):
        return self.steps[0][0] if self.steps or self._more() else None


class _PairFolding:
    def __init__(self, size):
        self.size = size
        self.steps = _Steps((widest, count) for count, widest in pair_folds(size))
        self.frames = {}

    def at(self, width):
        index = self.steps.index_at(width)
        if index is None:
            raise ValueError(f"no fold of bd_pair fits a width of {width} um")
        if index not in self.frames:
            frame = pair_frame(self.size, self.steps.steps[index][0])
            pins = {PAIR_NETS[port]: x for port, x in frame.straps.items()}
            pins[PAIR_TAP] = frame.middle
            self.frames[index] = Cell("bd_pair", frame.box, MappingProxyType(pins))
        return self.frames[index]

    def below(self, width):
        return self.steps.below(width)

    @property
    def widest(self):
        return self.steps.widest


class _ArrayFolding:
    def __init__(self, name, kind, ports, fets):
        self.name = name
        self.kind = kind
        self.ports = ports
        self.families = [_Steps((max(row.width for row in plan), plan) for plan in folds(fam))
                         for fam in ota_families(kind, fets)]
        self.frames = {}

    def at(self, width):
        key = tuple(steps.index_at(width) for steps in self.families)
        if None in key:
            raise ValueError(f"no fold of {self.name} fits a width of {width} um")
        if key not in self.frames:
            rows = [row for steps, index in zip(self.families, key) for row in steps.steps[index][1]]
            frame = array_frame(self.kind, rows, self.ports)
            self.frames[key] = Cell(self.name, frame.box, MappingProxyType(frame.pins))
        return self.frames[key]

    def below(self, width):
        widths = [steps.below(width) for steps in self.families]
        return None if None in widths else max(widths)

    @property
    def widest(self):
        return max(steps.widest for steps in self.families)


class _Fixed:
    """A cell that does not fold (cmim)"""

    def __init__(self, cell):
        self.cell = cell

    def at(self, width):
        return self.cell

    def below(self, width):
        return -math.inf

    widest = -math.inf


# Plan

def _named(cell, devices, function, *args):
    try:
        return function(*args)
    except ValueError as error:
        raise ValueError(f"{cell} ({devices}): {error}") from None


def _foldings(fets, cc):
    pair = fets["M1A"]
    _named("bd_pair", "M1A and M1B", check_device, "pfet", pair.finger_width, pair.length)
    box = _named("cmim", "Cc", cmim_box, cc)
    pins = {CC_NETS[port]: x for port, x in cmim_pins(cc).items()}
    return {
        "bd_pair": _PairFolding(pair),
        "pmirror": _ArrayFolding("pmirror", "pfet", PMIRROR_PORTS, fets),
        "nmirror": _ArrayFolding("nmirror", "nfet", NMIRROR_PORTS, fets),
        "cmim": _Fixed(Cell("cmim", box, MappingProxyType(pins))),
    }


def least(candidates):
    """The candidate of least area: (area, fold, arrangement index, ...) tuples, ties going
    to the wider fold and then to the earlier arrangement, whatever their order"""
    return min(candidates, key=lambda candidate: (round(candidate[0], 6), -candidate[1], candidate[2]))


def _search(foldings):
    """Least box over every fold width at which a cell's fold changes"""
    width = max(folding.widest for folding in foldings.values())
    candidates = []
    searched = []
    while True:
        cells = {name: folding.at(width) for name, folding in foldings.items()}
        sizes = {name: (cell.width, cell.height) for name, cell in cells.items()}
        spans = _spans(ROWS, sizes)
        boxes = [(*arranged.fit(spans), index) for index, arranged in enumerate(ARRANGEMENTS)]
        found = least([(w * h, width, index, w, h) for w, h, index in boxes])
        candidates.append(found)
        searched.append((width, round(found[0], 6)))

        # stop once the cells stacked in one column grow too tall for their width
        column = sum(height for _, height in sizes.values())
        if column > ASPECT * max(w for w, _ in sizes.values()):
            break
        narrower = [folding.below(width) for folding in foldings.values()]
        if None in narrower or max(narrower) == -math.inf:
            break
        width = max(narrower)
    return least(candidates), tuple(searched)


def _lay_out(arranged, cells):
    """Positions of the cells and channels of one arrangement, rows from the top"""
    row_heights = [max(cells[name].height for name in row) for row in arranged.rows]
    box_width, _ = arranged.box({name: (cell.width, cell.height) for name, cell in cells.items()})

    # stack the rows from the bottom up, each cell at its row's bottom and left-aligned
    placed = {}
    gaps = []
    channels = []
    y = 0.0
    for index in reversed(range(len(arranged.rows))):
        if index < len(arranged.rows) - 1:
            height = arranged.channel_heights[index]
            channels.append(Channel(arranged.rows[index], arranged.rows[index + 1], round(y, 6),
                                    box_width, height, arranged.channel_nets[index]))
            y += height
        x = 0.0
        for position, name in enumerate(arranged.rows[index]):
            placed[name] = Placed(cells[name], round(x, 6), round(y, 6))
            x += cells[name].width
            if position < len(arranged.rows[index]) - 1:
                gap = arranged.gap_widths[index][position]
                gaps.append((round(x, 6), round(y, 6), round(x + gap, 6), round(y + row_heights[index], 6)))
                x += gap
        y += row_heights[index]
    channels.reverse()
    return placed, tuple(channels), tuple(gaps), box_width, round(y, 6)


def _lengths(arranged, placed, channels):
    """Half perimeter of the box around each net's pins outside the cells.

    A cell's pin sits at its port's x on each of its edges that face a channel that
    carries the net; a port's pin sits on the box's left edge in the highest such
    channel. The half perimeter is the length of the shortest tree for up to three
    pins, and a lower bound beyond.
    """
    lengths = {}
    row_of = {name: index for index, row in enumerate(arranged.rows) for name in row}
    for net in sorted({net for channel in channels for net in channel.nets}):
        used = [index for index, channel in enumerate(channels) if net in channel.nets]
        points = []
        for name, cell in placed.items():
            if net not in cell.cell.pins:
                continue
            x = cell.pin(net)
            row = row_of[name]
            if row in used:
                points.append((x, cell.y))
            if row - 1 in used:
                points.append((x, cell.box[3]))
        if net in PORTS:
            channel = channels[used[0]]
            points.append((0.0, channel.y + channel.height / 2))
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        lengths[net] = round(max(xs) - min(xs) + max(ys) - min(ys), 6)
    return lengths


def _key(fets, cc):
    devices = tuple((name, size.finger_width, size.fingers, size.length) for name, size in sorted(fets.items()))
    return devices, (cc.width, cc.length)


@lru_cache(maxsize=4096)
def _plan(key):
    devices, (cc_width, cc_length) = key
    fets = {name: FetSize(width, fingers, length) for name, width, fingers, length in devices}
    cc = MimSize(cc_width, cc_length)
    foldings = _foldings(fets, cc)
    (_, fold, index, _, _), searched = _search(foldings)
    cells = {name: folding.at(fold) for name, folding in foldings.items()}
    arranged = ARRANGEMENTS[index]
    placed, channels, gaps, width, height = _lay_out(arranged, cells)
    gate = sum(size.finger_width * size.fingers * size.length for size in fets.values())
    return Floorplan(fold, width, height, arranged.rows, MappingProxyType(placed), channels, gaps,
                     MappingProxyType(_lengths(arranged, placed, channels)), round(gate, 6), searched)


def plan(entry):
    """Floorplan of a sizes.json entry of ota_mmzcc; a sizing it cannot place is refused"""
    fets, cc = ota_sizes(entry)
    return _plan(_key(fets, cc))


def box(entry):
    """Width and height (um) of ota_mmzcc's box at a sizes.json entry"""
    floorplan = plan(entry)
    return floorplan.width, floorplan.height


# Drawing

def draw(layout, entry, name=OTA):
    """The cells of the block placed as planned, with empty channels; returns the top cell and the plan"""
    floorplan = plan(entry)
    fets, cc = ota_sizes(entry)
    drawn = {
        "bd_pair": bd_pair(layout, fets["M1A"], width=floorplan.fold),
        "pmirror": pmirror(layout, fets, width=floorplan.fold),
        "nmirror": nmirror(layout, fets, width=floorplan.fold),
        "cmim": cmim(layout, cc),
    }
    top = layout.create_cell(name)
    for placed in floorplan.cells.values():
        dx, dy = placed.origin
        top.insert(db.CellInstArray(drawn[placed.name].cell_index(), db.Trans(db.Vector(nm(dx), nm(dy)))))
    return top, floorplan


def write_gds(path, entry):
    layout = db.Layout()
    layout.dbu = DBU
    _, floorplan = draw(layout, entry)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return floorplan


def report(floorplan):
    """The plan as printable lines"""
    lines = [f"fold {floorplan.fold:.2f} um, box {floorplan.width:.2f} x {floorplan.height:.2f} um, "
             f"{floorplan.area:.1f} um2, gate {floorplan.gate:.1f} um2"]
    for row in floorplan.rows:
        for name in row:
            placed = floorplan.cells[name]
            lines.append(f"  {name:<8} at ({placed.x:.2f}, {placed.y:.2f}) "
                         f"{placed.cell.width:.2f} x {placed.cell.height:.2f} um")
    for channel in floorplan.channels:
        lines.append(f"  channel {'+'.join(channel.above)} / {'+'.join(channel.below)}: "
                     f"{channel.height:.2f} um, {len(channel.nets)} nets {' '.join(channel.nets)}")
    lines.append("  nets: " + ", ".join(f"{net} {length:.1f}" for net, length in floorplan.lengths.items()))
    return lines
