"""Wiring capacitance of ota_mmzcc's cells"""

import argparse
import json
import re
import sys
from collections import defaultdict
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from aitsizer.designs import PORTS, ota_sizes
from aitsizer.kit import RULES
from aitsizer.layout.cells import (MIDDLE_STRAPS, STRAP, STRAP_EDGE, STRAP_PITCH, FetSize, Plan,
                                   column_nets, island_roles, island_width, pair_row_width, pair_rows)
from aitsizer.layout.draw import VIA1_REACH, snap
from aitsizer.layout.mirror import (BREAK, BUS_END, BUS_PITCH, FIRST_BUS, TRACK, TRACK_LEAST,
                                    TRACK_PITCH, TRACK_START, _bus_rank, drop, lift, ota_families,
                                    plan_array)
from aitsizer.layout.primitives import HEAD, HEAD_GAP, SD_GAP, TAP_WIDTH

GROUND = "0"
CELLS = ("bd_pair", "pmirror", "nmirror")
# Extracted nets that are AC ground: the rails and the substrate, which the floorplan
# ties to VSS
GROUNDS = {"VSS", "VDD", "untied_substrate"}
# bd_pair's ports on the amplifier's nets
PAIR_NETS = {"S": "S", "DA": "X", "DB": "Y", "G": "G", "BA": "INP", "BB": "INN"}
NODES = ("X", "Y", "S", "Z", "G", "OUT", "PB")
COUPLINGS = (("X", "Y"), ("X", "OUT"), ("X", "S"), ("Y", "S"))
# The input wells to the substrate and to each other are the model's cwell, not wiring
WELLS = {("INN", "INP"), (GROUND, "INN"), (GROUND, "INP")}

# Magic's sidewall capacitance falls as 1 / (spacing + offset). A column's met1 and li1
# stand L + 0.04 um and L + 0.13 um from the next column, with offsets of 0.25 and 0.14 um.
COLUMN_OFFSET = 0.28
# The fringe from a contact column onto the gate beside it grows with L as L / (L + 0.75 um),
# as signoff extract of nfet_unit (W 2 um, 4 fingers) at L of 0.5, 1 and 2 um shows (2026-12-25)
GATE_FRINGE = 0.75
# Gate poly past the diffusion: the end cap below it, and the pad run above it
GATE_OVERHANG = RULES["poly_endcap"] + HEAD_GAP + HEAD

# Wiring measures, each in um, um2 or a count
MEASURES = {
    "gate_edge": "um of gate edge beside a contact column, W L / (L + 0.75 um) a side",
    "column_gap": "W / (L + 0.28 um) for two columns of different nets across one gate",
    "column_drop": "um of contact column run from the diffusion to its met2 bus",
    "drop_gap": "um of two column runs side by side below the diffusion, over (L + 0.28 um)",
    "ring_side": "um of end column beside an island's tap ring",
    "crossing": "met1 columns under a met2 bus of another net",
    "gate_poly": "um2 of gate poly past the diffusion, the pad bar included",
    "bus_side": "um of met2 bus side with no bus beside it, by the share left free",
    "bus_gap": "um of two met2 buses side by side at 0.6 um pitch",
    "track": "um of met3 track or strap",
    "track_gap": "um of two met3 tracks side by side",
    "track_crossing": "met3 tracks over a met2 bus or a tap strip of another net",
}

# F a unit of each measure, fitted on the design's sizes by `python -m aitsizer.size.parasitics
# fit designs/ota_mmzcc/sizes.json build/extracted` after `signoff extract signoff/ota_mmzcc.toml
# bd_pair pmirror nmirror` (2026-12-25). tests/fixtures/parasitics_design.json holds that extraction.
COEFFICIENTS = {
    "gate_edge": 1.1684e-16,
    "column_gap": 3.8486e-17,
    "column_drop": 4.2392e-16,
    "drop_gap": 3.1631e-17,
    "ring_side": 9.1451e-17,
    "crossing": 6.1033e-17,
    "gate_poly": 4.8353e-16,
    "bus_side": 4.2251e-17,
    "bus_gap": 8.4891e-17,
    "track": 5.3108e-17,
    "track_gap": 1.0224e-16,
    "track_crossing": 1.2688e-16,
}
TOLERANCE = 0.20
FIGURES = NODES + tuple("-".join(coupling) for coupling in COUPLINGS)


def _pair(a, b):
    return (a, b) if a <= b else (b, a)


class Tally:
    """Measures of each pair of nets of one cell"""

    def __init__(self):
        self.pairs = defaultdict(lambda: dict.fromkeys(MEASURES, 0.0))

    def add(self, a, b, measure, amount):
        if a != b and amount:
            self.pairs[_pair(a, b)][measure] += amount

    def freeze(self):
        return {pair: dict(values) for pair, values in self.pairs.items()}


def _strip(tally, gate, columns, active, width, length, under):
    """Gates and contact columns of one diffusion strip.

    columns holds (net, drop) for each column from left to right, drop being its run
    in um from the diffusion to its bus or tap, and active a flag for each gate.
    """
    for index, on in enumerate(active):
        left, right = columns[index][0], columns[index + 1][0]
        if on:
            reach = width * length / (length + GATE_FRINGE)
            tally.add(gate, left, "gate_edge", reach)
            tally.add(gate, right, "gate_edge", reach)
        _gap(tally, columns[index], columns[index + 1], width, length)
    for net, drop in columns:
        tally.add(net, under, "column_drop", drop)


def _gap(tally, left, right, width, spacing):
    """Two neighbouring columns, spacing being the gate length or a diffusion break"""
    tally.add(left[0], right[0], "column_gap", width / (spacing + COLUMN_OFFSET))
    tally.add(left[0], right[0], "drop_gap", min(left[1], right[1]) / (spacing + COLUMN_OFFSET))


def _gate_poly(count, length):
    return count * length * GATE_OVERHANG + max(count - 1, 0) * SD_GAP * HEAD


def _spans(low, high, pieces):
    """Lengths of [low, high] over each (start, stop, net) of pieces, the rest on ground"""
    covered = {}
    rest = high - low
    for start, stop, net in pieces:
        overlap = max(0.0, min(high, stop) - max(low, start))
        covered[net] = covered.get(net, 0.0) + overlap
        rest -= overlap
    covered[GROUND] = covered.get(GROUND, 0.0) + max(rest, 0.0)
    return covered


def _overlap(a, b):
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def _buses(tally, rails, length):
    """met2 buses stacked across a cell, each (net, y, {net below: um}).

    A bus couples to the nearest bus on each side, with weight 0.6 um over their
    pitch, and what a side leaves free of such a neighbour fringes down to the nets
    below it.
    """
    rails = sorted(rails, key=lambda rail: rail[1])
    for index, (net, y, under) in enumerate(rails):
        free = 0.0
        for step in (-1, 1):
            other = index + step
            weight = 0.0
            if 0 <= other < len(rails):
                weight = min(1.0, BUS_PITCH / abs(rails[other][1] - y))
                if step == 1:
                    tally.add(net, rails[other][0], "bus_gap", length * weight)
            free += 1.0 - weight
        for below, amount in under.items():
            tally.add(net, below, "bus_side", amount * free)


def pair_tally(size):
    """Measures of bd_pair at the size of M1A and M1B, as bd_pair() draws it"""
    r = RULES
    tally = Tally()
    width, length = size.finger_width, size.length
    rows = [(active, order) for active in pair_rows(size) for order in ("AB", "BA")]
    plans = {order: Plan.below(width, [f"D{order[0]}", "S", f"D{order[1]}"]) for order in ("AB", "BA")}
    plan = plans["AB"]
    well_bottom = plan.ring_bottom_y - TAP_WIDTH / 2 - r["nwell_tap"]
    well_top = plan.ring_top_y + TAP_WIDTH / 2 + r["nwell_tap"]
    pitch = snap(well_top - well_bottom + r["nwell_space"])
    cell_width = max(pair_row_width(size, active) for active, _ in rows)
    gate_y = width + HEAD_GAP + HEAD / 2

    # count the islands and columns of each row
    rails = []
    for index, (active, order) in enumerate(rows):
        dy = snap(index * pitch - well_bottom)
        plan = plans[order]
        span = island_width(size, active)
        x_left = snap((cell_width - pair_row_width(size, active)) / 2)
        wells = []
        for device in order:
            wells.append((x_left, x_left + span, "B" + device))
            x_left = snap(x_left + span + r["nwell_space"])
        rank = {net: position for position, net in enumerate(plan.bus_y)}
        for device, (_, _, bulk) in zip(order, wells):
            nets = column_nets(active, "D" + device)
            columns = [(net, -plan.bus_y[net]) for net in nets]
            roles = [role == "active" for role in island_roles(active)]
            _strip(tally, "G", columns, roles, width, length, bulk)
            tally.add(nets[0], bulk, "ring_side", 2 * width)
            tally.add("G", bulk, "gate_poly", _gate_poly(active, length))
            # count the dummies' poly past the diffusion, which is on S
            tally.add("S", bulk, "gate_poly", 2 * _gate_poly(1, length))
            for net in nets:
                for other, position in rank.items():
                    if position < rank[net]:
                        tally.add(net, other, "crossing", 1)

        # add the buses over the two wells, and the middle p-tap strip under each of them
        bulk_y = {order[1]: plan.ring_bottom_y, order[0]: plan.ring_top_y}
        row_rails = list(plan.bus_y.items()) + [("G", gate_y)]
        row_rails += [("B" + device, y) for device, y in bulk_y.items()]
        under = _spans(0.0, cell_width, wells)
        for net, y in row_rails:
            rails.append((net, snap(dy + y), under))
            tally.add(net, GROUND, "crossing", 1)
    _buses(tally, rails, cell_width)

    # add the met3 straps, the drains at the edges and the rest side by side over the middle
    middle = snap(cell_width / 2)
    first = middle - (len(MIDDLE_STRAPS) - 1) * STRAP_PITCH / 2
    straps = {"DA": STRAP_EDGE + STRAP / 2, "DB": cell_width - STRAP_EDGE - STRAP / 2}
    straps.update({net: first + index * STRAP_PITCH for index, net in enumerate(MIDDLE_STRAPS)})
    reach = r["via2"] / 2 + r["met3_via2"]
    spans = {}
    for net in straps:
        own = [y for rail, y, _ in rails if rail == net]
        spans[net] = (min(own) - reach, max(own) + reach)
        tally.add(net, GROUND, "track", spans[net][1] - spans[net][0])
        for rail, y, _ in rails:
            if spans[net][0] <= y <= spans[net][1]:
                tally.add(net, rail, "track_crossing", 1)
    for net_a, net_b in zip(MIDDLE_STRAPS, MIDDLE_STRAPS[1:]):
        tally.add(net_a, net_b, "track_gap", _overlap(spans[net_a], spans[net_b]))
    return {_pair(PAIR_NETS.get(a, a), PAIR_NETS.get(b, b)): values
            for (a, b), values in tally.freeze().items()}


def mirror_tally(kind, fets, ports):
    """Measures of a mirror array, as draw_array() lays it out"""
    families = ota_families(kind, fets)
    rows = plan_array(families)
    source = families[0].source
    nets = [net for net in ports if net != source]
    bus_end = max(max(row.width for row in rows), TRACK_START + len(nets) * TRACK_PITCH) + BUS_END
    tally = Tally()

    def ground(net):
        return GROUND if net == source else net

    # stack the rows from the bottom tap strip up
    taps = [0.0]
    rails = []
    for row in rows:
        family = row.family
        width, length, gate = family.finger_width, family.length, family.gate
        drains = sorted(row.drain_nets, key=_bus_rank)
        y0 = snap(taps[-1] + lift(len(drains)))
        bus_y = {net: snap(y0 + FIRST_BUS - index * BUS_PITCH) for index, net in enumerate(drains)}
        rank = {net: index for index, net in enumerate(drains)}

        # count fingers and columns strip by strip, with 0.27 um between columns at a break
        drops = {net: y0 - y + VIA1_REACH for net, y in bus_y.items()}
        drops[GROUND] = y0 - taps[-1]
        previous = None
        for first, last in row.strips:
            part = row.fingers[first:last + 1]
            strip_nets = [ground(part[0].left)] + [ground(finger.right) for finger in part]
            columns = [(net, drops[net]) for net in strip_nets]
            active = [finger.device is not None for finger in part]
            _strip(tally, gate, columns, active, width, length, GROUND)
            tally.add(gate, GROUND, "gate_poly", _gate_poly(sum(active), length))
            if previous is not None:
                _gap(tally, previous, columns[0], width, BREAK)
            previous = columns[-1]
            for net in strip_nets:
                if net == GROUND:
                    for other in drains:
                        tally.add(GROUND, other, "crossing", 1)
                    continue
                for other in drains:
                    if rank[other] < rank[net]:
                        tally.add(net, other, "crossing", 1)

        # add the drain buses below the row and the gate bus over its poly bar
        gate_y = y0 + width + HEAD_GAP + HEAD / 2
        for net, y in list(bus_y.items()) + [(gate, gate_y)]:
            rails.append((net, y, {GROUND: bus_end}))
        taps.append(snap(y0 + drop(width)))
    _buses(tally, rails, bus_end)

    # add the met3 tracks over the rows' left ends
    pieces = defaultdict(list)
    for net, y, _ in rails:
        pieces[net].append(y)
    spans = {}
    for net in nets:
        if not pieces[net]:
            raise ValueError(f"port {net} has no device in the {kind} array")
        low = min(pieces[net]) - TRACK / 2
        high = max(max(pieces[net]) + TRACK / 2, low + TRACK_LEAST)
        spans[net] = (low, high)
        tally.add(net, GROUND, "track", high - low)
        for other, y, _ in rails:
            if other != net and low <= y <= high:
                tally.add(net, other, "track_crossing", 1)
        tally.add(net, GROUND, "track_crossing", sum(low <= y <= high for y in taps))
    for net_a, net_b in zip(nets, nets[1:]):
        tally.add(net_a, net_b, "track_gap", _overlap(spans[net_a], spans[net_b]))
    return tally.freeze()


def _key(fets):
    return tuple(sorted((name, size.finger_width, size.fingers, size.length)
                        for name, size in fets.items()))


@lru_cache(maxsize=256)
def _tallies(key):
    fets = {name: FetSize(width, fingers, length) for name, width, fingers, length in key}
    ports = {cell: [name for name, _ in PORTS[cell]] for cell in ("pmirror", "nmirror")}
    return {"bd_pair": pair_tally(fets["M1A"]),
            "pmirror": mirror_tally("pfet", fets, ports["pmirror"]),
            "nmirror": mirror_tally("nfet", fets, ports["nmirror"])}


def tallies(entry):
    """Measures of every pair of nets of each cell, at the sizes of ota_mmzcc"""
    fets, _ = ota_sizes(entry)
    return _tallies(_key(fets))


def predict(entry, coefficients=None):
    """Wiring capacitance (F) of each pair of nets of each cell"""
    coefficients = COEFFICIENTS if coefficients is None else coefficients
    return {cell: {pair: sum(coefficients[name] * amount for name, amount in values.items())
                   for pair, values in pairs.items() if pair not in WELLS}
            for cell, pairs in tallies(entry).items()}


def lump(cells):
    """Each node's capacitance to ground and the four couplings, from each cell's pairs.

    A coupling that the model does not keep as a capacitor between two nodes, to a
    driven input or to another node, counts whole on each of its nodes.
    """
    kept = {_pair(*coupling): "-".join(coupling) for coupling in COUPLINGS}
    figures = dict.fromkeys(NODES + tuple(kept.values()), 0.0)
    for pairs in cells.values():
        for pair, value in pairs.items():
            if pair in WELLS:
                continue
            if pair in kept:
                figures[kept[pair]] += value
                continue
            for net in pair:
                if net in NODES:
                    figures[net] += value
    return figures


def allowances(entry):
    """Wiring capacitance (F) of each node of the small-signal model at the sizes of
    ota_mmzcc: X, Y, S, Z, G, OUT and PB to ground, and the couplings X-Y, X-OUT, X-S
    and Y-S"""
    return lump(predict(entry))


# Extracted netlists

LABELLED = re.compile(r"^(\w+?)__label\d+x[nt]\d+$")


def read_extracted(path, cell):
    """Wiring capacitance (F) between each pair of nets of an extracted netlist, summed
    over the pieces of each net, on the amplifier's net names with every ground as GROUND"""
    path = Path(path)
    known = {name for name, _ in PORTS[cell]} | GROUNDS
    text = path.read_text()
    if f".subckt {cell} " not in text:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    pairs = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: cannot read the capacitor '{line}'") from None
        if not np.isfinite(value) or value < 0 or len(fields) != 4:
            raise ValueError(f"{path}:{number}: cannot read the capacitor '{line}'")
        nets = []
        for name in fields[1:3]:
            match = LABELLED.match(name)
            net = match.group(1) if match else name
            if net not in known:
                raise ValueError(f"{path}:{number}: net {name} is no port of {cell}")
            net = GROUND if net in GROUNDS else net
            nets.append(PAIR_NETS.get(net, net) if cell == "bd_pair" else net)
        if nets[0] != nets[1]:
            pairs[_pair(*nets)] += value
    if not pairs:
        raise ValueError(f"{path} holds no wiring capacitor")
    return dict(pairs)


def read_folder(folder):
    """Wiring capacitance of each cell in a folder of extracted netlists"""
    return {cell: read_extracted(Path(folder) / f"{cell}.spice", cell) for cell in CELLS}


# Fit and comparison

def fit(entry, extracted):
    """Coefficients (F a unit) that fit the pairs of an extraction at one sizing.

    Each pair is weighted by one over the square root of its capacitance in fF plus
    2 fF, so the large pairs lead without the small ones being ignored.
    """
    measured = tallies(entry)
    rows, values = [], []
    for cell in CELLS:
        for pair in set(measured[cell]) | set(extracted[cell]):
            if pair in WELLS:
                continue
            amounts = measured[cell].get(pair, {})
            rows.append([amounts.get(name, 0.0) for name in MEASURES])
            values.append(extracted[cell].get(pair, 0.0))
    matrix, values = np.array(rows), np.array(values)
    weight = 1.0 / np.sqrt(values * 1e15 + 2.0)
    solution, _ = nnls(matrix * weight[:, None], values * weight)
    return dict(zip(MEASURES, (float(value) for value in solution)))


def compare(model, extracted):
    """Rows of (figure, model, extraction, relative error), worst first"""
    missing = [name for name in extracted if name not in model]
    if missing:
        raise ValueError(f"the model gives no {', '.join(missing)}")
    rows = []
    for name, value in extracted.items():
        if not value > 0:
            raise ValueError(f"the extraction gives {name} as {value}, not a capacitance")
        rows.append((name, model[name], value, (model[name] - value) / value))
    return sorted(rows, key=lambda row: -abs(row[3]))


def check(model, extracted, tolerance=TOLERANCE):
    """Worst relative error of the model against an extraction; fails past tolerance"""
    rows = compare(model, extracted)
    name, _, _, error = rows[0]
    if abs(error) > tolerance:
        raise ValueError(f"{name} is {error:+.1%} off the extraction, past {tolerance:.0%}")
    return rows


def table(rows):
    lines = [f"{'figure':<7} {'model fF':>9} {'extracted fF':>13} {'error':>7}"]
    for name, model, extracted, error in sorted(rows, key=lambda row: list(FIGURES).index(row[0])):
        lines.append(f"{name:<7} {model * 1e15:9.2f} {extracted * 1e15:13.2f} {error:+7.1%}")
    return "\n".join(lines)


# Fixtures: sizes and an extraction's pairs in one file

def write_fixture(path, entry, folder, made_by):
    cells = read_folder(folder)
    data = {
        "made_by": made_by,
        "sizes": {"cell": "ota_mmzcc", "devices": entry["devices"], "cc": entry.get("cc", {})},
        "extracted_fF": {cell: {"-".join(pair): round(value * 1e15, 4)
                                for pair, value in sorted(pairs.items())}
                         for cell, pairs in cells.items()},
        "figures_fF": {name: round(value * 1e15, 4) for name, value in lump(cells).items()},
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return data


def read_fixture(path):
    data = json.loads(Path(path).read_text())
    cells = {}
    for cell in CELLS:
        pairs = data["extracted_fF"][cell]
        cells[cell] = {tuple(key.split("-")): value * 1e-15 for key, value in pairs.items()}
    return data["sizes"], cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aitsizer.size.parasitics")
    parser.add_argument("step", choices=("compare", "fit", "fixture"))
    parser.add_argument("sizes", help="sizes.json of ota_mmzcc")
    parser.add_argument("extracted", help="folder of the extracted bd_pair, pmirror and nmirror")
    parser.add_argument("--out", help="fixture: file to write")
    parser.add_argument("--made-by", default="", help="fixture: the commands that made it")
    args = parser.parse_args(argv)
    entry = json.loads(Path(args.sizes).read_text())
    cells = read_folder(args.extracted)
    if args.step == "fit":
        for name, value in fit(entry, cells).items():
            print(f"    \"{name}\": {value:.4e},")
        return 0
    if args.step == "fixture":
        write_fixture(args.out, entry, args.extracted, args.made_by)
        print(f"fixture: {args.out}")
        return 0
    rows = compare(allowances(entry), lump(cells))
    print(table(rows))
    name, _, _, error = rows[0]
    print(f"worst: {name} {error:+.1%}")
    try:
        check(allowances(entry), lump(cells))
    except ValueError as failure:
        print(f"FAIL: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
