"""Floorplan of ota_mmzcc"""

import copy
import gc
import statistics
import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from aitsizer import cli
from aitsizer.designs import OTA, load_sizes, ota_sizes
from aitsizer.gmid.sweep import load_grid
from aitsizer.kit import RULES
from aitsizer.layout import floorplan, mirror
from aitsizer.layout.cells import (FetSize, MimSize, bd_pair, cmim, cmim_box, cmim_pins, nmirror, nmirror_frame,
                                   pair_frame, pair_row_width, pmirror, pmirror_frame)
from aitsizer.layout.draw import DBU, nm
from aitsizer.size.optimise import FINGERS, M2_FINGERS, SAME, Space, candidate
from aitsizer.size.topology import DEVICES

SWEEP = Path("tests/cases/size_sweep.txt")
# Sizings besides the design's, each the design with one row of the size sweep set
SWEEP_ROWS = ("widest", "mirror_longest", "mirror_odd", "narrow")
# Cold calls of the box, of which the median must stay within the time
REPEATS = 7
BOX_TIME_S = 0.050
# Sizings drawn at random from the sizer's search space for the worst box time
RANDOM_SIZINGS = 100
RANDOM_SEED = 1
GRID_NM = nm(RULES["grid"])


def design():
    return copy.deepcopy(load_sizes(OTA))


def bound(name):
    return M2_FINGERS if name == "M2" else FINGERS[SAME.get(name, name)][1]


def sweep_sizing(name, path=SWEEP):
    """The design with the sizes of one row of the size sweep, set as tests/sweep_sizes.sh sets them"""
    entry = design()
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#") or line.split()[0] != name:
            continue
        values = line.split()[1:]
        if values and values[0] == "mirror":
            if len(values) != 4:
                raise ValueError(f"cannot read the sweep row '{line}'")
            _, width, length, count = values
            for device in DEVICES:
                if device.group != "pair":
                    fingers = bound(device.name) if count == "max" else int(count)
                    entry["devices"][device.name].update(finger_width=float(width), fingers=fingers,
                                                         length=float(length))
            return entry
        if len(values) != 6:
            raise ValueError(f"cannot read the sweep row '{line}'")
        for device in ("M1A", "M1B"):
            entry["devices"][device].update(finger_width=float(values[0]), fingers=int(values[1]),
                                            length=float(values[2]))
        return entry
    raise ValueError(f"no sweep row named {name} in {path}")


def mirror_sizing(finger_width, length, count):
    """Every mirror device at one finger size, count fingers each or its bound in FINGERS"""
    fets, _ = ota_sizes(design())
    for device in DEVICES:
        if device.group != "pair":
            fingers = bound(device.name) if count == "max" else count
            fets[device.name] = FetSize(finger_width, fingers, length)
    return fets


def in_nm(box):
    return tuple(nm(value) for value in box)


def drawn_box(function, *args, **kwargs):
    layout = db.Layout()
    layout.dbu = DBU
    box = function(layout, *args, **kwargs).bbox()
    return box.left, box.bottom, box.right, box.top


SIZINGS = {"design": design, **{name: (lambda name=name: sweep_sizing(name)) for name in SWEEP_ROWS}}


# Block

@pytest.mark.parametrize("name", SIZINGS)
def test_block_drawn_as_planned(tmp_path, name):
    entry = SIZINGS[name]()
    path = tmp_path / f"{OTA}.gds"
    plan = floorplan.write_gds(path, entry)
    print(f"{name}: rows {plan.rows} folded at {plan.fold} um, box {plan.width} x {plan.height} um")

    # the GDS top cell's box against the computed one
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == OTA
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, nm(plan.width), nm(plan.height))
    assert floorplan.box(entry) == (plan.width, plan.height)

    # every instance where it was placed, on the grid, and no two overlapping
    placed = {}
    for instance in top.each_inst():
        box = instance.bbox()
        placed[instance.cell.name] = db.Box(box)
        assert (box.left, box.bottom, box.right, box.top) == in_nm(plan.cells[instance.cell.name].box)
        assert all(value % GRID_NM == 0 for value in (box.left, box.bottom, box.right, box.top))
    assert sorted(placed) == sorted(floorplan.CELLS)
    for first, second in [(a, b) for a in placed for b in placed if a < b]:
        assert not placed[first].overlaps(placed[second]), (first, second)

    # each channel empty and as tall as planned between its rows
    for channel, upper, lower in zip(plan.channels, plan.rows, plan.rows[1:]):
        top_of_lower = max(placed[cell].top for cell in lower)
        bottom_of_upper = min(placed[cell].bottom for cell in upper)
        assert top_of_lower == nm(channel.y)
        assert bottom_of_upper - top_of_lower == nm(channel.height)


def test_design_plan_figures():
    plan = floorplan.plan(design())
    print("\n".join(floorplan.report(plan)))
    assert plan.area == pytest.approx(plan.width * plan.height)
    fets, cc = ota_sizes(design())
    assert plan.gate == pytest.approx(sum(size.finger_width * size.fingers * size.length
                                          for size in fets.values()))
    assert plan.fold in [width for width, _ in plan.searched]


def test_least_box_of_the_searched_widths():
    plan = floorplan.plan(design())
    areas = [area for _, area in plan.searched]
    print(f"{len(areas)} fold widths searched, least box {min(areas):.1f} um2")
    assert plan.area == pytest.approx(min(areas))
    assert [width for width, _ in plan.searched] == sorted((width for width, _ in plan.searched), reverse=True)


def test_search_stops_just_past_the_aspect():
    print(f"the search goes down to the first fold at which the column is over {floorplan.ASPECT} times as tall as wide")
    entry = design()
    fets, cc = ota_sizes(entry)
    plan = floorplan.plan(entry)

    def column(width):
        boxes = [pair_frame(fets["M1A"], width).box, pmirror_frame(fets, width).box,
                 nmirror_frame(fets, width).box, cmim_box(cc)]
        heights = sum(box[3] - box[1] for box in boxes)
        return heights / max(box[2] - box[0] for box in boxes)

    ratios = [column(width) for width, _ in plan.searched]
    print(", ".join(f"{width:.2f} um: {ratio:.2f}" for (width, _), ratio in zip(plan.searched, ratios)))
    assert all(ratio <= floorplan.ASPECT for ratio in ratios[:-1])
    assert ratios[-1] > floorplan.ASPECT


@pytest.mark.parametrize("candidates,picked", [
    ([(100.0, 80.0, 0), (90.0, 70.0, 3)], (90.0, 70.0, 3)),
    ([(100.0, 80.0, 0), (100.0, 70.0, 1)], (100.0, 80.0, 0)),
    ([(100.0, 80.0, 2), (100.0, 80.0, 1)], (100.0, 80.0, 1)),
])
def test_least_in_both_orders(candidates, picked):
    print(f"{candidates}: least area, then the wider fold, then the earlier arrangement")
    assert floorplan.least(candidates) == picked
    assert floorplan.least(candidates[::-1]) == picked


def test_channel_nets_by_hand():
    print("pmirror over bd_pair over nmirror over cmim: the nets of each channel")
    arranged = floorplan.arrangement([["pmirror"], ["bd_pair"], ["nmirror"], ["cmim"]])
    assert arranged.channel_nets == (
        ("G", "OUT", "PB", "S", "VDD", "Z"),
        ("G", "INN", "INP", "OUT", "PB", "S", "VSS", "X", "Y", "Z"),
        ("IREF", "OUT", "X"),
    )
    assert floorplan.PITCH == pytest.approx(0.6)
    assert arranged.channel_heights == pytest.approx((3.6, 6.0, 1.8))


def test_channel_clearances():
    print("facing n-wells keep their spacing across an empty or a narrow channel, other cells a pitch")
    arranged = floorplan.arrangement([["bd_pair", "pmirror"], ["nmirror", "cmim"]])
    assert arranged.gap_widths == ((RULES["nwell_space"],), (floorplan.PITCH,))
    assert floorplan._clearance(("pmirror",), ("bd_pair",)) == RULES["nwell_space"]
    assert floorplan._clearance(("nmirror",), ("cmim",)) == floorplan.PITCH
    with pytest.raises(ValueError, match="two rows"):
        floorplan.arrangement([list(floorplan.CELLS)])
    with pytest.raises(ValueError, match="once each"):
        floorplan.arrangement([["pmirror"], ["bd_pair", "nmirror"]])


@pytest.mark.parametrize("name", ["design", "mirror_odd"])
def test_channels_carry_crossing_nets(name):
    plan = floorplan.plan(SIZINGS[name]())
    nets = {cell: set(floorplan.NETS[cell]) for cell in floorplan.CELLS}
    for index, channel in enumerate(plan.channels):
        above = set().union(*(nets[cell] for row in plan.rows[:index + 1] for cell in row))
        below = set().union(*(nets[cell] for row in plan.rows[index + 1:] for cell in row))
        print(f"{name}: {channel.above} / {channel.below}: {channel.nets}")
        assert above & below <= set(channel.nets)
        assert channel.height == pytest.approx(max(len(channel.nets) * floorplan.PITCH,
                                                   floorplan._clearance(channel.above, channel.below)))


def test_net_lengths_reach_their_pins():
    plan = floorplan.plan(design())
    print(", ".join(f"{net} {length:.1f} um" for net, length in plan.lengths.items()))
    for net, length in plan.lengths.items():
        xs = [placed.pin(net) for placed in plan.cells.values() if net in placed.cell.pins]
        if net in floorplan.PORTS:
            xs.append(0.0)
        assert length >= max(xs) - min(xs) - 1e-9
        assert length > 0
    assert set(plan.lengths) == {net for channel in plan.channels for net in channel.nets}


def test_box_time():
    entry = design()
    times = []
    for _ in range(REPEATS):
        floorplan._plan.cache_clear()
        mirror._shared_row.cache_clear()
        start = time.perf_counter()
        floorplan.box(entry)
        times.append(time.perf_counter() - start)
    median = statistics.median(times)
    print(f"box of the design's sizes, no cache: median {median * 1e3:.1f} ms of {REPEATS}, "
          f"least {min(times) * 1e3:.1f} ms")
    assert median < BOX_TIME_S
    start = time.perf_counter()
    floorplan.box(entry)
    print(f"cached: {(time.perf_counter() - start) * 1e6:.0f} us")


def random_sizings(count=RANDOM_SIZINGS, seed=RANDOM_SEED):
    """Sizings drawn evenly from the bounds of the sizer's variables, on the finger
    widths and lengths of the gm/ID tables' grid"""
    grid = load_grid()
    tables = {model: SimpleNamespace(axes={"width": shape["widths"], "length": shape["lengths"]})
              for model, shape in grid["devices"].items()}
    space = Space(SimpleNamespace(tables={"tt": tables}))
    rng = np.random.default_rng(seed)
    entries = []
    for _ in range(count):
        x = [rng.integers(low, high + 1) if whole else rng.uniform(low, high)
             for (low, high), whole in zip(space.bounds, space.integrality)]
        entries.append(candidate(space.sizes(np.array(x, dtype=float))))
    return entries


def test_box_time_over_random_sizings():
    entries = random_sizings()
    times = []

    # Freeze the objects made so far, so that only what box makes is collected while
    # timed. A full collection of a process with scipy and pytest loaded takes 30 to
    # 60 ms and would otherwise land in one call now and then.
    gc.collect()
    gc.freeze()
    try:
        for index, entry in enumerate(entries, 1):
            floorplan._plan.cache_clear()
            mirror._shared_row.cache_clear()
            start = time.perf_counter()
            floorplan.box(entry)
            times.append(time.perf_counter() - start)
            if index % 25 == 0:
                print(f"{index} random sizings, no cache: median {statistics.median(times) * 1e3:.1f} ms, "
                      f"greatest {max(times) * 1e3:.1f} ms")
    finally:
        gc.unfreeze()
    slowest = times.index(max(times))
    print(f"slowest: sizing {slowest}, box {floorplan.box(entries[slowest])} um")
    assert max(times) < BOX_TIME_S


def _without(entry, name):
    del entry["devices"][name]
    return entry


def _set(entry, name, field, value):
    entry["devices"][name][field] = value
    return entry


@pytest.mark.parametrize("change,says", [
    (lambda entry: _without(entry, "MZ"), "MZ"),
    (lambda entry: _set(entry, "MT", "fingers", 0), "MT"),
    (lambda entry: _set(entry, "M2", "length", -1.0), "M2"),
    (lambda entry: _set(entry, "MNB", "finger_width", 0.0), "MNB"),
    (lambda entry: _set(entry, "MO", "fingers", 2.5), "MO"),
    (lambda entry: _set(entry, "MC", "length", 0.145), "MC"),
    (lambda entry: {**entry, "cc": {"width": 0.0, "length": 29.4}}, "cc"),
    (lambda entry: {key: value for key, value in entry.items() if key != "cc"}, "cc"),
    (lambda entry: {**entry, "cc": {"width": 0.995, "length": 29.4}}, "Cc"),
    (lambda entry: _set(_set(entry, "M1A", "finger_width", 25.005), "M1B", "finger_width", 25.005),
     "M1A and M1B"),
])
def test_refused_sizing_names_it(change, says):
    entry = change(design())
    with pytest.raises(ValueError, match=says) as error:
        floorplan.box(entry)
    print(f"refused: {error.value}")


def test_garbled_sweep_row_fails(tmp_path):
    print("a sweep row with a field missing is not read as a sizing")
    path = tmp_path / "size_sweep.txt"
    path.write_text("widest 25.0 8\n")
    with pytest.raises(ValueError, match="cannot read"):
        sweep_sizing("widest", path)
    with pytest.raises(ValueError, match="no sweep row"):
        sweep_sizing("absent", path)


# Cells against their closed-form boxes

PAIRS = [FetSize(5.0, 52, 4.0), FetSize(0.42, 8, 0.35), FetSize(25.0, 8, 4.0), FetSize(1.0, 4, 0.355),
         FetSize(0.425, 8, 1.005), FetSize(5.0, 64, 8.0), FetSize(0.5, 4, 0.5), FetSize(3.0, 60, 1.5)]
FOLDS = (60.0, 109.03, 145.0, 400.0)


@pytest.mark.parametrize("size", PAIRS, ids=str)
def test_pair_box(size):
    for width in FOLDS:
        if pair_row_width(size, 2) > width:
            with pytest.raises(ValueError, match="two fingers an island"):
                pair_frame(size, width)
            continue
        frame = pair_frame(size, width)
        print(f"bd_pair {size} at {width} um: {len(frame.rows)} rows, box {frame.box}")
        assert in_nm(frame.box) == drawn_box(bd_pair, size, width=width)
        for x in frame.straps.values():
            assert frame.box[0] < x < frame.box[2]


MIRRORS = {
    "design": lambda: ota_sizes(design())[0],
    "widest-max": lambda: mirror_sizing(5.0, 0.5, "max"),
    "longest-max": lambda: mirror_sizing(5.0, 8.0, "max"),
    "one": lambda: mirror_sizing(0.5, 0.5, 1),
    "three": lambda: mirror_sizing(1.0, 1.5, 3),
    "odd-grid": lambda: mirror_sizing(0.42, 0.355, 7),
}


@pytest.mark.parametrize("sizing", MIRRORS)
@pytest.mark.parametrize("cell", ["pmirror", "nmirror"])
def test_mirror_box(cell, sizing):
    fets = MIRRORS[sizing]()
    function, frame_of = (pmirror, pmirror_frame) if cell == "pmirror" else (nmirror, nmirror_frame)
    for width in (40.0, 75.0, 150.0):
        frame = frame_of(fets, width)
        print(f"{cell} {sizing} at {width} um: {len(frame.rows)} rows, box {frame.box}")
        assert in_nm(frame.box) == drawn_box(function, fets, width=width)
        for x in frame.pins.values():
            assert frame.box[0] < x < frame.box[2]


@pytest.mark.parametrize("width,length", [(29.4, 29.4), (5.0, 60.0), (60.0, 5.0), (12.3456, 7.0011), (1.0, 1.0)])
def test_cmim_box(width, length):
    size = MimSize(width, length)
    print(f"cmim {width} x {length} um: box {cmim_box(size)}")
    assert in_nm(cmim_box(size)) == drawn_box(cmim, size)
    for x in cmim_pins(size).values():
        assert cmim_box(size)[0] < x < cmim_box(size)[2]


def test_cmim_below_a_micron_refused_by_both():
    size = MimSize(0.995, 5.0)
    for function in (cmim_box, lambda size: drawn_box(cmim, size)):
        with pytest.raises(ValueError, match="below 1 um"):
            function(size)


# Command line

def test_layout_step_writes_the_block(tmp_path, capsys):
    assert cli.main(["layout", OTA, "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    width, height = floorplan.box(design())
    assert f"{width:.2f} x {height:.2f} um" in printed
    assert (tmp_path / f"{OTA}.gds").is_file()


def test_guard_ring_leaves_out_the_unrouted_block(tmp_path, monkeypatch):
    print("signoff checks ota_mmzcc without its layout, so the guard-ring step leaves its GDS out")
    assert cli.unsigned_layouts() == {OTA}
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = \n")
    monkeypatch.setattr(cli, "CONFIG", garbled)
    assert cli.main(["guard-ring"]) == 2
    monkeypatch.setattr(cli, "CONFIG", tmp_path / "absent.toml")
    assert cli.main(["guard-ring"]) == 2
