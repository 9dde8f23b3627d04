"""Mirror arrays"""

import itertools
import subprocess
from fractions import Fraction

import klayout.db as db
import pytest

from aitsizer.designs import PORTS, instances, load_sizes, mirror_instances
from aitsizer.kit import LAYERS, RULES
from aitsizer.layout.cells import FetSize, nmirror, pmirror
from aitsizer.layout.draw import DBU
from aitsizer.layout.mirror import (BREAK, ROW_WIDTH, family, fold, mirror_row, ota_families,
                                    plan_array, strip_length)
from aitsizer.size.optimise import FINGERS, M2_FINGERS, SAME
from aitsizer.size.topology import BY_NAME, DEVICES

CELLS = {"pmirror": (pmirror, "pfet"), "nmirror": (nmirror, "nfet")}
# Two and three devices with unequal finger counts
ROWS = [(("MA", 3), ("MB", 8)), (("MA", 1), ("MB", 4)), (("MA", 1), ("MB", 3), ("MC", 12)),
        (("MA", 2), ("MB", 5), ("MC", 7))]
LENGTHS = (0.5, 1.0, 4.0, 8.0)


def make(members, length=1.0, finger_width=1.0):
    return family("nfet", "G", "VSS", [(name, "D" + name, finger_width, count, length)
                                        for name, count in members])


def counted(row):
    names = [finger.device for finger in row.fingers if finger.device]
    return {name: names.count(name) for name in set(names)}


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def draw(function, fets, width=ROW_WIDTH):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, function(layout, fets, width=width)


def bound(name):
    return M2_FINGERS if name == "M2" else FINGERS[SAME.get(name, name)][1]


def sizer_pick(finger_width, length):
    """Every device of ota_mmzcc at one finger size, the mirrors at their finger bounds"""
    fets = load_sizes("pmirror")
    for device in DEVICES:
        if device.group != "pair":
            fets[device.name] = FetSize(finger_width, bound(device.name), length)
    return fets


@pytest.mark.parametrize("members", ROWS, ids=lambda members: "-".join(f"{n}{c}" for n, c in members))
def test_order_does_not_matter(members):
    print(f"{members}: the same fingers and ratio in both orders")
    forward = mirror_row(make(members))
    backward = mirror_row(make(members[::-1]))
    assert counted(forward) == counted(backward) == dict(members)
    first = members[0][0]
    for row in (forward, backward):
        ratios = {name: Fraction(count, counted(row)[first]) for name, count in counted(row).items()}
        assert ratios == {name: Fraction(count, members[0][1]) for name, count in members}
    assert forward.fingers == backward.fingers


@pytest.mark.parametrize("length", LENGTHS)
@pytest.mark.parametrize("members", ROWS, ids=lambda members: "-".join(f"{n}{c}" for n, c in members))
def test_centroids_near_centre(members, length):
    fam = make(members, length)
    row = mirror_row(fam)
    for name, _ in members:
        offset = row.centroid(name) - row.centre
        print(f"L {length} um {name}: centroid {offset:+.3f} um off the centre, pitch {fam.pitch} um")
        assert abs(offset) <= fam.pitch + 1e-9


@pytest.mark.parametrize("length", (0.5, 4.0))
def test_centroids_over_counts(length):
    print(f"L {length} um: every count from 1 to 12 of two and three devices")
    for size in (2, 3):
        for counts in itertools.product(range(1, 13), repeat=size):
            fam = make(list(zip(("MA", "MB", "MC"), counts)), length)
            row = mirror_row(fam)
            worst = max(abs(row.centroid(name) - row.centre) for name in counted(row))
            # three devices of one finger each cannot all lie within a pitch
            if counts == (1, 1, 1):
                assert worst > fam.pitch
                assert counted(row) == {"MA": 1, "MB": 1, "MC": 1}
                continue
            assert worst <= fam.pitch + 1e-9, counts


@pytest.mark.parametrize("members", ROWS, ids=lambda members: "-".join(f"{n}{c}" for n, c in members))
def test_dummies_and_shared_columns(members):
    print(f"{members}: a dummy on the source at each end, sources between devices")
    row = mirror_row(make(members))
    dummies = [index for index, finger in enumerate(row.fingers) if finger.device is None]
    assert dummies == [0, len(row.fingers) - 1]
    for index in dummies:
        assert row.fingers[index].left == row.fingers[index].right == "VSS"
    for first, last in row.strips:
        for left, right in zip(row.fingers[first:last], row.fingers[first + 1:last + 1]):
            assert left.right == right.left
            if left.device != right.device:
                assert left.right == "VSS"


def test_strips_measure_the_row():
    print("one finger: a break of 0.27 um after its drain")
    row = mirror_row(make([("MA", 1)], 1.0))
    assert row.width == pytest.approx(strip_length(2, 1.0) + BREAK + strip_length(1, 1.0))


@pytest.mark.parametrize("field,value,says", [
    ("fingers", 0, "finger count 0"),
    ("fingers", 2.5, "finger count 2.5"),
    ("length", -1.0, "L -1.0 um"),
    ("length", 0.145, "below 0.15 um"),
    ("finger_width", 0.415, "below 0.42 um"),
])
def test_refused_sizes_name_the_device(field, value, says):
    print(f"MB with {field} {value} is refused")
    sizes = {"finger_width": 1.0, "fingers": 4, "length": 1.0}
    sizes[field] = value
    members = [("MA", "DMA", 1.0, 2, 1.0), ("MB", "DMB", sizes["finger_width"], sizes["fingers"], sizes["length"])]
    with pytest.raises(ValueError, match=says) as error:
        family("nfet", "G", "VSS", members)
    assert str(error.value).startswith("MB:")


def test_sizes_at_the_kit_minimum_are_drawn():
    print("finger width 0.42 um, L 0.15 um and one finger are drawn")
    row = mirror_row(family("nfet", "G", "VSS", [("MA", "DMA", 0.42, 1, 0.15)]))
    assert counted(row) == {"MA": 1}


def test_refused_in_a_cell():
    print("pmirror refuses MT with no fingers, and a sizing that lacks MZ")
    fets = load_sizes("pmirror")
    with pytest.raises(ValueError, match="^MT: finger count 0"):
        ota_families("pfet", {**fets, "MT": FetSize(5.0, 0, 4.0)})
    del fets["MZ"]
    with pytest.raises(ValueError, match="^MZ: no size"):
        ota_families("pfet", fets)


def test_family_needs_one_size():
    print("two sizes on one gate are refused in a family")
    with pytest.raises(ValueError, match="MB: finger 2.0 x 1.0 um differs"):
        family("nfet", "G", "VSS", [("MA", "DMA", 1.0, 2, 1.0), ("MB", "DMB", 2.0, 2, 1.0)])


@pytest.mark.parametrize("counts", [(39, 1, 3, 39), (3, 39, 39, 1)])
def test_fold(counts):
    print(f"{counts}: folded into rows of at most 40 um, every finger kept")
    members = list(zip(("MA", "MB", "MC", "MD"), counts))
    fam = make(members, 4.0)
    rows = fold(fam, 40.0)
    assert len(rows) > 1
    assert all(row.width <= 40.0 for row in rows)
    totals = {name: sum(row.counts.get(name, 0) for row in rows) for name, _ in members}
    assert totals == dict(members)
    assert all(counted(row) == row.counts for row in rows)
    # the one-finger device sits in a middle row
    smallest = min(members, key=lambda member: member[1])[0]
    holding = [index for index, row in enumerate(rows) if smallest in row.counts]
    assert len(holding) == 1 and abs(2 * holding[0] - (len(rows) - 1)) <= 1


def test_fold_at_the_shortest_row():
    print("a width just under one finger's row is refused; the row itself fits")
    fam = make([("MA", 1)], 4.0)
    least = mirror_row(fam).width
    assert len(fold(fam, least)) == 1
    with pytest.raises(ValueError, match="gate G: no fold of MA fits a width of"):
        fold(fam, least - RULES["grid"])


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell(cell):
    function, kind = CELLS[cell]
    fets = load_sizes(cell)
    layout, top = draw(function, fets)
    box = top.dbbox()
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, schematic and layout against one plan")

    # fingers of the layout against the schematic
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    devices = instances(cell, fets)
    assert gates.count() == len(devices)
    rows = plan_array(ota_families(kind, fets))
    assert sum(len(row.fingers) for row in rows) == len(devices)
    assert len({entry["name"] for entry in devices}) == len(devices)
    for device in DEVICES:
        if device.kind == kind and device.group != "pair":
            drawn = sum(row.counts.get(device.name, 0) for row in rows)
            names = {f"{device.name}{index}" for index in range(1, drawn + 1)}
            named = [entry for entry in devices if entry["name"] in names]
            assert drawn == len(named) == fets[device.name].fingers
            assert {tuple(entry["pins"].values()) for entry in named} == {
                (device.drain, device.gate, device.source, device.bulk)}
    dummies = [entry for entry in devices if entry["name"].startswith("MDUM")]
    assert len(dummies) == 2 * len(rows)
    assert all(len(set(entry["pins"].values())) == 1 for entry in dummies)

    # every port labelled in the top cell
    labels = set()
    for metal in ("met1", "met3"):
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}_label"])).each():
            labels.add(shape.text.string)
    assert labels == {name for name, _ in PORTS[cell]}


@pytest.mark.parametrize("length", [0.5, 8.0], ids=["widest", "longest"])
@pytest.mark.parametrize("cell", CELLS)
def test_sizer_extremes_drawn(cell, length):
    function, kind = CELLS[cell]
    fets = sizer_pick(5.0, length)
    layout, top = draw(function, fets)
    box = top.dbbox()
    rows = plan_array(ota_families(kind, fets))
    print(f"{cell} at finger 5.0 x {length} um and every finger bound: {len(rows)} rows, "
          f"{box.width():.2f} x {box.height():.2f} um")

    # every finger drawn at its size, rows within the width
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    assert gates.count() == len(mirror_instances(kind, fets))
    for polygon in gates.each():
        assert polygon.area() * DBU * DBU == pytest.approx(5.0 * length, rel=1e-9)
    assert all(row.width <= ROW_WIDTH for row in rows)
    assert box.width() <= ROW_WIDTH + 3.0

    # no diffusion out of the taps' latch-up reach
    taps = region(layout, top, "tap")
    for polygon in region(layout, top, "diff").each():
        near = taps.interacting(db.Region(polygon.bbox().enlarged(0, int(RULES["tap_reach"] / DBU))))
        assert not near.is_empty()

    # one n-well over the pfets, none over the nfets
    wells = region(layout, top, "nwell")
    assert wells.count() == (1 if kind == "pfet" else 0)
    assert (region(layout, top, "psdm") & region(layout, top, "nsdm")).is_empty()


def test_group_sizes_split_a_gate():
    print("nmirror: MC and M2 on gate X differ in size, so they take separate rows")
    fets = load_sizes("nmirror")
    families = ota_families("nfet", fets)
    on_x = [fam for fam in families if fam.gate == "X"]
    assert [[device.name for device in fam.devices] for fam in on_x] == [["MC"], ["M2"]]
    assert BY_NAME["MC"].gate == BY_NAME["M2"].gate == "X"


@pytest.mark.parametrize("text", ["short mirror 5.0 0.5\n", "long mirror 5.0 0.5 max extra\n"])
def test_garbled_mirror_sweep_row_fails(tmp_path, text):
    print(f"a mirror row of the size sweep with the wrong field count fails: {text.strip()}")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    result = subprocess.run(["bash", "tests/sweep_sizes.sh", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the sweep row" in result.stdout
