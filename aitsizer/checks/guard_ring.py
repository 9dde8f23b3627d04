"""Input-well guard ring check"""

import gzip
import sys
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


class LayoutReadError(ValueError):
    pass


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


def check_well(well, gates, layers, dbu):
    """Failures of one input well"""
    failures = []
    well_region = db.Region(well)

    # Tap ring
    tap = merged(layers["tap"] & layers["nsdm"] & well_region)
    if tap.is_empty():
        return ["no tap ring (tap with nsdm) in the well"]
    tap_loop, reason = find_loop(tap, gates)
    if tap_loop is None:
        failures.append(describe("tap", reason, dbu))
        tap_over = tap
    else:
        tap_over = db.Region(tap_loop)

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


def inspect(gds_path):
    """Failures of the layout as a whole and of each input well by name"""
    layout = read_layout(gds_path)
    tops = layout.top_cells()
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return [f"{len(tops)} top cells ({names}); expected one"], []
    top = tops[0]
    dbu = layout.dbu
    layers = {name: shapes(layout, top, name)
              for name in ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                           "nsdm", "psdm", "lvtn")}

    # Gates of pfet_01v8_lvt devices
    gates = merged(layers["poly"] & layers["diff"] & layers["nwell"]
                   & layers["psdm"] & layers["lvtn"])

    wells = []
    for well in sorted(layers["nwell"].each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        inside = gates & db.Region(well)
        if inside.is_empty():
            continue
        name = f"n-well at {um_box(well.bbox(), dbu)}"
        wells.append((name, check_well(well, inside, layers, dbu)))
    return [], wells


def check(gds_path):
    problems, wells = inspect(gds_path)
    if not problems and not wells:
        print(f"note: {Path(gds_path).name}: no input well (no n-well holds a pfet_01v8_lvt gate)")
    return problems + [f"{name}: {failure}" for name, failures in wells for failure in failures]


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
            problems, wells = inspect(gds_path)
        except Exception as error:
            print(f"FAIL: {label}: {error}")
            failed += 1
            continue

        for problem in problems:
            print(f"FAIL: {label}: {problem}")
            failed += 1
        if not problems and not wells:
            print(f"note: {label}: no input well (no n-well holds a pfet_01v8_lvt gate)")
        for name, failures in wells:
            if not failures:
                print(f"ok: {label} {name} closed by its tap ring")
            for failure in failures:
                print(f"FAIL: {label} {name}: {failure}")
                failed += 1

    print(f"guard ring: {len(argv)} file(s), {failed} failure(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
