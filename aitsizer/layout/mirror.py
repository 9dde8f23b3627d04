"""Mirror arrays

A mirror array holds the devices that share one gate net and one source net, at one
finger width and length, as rows of fingers between tap strips. Every device is
drawn as whole fingers of the same size, so each mirror ratio is exactly the ratio of
finger counts.

Within a row neighbouring gates share a contact column. A column between fingers of
two devices must be the source, so the fingers of a device go in pairs around their
drain column (S D S). A finger without a partner, a single, ends on its drain at a
diffusion break of 0.27 um, which adds 0.57 um to the row. A device of n fingers is
placed as follows:

- n // 2 fingers go to each half of the row, and the right half is the mirror image
  of the left, so these fingers have their centroid on the row's centre;
- each half takes the device's pairs in its outer part, interleaved in proportion to
  the pair counts, and at most one single next to the middle;
- the last finger of an odd count is a single in the middle of the row, with the
  devices of fewest fingers nearest the centre.

The singles alternate between S-D and D-S, so that two of them share one break
(S a D | D b S) and the next two share a source column. Where the same device meets
itself drain to drain, or the number of singles is odd, the breaks no longer fall
symmetrically, so the row is laid out in eight variants (odd singles in mirrored
order, the halves' singles from either end, a break before the singles or not). It
keeps one that holds every device within one pitch of the centre, with the fewest
breaks, and of those the one whose worst device lies nearest the centre.

A device's centroid is then off the centre by about the distance of its odd single
divided by its count. For every count from 1 to 16 of two and three devices, and from
1 to 9 of four, at L of 0.5, 1, 2 and 8 um, each centroid lies within one finger
pitch (L + 0.3 um) of the row's centre, except where three or more devices have one
finger each. No row can hold those: each ends on its own drain column, so a break
separates it from one neighbour, and the outer two of three such fingers lie more
than one pitch from any centre.

Each row ends in a dummy finger at each end with gate, drain and source on the source
net, so it is off and LVS drops it, and a dummy's drain never sits on a signal net.
Pfets share one n-well on the source net; nfets sit on the substrate. A tap strip on
the source net runs the whole length above and below every row, so no row is ever too
long for the latch-up reach of the taps, and the source columns drop straight onto
the strip below. Drain columns drop to met2 buses between the strip and the row, the
gates rise to a met2 bus over their poly bar, and every net is joined over the rows
by a met3 track at the cell's left end that carries its port label.

A family longer than the width given folds into the fewest rows that fit. Every row
takes an equal share of each device's pairs, and the pairs left over and the odd
fingers go to the least filled rows, from the middle row outwards, smallest device
first. So every row is a mirror row of its own and the smallest devices sit in the
middle rows.
"""

import itertools
from dataclasses import dataclass, field
from functools import cached_property, lru_cache

from aitsizer.kit import RULES
from aitsizer.layout.draw import VIA1_REACH, Canvas, cut_positions, snap, via1
from aitsizer.layout.primitives import (HEAD, HEAD_GAP, RING_METAL, SD_END, SD_GAP, TAP_WIDTH,
                                        check_device, mos_row)
from aitsizer.size import topology

# Diffusion spacing at a break (difftap.3)
BREAK = 0.27
# Longest row, in um of diffusion. At 75 um pmirror of the committed sizing is near
# square (72 x 69 um), and every row of nmirror fits the same width, so the two stack.
ROW_WIDTH = 75.0
BUS = 0.30
BUS_PITCH = 0.60
FIRST_BUS = -0.45
TRACK = 0.40
TRACK_PITCH = 0.80
TRACK_START = 0.30
TRACK_LEAST = 1.0
RAIL = 0.40
# Met2 past the last column, so that no via pad overhangs the end of a bus
BUS_END = 0.20
WELL_MARGIN = RULES["nwell_tap"]

# Order of the drain buses down from a row, other nets after them by name. Z runs
# between X and Y, which keeps the two first-stage nodes apart in the row of M3, M4
# and MF.
BUS_ORDER = ("PB", "IREF", "S", "G", "X", "Z", "Y", "OUT")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    fingers: int


@dataclass(frozen=True)
class Family:
    kind: str
    gate: str
    source: str
    finger_width: float
    length: float
    devices: tuple

    @property
    def pitch(self):
        return round(self.length + SD_GAP, 6)

    @property
    def drains(self):
        return {device.name: device.drain for device in self.devices}


@dataclass(frozen=True)
class Finger:
    """One gate and the nets of the columns on its two sides; device None is a dummy.

    gap breaks the diffusion before the gate even where the columns would agree.
    """

    device: str
    left: str
    right: str
    gap: bool = False


@dataclass
class Row:
    family: Family
    counts: dict
    fingers: list
    strips: list = field(default_factory=list)

    def strip_starts(self):
        starts, x = [], 0.0
        for first, last in self.strips:
            starts.append(round(x, 6))
            x += strip_length(last - first + 1, self.family.length) + BREAK
        return starts

    # Keep the width once worked out: the fold search asks for it often, and a row is
    # never changed once built.
    @cached_property
    def width(self):
        first, last = self.strips[-1]
        return round(self.strip_starts()[-1] + strip_length(last - first + 1, self.family.length), 6)

    def gate_centres(self):
        """Centre of every gate, dummies included, from the row's left diffusion edge"""
        return gate_centres(self.strips, self.family.length)

    @property
    def centre(self):
        centres = self.gate_centres()
        return (centres[0] + centres[-1]) / 2

    def centroid(self, name):
        xs = [x for x, finger in zip(self.gate_centres(), self.fingers) if finger.device == name]
        return sum(xs) / len(xs)

    @property
    def drain_nets(self):
        return list(dict.fromkeys(self.family.drains[name] for name in self.counts))

    @property
    def dummies(self):
        return sum(finger.device is None for finger in self.fingers)


def strip_length(gates, length):
    return round(2 * SD_END + gates * length + (gates - 1) * SD_GAP, 6)


def check_member(kind, name, finger_width, fingers, length):
    """Refuse a size that the array cannot draw, naming the device"""
    if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
        raise ValueError(f"{name}: finger count {fingers} must be a whole number of at least 1")
    if length <= 0:
        raise ValueError(f"{name}: L {length} um must be positive")
    try:
        check_device(kind, finger_width, length)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def family(kind, gate, source, members):
    """Family of members, each (name, drain, finger_width, fingers, length)"""
    if not members:
        raise ValueError(f"no device on gate {gate}")
    names = [member[0] for member in members]
    if len(set(names)) != len(names):
        raise ValueError(f"a device is named twice on gate {gate}: {', '.join(names)}")
    for name, drain, finger_width, fingers, length in members:
        check_member(kind, name, finger_width, fingers, length)
    first = members[0]
    for name, drain, finger_width, fingers, length in members[1:]:
        if (finger_width, length) != (first[2], first[4]):
            raise ValueError(f"{name}: finger {finger_width} x {length} um differs from {first[0]}'s "
                             f"{first[2]} x {first[4]} um, so it cannot share a row with it")
    devices = tuple(Device(name, drain, int(fingers)) for name, drain, _, fingers, _ in members)
    return Family(kind, gate, source, float(first[2]), float(first[4]), devices)


def _spread(counts, order):
    """Names repeated by count, each spread evenly over the sequence"""
    total = sum(counts.values())
    wanted = [counts[name] for name in order]
    placed = [0] * len(order)
    sequence = []
    for slot in range(1, total + 1):
        # take the largest shortfall against a steady share, the smaller device on a tie
        best, most = 0, None
        for index, count in enumerate(wanted):
            shortfall = count * slot - placed[index] * total
            if most is None or shortfall > most:
                best, most = index, shortfall
        placed[best] += 1
        sequence.append(order[best])
    return sequence


def _centred(names):
    """Names from the first outwards, alternating left and right of the middle"""
    return names[0::2][::-1] + names[1::2]


def _halves(counts):
    """The parts of a row that every variant shares: the outer pairs and the singles
    of the halves, and the odd singles"""
    order = sorted(counts, key=lambda name: (counts[name], name))
    half = {name: counts[name] // 2 for name in order}
    outer = _spread({name: half[name] // 2 for name in order}, order)
    singles = [name for name in order if half[name] % 2]
    odd = _centred([name for name in order if counts[name] % 2])
    return outer, singles, odd


def arrange(halves, drains, source, variant=(False, False, False)):
    """Fingers of one row, left to right, with a dummy at each end, as (device, left,
    right, gap) tuples, which cost less to make than Finger for the variants dropped.

    halves holds the parts of _halves. variant holds three choices for the singles: the
    odd ones in mirrored order, the halves' singles from the smallest device outwards,
    and a break before the run.
    """
    flip, inward, gap = variant
    outer, singles, odd = halves
    if not inward:
        singles = singles[::-1]
    if flip:
        odd = odd[::-1]

    # lay out the left half from the row's end inwards, the odd singles, then the mirror
    items = ([(name, 2) for name in outer] + [(name, 1) for name in singles]
             + [(name, 1) for name in odd]
             + [(name, 1) for name in reversed(singles)] + [(name, 2) for name in reversed(outer)])

    # orient each single so that its source meets a source where it can
    dummy = (None, source, source, False)
    fingers = [dummy]
    right = source
    for index, (name, size) in enumerate(items):
        drain = drains[name]
        cut = gap and index == len(outer)
        if size == 2:
            fingers += [(name, source, drain, cut), (name, drain, source, False)]
            right = source
        elif right == source:
            fingers.append((name, source, drain, cut))
            right = drain
        else:
            fingers.append((name, drain, source, cut))
            right = source
    fingers.append(dummy)
    return fingers


def strips(fingers):
    """First and last finger of each diffusion strip: a break wherever the columns
    differ. fingers are (device, left, right, gap) tuples."""
    runs = []
    first = 0
    for index in range(1, len(fingers)):
        if fingers[index - 1][2] != fingers[index][1] or fingers[index][3]:
            runs.append((first, index - 1))
            first = index
    runs.append((first, len(fingers) - 1))
    return runs


def gate_centres(runs, length):
    """Centre of every gate of the strips runs, from the row's left diffusion edge"""
    centres = []
    x = 0.0
    step = length + SD_GAP
    half = length / 2
    for first, last in runs:
        left = round(x, 6) + SD_END
        centres += [round(left + index * step + half, 6) for index in range(last - first + 1)]
        x += strip_length(last - first + 1, length) + BREAK
    return centres


def worst_offset(devices, centres):
    """Largest distance of a device's centroid from the row's centre, given the device
    of each gate (None for a dummy) and the gate centres"""
    centre = (centres[0] + centres[-1]) / 2
    xs = {}
    for x, device in zip(centres, devices):
        if device is not None:
            xs.setdefault(device, []).append(x)
    return round(max(abs(sum(values) / len(values) - centre) for values in xs.values()), 6)


def mirror_row(fam, counts=None):
    """One row of the family, with the counts given or the family's own.

    Of the variants of the singles, the row takes one that keeps every device within
    a pitch of the centre, then the one with the fewest breaks, then the one whose
    worst device lies nearest the centre.
    """
    counts = {device.name: device.fingers for device in fam.devices} if counts is None else counts
    halves = _halves(counts)
    _, singles, odd = halves
    drains = fam.drains
    centres = {}
    best = None
    for variant in itertools.product((False, True), repeat=3):
        # Skip a variant that reverses one name or none. It repeats an earlier one,
        # which it cannot beat on a tie.
        flip, inward, gap = variant
        if (flip and len(odd) < 2) or (inward and len(singles) < 2):
            continue
        fingers = arrange(halves, drains, fam.source, variant)
        if gap and not any(finger[3] for finger in fingers):
            continue
        runs = strips(fingers)

        # work out the gate centres once for variants that break the row alike
        key = tuple(runs)
        if key not in centres:
            centres[key] = gate_centres(runs, fam.length)
        worst = worst_offset([finger[0] for finger in fingers], centres[key])
        score = (worst > fam.pitch, len(runs), worst)
        if best is None or score < best[0]:
            best = (score, fingers, runs)
    _, fingers, runs = best
    return Row(fam, dict(counts), [Finger(*finger) for finger in fingers], runs)


def split(fam, rows):
    """Fingers of each device in each of rows rows, or None when a row would be empty"""
    central = sorted(range(rows), key=lambda index: (abs(2 * index - (rows - 1)), index))
    counts = [{} for _ in range(rows)]
    load = [0] * rows
    for device in sorted(fam.devices, key=lambda device: (device.fingers, device.name)):
        pairs, odd = divmod(device.fingers, 2)
        base, extra = divmod(pairs, rows)
        share = [2 * base] * rows

        # hand out the left-over pairs and the odd finger to the least filled rows
        for step in [2] * extra + [1] * odd:
            chosen, least = None, None
            for index in central:
                filled = load[index] + share[index]
                if least is None or filled < least:
                    chosen, least = index, filled
            share[chosen] += step
        for index in range(rows):
            if share[index]:
                counts[index][device.name] = share[index]
                load[index] += share[index]
    if not all(counts):
        return None
    return counts


@lru_cache(maxsize=1 << 14)
def _shared_row(fam, counts):
    return mirror_row(fam, dict(counts))


def folds(fam):
    """Every fold of the family from one row up, as lists of rows.

    Rows of equal counts are built once and shared, within a fold and between
    calls, so a row must not be changed by its user.
    """
    total = sum(device.fingers for device in fam.devices)
    for rows in range(1, total + 1):
        counts = split(fam, rows)
        if counts is not None:
            yield [_shared_row(fam, tuple(part.items())) for part in counts]


def fold(fam, width=ROW_WIDTH):
    """Fewest rows of the family that are each at most width um long"""
    shortest = None
    for plan in folds(fam):
        longest = max(row.width for row in plan)
        if longest <= width + 1e-9:
            return plan
        shortest = longest if shortest is None else min(shortest, longest)
    raise ValueError(f"gate {fam.gate}: no fold of {', '.join(device.name for device in fam.devices)} "
                     f"fits a width of {width} um; the shortest has a row of {shortest} um")


def ota_families(kind, fets):
    """Mirror families of ota_mmzcc's devices of one kind, the input pair aside.

    fets maps each device name to its FetSize. Devices on one gate with a different
    finger size form a family of their own.
    """
    source = "VDD" if kind == "pfet" else "VSS"
    families = []
    keys = []
    for device in topology.DEVICES:
        if device.kind != kind or device.group == "pair":
            continue
        if device.source != source:
            raise ValueError(f"{device.name}: source {device.source} is not {source}")
        if device.name not in fets:
            raise ValueError(f"{device.name}: no size given")
        size = fets[device.name]
        key = (device.gate, size.finger_width, size.length)
        if key not in keys:
            keys.append(key)
            families.append([])
        families[keys.index(key)].append(
            (device.name, device.drain, size.finger_width, size.fingers, size.length))
    return [family(kind, key[0], source, members) for key, members in zip(keys, families)]


def plan_array(families, width=ROW_WIDTH):
    """Every row of the array, family by family"""
    return [row for fam in families for row in fold(fam, width)]


def _snap_up(value):
    grid = RULES["grid"]
    return round(-(-round(value / grid, 6) // 1) * grid, 6)


def lift(bus_count):
    """Height from the centre of the tap strip below a row to the row's diffusion"""
    r = RULES
    lowest = -FIRST_BUS + (bus_count - 1) * BUS_PITCH
    under_buses = lowest + VIA1_REACH + r["met1_space"] + RING_METAL / 2
    under_dummies = HEAD_GAP + HEAD + r["li_space"] + RING_METAL / 2
    under_contacts = HEAD_GAP + HEAD / 2 + r["licon"] / 2 + r["licon_pdiff_poly"] + TAP_WIDTH / 2
    return _snap_up(max(under_buses, under_dummies, under_contacts))


def drop(finger_width):
    """Height from a row's diffusion bottom to the centre of the tap strip above it"""
    r = RULES
    head_top = finger_width + HEAD_GAP + HEAD
    over_gate_li = head_top + r["li_space"] + RING_METAL / 2
    gate_pad = finger_width + HEAD_GAP + HEAD / 2 + VIA1_REACH
    over_gate_metal = gate_pad + r["met1_space"] + RING_METAL / 2
    over_contacts = finger_width + HEAD_GAP + HEAD / 2 + r["licon"] / 2 + r["licon_pdiff_poly"] + TAP_WIDTH / 2
    return _snap_up(max(over_gate_li, over_gate_metal, over_contacts))


def _bus_rank(net):
    return (BUS_ORDER.index(net), "") if net in BUS_ORDER else (len(BUS_ORDER), net)


def tap_strip(canvas, kind, x1, x2, y):
    """Tap strip centred on y, contacted up to met1 along its length"""
    r = RULES
    half = TAP_WIDTH / 2
    canvas.rect("tap", x1, y - half, x2, y + half)
    grow = r["implant"]
    canvas.rect("nsdm" if kind == "n" else "psdm", x1 - grow, y - half - grow, x2 + grow, y + half + grow)
    inset = (TAP_WIDTH - RING_METAL) / 2
    canvas.rect("li1", x1 + inset, y - RING_METAL / 2, x2 - inset, y + RING_METAL / 2)
    canvas.rect("met1", x1 + inset, y - RING_METAL / 2, x2 - inset, y + RING_METAL / 2)
    for layer, size, space, end in (("licon", r["licon"], r["licon_space"], r["tap_licon"]),
                                    ("mcon", r["mcon"], r["mcon_space"], inset + r["met1_mcon_end"])):
        for cx in cut_positions(x1 + end, x2 - end, size, space):
            canvas.rect(layer, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def via2(canvas, cx, cy):
    half = RULES["via2"] / 2
    canvas.rect("via2", cx - half, cy - half, cx + half, cy + half)


def _draw_row(canvas, row, y0, bus_y, tap_y):
    """Strips of one row at diffusion bottom y0; returns the gate bus's y"""
    fam = row.family

    # cover the whole row with implant and marker, breaks included
    grow = RULES["implant"]
    implant = "psdm" if fam.kind == "pfet" else "nsdm"
    canvas.rect(implant, -grow, y0 - grow, row.width + grow, y0 + fam.finger_width + grow)
    marker = RULES["lvtn_gate"]
    canvas.rect("lvtn", -marker, y0 - marker, row.width + marker, y0 + fam.finger_width + marker)

    gate_y = None
    for (first, last), start in zip(row.strips, row.strip_starts()):
        part = row.fingers[first:last + 1]
        roles = ["dummy" if finger.device is None else "active" for finger in part]
        drawn = mos_row(canvas, fam.kind, fam.finger_width, fam.length, roles, x0=start, y0=y0)

        # drop the source columns onto the tap strip and the drain columns to their buses
        nets = [part[0].left] + [finger.right for finger in part]
        for (x1, y1, x2, _), net in zip(drawn.column_metal, nets):
            if net == fam.source:
                canvas.rect("met1", x1, tap_y, x2, y1)
            else:
                canvas.rect("met1", x1, bus_y[net] - VIA1_REACH, x2, y1)
                via1(canvas, (x1 + x2) / 2, bus_y[net])

        # tie the gates to the gate bus
        if drawn.gate_bar:
            gate_y = (drawn.gate_bar[0] + drawn.gate_bar[1]) / 2
            for centre in drawn.active_centres:
                via1(canvas, centre, gate_y)
    return gate_y


@dataclass
class ArrayFrame:
    """Where an array puts its rows, tracks and source rail, in um.

    box is the cell's bounding box as draw_array draws it, and pins holds the x of
    each net's met3 track and of the source rail's middle.
    """

    kind: str
    rows: list
    source: str
    tracks: dict
    bus_end: float
    rail: tuple
    row_y: list
    taps: list

    @property
    def margin(self):
        """Outermost layer past the tap strips and the rail: n-well or implant"""
        return WELL_MARGIN if self.kind == "pfet" else RULES["implant"]

    @property
    def box(self):
        half = TAP_WIDTH / 2
        x1 = -max(RULES["lvtn_gate"], RULES["implant"], self.margin)
        x2 = max(self.rail[1] + self.margin, max(row.width for row in self.rows) + RULES["lvtn_gate"])
        return (snap(x1), snap(self.taps[0] - half - self.margin), snap(x2),
                snap(self.taps[-1] + half + self.margin))

    @property
    def pins(self):
        return {**self.tracks, self.source: snap((self.rail[0] + self.rail[1]) / 2)}


def array_frame(kind, rows, ports):
    """Frame of the rows of an array stacked between tap strips, without drawing"""
    source = rows[0].family.source
    nets = [net for net in ports if net != source]
    tracks = {net: TRACK_START + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
    bus_end = max(max(row.width for row in rows), TRACK_START + len(nets) * TRACK_PITCH) + BUS_END
    rail_x1 = bus_end + RULES["met1_space"]

    # stack the rows from the bottom strip up, each over its own buses
    taps = [0.0]
    row_y = []
    used = set()
    for row in rows:
        drains = sorted(row.drain_nets, key=_bus_rank)
        unknown = [net for net in drains + [row.family.gate] if net not in tracks]
        if unknown:
            raise ValueError(f"net {', '.join(unknown)} of gate {row.family.gate} is not a port")
        used.update(drains + [row.family.gate])
        y0 = snap(taps[-1] + lift(len(drains)))
        row_y.append(y0)
        taps.append(snap(y0 + drop(row.family.finger_width)))
    for net in nets:
        if net not in used:
            raise ValueError(f"port {net} has no device in this array")
    return ArrayFrame(kind, rows, source, tracks, bus_end, (rail_x1, rail_x1 + RAIL), row_y, taps)


def draw_array(canvas, kind, families, ports, width=ROW_WIDTH):
    """The rows of the families stacked between tap strips, with a met3 track a net.

    ports lists the cell's nets, the source net among them. Returns the rows drawn.
    """
    frame = array_frame(kind, plan_array(families, width), ports)
    rail_x1, rail_x2 = frame.rail
    taps = frame.taps

    # draw each row over its own buses
    pieces = {net: [] for net in frame.tracks}
    for row, y0, tap_y in zip(frame.rows, frame.row_y, taps):
        drains = sorted(row.drain_nets, key=_bus_rank)
        bus_y = {net: snap(y0 + FIRST_BUS - index * BUS_PITCH) for index, net in enumerate(drains)}
        gate_y = _draw_row(canvas, row, y0, bus_y, tap_y)
        for net, y in list(bus_y.items()) + [(row.family.gate, gate_y)]:
            canvas.rect("met2", 0.0, y - BUS / 2, frame.bus_end, y + BUS / 2)
            pieces[net].append(y)

    # draw the tap strips and the rail that joins them
    tap_kind = "n" if kind == "pfet" else "p"
    for y in taps:
        tap_strip(canvas, tap_kind, 0.0, rail_x2, y)
    canvas.rect("met1", rail_x1, taps[0], rail_x2, taps[-1])
    middle = (taps[0] + taps[-1]) / 2
    canvas.port("met1", frame.source, rail_x1, middle - RAIL / 2, rail_x2, middle + RAIL / 2)

    # join each net's buses by a met3 track over the rows' left ends
    for net, x in frame.tracks.items():
        low = min(pieces[net]) - TRACK / 2
        high = max(max(pieces[net]) + TRACK / 2, low + TRACK_LEAST)
        canvas.rect("met3", x - TRACK / 2, low, x + TRACK / 2, high)
        for y in pieces[net]:
            via2(canvas, x, y)
        canvas.port("met3", net, x - TRACK / 2, high - TRACK, x + TRACK / 2, high)

    # put the pfets and their taps in one n-well
    if kind == "pfet":
        half = TAP_WIDTH / 2
        canvas.rect("nwell", -WELL_MARGIN, taps[0] - half - WELL_MARGIN,
                    rail_x2 + WELL_MARGIN, taps[-1] + half + WELL_MARGIN)
    return frame.rows


def mirror_array(layout, name, kind, families, ports, width=ROW_WIDTH):
    canvas = Canvas(layout, name)
    draw_array(canvas, kind, families, ports, width)
    return canvas.cell
