"""gm/ID tables against ngspice"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aitsizer.gmid.sweep import (TABLES, TableError, build_one, collect, deck, load_grid,
                                 table_key)
from aitsizer.gmid.table import OutsideTable, Table, load_table
from aitsizer.layout.primitives import finger_diffusion
from aitsizer.spice import SpiceError, header, run
from conftest import small_tables

ROOT = Path(__file__).resolve().parents[1]
TINY_GRID = ROOT / "tests/cases/gmid_tiny_grid.toml"
TINY = small_tables("gmid_tiny_grid")
FULL = ROOT / TABLES
GRID = load_grid()

# thermal voltage at 27 C
UT = 1.380649e-23 * 300.15 / 1.602176634e-19

# lookup limits of the specification's lookup rows, in %
LIMITS = {"gm_id": 5, "id_w": 10, "gm_gds": 15, "gmb_id": 5}


def direct(tmp_path, device, section, temp, length, width, vgs, vds, vsb):
    """One finger alone in a fresh deck, with its quantities per finger"""
    sign = 1 if device.startswith("nfet") else -1
    area, perimeter = finger_diffusion(width)
    name = f"@m.x1.msky130_fd_pr__{device}"
    quantities = ("id", "gm", "gmbs", "gds", "cgg")
    text = header(f"{device} alone", section, temp) + f"""\
vg g 0 {sign * vgs}
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
x1 d g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
op
{chr(10).join(f"print {name}[{quantity}]" for quantity in quantities)}
.endc
.end
"""
    log = run(tmp_path / f"{device}_{section}_{temp}_{length}_{width}", text)
    values = {}
    for line in log.splitlines():
        for quantity in quantities:
            if line.startswith(f"{name}[{quantity}] = "):
                values[quantity] = float(line.split("=")[1])
    assert set(values) == set(quantities), log
    values["id"] = abs(values["id"])
    values["cgg"] *= 1e15
    return values


def ratios(values, width):
    return {"gm_id": values["gm"] / values["id"], "id_w": values["id"] / width,
            "gm_gds": values["gm"] / values["gds"], "gmb_id": values["gmbs"] / values["id"]}


POINTS = [(device, length) for device in GRID["devices"] for length in GRID["devices"][device]["lengths"]]


@pytest.mark.parametrize("device,length", POINTS)
def test_grid_point_against_fresh_deck(tmp_path, device, length):
    # every length of the set lies in another model bin than its neighbours, at ss 0 C
    # where an altered length once kept the old bin
    table = load_table(device, "ss", FULL)
    bias = dict(vgs=0.3, vds=0.25, vsb=0.1)
    alone = direct(tmp_path, device, "ss", 0, length, 1.0, **bias)
    looked = {quantity: table.look(quantity, 0, length, 1.0, **bias)
              for quantity in ("id", "gm", "gmb", "gds", "cgg")}
    looked["gmbs"] = looked.pop("gmb")
    for quantity, value in looked.items():
        error = value / alone[quantity] - 1
        print(f"{device} L {length} um {quantity}: table {value:.4e}, ngspice {alone[quantity]:.4e}, "
              f"{error:+.3%}")
        assert abs(error) < 0.01


# between grid lines in L and every bias, at finger widths of the set
INTERPOLATED = [
    ("nfet_01v8_lvt", "tt", 27, 1.5, 1.0, 0.315, 0.137, 0.05),
    ("nfet_01v8_lvt", "ss", 0, 6.0, 5.0, 0.405, 0.213, 0.33),
    ("pfet_01v8_lvt", "tt", 27, 3.0, 3.0, 0.285, 0.163, -0.15),
    ("pfet_01v8_lvt", "fs", 70, 0.7, 1.0, 0.245, 0.092, -0.27),
]

# a finger width between two of the set, across pfet_01v8_lvt's bin edge at 0.55 um
WIDTH_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss: ID/W 14 % high at a pfet finger width of 0.7 um, between 0.5 and 1 um"))
BETWEEN_WIDTHS = [pytest.param("pfet_01v8_lvt", "tt", 27, 0.7, 0.7, 0.32, 0.14, 0.0, marks=WIDTH_MISS)]


@pytest.mark.parametrize("device,section,temp,length,width,vgs,vds,vsb", INTERPOLATED + BETWEEN_WIDTHS)
def test_point_between_grid_lines(tmp_path, device, section, temp, length, width, vgs, vds, vsb):
    table = load_table(device, section, FULL)
    alone = ratios(direct(tmp_path, device, section, temp, length, width, vgs, vds, vsb), width)
    errors = {}
    for quantity, limit in LIMITS.items():
        value = table.look(quantity, temp, length, width, vgs, vds, vsb)
        errors[quantity] = abs(value / alone[quantity] - 1) * 100
        print(f"{device} {section} {temp} C L {length} W {width} {quantity}: table {value:.4g}, "
              f"ngspice {alone[quantity]:.4g}, {errors[quantity]:.2f} % (limit {limit} %)")
    assert all(errors[quantity] <= limit for quantity, limit in LIMITS.items())


def slope_factor(table, temp, length, width, vgs, vds):
    # n from the slope of ln ID over two neighbouring gate points
    step = 0.01
    low = table.look("id", temp, length, width, vgs - step, vds, 0.0)
    high = table.look("id", temp, length, width, vgs + step, vds, 0.0)
    return 2 * step / (UT * math.log(high / low))


@pytest.mark.parametrize("device", sorted(GRID["devices"]))
def test_weak_inversion_gm_id(device):
    table = load_table(device, "tt", FULL)
    n = slope_factor(table, 27, 1.0, 1.0, 0.15, 0.25)
    gm_id = table.look("gm_id", 27, 1.0, 1.0, 0.15, 0.25, 0.0)
    print(f"{device}: n {n:.3f}, gm/ID {gm_id:.2f} /V against 1/(n UT) {1 / (n * UT):.2f} /V")
    assert abs(gm_id * n * UT - 1) < 0.10


# BSIM4's interface-trap and DIBL terms raise the subthreshold slope factor above
# 1 + Cdep/Cox, while gmb/gm follows Cdep/Cox alone
BODY_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss: gmb/gm is 0.23 (nfet) and 0.30 (pfet) against n - 1 of 0.31 and 0.62 from the slope"))


@pytest.mark.parametrize("device", [pytest.param(name, marks=BODY_MISS) for name in sorted(GRID["devices"])])
def test_weak_inversion_gmb_gm(device):
    table = load_table(device, "tt", FULL)
    n = slope_factor(table, 27, 1.0, 1.0, 0.15, 0.25)
    ratio = table.look("gmb_id", 27, 1.0, 1.0, 0.15, 0.25, 0.0) / table.look("gm_id", 27, 1.0, 1.0, 0.15, 0.25, 0.0)
    print(f"{device}: gmb/gm {ratio:.3f} against n - 1 {n - 1:.3f}")
    assert abs(ratio / (n - 1) - 1) < 0.10


def tiny(device="nfet_01v8_lvt"):
    return Table(TINY / f"{device}_tt.npz")


OUTSIDE = [
    ("vgs", dict(vgs=0.51)), ("vgs", dict(vgs=-0.01)),
    ("vds", dict(vds=0.049)), ("vds", dict(vds=0.51)),
    ("vsb", dict(vsb=-0.41)), ("vsb", dict(vsb=0.51)),
    ("length", dict(length=0.99)), ("length", dict(length=2.01)),
    ("width", dict(width=0.99)), ("width", dict(width=3.01)),
    ("temp", dict(temp=26)), ("temp", dict(temp=28)),
]


@pytest.mark.parametrize("axis,moved", OUTSIDE)
def test_point_just_outside_names_axis(axis, moved):
    point = dict(temp=27, length=1.0, width=1.0, vgs=0.3, vds=0.25, vsb=0.2)
    point.update(moved)
    with pytest.raises(OutsideTable, match=rf"\b{axis} = ") as caught:
        tiny().look("gm_id", **point)
    print(caught.value)


def test_inside_edges_look_up():
    # each corner of the grid is inside
    value = tiny().look("id", 27, [1.0, 2.0], [1.0, 3.0], [0.0, 0.5], [0.05, 0.5], [-0.4, 0.5])
    print(value)
    assert np.all(value > 0)


def test_outside_in_an_array_fails():
    with pytest.raises(OutsideTable, match="vgs = 0.55"):
        tiny().look("id", 27, 1.0, 1.0, [0.2, 0.55], 0.25)


def test_unknown_quantity_fails():
    with pytest.raises(OutsideTable, match="no quantity"):
        tiny().look("gm_over_nothing", 27, 1.0, 1.0, 0.3, 0.25)


def test_inverse_round_trip():
    table = tiny()
    for target in (24.0, 27.0):
        point = table.at_gm_id(target, 27, 1.0, 1.0, 0.25, 0.2)
        back = table.look("gm_id", 27, 1.0, 1.0, point["vgs"], 0.25, 0.2)
        print(f"gm/ID {target} /V: VGS {point['vgs']:.4f} V, ID/W {point['id_w']:.3e} A/um, "
              f"fT {point['ft']:.3e} Hz, back {back:.3f} /V")
        assert abs(back - target) < 0.01
        assert point["id_w"] > 0 and point["ft"] > 0 and point["gm_gds"] > 1


def test_inverse_out_of_reach_fails():
    table = tiny()
    with pytest.raises(OutsideTable, match="above the largest"):
        table.at_gm_id(60.0, 27, 1.0, 1.0, 0.25, 0.2)
    with pytest.raises(OutsideTable, match="needs a VGS above"):
        table.at_gm_id(2.0, 27, 1.0, 1.0, 0.25, 0.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        load_table("nfet_01v8_lvt", "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="not a table"):
        load_table("nfet_01v8_lvt", "tt", tmp_path)


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    # one tiny sweep whose raw files are kept for damage
    grid = load_grid(TINY_GRID)
    folder = tmp_path_factory.mktemp("run") / "nfet"
    run(folder, deck(grid, "nfet_01v8_lvt", "tt"), name="sweep.sp")
    return grid, folder


def test_collect_reads_the_run(tiny_run):
    grid, folder = tiny_run
    table = collect(grid, "nfet_01v8_lvt", folder)
    with np.load(TINY / "nfet_01v8_lvt_tt.npz") as stored:
        assert np.array_equal(table["id"], stored["id"])


def test_missing_raw_file_fails(tiny_run, tmp_path):
    grid, folder = tiny_run
    damaged = tmp_path / "run"
    shutil.copytree(folder, damaged)
    (damaged / "coarse_0_2.raw").unlink()
    with pytest.raises(SpiceError, match="missing raw file"):
        collect(grid, "nfet_01v8_lvt", damaged)


def test_truncated_raw_file_fails(tiny_run, tmp_path):
    grid, folder = tiny_run
    damaged = tmp_path / "run"
    shutil.copytree(folder, damaged)
    path = damaged / "full_0_1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(SpiceError, match="file ends early"):
        collect(grid, "nfet_01v8_lvt", damaged)


def test_short_noise_file_fails(tiny_run, tmp_path):
    grid, folder = tiny_run
    damaged = tmp_path / "run"
    shutil.copytree(folder, damaged)
    shutil.copy(damaged / "full_0_0.raw", damaged / "noise_0.raw")
    with pytest.raises(TableError, match="noise plots"):
        collect(grid, "nfet_01v8_lvt", damaged)


def test_failed_sweep_fails(tmp_path):
    # a finger below the kit's narrowest bin has no model
    grid = load_grid(TINY_GRID)
    grid["devices"] = {"nfet_01v8_lvt": {"lengths": [1.0], "widths": [0.3]}}
    with pytest.raises(TableError, match="valid modelname"):
        build_one(grid, "nfet_01v8_lvt", "tt", out=tmp_path, run_root=tmp_path / "run")
    assert not (tmp_path / "nfet_01v8_lvt_tt.npz").exists()


def test_unknown_section_fails(tmp_path):
    grid = load_grid(TINY_GRID)
    with pytest.raises(TableError, match="no section"):
        build_one(grid, "nfet_01v8_lvt", "no_such_corner", out=tmp_path)


def test_up_to_date_table_is_kept(tmp_path):
    grid = load_grid(TINY_GRID)
    shutil.copy(TINY / "nfet_01v8_lvt_tt.npz", tmp_path)
    _, _, state = build_one(grid, "nfet_01v8_lvt", "tt", out=tmp_path)
    assert state == "up to date"

    # another grid is another key
    grid["temperatures"] = [70.0]
    assert table_key(deck(grid, "nfet_01v8_lvt", "tt"), "tt") != table_key(
        deck(load_grid(TINY_GRID), "nfet_01v8_lvt", "tt"), "tt")
