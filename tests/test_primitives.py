"""Primitive and cell geometry"""

import klayout.db as db
import pytest

from aitsizer.kit import LAYERS, RULES
from aitsizer.designs import pair_dummies
from aitsizer.layout.cells import (FetSize, MimSize, bd_pair, cmim, nfet_unit, pair_islands, pair_row_width,
                                   pair_rows)
from aitsizer.layout.draw import DBU, Canvas, nm
from aitsizer.layout.primitives import mos_row

SIZES = [FetSize(4.0, 4, 1.0), FetSize(0.42, 8, 0.35), FetSize(2.5, 4, 4.0)]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def draw(function, size):
    layout = db.Layout()
    layout.dbu = DBU
    cell = function(layout, size=size)
    return layout, cell


def enclosure_gap(inner, outer, margin):
    """Parts of inner grown by margin that fall outside outer"""
    return inner.sized(nm(margin)) - outer


# cell, size, gates drawn, implant of the diffusion, implant of the tap
CASES = [(bd_pair, size, 2 * (size.fingers + pair_dummies(size)), "psdm", "nsdm") for size in SIZES] + [
    (nfet_unit, size, size.fingers + 2, "nsdm", "psdm")
    for size in (FetSize(2.0, 4, 1.0), FetSize(0.42, 2, 0.15), FetSize(5.0, 2, 8.0))]


@pytest.mark.parametrize("function,size,count,diff_implant,tap_implant", CASES,
                         ids=lambda v: getattr(v, "__name__", None))
def test_device_geometry(function, size, count, diff_implant, tap_implant):
    print(f"{function.__name__} {size}: gate area per finger, implant, lvtn and npc enclosures")
    layout, cell = draw(function, size)
    diff = region(layout, cell, "diff")
    tap = region(layout, cell, "tap")
    poly = region(layout, cell, "poly")

    # every finger, dummies included, is finger width by L
    gates = poly & diff
    fingers = list(gates.each())
    assert len(fingers) == count
    for polygon in fingers:
        assert polygon.area() * DBU * DBU == pytest.approx(size.finger_width * size.length, rel=1e-9)

    # enclosures that neither deck checks
    assert enclosure_gap(diff, region(layout, cell, diff_implant), 0.125).is_empty()
    # the ring's tap takes the implant opposite to the diffusion's, and a tap in the
    # n-well is n-tap and one outside it p-tap
    nwell = region(layout, cell, "nwell")
    assert not (tap & region(layout, cell, tap_implant)).is_empty()
    assert enclosure_gap(tap & nwell, region(layout, cell, "nsdm"), 0.125).is_empty()
    assert enclosure_gap(tap - nwell, region(layout, cell, "psdm"), 0.125).is_empty()
    assert enclosure_gap(gates, region(layout, cell, "lvtn"), 0.18).is_empty()
    poly_contacts = (region(layout, cell, "licon") & poly) - diff - tap
    assert not poly_contacts.is_empty()
    assert enclosure_gap(poly_contacts, region(layout, cell, "npc"), 0.1).is_empty()
    assert (region(layout, cell, "psdm") & region(layout, cell, "nsdm")).is_empty()
    if function is nfet_unit:
        assert region(layout, cell, "nwell").is_empty()


def test_enclosure_test_sees_a_short_implant():
    print("an implant drawn 0.1 um past the diffusion is caught")
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "short")
    canvas.rect("diff", 0, 0, 1, 1)
    canvas.rect("psdm", -0.1, -0.1, 1.1, 1.1)
    diff = region(layout, canvas.cell, "diff")
    assert not enclosure_gap(diff, region(layout, canvas.cell, "psdm"), 0.125).is_empty()


@pytest.mark.parametrize("size", [FetSize(4.0, 4, 1.0), FetSize(5.0, 52, 4.0)], ids=["quad", "design"])
def test_wells_keep_their_spacing(size):
    wells = 2 * pair_islands(size)
    print(f"bd_pair {size}: {wells} n-wells, 1.27 um apart")
    layout, cell = draw(bd_pair, size)
    nwell = region(layout, cell, "nwell")
    assert nwell.count() == wells
    assert nwell.space_check(nm(1.27)).is_empty()
    assert not nwell.space_check(nm(1.275)).is_empty()


def test_pair_folds_into_width():
    size = FetSize(5.0, 52, 4.0)
    two_pairs = pair_row_width(size, 14)
    print(f"bd_pair {size}: two row pairs from {two_pairs} um, three below")
    assert pair_rows(size, 1000.0) == [26]
    assert pair_rows(size, two_pairs) == [14, 12]
    assert pair_rows(size, two_pairs - 0.005) == [10, 8, 8]
    for width in (two_pairs, two_pairs - 0.005, 60.0):
        layout = db.Layout()
        layout.dbu = DBU
        box = bd_pair(layout, size, width=width).dbbox()
        rows = 2 * len(pair_rows(size, width))
        print(f"  width {width} um: {rows} rows, drawn {box.width():.2f} um by {box.height():.2f} um")
        assert box.width() <= width + 1e-9
        assert box.width() == pytest.approx(pair_row_width(size, max(pair_rows(size, width))), abs=1e-9)
    least = pair_row_width(size, 2)
    with pytest.raises(ValueError, match="two fingers an island"):
        pair_rows(size, least - 0.005)
    assert pair_rows(size, least) == [2] * 13


@pytest.mark.parametrize("width,length", [(30.0, 30.0), (10.0, 12.5)])
def test_mim_area(width, length):
    print(f"cmim {width} x {length}: capm area")
    layout, cell = draw(cmim, MimSize(width, length))
    capm = region(layout, cell, "capm")
    assert capm.area() * DBU * DBU == pytest.approx(width * length, rel=1e-9)
    assert enclosure_gap(capm, region(layout, cell, "met3"), 0.14).is_empty()
    via3 = region(layout, cell, "via3")
    assert not via3.is_empty()
    assert enclosure_gap(via3, capm, 0.14).is_empty()


@pytest.mark.parametrize("kind,width,length", [
    ("pfet", 0.41, 1.0), ("pfet", 1.0, 0.3), ("nfet", 1.0, 0.1), ("nmos", 1.0, 1.0),
    ("pfet", 1.0025, 1.0), ("nfet", 25.005, 1.0), ("pfet", 1.0, 10.005)])
def test_device_limits(kind, width, length):
    print(f"{kind} W {width} L {length} is refused")
    layout = db.Layout()
    with pytest.raises(ValueError):
        mos_row(Canvas(layout, "x"), kind, width, length, ["active"])


def test_pair_needs_four_fingers():
    print("bd_pair with 6 fingers is refused")
    with pytest.raises(ValueError):
        draw(bd_pair, FetSize(4.0, 6, 1.0))


def test_split_active_run_refused():
    print("a row whose active gates are split by a dummy is refused")
    layout = db.Layout()
    with pytest.raises(ValueError, match="one run"):
        mos_row(Canvas(layout, "x"), "pfet", 1.0, 1.0, ["dummy", "active", "dummy", "active", "dummy"])


# exact sizes of the cuts that the primitives draw
CUT_SIZES = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via3": 0.2}
GRID_NM = 5


def lengths_on_grid(least):
    """Every length on the 5 nm grid for half a micrometre above the least, then a few long ones"""
    short = [round(least + step * 0.005, 3) for step in range(101)]
    return short + [1.005, 2.995, 4.005, 9.995, 10.0]


def grid_faults(layout, cell):
    """Vertices off the 5 nm grid and cuts of the wrong size, by layer"""
    faults = []
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                polygon = shape.polygon.transformed(iterator.trans())
                off = [point for point in polygon.each_point_hull()
                       if point.x % GRID_NM or point.y % GRID_NM]
                if off:
                    faults.append(f"{name} vertex off grid at {off[0]}")
                if name in CUT_SIZES:
                    box = polygon.bbox()
                    side = nm(CUT_SIZES[name])
                    if not polygon.is_box() or box.width() != side or box.height() != side:
                        faults.append(f"{name} cut {box} is not {CUT_SIZES[name]} um square")
            iterator.next()
    return faults


@pytest.mark.parametrize("function,least,fingers", [(bd_pair, 0.35, 4), (nfet_unit, 0.15, 2)],
                         ids=["bd_pair", "nfet_unit"])
def test_lengths_on_grid_draw_on_grid(function, least, fingers):
    lengths = lengths_on_grid(least)
    print(f"{function.__name__}: {len(lengths)} lengths from {least} um on the 5 nm grid, "
          f"finger widths 0.42, 0.425 and 1.005 um")
    faults = []
    for width in (0.42, 0.425, 1.005):
        for length in lengths:
            layout, cell = draw(function, FetSize(width, fingers, length))
            faults += [f"W {width} L {length}: {fault}" for fault in grid_faults(layout, cell)[:2]]
    assert faults == [], "\n".join(faults[:20])


def test_grid_test_sees_an_off_grid_cut():
    print("a licon 2.5 nm off grid is caught")
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "off")
    canvas.rect("licon", 0.0025, 0, 0.1725, 0.17)
    canvas.rect("mcon", 0, 0, 0.17, 0.175)
    faults = grid_faults(layout, canvas.cell)
    assert any("licon vertex off grid" in fault for fault in faults)
    assert any("mcon cut" in fault for fault in faults)


def tap_reach_gaps(layout, cell, diff_implant, tap_implant):
    """Diffusion farther than the latch-up reach from every contact on a tap.

    Magic grows the tap contacts by 15 um in square steps, so the reach is taken
    as a square around each contact, a little short of 15 um for the steps.
    """
    contacts = region(layout, cell, "licon") & region(layout, cell, "tap") & region(layout, cell, tap_implant)
    reach = contacts.sized(nm(RULES["tap_reach"] - 0.1), nm(RULES["tap_reach"] - 0.1), 5)
    diffusion = region(layout, cell, "diff") & region(layout, cell, diff_implant)
    return diffusion - reach


# bd_pair takes 16 fingers, so that its islands too are longer than the reach of
# their ring's sides
@pytest.mark.parametrize("function,diff_implant,tap_implant,fingers", [
    (bd_pair, "psdm", "nsdm", 16), (nfet_unit, "nsdm", "psdm", 8)], ids=["bd_pair", "nfet_unit"])
def test_widest_finger_within_tap_reach(function, diff_implant, tap_implant, fingers):
    widest = RULES["fet_width_max"]
    print(f"{function.__name__}: finger width {widest} um, {fingers} fingers, L 4 um inside the tap's reach")
    layout, cell = draw(function, FetSize(widest, fingers, 4.0))
    assert tap_reach_gaps(layout, cell, diff_implant, tap_implant).is_empty()


def test_reach_test_sees_a_wide_finger(monkeypatch):
    print("bd_pair at 32 um fingers, drawn past the limit, leaves diffusion out of reach")
    monkeypatch.setitem(RULES, "fet_width_max", 40.0)
    layout, cell = draw(bd_pair, FetSize(32.0, 16, 4.0))
    assert not tap_reach_gaps(layout, cell, "psdm", "nsdm").is_empty()


@pytest.mark.parametrize("function", [bd_pair, nfet_unit], ids=["bd_pair", "nfet_unit"])
def test_finger_past_latchup_reach_refused(function):
    print(f"{function.__name__} at 32 um fingers, 8 fingers, L 4 um is refused")
    with pytest.raises(ValueError, match="latch-up"):
        draw(function, FetSize(32.0, 8, 4.0))


@pytest.mark.parametrize("width", [0.425, 1.005, 2.995])
def test_ring_cuts_keep_their_space(width):
    print(f"nfet_unit at finger width {width} um: licon and mcon spacing on the tap ring")
    layout, cell = draw(nfet_unit, FetSize(width, 4, 2.995))
    for name, space in (("licon", RULES["licon_space"]), ("mcon", RULES["mcon_space"])):
        cuts = region(layout, cell, name)
        assert cuts.space_check(nm(space)).is_empty(), f"{name} closer than {space} um"
