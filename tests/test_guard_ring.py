"""Guard ring check tests"""

import random

import klayout.db as db
import pytest

from aitsizer.checks import guard_ring
from aitsizer.kit import LAYERS

TAP_WIDTH = 0.41
STRAP_WIDTH = 0.33
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
WELL_PAST_TAP = 0.18
DEVICE_CLEARANCE = 0.35
GAP = 0.30


def nm(value_um):
    return int(round(value_um * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def insert(layout, cell, name, shape):
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)


def frame(outer, start, stop):
    """Rectangular ring between two offsets in from an outer box"""
    x1, y1, x2, y2 = outer
    return (db.Region(box(x1 + start, y1 + start, x2 - start, y2 - start))
            - db.Region(box(x1 + stop, y1 + stop, x2 - stop, y2 - stop)))


def name_of(well):
    x1, y1, x2, y2 = well
    return f"n-well at ({x1:.2f}, {y1:.2f})-({x2:.2f}, {y2:.2f})"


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


def draw_well(layout, cell, devices, ring=None, gaps=(), bare_side=None):
    """N-well with pfet_01v8_lvt devices and an optional n-tap ring, returning the well box

    ring is the tap's outer box, gaps names the layers cut across the left side
    and bare_side is a side left with no licon.
    """
    extents = [draw_device(layout, cell, x, y) for x, y in devices]
    spans = [(x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3) for x1, y1, x2, y2 in extents]

    if ring is not None:
        x1, y1, x2, y2 = ring
        middle = (y1 + y2) / 2
        gap = db.Region(box(x1 - 0.1, middle - GAP / 2, x1 + TAP_WIDTH + 0.1, middle + GAP / 2))
        strap_in = (TAP_WIDTH - STRAP_WIDTH) / 2

        # Ring layers, each with an optional gap on the left side
        layers = {
            "tap": frame(ring, 0, TAP_WIDTH),
            "nsdm": frame(ring, -0.125, TAP_WIDTH + 0.125),
            "li1": frame(ring, strap_in, strap_in + STRAP_WIDTH),
            "met1": frame(ring, strap_in, strap_in + STRAP_WIDTH),
        }
        for name, region in layers.items():
            if name in gaps:
                region -= gap
            insert(layout, cell, name, region)

        # Contacts, none where the tap is cut away
        tap_gap = gap if "tap" in gaps else db.Region()
        draw_cuts(layout, cell, "licon", ring, LICON_PITCH, bare_side, tap_gap)
        draw_cuts(layout, cell, "mcon", ring, MCON_PITCH, None, tap_gap)
        spans.append((x1 - WELL_PAST_TAP, y1 - WELL_PAST_TAP, x2 + WELL_PAST_TAP, y2 + WELL_PAST_TAP))

    well = (min(span[0] for span in spans), min(span[1] for span in spans),
            max(span[2] for span in spans), max(span[3] for span in spans))
    insert(layout, cell, "nwell", box(*well))
    return well


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def write(layout, path):
    layout.write(str(path))
    print(f"wrote {path.name}")
    return path


def checked(path):
    failures = guard_ring.check(path)
    for failure in failures:
        print(f"  failure: {failure}")
    return failures


def test_closed_ring_passes(tmp_path):
    print("closed ring around one device")
    layout, top = new_layout()
    draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]))
    path = write(layout, tmp_path / "closed.gds")
    assert checked(path) == []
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
    print("device with no ring")
    layout, top = new_layout()
    well = draw_well(layout, top, [(0, 0)])
    failures = checked(write(layout, tmp_path / "no_ring.gds"))
    assert len(failures) == 1
    assert failures[0].startswith(name_of(well))
    assert "no tap ring" in failures[0]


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
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]), bare_side="left")
    failures = checked(write(layout, tmp_path / "bare_side.gds"))
    assert failures == [f"{name_of(well)}: no licon on the left side of the tap ring"]


def test_no_input_well_passes_with_note(tmp_path, capsys):
    print("standard-vt pfet only")
    layout, top = new_layout()
    draw_device(layout, top, 0, 0, lvt=False)
    insert(layout, top, "nwell", box(-1, -1, 1, 1))
    path = write(layout, tmp_path / "svt.gds")
    assert guard_ring.check(path) == []
    assert "no input well" in capsys.readouterr().out
    assert guard_ring.main([str(path)]) == 0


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
    well = draw_well(layout, top, [(0, 0)], ring=ring_around([(0, 0)]))
    good = write(layout, tmp_path / "good.gds")
    assert guard_ring.main([str(good), str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    assert f"ok: good.gds {name_of(well)} closed by its tap ring" in output
    assert "FAIL: absent.gds" in output


def test_no_arguments_exit_2(capsys):
    print("no arguments")
    assert guard_ring.main([]) == 2
    assert "usage" in capsys.readouterr().err
