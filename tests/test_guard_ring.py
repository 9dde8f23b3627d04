"""Guard ring check tests"""

import random
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as db
import pytest

from aitsizer.checks import guard_ring
from aitsizer.kit import LAYERS
from aitsizer.layout.cells import FetSize, bd_pair
from aitsizer.layout.draw import Canvas
from aitsizer.layout.primitives import tap_ring

TAP_WIDTH = 0.41
STRAP_WIDTH = 0.33
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
WELL_PAST_TAP = 0.18
DEVICE_CLEARANCE = 0.35
GAP = 0.30
LABEL_STEP = 0.10
# One input port, so that a single well is a whole block
ONE_INPUT = ("INP",)


def nm(value_um):
    return int(round(value_um * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def insert(layout, cell, name, shape):
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)


def label(layout, cell, metal, text, x, y):
    insert(layout, cell, f"{metal}_label", db.Text(text, db.Trans(nm(x), nm(y))))


def frame(outer, start, stop):
    """Rectangular ring between two offsets in from an outer box"""
    x1, y1, x2, y2 = outer
    return (db.Region(box(x1 + start, y1 + start, x2 - start, y2 - start))
            - db.Region(box(x1 + stop, y1 + stop, x2 - stop, y2 - stop)))


def corner_frame(outer, start, stop):
    """The same ring as four strips whose left and top strips meet only at a point"""
    x1, y1, x2, y2 = outer
    return [box(x1 + start, y1 + start, x1 + stop, y2 - stop),
            box(x1 + stop, y1 + start, x2 - stop, y1 + stop),
            box(x2 - stop, y1 + start, x2 - start, y2 - stop),
            box(x1 + stop, y2 - stop, x2 - start, y2 - start)]


def name_of(well):
    # Round half up from the nm value, as the check does
    x1, y1, x2, y2 = (Decimal(nm(value)) / 1000 for value in well)
    x1, y1, x2, y2 = (value.quantize(Decimal("0.01"), rounding=ROUND_HALF_UP) for value in (x1, y1, x2, y2))
    return f"n-well at ({x1}, {y1})-({x2}, {y2})"


def draw_device(layout, cell, x, y, lvt=True):
    """Pfet with its gate centred at (x, y), and the diff box it spans"""
    diff = (x - 0.5, y - 0.21, x + 0.5, y + 0.21)
    insert(layout, cell, "diff", box(*diff))
    insert(layout, cell, "poly", box(x - 0.075, y - 0.34, x + 0.075, y + 0.34))
    insert(layout, cell, "psdm", box(diff[0] - 0.125, diff[1] - 0.125, diff[2] + 0.125, diff[3] + 0.125))
    if lvt:
        insert(layout, cell, "lvtn", box(diff[0] - 0.18, diff[1] - 0.18, diff[2] + 0.18, diff[3] + 0.18))
    return (diff[0], y - 0.34, diff[2], y + 0.34)


def ring_around(devices):
    """Tap ring outer box with room for devices centred at the given points"""
    margin = DEVICE_CLEARANCE + TAP_WIDTH
    return (min(x for x, _ in devices) - 0.5 - margin, min(y for _, y in devices) - 0.34 - margin,
            max(x for x, _ in devices) + 0.5 + margin, max(y for _, y in devices) + 0.34 + margin)


def cut_centres(start, stop, pitch):
    count = int((stop - start - CUT) // pitch) + 1
    first = start + (stop - start - (count - 1) * pitch) / 2
    return [round(first + index * pitch, 3) for index in range(count)]


def draw_cuts(layout, cell, name, outer, pitch, skip_side, keep_out):
    """Cuts along the straight run of each side, on the ring centreline"""
    x1, y1, x2, y2 = outer
    middle = TAP_WIDTH / 2
    half = CUT / 2
    centres = {
        "left": [(x1 + middle, y) for y in cut_centres(y1 + TAP_WIDTH, y2 - TAP_WIDTH, pitch)],
        "right": [(x2 - middle, y) for y in cut_centres(y1 + TAP_WIDTH, y2 - TAP_WIDTH, pitch)],
        "bottom": [(x, y1 + middle) for x in cut_centres(x1 + TAP_WIDTH, x2 - TAP_WIDTH, pitch)],
        "top": [(x, y2 - middle) for x in cut_centres(x1 + TAP_WIDTH, x2 - TAP_WIDTH, pitch)],
    }
    for side, points in centres.items():
        if side == skip_side:
            continue
        for x, y in points:
            cut = db.Region(box(x - half, y - half, x + half, y + half))
            if (cut & keep_out).is_empty():
                insert(layout, cell, name, cut)


def moved_left(outer, distance):
    x1, y1, x2, y2 = outer
    return (x1 - distance, y1, x2, y2)


def draw_well(layout, cell, devices, ring=None, gaps=(), bare=None, implant="nsdm",
              corners=(), licon_pitch=LICON_PITCH, moved=None, mcon_on="li1", nets=("INP",)):
    """N-well with pfet_01v8_lvt devices and an optional n-tap ring, returning the well box

    ring is the tap's outer box. gaps names the layers cut across the left side,
    corners the layers drawn as strips that meet at the top left only at a point,
    and bare maps licon or mcon to a side left without that cut. moved maps li1 or
    met1 to how far that loop's left side is drawn out past the tap, and mcon_on
    names the loop the mcons follow. nets are the labels on the met1 loop, placed
    along its bottom side from the left.
    """
    extents = [draw_device(layout, cell, x, y) for x, y in devices]
    spans = [(x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3) for x1, y1, x2, y2 in extents]
    bare = bare or {}
    moved = moved or {}

    if ring is not None:
        x1, y1, x2, y2 = ring
        middle = (y1 + y2) / 2
        gap = db.Region(box(x1 - 0.1, middle - GAP / 2, x1 + TAP_WIDTH + 0.1, middle + GAP / 2))
        strap_in = (TAP_WIDTH - STRAP_WIDTH) / 2
        outers = {name: moved_left(ring, moved.get(name, 0.0)) for name in ("li1", "met1")}

        # Ring layers, each with an optional gap on the left side
        bands = {
            "tap": (ring, 0, TAP_WIDTH),
            implant: (ring, -0.125, TAP_WIDTH + 0.125),
            "li1": (outers["li1"], strap_in, strap_in + STRAP_WIDTH),
            "met1": (outers["met1"], strap_in, strap_in + STRAP_WIDTH),
        }
        for name, (outer, start, stop) in bands.items():
            if name in corners:
                for strip in corner_frame(outer, start, stop):
                    insert(layout, cell, name, strip)
                continue
            region = frame(outer, start, stop)
            if name in gaps:
                region -= gap
            insert(layout, cell, name, region)

        # Contacts, none where the tap is cut away
        tap_gap = gap if "tap" in gaps else db.Region()
        draw_cuts(layout, cell, "licon", ring, licon_pitch, bare.get("licon"), tap_gap)
        draw_cuts(layout, cell, "mcon", outers[mcon_on], MCON_PITCH, bare.get("mcon"), tap_gap)

        # Net labels on met1
        for index, net in enumerate(nets):
            label(layout, cell, "met1", net, outers["met1"][0] + TAP_WIDTH / 2 + index * LABEL_STEP,
                  y1 + TAP_WIDTH / 2)
        reach = max(moved.values(), default=0.0) + WELL_PAST_TAP
        spans.append((x1 - reach, y1 - WELL_PAST_TAP, x2 + WELL_PAST_TAP, y2 + WELL_PAST_TAP))

    well = (min(span[0] for span in spans), min(span[1] for span in spans),
            max(span[2] for span in spans), max(span[3] for span in spans))
    insert(layout, cell, "nwell", box(*well))
    return well


def draw_column(layout, cell, ring, x, layers, cut=None, pitch=LICON_PITCH):
    """Strips centred at x along the left side's straight run, with an optional row of cuts"""
    _, y1, _, y2 = ring
    centres = cut_centres(y1 + TAP_WIDTH, y2 - TAP_WIDTH, pitch)
    bottom = centres[0] - CUT / 2 - 0.08
    top = centres[-1] + CUT / 2 + 0.08
    widths = {"tap": TAP_WIDTH, "nsdm": TAP_WIDTH + 0.25, "li1": STRAP_WIDTH}
    for name in layers:
        half = widths[name] / 2
        grow = 0.125 if name == "nsdm" else 0.0
        insert(layout, cell, name, box(x - half, bottom - grow, x + half, top + grow))
    if cut is not None:
        for y in centres:
            insert(layout, cell, cut, box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))


def draw_strip(layout, cell, x, bottom, top, net, devices=()):
    """N-tap strip at x from bottom to top, with li1, met1, cuts and a met1 label, in an
    n-well that also holds pfet_01v8_lvt devices, returning the well box"""
    extents = [draw_device(layout, cell, device_x, device_y) for device_x, device_y in devices]
    spans = [(x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3) for x1, y1, x2, y2 in extents]

    # Strip layers and cuts
    half = TAP_WIDTH / 2
    strap = STRAP_WIDTH / 2
    insert(layout, cell, "tap", box(x - half, bottom, x + half, top))
    insert(layout, cell, "nsdm", box(x - half - 0.125, bottom - 0.125, x + half + 0.125, top + 0.125))
    for name in ("li1", "met1"):
        insert(layout, cell, name, box(x - strap, bottom, x + strap, top))
    for name, pitch in (("licon", LICON_PITCH), ("mcon", MCON_PITCH)):
        for y in cut_centres(bottom, top, pitch):
            insert(layout, cell, name, box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
    label(layout, cell, "met1", net, x, (bottom + top) / 2)

    # Well around the strip and the devices
    spans.append((x - half - WELL_PAST_TAP, bottom - WELL_PAST_TAP, x + half + WELL_PAST_TAP, top + WELL_PAST_TAP))
    well = (min(span[0] for span in spans), min(span[1] for span in spans),
            max(span[2] for span in spans), max(span[3] for span in spans))
    insert(layout, cell, "nwell", box(*well))
    return well


def draw_inputs(layout, cell):
    """INP and INN wells, each closed by its ring, returning both well boxes"""
    return (draw_well(layout, cell, [(0, 0)], ring=ring_around([(0, 0)]), nets=("INP",)),
            draw_well(layout, cell, [(5.0, 0)], ring=ring_around([(5.0, 0)]), nets=("INN",)))


def union(first, second):
    return (min(first[0], second[0]), min(first[1], second[1]),
            max(first[2], second[2]), max(first[3], second[3]))


def new_layout(name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, path):
    layout.write(str(path))
    print(f"wrote {path.name}")
    return path


def checked(path, inputs=ONE_INPUT):
    failures = guard_ring.check(path, inputs)
    for failure in failures:
        print(f"  failure: {failure}")
    return failures


def test_closed_rings_pass(tmp_path):
    print("INP and INN wells, each closed by its ring")
    layout, top = new_layout()
    draw_inputs(layout, top)
    path = write(layout, tmp_path / "closed.gds")
    assert checked(path, inputs=None) == []
    assert guard_ring.main([str(path)]) == 0


def test_tap_gap_fails(tmp_path):
    print("gap across the tap on the left side")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), gaps=("tap",))
    failures = checked(write(layout, tmp_path / "tap_gap.gds"))
    assert failures == [f"{name_of(well)}: tap ring open"]


def test_met1_gap_fails(tmp_path):
    print("gap across met1 only")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), gaps=("met1",))
    failures = checked(write(layout, tmp_path / "met1_gap.gds"))
    assert failures == [f"{name_of(well)}: met1 ring open"]


def test_missing_ring_fails(tmp_path):
    print("device with no ring, so no well is tapped to INP")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)])
    failures = checked(write(layout, tmp_path / "no_ring.gds"))
    assert failures == ["0 of 1 input ports have an input well, none on INP",
                        f"{name_of(well)}: no tap ring (tap with nsdm) in the well"]


def test_two_devices_in_one_ring_pass(tmp_path):
    print("two devices inside one ring")
    layout, top = new_layout()
    devices = [(0, 0), (2.0, 0)]
    draw_well(layout, top, devices, ring=ring_around(devices))
    assert checked(write(layout, tmp_path / "pair.gds")) == []


def test_device_outside_ring_fails(tmp_path):
    print("second device in the well but outside the ring")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0), (4.0, 0)], ring=ring_around([(0, 0)]))
    failures = checked(write(layout, tmp_path / "outside.gds"))
    assert failures
    assert all(failure.startswith(name_of(well)) for failure in failures)
    assert any("tap ring leaves the gate at (3.93, -0.21)-(4.08, 0.21) outside" in failure
               for failure in failures)


def test_second_well_without_ring_named(tmp_path):
    print("two wells, only the first has a ring")
    layout, top = new_layout()
    first = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]))
    second = draw_well(layout, top, [(10.0, 0)])
    failures = checked(write(layout, tmp_path / "two_wells.gds"))
    assert failures
    assert all(failure.startswith(name_of(second)) for failure in failures)
    assert not any(name_of(first) in failure for failure in failures)


def test_missing_licon_side_fails(tmp_path):
    print("no licon on the left side")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), bare={"licon": "left"})
    failures = checked(write(layout, tmp_path / "bare_side.gds"))
    assert failures == [f"{name_of(well)}: no licon on the left side of the tap ring"]


def test_too_few_licons_per_um_fail(tmp_path):
    print("licons at 1.5 um pitch, enough for the 3.38 um sides but not the 5.70 um ones")
    layout, top = new_layout()
    devices = [(0, 0), (4.0, 0), (0, 2.0), (4.0, 2.0)]
    well = draw_well(layout, top, devices, ring=ring_around(devices), licon_pitch=1.5)
    failures = checked(write(layout, tmp_path / "sparse.gds"))
    assert failures == [
        f"{name_of(well)}: too few licons on the {side} side of the tap ring: 4, at least 5 for 5.70 um"
        for side in ("bottom", "top")]


def test_one_licon_per_side_fails(tmp_path):
    print("a single licon centred on each side")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), licon_pitch=10.0)
    failures = checked(write(layout, tmp_path / "one_licon.gds"))
    lengths = {"left": "1.38", "bottom": "1.70", "right": "1.38", "top": "1.70"}
    assert failures == [
        f"{name_of(well)}: too few licons on the {side} side of the tap ring: 1, at least 2 for {length} um"
        for side, length in lengths.items()]


def test_licons_on_own_li1_fail(tmp_path):
    print("left licons on an li1 strip of their own, ring li1 and met1 drawn outside the tap")
    layout, top = new_layout()
    ring = ring_around([(0, 0)])
    well = draw_well(layout, top, [(0, 0)], ring=ring, moved={"li1": 0.8, "met1": 0.8})
    draw_column(layout, top, ring, ring[0] + TAP_WIDTH / 2, ["li1"])
    failures = checked(write(layout, tmp_path / "own_li1.gds"))
    assert failures == [f"{name_of(well)}: no licon on the left side of the tap ring"]


def test_licons_off_tap_ring_fail(tmp_path):
    print("left licons on a tap strip of their own under the ring li1, none on the ring")
    layout, top = new_layout()
    ring = ring_around([(0, 0)])
    well = draw_well(layout, top, [(0, 0)], ring=ring, bare={"licon": "left"},
                     moved={"li1": 0.8, "met1": 0.8})
    draw_column(layout, top, ring, ring[0] - 0.8 + TAP_WIDTH / 2, ["tap", "nsdm"], cut="licon")
    failures = checked(write(layout, tmp_path / "off_tap.gds"))
    assert failures == [f"{name_of(well)}: no licon on the left side of the tap ring"]


def test_mcons_off_met1_fail(tmp_path):
    print("left mcons on the li1 ring, met1 ring drawn outside them")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), moved={"met1": 0.8})
    failures = checked(write(layout, tmp_path / "off_met1.gds"))
    assert failures == [f"{name_of(well)}: no mcon on the left side of the li1 ring"]


def test_mcons_off_li1_fail(tmp_path):
    print("left mcons under the met1 ring on an li1 strip of their own")
    layout, top = new_layout()
    ring = ring_around([(0, 0)])
    well = draw_well(layout, top, [(0, 0)], ring=ring, moved={"met1": 0.8}, mcon_on="met1")
    draw_column(layout, top, ring, ring[0] - 0.8 + TAP_WIDTH / 2, ["li1"], pitch=MCON_PITCH)
    failures = checked(write(layout, tmp_path / "off_li1.gds"))
    assert failures == [f"{name_of(well)}: no mcon on the left side of the li1 ring"]


def test_missing_mcon_side_fails(tmp_path):
    print("no mcon on the left side")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), bare={"mcon": "left"})
    failures = checked(write(layout, tmp_path / "bare_mcon.gds"))
    assert failures == [f"{name_of(well)}: no mcon on the left side of the li1 ring"]


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_closed_at_a_point_fails(tmp_path, layer):
    print(f"{layer} ring whose left and top sides meet only at a corner point")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), corners=(layer,))
    failures = checked(write(layout, tmp_path / f"{layer}_corner.gds"))
    assert failures == [f"{name_of(well)}: {layer} ring open"]


def test_li1_gap_fails(tmp_path):
    print("gap across li1 only")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), gaps=("li1",))
    failures = checked(write(layout, tmp_path / "li1_gap.gds"))
    assert failures == [f"{name_of(well)}: li1 ring open"]


def test_psdm_ring_fails(tmp_path):
    print("tap ring under psdm instead of nsdm, so no well is tapped to INP")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), implant="psdm")
    failures = checked(write(layout, tmp_path / "psdm_ring.gds"))
    assert failures == ["0 of 1 input ports have an input well, none on INP",
                        f"{name_of(well)}: no tap ring (tap with nsdm) in the well"]


def test_project_ring_passes_around_one_device(tmp_path):
    print("tap_ring primitive at the smallest box that holds one device")
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "RING")
    draw_device(layout, canvas.cell, 0, 0)
    x1, y1, x2, y2 = ring_around([(0, 0)])
    outer = tap_ring(canvas, "n", (x1 + TAP_WIDTH, y1 + TAP_WIDTH, x2 - TAP_WIDTH, y2 - TAP_WIDTH))
    grow = WELL_PAST_TAP
    canvas.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    canvas.label("met1_label", "INP", outer[0] + TAP_WIDTH / 2, (outer[1] + outer[3]) / 2)
    path = write(layout, tmp_path / "primitive_ring.gds")
    inspection = guard_ring.inspect(path, ONE_INPUT)
    assert inspection.problems == []
    assert [(net, failures) for _, net, failures in inspection.wells] == [("INP", [])]


@pytest.mark.parametrize("size", [FetSize(0.42, 4, 0.35), FetSize(0.42, 8, 0.35), FetSize(4.0, 4, 1.0),
                                  FetSize(2.5, 4, 4.0), FetSize(1.0, 12, 0.5)])
def test_bd_pair_wells_pass(tmp_path, size):
    print(f"bd_pair at {size}")
    layout = db.Layout()
    layout.dbu = 0.001
    bd_pair(layout, size)
    path = write(layout, tmp_path / "bd_pair.gds")
    inspection = guard_ring.inspect(path)
    for name, net, failures in inspection.wells:
        print(f"  {name} on {net}: {failures or 'ok'}")
    assert inspection.inputs == ("BA", "BB")
    assert inspection.problems == []
    assert inspection.others == []
    # wells in order of their left edge, then their bottom: A B over B A
    assert [(net, failures) for _, net, failures in inspection.wells] == [
        ("BA", []), ("BB", []), ("BB", []), ("BA", [])]


def test_bd_pair_on_default_inputs_fails(tmp_path):
    print("bd_pair judged on INP and INN, which it does not have")
    layout = db.Layout()
    layout.dbu = 0.001
    bd_pair(layout, FetSize(0.42, 4, 0.35))
    path = write(layout, tmp_path / "bd_pair.gds")
    inspection = guard_ring.inspect(path, guard_ring.DEFAULT_INPUTS)
    assert inspection.failures() == ["0 of 2 input ports have an input well, none on INP, INN"]
    assert [nets for _, nets in inspection.others] == [["BA"], ["BB"], ["BB"], ["BA"]]


def test_cell_without_inputs_passes_with_note(tmp_path, capsys):
    print("standard-vt pfet in a cell that names no input port")
    layout, top = new_layout("nfet_unit")
    draw_device(layout, top, 0, 0, lvt=False)
    insert(layout, top, "nwell", box(-1, -1, 1, 1))
    path = write(layout, tmp_path / "svt.gds")
    assert guard_ring.check(path) == []
    assert "nfet_unit has no input port, so no input well" in capsys.readouterr().out
    assert guard_ring.main([str(path)]) == 0


def test_block_without_input_well_fails(tmp_path):
    print("standard-vt pfet only, in a block with INP and INN")
    layout, top = new_layout()
    draw_device(layout, top, 0, 0, lvt=False)
    insert(layout, top, "nwell", box(-1, -1, 1, 1))
    path = write(layout, tmp_path / "svt.gds")
    assert checked(path, inputs=None) == ["0 of 2 input ports have an input well, none on INP, INN"]
    assert guard_ring.main([str(path)]) == 1


def test_strip_tapped_vdd_well_passes(tmp_path, capsys):
    print("INP and INN rings beside a VDD well of pfet mirrors tapped by a strip")
    layout, top = new_layout()
    draw_inputs(layout, top)
    mirrors = draw_strip(layout, top, 8.6, -0.6, 0.6, "VDD", devices=[(10.0, 0), (12.0, 0)])
    path = write(layout, tmp_path / "vdd_strip.gds")
    assert checked(path, inputs=None) == []
    assert guard_ring.main([str(path)]) == 0
    assert f"{name_of(mirrors)} is tapped to VDD, not an input" in capsys.readouterr().out


def test_ring_tied_to_vdd_fails(tmp_path):
    print("INP well and a closed ring tied to VDD where INN belongs")
    layout, top = new_layout()
    draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), nets=("INP",))
    draw_well(layout, top, [(5.0, 0)], ring=ring_around([(5.0, 0)]), nets=("VDD",))
    path = write(layout, tmp_path / "vdd_ring.gds")
    assert checked(path, inputs=None) == ["1 of 2 input ports have an input well, none on INN"]
    assert guard_ring.main([str(path)]) == 1


def test_one_input_well_fails(tmp_path):
    print("INP well alone in a block with INP and INN")
    layout, top = new_layout()
    draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), nets=("INP",))
    path = write(layout, tmp_path / "one_input.gds")
    assert checked(path, inputs=None) == ["1 of 2 input ports have an input well, none on INN"]
    assert guard_ring.main([str(path)]) == 1


def test_unlabelled_tap_fails(tmp_path):
    print("closed ring on no labelled net")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), nets=())
    failures = checked(write(layout, tmp_path / "unlabelled.gds"))
    assert failures == ["0 of 1 input ports have an input well, none on INP",
                        f"{name_of(well)}: n-tap on no labelled net, so the well may be an input well"]


def test_tap_on_two_nets_fails(tmp_path):
    print("closed ring labelled both INP and VDD")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), nets=("INP", "VDD"))
    failures = checked(write(layout, tmp_path / "two_nets.gds"))
    assert failures == ["0 of 1 input ports have an input well, none on INP",
                        f"{name_of(well)}: n-tap joins INP and VDD"]


def test_ring_off_input_net_fails(tmp_path):
    print("closed ring on no net, in a well tapped to INP by a strip beside it")
    layout, top = new_layout()
    ring = ring_around([(0, 0)])
    first = draw_well(layout, top, [(0, 0)], ring=ring, nets=())
    second = draw_strip(layout, top, ring[2] + 0.54, ring[1], ring[3], "INP")
    failures = checked(write(layout, tmp_path / "off_net.gds"))
    assert failures == [f"{name_of(union(first, second))}: tap ring is not wired to INP"]


def test_several_top_cells_fail(tmp_path):
    print("two top cells")
    layout, top = new_layout()
    draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]))
    layout.create_cell("SPARE")
    failures = checked(write(layout, tmp_path / "two_tops.gds"))
    assert len(failures) == 1
    assert "top cells" in failures[0]


def test_missing_file_raises(tmp_path):
    print("missing GDS")
    path = tmp_path / "absent.gds"
    with pytest.raises(FileNotFoundError):
        guard_ring.check(path)
    assert guard_ring.main([str(path)]) == 1


def test_garbled_file_raises(tmp_path):
    print("random bytes and a cut-short GDS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    layout, top = new_layout()
    draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]))
    whole = write(layout, tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])

    for path in (garbled, truncated):
        with pytest.raises(guard_ring.LayoutReadError):
            guard_ring.check(path)
        assert guard_ring.main([str(path)]) == 1


def test_empty_library_raises(tmp_path):
    print("GDS with no cells")
    layout = db.Layout()
    path = write(layout, tmp_path / "empty.gds")
    with pytest.raises(guard_ring.LayoutReadError, match="no top cell"):
        guard_ring.check(path)


def test_main_reads_every_file(tmp_path, capsys):
    print("good file followed by a missing one")
    layout, top = new_layout()
    wells = draw_inputs(layout, top)
    good = write(layout, tmp_path / "good.gds")
    assert guard_ring.main([str(good), str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    for well, net in zip(wells, ("INP", "INN")):
        assert f"ok: good.gds {name_of(well)} closed by its tap ring on {net}" in output
    assert "FAIL: absent.gds" in output


def test_no_arguments_exit_2(capsys):
    print("no arguments")
    assert guard_ring.main([]) == 2
    assert "usage" in capsys.readouterr().err
