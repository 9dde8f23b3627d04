"""The search's start, by hand design from the specification"""

import math

import numpy as np
import pytest

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.evaluate import MARGINS, MIM_HIGH
from aitsizer.size.optimise import Sizer
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.start import OTHER_POLES_DEG, StartError, currents, hand_design


def variant(tmp_path, old, new):
    text = DEFAULT.read_text()
    if old not in text:
        pytest.fail(f"{old!r} is not in {DEFAULT}", pytrace=False)
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return read(path)


@pytest.fixture(scope="module")
def space():
    return Sizer(read(DEFAULT), TABLES, log=lambda *_: None).space


def test_start_lies_inside_the_bounds_and_repeats(space):
    spec = read(DEFAULT)
    first, notes = hand_design(spec, TABLES, space)
    again, _ = hand_design(spec, TABLES, space)
    print({name: round(value * 1e9, 2) for name, value in notes["currents"].items()}, "nA")
    assert np.array_equal(first, again)
    for value, (low, high) in zip(first, space.bounds):
        assert low <= value <= high


def test_output_transconductance_against_the_hand_formula(space):
    # gm_out = 2 pi GBW tan(PM + other poles) CL, GBW with its margin at the high MIM
    spec = read(DEFAULT)
    _, notes = hand_design(spec, TABLES, space)
    gbw = 10e3 * (1 + MARGINS["gbw"]) * (1 + MIM_HIGH)
    expected = 2 * math.pi * gbw * math.tan(math.radians(45 + MARGINS["phase_margin"] + OTHER_POLES_DEG)) * 15e-12
    print(f"gm_out {notes['gm_out'] * 1e6:.4f} uS against {expected * 1e6:.4f} uS")
    assert notes["gm_out"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("old,new,name,ratio", [
    ('cl = "15p"', 'cl = "20p"', "MPO", 20 / 15),
    ('figure = "openloop.gbw_khz"\nmin = 10\n', 'figure = "openloop.gbw_khz"\nmin = 9\n', "MT", None),
])
def test_a_heavier_load_or_a_lower_gbw_moves_the_currents_the_right_way(tmp_path, space, old, new, name, ratio):
    base = hand_design(read(DEFAULT), TABLES, space)[1]["currents"][name]
    changed = hand_design(variant(tmp_path, old, new), TABLES, space)[1]["currents"][name]
    print(f"{name}: {base * 1e9:.3f} nA, with {new.strip()!r} {changed * 1e9:.3f} nA")
    if ratio is None:
        assert changed < base
    else:
        assert changed / base == pytest.approx(ratio, rel=1e-9)


def test_design_over_the_supply_row_is_scaled_into_it(tmp_path, space):
    spec = variant(tmp_path, 'figure = "loop.idd_ua"\nmax = 1.0\n', 'figure = "loop.idd_ua"\nmax = 0.3\n')
    need = currents(spec)
    _, notes = hand_design(spec, TABLES, space)
    print(f"supply at tt_0c {notes['supply'] * 1e9:.2f} nA against {(need['budget'] + need['iref']) * 1e9:.2f} nA")
    assert notes["supply"] == pytest.approx(need["budget"] + need["iref"], rel=1e-9)


def test_supply_too_low_for_the_headroom_fails(tmp_path, space):
    spec = variant(tmp_path, "vdd = 0.5\n", "vdd = 0.3\n")
    with pytest.raises(StartError, match="leaves Y at"):
        hand_design(spec, TABLES, space)


def test_missing_tables_fail(tmp_path, space):
    with pytest.raises(Exception, match="no table"):
        hand_design(read(DEFAULT), tmp_path, space)
