"""Common centroid and guard rings of the drawn input pair"""

from fractions import Fraction

import klayout.db as db
import pytest

from aitsizer.checks import guard_ring
from aitsizer.designs import load_sizes, pair_dummies
from aitsizer.kit import LAYERS, RULES
from aitsizer.layout.cells import FetSize, pair_islands, pair_rows, write_gds

GRID_NM = round(RULES["grid"] * 1000)
STACK = ("poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3")
LABELS = ("li1", "met1", "met2", "met3")


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read(path):
    layout = guard_ring.read_layout(path)
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def poly_nets(layout, top):
    """Netlist of poly up to met3, named by the labels"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in LABELS:
        texts = l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}_label"]), f"{metal}_text")
        l2n.connect(layers[metal], texts)
    l2n.extract_netlist()
    return l2n, layers["poly"]


def gates_by_device(path):
    """Gate rectangles of each pfet island, keyed by the tap net of its well and by
    the net of its gate (G for active fingers, S for dummies)"""
    layout, top = read(path)
    wells = region(layout, top, "nwell").merged()
    gates = (region(layout, top, "poly") & region(layout, top, "diff") & wells
             & region(layout, top, "psdm") & region(layout, top, "lvtn"))
    taps = region(layout, top, "tap") & region(layout, top, "nsdm")
    nets = guard_ring.tap_nets(layout, top)
    l2n, poly = poly_nets(layout, top)

    # sort every gate by its well's input and by its gate net
    found = {}
    for well in wells.each():
        names = guard_ring.names_on(nets, taps & db.Region(well))
        if len(names) != 1:
            raise ValueError(f"well at {well.bbox()} is tapped to {sorted(names) or 'no net'}")
        bulk = names.pop()
        for gate in (gates & db.Region(well)).each():
            net = l2n.probe_net(poly, gate.bbox().center())
            if net is None or not net.name:
                raise ValueError(f"gate at {gate.bbox()} reaches no label")
            found.setdefault((bulk, net.name), []).append(gate.bbox())
    return found


def centroid(boxes):
    """Area and area-weighted centre (nm, exact) of gate boxes"""
    areas = [box.width() * box.height() for box in boxes]
    area = sum(areas)
    if not area:
        raise ValueError("no gate area")
    x = sum(Fraction(part * (box.left + box.right), 2) for part, box in zip(areas, boxes)) / area
    y = sum(Fraction(part * (box.bottom + box.top), 2) for part, box in zip(areas, boxes)) / area
    return area, x, y


def centroid_offset(path):
    """Offset (nm) in x and y between the active gate centroids of the devices on BA and BB"""
    found = gates_by_device(path)
    devices = [centroid(found.get((bulk, "G"), [])) for bulk in ("BA", "BB")]
    (area_a, xa, ya), (area_b, xb, yb) = devices
    if area_a != area_b:
        raise ValueError(f"active gate areas differ: {area_a} and {area_b} nm2")
    return xb - xa, yb - ya


def draw(tmp_path, size):
    path = tmp_path / "bd_pair.gds"
    write_gds("bd_pair", path, size=size)
    return path


def wells_of(path, net):
    layout, top = read(path)
    taps = region(layout, top, "tap") & region(layout, top, "nsdm")
    nets = guard_ring.tap_nets(layout, top)
    return [well.bbox() for well in region(layout, top, "nwell").merged().each()
            if guard_ring.names_on(nets, taps & db.Region(well)) == {net}]


def edit_island(path, well, change, layers=None):
    """Rewrite the GDS with change(shapes, shape) applied to every shape inside well,
    on the named layers or on all"""
    layout, top = read(path)
    indexes = ([layout.find_layer(*LAYERS[name]) for name in layers] if layers
               else layout.layer_indexes())
    for index in indexes:
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.bbox().inside(well)]:
            change(shapes, shape)
    layout.write(str(path))


def shift_island(path, well, dx, dy):
    edit_island(path, well, lambda shapes, shape: shapes.transform(shape, db.Trans(dx, dy)))


DESIGN = load_sizes("bd_pair")


def test_design_size_is_the_ota_pair():
    print(f"bd_pair drawn at {DESIGN}, the size of M1A and M1B")
    sizes = load_sizes("ota_mmzcc")["devices"]
    for name in ("M1A", "M1B"):
        entry = sizes[name]
        assert FetSize(entry["finger_width"], entry["fingers"], entry["length"]) == DESIGN


@pytest.mark.parametrize("size", [DESIGN, FetSize(0.42, 8, 0.35), FetSize(2.5, 12, 4.0)],
                         ids=["design", "narrow", "long"])
def test_centroids_meet(tmp_path, size):
    path = draw(tmp_path, size)
    found = gates_by_device(path)
    rows = pair_rows(size)
    print(f"{size}: row pairs with {rows} fingers an island")

    # every finger is found on its device, active or dummy
    width = round(size.finger_width * 1000) * round(size.length * 1000)
    for bulk in ("BA", "BB"):
        active, dummies = found.get((bulk, "G"), []), found.get((bulk, "S"), [])
        print(f"  {bulk}: {len(active)} active and {len(dummies)} dummy gates")
        assert len(active) == size.fingers
        assert len(dummies) == pair_dummies(size)
        assert all(box.width() * box.height() == width for box in active + dummies)
    assert set(found) == {(bulk, net) for bulk in ("BA", "BB") for net in ("G", "S")}

    dx, dy = centroid_offset(path)
    print(f"  centroid of BB's gates less BA's: {float(dx):.3f} nm, {float(dy):.3f} nm")
    assert abs(dx) <= GRID_NM and abs(dy) <= GRID_NM


def test_every_island_closed_by_its_ring(tmp_path):
    path = draw(tmp_path, DESIGN)
    inspection = guard_ring.inspect(path)
    for name, net, failures in inspection.wells:
        print(f"  {name} on {net}: {failures or 'closed'}")
    assert inspection.problems == [] and inspection.others == []
    nets = [net for _, net, failures in inspection.wells if not failures]
    assert len(inspection.wells) == 2 * pair_islands(DESIGN)
    assert sorted(nets) == ["BA"] * pair_islands(DESIGN) + ["BB"] * pair_islands(DESIGN)


# An island of the top row pair holds the fewest fingers, so a shift of it moves its
# device's centroid least: 12 of 52 fingers turn 20 nm into 4.6 nm and 25 nm into 5.8 nm
@pytest.mark.parametrize("net,dx,dy,inside", [
    ("BA", 20, 0, True), ("BA", 25, 0, False), ("BB", 25, 0, False),
    ("BA", 0, 20, True), ("BA", 0, -25, False), ("BB", 0, 25, False)])
def test_shifted_island_refused(tmp_path, net, dx, dy, inside):
    path = draw(tmp_path, DESIGN)
    well = max(wells_of(path, net), key=lambda box: box.top)
    shift_island(path, well, dx, dy)
    offset = centroid_offset(path)
    verdict = "kept" if inside else "refused"
    print(f"{net} island at {well} shifted by ({dx}, {dy}) nm: centroids "
          f"{float(offset[0]):.2f}, {float(offset[1]):.2f} nm apart, {verdict}")
    assert (max(map(abs, offset)) <= GRID_NM) is inside


def test_island_without_ring_refused(tmp_path):
    path = draw(tmp_path, DESIGN)
    well = wells_of(path, "BB")[0]
    edit_island(path, well, lambda shapes, shape: shapes.erase(shape), layers=("tap",))
    failures = guard_ring.check(path)
    print(f"BB island at {well} without its tap: {failures}")
    assert any("no tap ring" in failure for failure in failures)


def test_unreadable_or_empty_layout_refused(tmp_path):
    print("a missing GDS and a GDS with no pair are refused")
    with pytest.raises(FileNotFoundError):
        centroid_offset(tmp_path / "absent.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("bd_pair")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no gate area"):
        centroid_offset(path)
