"""Wiring allowances against extractions of the cells"""

import copy
import json

import pytest

from aitsizer.size import parasitics
from aitsizer.size.parasitics import (COEFFICIENTS, FIGURES, GROUND, TOLERANCE, allowances, check,
                                      compare, fit, lump, read_extracted, read_fixture, table)

FIXTURES = "tests/fixtures"
# The design's sizes are the point of the fit, so they are held closer
FIT_TOLERANCE = 0.10


def extraction(name):
    sizes, cells = read_fixture(f"{FIXTURES}/parasitics_{name}.json")
    return sizes, cells, lump(cells)


def test_fixture_figures():
    # sum each fixture's pairs again and compare with the figures it states
    for name in ("design", "half", "mixed"):
        stated = json.load(open(f"{FIXTURES}/parasitics_{name}.json"))["figures_fF"]
        _, _, figures = extraction(name)
        print(f"{name}: X {figures['X'] * 1e15:.2f} fF, X-OUT {figures['X-OUT'] * 1e15:.2f} fF")
        assert set(stated) == set(FIGURES)
        for figure, value in figures.items():
            assert value * 1e15 == pytest.approx(stated[figure], abs=0.01)


def test_design_sizes():
    sizes, _, extracted = extraction("design")
    rows = check(allowances(sizes), extracted, FIT_TOLERANCE)
    print(table(rows))
    print(f"worst {rows[0][0]} {rows[0][3]:+.1%}")


@pytest.mark.parametrize("name", ["half", "mixed"])
def test_other_sizes(name):
    sizes, _, extracted = extraction(name)
    rows = check(allowances(sizes), extracted)
    print(table(rows))
    print(f"{name}: worst {rows[0][0]} {rows[0][3]:+.1%}")


def test_fit_gives_the_coefficients():
    sizes, cells, _ = extraction("design")
    fitted = fit(sizes, cells)
    assert set(fitted) == set(COEFFICIENTS)
    for name, value in COEFFICIENTS.items():
        print(f"{name}: {fitted[name]:.4e} against {value:.4e}")
        assert fitted[name] == pytest.approx(value, rel=0.01, abs=1e-20)


def test_allowances_scale():
    # halving the fingers roughly halves every node
    design, _, _ = extraction("design")
    half, _, _ = extraction("half")
    big, small = allowances(design), allowances(half)
    for name in FIGURES:
        print(f"{name}: {big[name] * 1e15:.1f} fF at the design, {small[name] * 1e15:.1f} fF halved")
        assert 0.3 < small[name] / big[name] < 0.8


def test_missing_device():
    sizes, _, _ = extraction("design")
    for name in ("M2", "M1B"):
        broken = copy.deepcopy(sizes)
        del broken["devices"][name]
        with pytest.raises(ValueError, match=name):
            allowances(broken)
    broken = copy.deepcopy(sizes)
    del broken["devices"]["MO"]["length"]
    with pytest.raises(ValueError, match="MO"):
        allowances(broken)


@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edge(sign):
    _, _, extracted = extraction("design")
    model = dict(extracted)
    model["Y-S"] = extracted["Y-S"] * (1 + sign * (TOLERANCE - 0.001))
    check(model, extracted)
    model["Y-S"] = extracted["Y-S"] * (1 + sign * (TOLERANCE + 0.001))
    with pytest.raises(ValueError, match="Y-S"):
        check(model, extracted)
    print(f"Y-S off by {sign * (TOLERANCE + 0.001):+.1%} fails")


def test_worst_in_both_orders():
    # the larger error leads whichever figure carries it and whatever the order
    for worst, model in (("Y", {"X": 105e-15, "Y": 85e-15}), ("X", {"X": 85e-15, "Y": 105e-15})):
        for extracted in ({"X": 100e-15, "Y": 100e-15}, {"Y": 100e-15, "X": 100e-15}):
            rows = compare(dict(reversed(list(model.items()))), extracted)
            assert rows[0][0] == compare(model, extracted)[0][0] == worst
    print("worst of two found in both orders")


def test_compare_refuses():
    with pytest.raises(ValueError, match="gives no Y"):
        compare({"X": 1e-15}, {"X": 1e-15, "Y": 1e-15})
    with pytest.raises(ValueError, match="not a capacitance"):
        compare({"X": 1e-15}, {"X": 0.0})


def write(path, cell, body):
    path.write_text(f"* {cell}\n.subckt {cell} S DA DB G BA BB\n{body}.ends {cell}\n")
    return path


def test_read_extracted(tmp_path):
    body = ("Cw0 DA__label0xn15 S__label3xn209 1.5e-15\n"
            "Cw1 DA__label0xt9 S__label3xt4 2.5e-15\n"
            "Cw2 DA__label0xn15 untied_substrate 1e-15\n"
            "Cw3 S__label3xt4 S__label3xn209 7e-15\n"
            "X0 S G DA BA sky130_fd_pr__pfet_01v8_lvt w=5 l=4\n")
    pairs = read_extracted(write(tmp_path / "bd_pair.spice", "bd_pair", body), "bd_pair")
    print(pairs)
    assert pairs == {("S", "X"): pytest.approx(4e-15), (GROUND, "X"): pytest.approx(1e-15)}


@pytest.mark.parametrize("line, says", [
    ("Cw0 DA__label0xn15 S__label3xn209 1.5f\n", "cannot read"),
    ("Cw0 DA__label0xn15 S__label3xn209\n", "cannot read"),
    ("Cw0 DA__label0xn15 S__label3xn209 -1e-15\n", "cannot read"),
    ("Cw0 DA__label0xn15 a_12_34# 1e-15\n", "no port"),
    ("Cw0 DA__label0xn15 OUT__label2xn3 1e-15\n", "no port"),
    ("", "no wiring capacitor"),
])
def test_garbled_extraction(tmp_path, line, says):
    path = write(tmp_path / "bd_pair.spice", "bd_pair", line)
    with pytest.raises(ValueError, match=says):
        read_extracted(path, "bd_pair")


def test_missing_extraction(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_extracted(tmp_path / "bd_pair.spice", "bd_pair")
    path = write(tmp_path / "nmirror.spice", "bd_pair", "Cw0 DA S 1e-15\n")
    with pytest.raises(ValueError, match="no subcircuit nmirror"):
        read_extracted(path, "nmirror")
    with pytest.raises(FileNotFoundError):
        parasitics.read_folder(tmp_path)
