"""Area objective against the drawn cells"""

import time

import klayout.db as db
import pytest

from aitsizer.kit import LAYERS, RULES
from aitsizer.layout.cells import FetSize, MimSize, Plan, island, write_gds
from aitsizer.layout.draw import DBU, Canvas
from aitsizer.size import area
from aitsizer.size.topology import DEVICES

LARGE = (5.0, 8, 4.0)
SMALL = (0.5, 1, 1.0)


def fet(finger_width, fingers, length):
    return {"finger_width": finger_width, "fingers": fingers, "length": length}


def base_sizes():
    devices = {device.name: fet(*SMALL) for device in DEVICES}
    for name in area.PAIR:
        devices[name] = fet(0.5, 4, 1.0)
    return {"devices": devices, "cc": {"width": 10.0, "length": 10.0}}


def read_box(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    return layout, cell, cell.dbbox()


def report(name, drawn, estimate):
    error = estimate / drawn - 1
    print(f"{name}: drawn {drawn:.2f} um2, estimate {estimate:.2f} um2, error {error:+.2%}")
    assert estimate == pytest.approx(drawn, rel=0.02)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("size", [LARGE, SMALL, (2.0, 3, 0.355)])
def test_device_box(kind, size):
    finger_width, fingers, length = size
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "island")
    plan = Plan.below(finger_width, ["S", "D"])
    island(canvas, kind, FetSize(*size), fingers, 0.0, plan, "D", plan.ring_bottom_y)
    drawn = canvas.cell.dbbox().area()
    width, height = area.device_box(kind, *size)
    report(f"{kind} {finger_width} um x {fingers} x L {length} um", drawn, width * height)


@pytest.mark.parametrize("size", [(4.0, 4, 1.0), (0.5, 8, 0.35), LARGE, (5.0, 52, 4.0)])
def test_pair_box(tmp_path, size):
    path = tmp_path / "bd_pair.gds"
    write_gds("bd_pair", path, size=FetSize(*size))
    layout, cell, box = read_box(path)
    width, height = area.pair_box(*size)
    report(f"bd_pair {size[0]} um x {size[1]} x L {size[2]} um", box.area(), width * height)

    # count the gates of the drawing, dummies included
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
    diff = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"])))
    gates = (poly & diff).area() * DBU * DBU
    sizes = base_sizes()
    for name in area.PAIR:
        sizes["devices"][name] = fet(*size)
    row = next(row for row in area.breakdown(sizes) if row.kind == "pair")
    print(f"  gate {row.gate_um2:.2f} um2 and dummies {row.dummy_um2:.2f} um2, drawn {gates:.2f} um2")
    assert row.gate_um2 + row.dummy_um2 == pytest.approx(gates, rel=1e-9)


@pytest.mark.parametrize("side", [30.0, 12.5])
def test_mim_box(tmp_path, side):
    path = tmp_path / "cmim.gds"
    write_gds("cmim", path, size=MimSize(side, side))
    _, _, box = read_box(path)
    width, height = area.mim_box(side)
    report(f"cmim {side} um", box.area(), width * height)


def test_well_strip():
    space = RULES["nwell_space"]
    width, height = area.pair_box(4.0, 4, 1.0)
    strip = area.well_strip(width, height)
    print(f"bd_pair well strip {strip:.2f} um2 for a spacing of {space} um")
    assert strip == pytest.approx((width + height) * space + space ** 2)


@pytest.mark.parametrize("first,second", [("MNR", "M2"), ("MZ", "MO")])
def test_swap_and_growth(first, second):
    orders = []
    for large, small in ((first, second), (second, first)):
        sizes = base_sizes()
        sizes["devices"][large] = fet(*LARGE)
        sizes["devices"][small] = fet(*SMALL)
        rows = area.breakdown(sizes)
        biggest = max(rows, key=lambda row: row.total_um2)
        total = area.objective(sizes)
        print(f"{large} large, {small} small: total {total:.2f} um2, largest row {biggest.name}")
        assert biggest.name == large
        orders.append(total)
    assert orders[0] == pytest.approx(orders[1], rel=1e-12)

    # grow one device from the small size to the large one
    sizes = base_sizes()
    before = area.objective(sizes)
    sizes["devices"][first] = fet(*LARGE)
    after = area.objective(sizes)
    kind = next(device.kind for device in DEVICES if device.name == first)
    boxes = [area.device_box(kind, *size) for size in (LARGE, SMALL)]
    change = sum(sign * (width * height + (area.well_strip(width, height) if kind == "pfet" else 0.0))
                 for sign, (width, height) in zip((1, -1), boxes))
    print(f"{first} grown: total {before:.2f} to {after:.2f} um2, island and well {change:+.2f} um2")
    assert after - before == pytest.approx(change, rel=1e-9)
    print(area.table(area.breakdown(sizes)))


def test_refused_sizes():
    for call, text in ((lambda: area.device_box("nfet", 0.41, 4, 1.0), "below 0.42"),
                       (lambda: area.pair_box(4.0, 6, 1.0), "multiple of 4"),
                       (lambda: area.device_box("pfet", 1.0, 0, 1.0), "at least 1"),
                       (lambda: area.device_box("pfet", 1.0, 2.5, 1.0), "whole number")):
        with pytest.raises(ValueError, match=text) as error:
            call()
        print(f"refused: {error.value}")

    sizes = base_sizes()
    sizes["devices"]["MG"]["finger_width"] = 0.41
    with pytest.raises(ValueError, match="MG: finger width 0.41") as error:
        area.objective(sizes)
    print(f"refused: {error.value}")


def test_missing_device():
    sizes = base_sizes()
    del sizes["devices"]["MPG"]
    with pytest.raises(ValueError, match="MPG") as error:
        area.objective(sizes)
    print(f"refused: {error.value}")


def test_cached_call_time():
    area.device_box("nfet", *LARGE)
    count = 10000
    start = time.perf_counter()
    for _ in range(count):
        area.device_box("nfet", *LARGE)
    each = (time.perf_counter() - start) / count
    print(f"cached device_box: {each * 1e6:.2f} us a call")
    assert each < 20e-6
