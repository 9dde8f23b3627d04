"""Input-well guard ring check"""

import gzip
import sys
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from aitsizer.kit import LAYERS

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"
SIDES = ("left", "bottom", "right", "top")

# Licons and mcons per um of each ring side, at least two on a side. A licon on
# n-tap is about 185 ohm, so at nanoampere leakage one would hold the well. The
# density keeps a side at one potential along its length when the well takes
# injected current (latch-up). With cuts spread at one per um, no point of the tap
# (120 ohm/sq, 0.41 um wide) is more than 150 ohm from a licon, and no point of the
# li1 strap (12.8 ohm/sq) more than 20 ohm from an mcon. The drawn ring has about
# three per um.
CUTS_PER_UM = 1
LEAST_CUTS = 2
USAGE = "usage: python -m aitsizer.checks.guard_ring GDS [GDS ...]"

# Input ports by top cell, where a cell not listed has INP and INN. bd_pair is
# driven on its bulks, so its input wells are tapped to BA and BB.
DEFAULT_INPUTS = ("INP", "INN")
INPUT_PORTS = {"bd_pair": ("BA", "BB"), "cmim": (), "nfet_unit": (), "pmirror": (), "nmirror": ()}

# Conductors from the n-tap up to met4, each joined to the next
STACK = ("ntap", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
LABELLED = ("li1", "met1", "met2", "met3", "met4")


class LayoutReadError(ValueError):
    pass


@dataclass
class Inspection:
    """Findings on one GDS.

    wells holds (name, input net, failures) of each input well. An n-well with
    pfet_01v8_lvt gates whose tap net is unknown is listed there too, with None as
    its net. others holds (name, nets) of the wells with such gates tapped to
    other nets.
    """

    cell: str
    inputs: tuple
    problems: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    others: list = field(default_factory=list)

    def failures(self):
        return self.problems + [f"{name}: {failure}"
                                for name, _, failures in self.wells for failure in failures]


def read_layout(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")

    # Reject anything that does not open as GDS, because the reader also takes
    # other formats and a garbled file must never parse as an empty layout.
    with path.open("rb") as stream:
        head = stream.read(4)
    if head[:2] == GZIP_MAGIC:
        try:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
        except (OSError, EOFError) as error:
            raise LayoutReadError(f"{path}: unreadable gzip stream ({error})") from error
    if head != GDS_HEADER:
        raise LayoutReadError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutReadError(f"{path}: unreadable GDS ({error})") from error

    if not layout.top_cells():
        raise LayoutReadError(f"{path}: GDS has no top cell")
    return layout


def merged(region):
    # Keep shapes that meet only at a corner point apart, because the default
    # merge joins them and a ring closed through a single point is open.
    region.min_coherence = True
    return region.merged()


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return merged(db.Region(top.begin_shapes_rec(index)))


def tap_nets(layout, top):
    """N-tap of each labelled net with the names on it, as (region, names) pairs"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name, key=None):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[key or name]), name)

    conductors = {name: drawn(name) for name in STACK if name not in ("ntap", "via3")}
    conductors["ntap"] = drawn("tap") & drawn("nsdm")
    l2n.register(conductors["ntap"], "ntap")

    # Leave out via3 over capm, because it lands on the MIM top plate, not on met3
    conductors["via3"] = drawn("via3_drawn", "via3") - drawn("capm")
    l2n.register(conductors["via3"], "via3")

    # Connect the stack and its labels
    for name in STACK:
        l2n.connect(conductors[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    text_layers = []
    for metal in LABELLED:
        for key in (f"{metal}_label", f"{metal}_pin"):
            if key in LAYERS:
                texts = l2n.make_text_layer(layout.layer(*LAYERS[key]), f"{key}_text")
                l2n.connect(conductors[metal], texts)
                text_layers.append(l2n.layer_by_name(f"{key}_text"))
    l2n.extract_netlist()

    # Collect every label on each net that reaches an n-tap, since the net's own
    # name keeps only one when several labels short two nets
    nets = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net() if circuit else ():
        taps = l2n.shapes_of_net(net, conductors["ntap"], True)
        if taps.is_empty():
            continue
        found = db.Shapes()
        for texts in text_layers:
            l2n.shapes_of_net(net, texts, True, found)
        names = {shape.text.string for shape in found.each() if shape.is_text()}
        if names:
            nets.append((taps, names))
    return nets


def names_on(nets, region):
    names = set()
    for taps, labels in nets:
        if not taps.interacting(region).is_empty():
            names |= labels
    return names


def um(value, dbu):
    # Round from integer units, because float formatting rounds 3.925 down
    rounded = (Decimal(value) * Decimal(str(dbu))).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)
    return f"{abs(rounded) if rounded == 0 else rounded}"


def um_box(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)})"
            f"-({um(box.right, dbu)}, {um(box.top, dbu)})")


def filled(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def find_loop(candidates, gates):
    """Closed loop that holds every gate, else the reason none does"""
    loops = [polygon for polygon in candidates.each() if polygon.holes() > 0]
    if not loops:
        return None, "open"

    # Report the loop that leaves the fewest gates outside its outer edge
    outside = None
    for polygon in loops:
        left_out = gates.not_inside(filled(polygon))
        if left_out.is_empty():
            return polygon, None
        if outside is None or left_out.count() < outside.count():
            outside = left_out
    return None, outside


def describe(layer, reason, dbu):
    if isinstance(reason, str):
        return f"{layer} ring {reason}"
    boxes = [um_box(polygon.bbox(), dbu) for polygon in reason.each()]
    return f"{layer} ring leaves the gate at {boxes[0]} outside" + (
        f" (and {len(boxes) - 1} more)" if len(boxes) > 1 else "")


def side_counts(cuts, inner):
    """Cuts on each straight side of a ring, judged by centre against its inner box"""
    counts = dict.fromkeys(SIDES, 0)
    for cut in cuts.each():
        centre = cut.bbox().center()
        beside_x = inner.left <= centre.x <= inner.right
        beside_y = inner.bottom <= centre.y <= inner.top
        if centre.x < inner.left and beside_y:
            counts["left"] += 1
        if centre.x > inner.right and beside_y:
            counts["right"] += 1
        if centre.y < inner.bottom and beside_x:
            counts["bottom"] += 1
        if centre.y > inner.top and beside_x:
            counts["top"] += 1
    return counts


def least_cuts(length, dbu):
    return max(LEAST_CUTS, int(Decimal(length) * Decimal(str(dbu)) * CUTS_PER_UM))


def cut_failures(cuts, lower, upper, inner, dbu, cut_name, ring_name):
    """Sides short of cuts that lie inside both loops they join"""
    failures = []
    counts = side_counts(cuts.inside(db.Region(lower)).inside(db.Region(upper)), inner)
    lengths = {"left": inner.height(), "bottom": inner.width(),
               "right": inner.height(), "top": inner.width()}
    for side in SIDES:
        count = counts[side]
        least = least_cuts(lengths[side], dbu)
        if count == 0:
            failures.append(f"no {cut_name} on the {side} side of the {ring_name} ring")
        elif count < least:
            failures.append(f"too few {cut_name}s on the {side} side of the {ring_name} ring: "
                            f"{count}, at least {least} for {um(lengths[side], dbu)} um")
    return failures


def check_well(tap, gates, layers, dbu, net, nets):
    """Failures of one input well, whose n-tap is tap and whose input is net"""
    failures = []

    # Tap ring on the input net
    tap_loop, reason = find_loop(tap, gates)
    if tap_loop is None:
        failures.append(describe("tap", reason, dbu))
        tap_over = tap
    else:
        tap_over = db.Region(tap_loop)
        if net not in names_on(nets, tap_over):
            failures.append(f"tap ring is not wired to {net}")

    # Li1 over the tap ring
    li1 = layers["li1"].overlapping(tap_over)
    li1_loop = None
    if li1.is_empty():
        failures.append("no li1 over the tap ring")
        li1_over = li1
    else:
        li1_loop, reason = find_loop(li1, gates)
        if li1_loop is None:
            failures.append(describe("li1", reason, dbu))
            li1_over = li1
        else:
            li1_over = db.Region(li1_loop)

    # Met1 over the li1 ring
    met1 = layers["met1"].overlapping(li1_over) if not li1_over.is_empty() else db.Region()
    met1_loop = None
    if met1.is_empty():
        failures.append("no met1 over the li1 ring")
    else:
        met1_loop, reason = find_loop(met1, gates)
        if met1_loop is None:
            failures.append(describe("met1", reason, dbu))

    # Cuts on each side, counted where they join two closed loops
    if tap_loop is not None and li1_loop is not None:
        inner = (filled(tap_loop) - db.Region(tap_loop)).bbox()
        failures += cut_failures(layers["licon"], tap_loop, li1_loop, inner, dbu, "licon", "tap")
        if met1_loop is not None:
            failures += cut_failures(layers["mcon"], li1_loop, met1_loop, inner, dbu, "mcon", "li1")
    return failures


def judge_well(well, gates, layers, dbu, inputs, nets):
    """Input net and failures of a well, or its other nets when it is no input well"""
    well_region = db.Region(well)
    tap = merged(layers["tap"] & layers["nsdm"] & well_region)
    names = set()
    for piece in tap.each():
        names |= names_on(nets, db.Region(piece))
    on_inputs = [port for port in inputs if port in names]

    # Set aside wells off the input nets, failing those whose net is unknown
    inside = gates & well_region
    if not on_inputs:
        if inside.is_empty():
            return None, None, []
        if tap.is_empty():
            return None, None, ["no tap ring (tap with nsdm) in the well"]
        if not names:
            return None, None, ["n-tap on no labelled net, so the well may be an input well"]
        return None, sorted(names), []

    # Hold every tap of an input well to its one net
    if len(names) > 1:
        return None, None, [f"n-tap joins {' and '.join(sorted(names))}"]
    net = on_inputs[0]
    return net, None, check_well(tap, inside, layers, dbu, net, nets)


def inspect(gds_path, inputs=None):
    """Findings of the layout, with the input ports named by its top cell unless inputs is given"""
    layout = read_layout(gds_path)
    tops = layout.top_cells()
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return Inspection("", (), problems=[f"{len(tops)} top cells ({names}); expected one"])
    top = tops[0]
    dbu = layout.dbu
    if inputs is None:
        inputs = INPUT_PORTS.get(top.name, DEFAULT_INPUTS)
    inspection = Inspection(top.name, tuple(inputs))

    # Flatten so that a net drawn inside a subcell is a net of the top cell
    layout.flatten(top.cell_index(), -1, True)
    layers = {name: shapes(layout, top, name)
              for name in ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                           "nsdm", "psdm", "lvtn")}
    nets = tap_nets(layout, top)

    # Gates of pfet_01v8_lvt devices
    gates = merged(layers["poly"] & layers["diff"] & layers["nwell"]
                   & layers["psdm"] & layers["lvtn"])

    # Judge each well
    for well in sorted(layers["nwell"].each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        name = f"n-well at {um_box(well.bbox(), dbu)}"
        net, others, failures = judge_well(well, gates, layers, dbu, inspection.inputs, nets)
        if others:
            inspection.others.append((name, others))
        elif net or failures:
            inspection.wells.append((name, net, failures))

    # Count the input ports that have a well
    found = {net for _, net, _ in inspection.wells if net}
    missing = [port for port in inspection.inputs if port not in found]
    if missing:
        inspection.problems.append(
            f"{len(inspection.inputs) - len(missing)} of {len(inspection.inputs)} input ports "
            f"have an input well, none on {', '.join(missing)}")
    return inspection


def notes(label, inspection):
    lines = [f"note: {label} {name} is tapped to {', '.join(nets)}, not an input"
             for name, nets in inspection.others]
    if inspection.cell and not inspection.inputs:
        lines.append(f"note: {label}: {inspection.cell} has no input port, so no input well")
    return lines


def check(gds_path, inputs=None):
    inspection = inspect(gds_path, inputs)
    for line in notes(Path(gds_path).name, inspection):
        print(line)
    return inspection.failures()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    if argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0

    failed = 0
    for gds_path in argv:
        label = Path(gds_path).name

        # Count any error as a failure and go on to the next file
        try:
            inspection = inspect(gds_path)
        except Exception as error:
            print(f"FAIL: {label}: {error}")
            failed += 1
            continue

        for line in notes(label, inspection):
            print(line)
        for problem in inspection.problems:
            print(f"FAIL: {label}: {problem}")
            failed += 1
        for name, net, failures in inspection.wells:
            if not failures:
                print(f"ok: {label} {name} closed by its tap ring on {net}")
            for failure in failures:
                print(f"FAIL: {label} {name}: {failure}")
                failed += 1

    print(f"guard ring: {len(argv)} file(s), {failed} failure(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
