"""Primitive and cell geometry"""

import klayout.db as db
import pytest

from aitsizer.kit import LAYERS
from aitsizer.layout.cells import FetSize, MimSize, bd_pair, cmim, nfet_unit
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
CASES = [(bd_pair, size, 2 * size.fingers + 6, "psdm", "nsdm") for size in SIZES] + [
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
    assert enclosure_gap(tap, region(layout, cell, tap_implant), 0.125).is_empty()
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


def test_wells_keep_their_spacing():
    print("bd_pair: three n-wells, 1.27 um apart")
    layout, cell = draw(bd_pair, FetSize(4.0, 4, 1.0))
    wells = sorted(region(layout, cell, "nwell").each(), key=lambda p: p.bbox().left)
    assert len(wells) == 3
    for left, right in zip(wells, wells[1:]):
        assert (right.bbox().left - left.bbox().right) * DBU >= 1.27 - 1e-9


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
    ("pfet", 1.0025, 1.0)])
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
