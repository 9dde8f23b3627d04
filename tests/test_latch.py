"""The open loop's second DC solution: the sizer's way up of X against ngspice"""

import functools
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from aitsizer.designs import OTA, write_views
from aitsizer.gmid.sweep import TABLES
from aitsizer.model import mmzcc
from aitsizer.size.evaluate import MARGINS, Evaluator, least, model_values, swing_factor
from aitsizer.size.fastlook import Corner
from aitsizer.size.op import latch_curve, solve
from aitsizer.size.optimise import single
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.topology import NFET, PFET
from aitsizer.spice import figure, header, read_raw, run
from aitsizer.views.xschem import netlist

# The sizing that make size wrote on 2026-12-24, before the sizer held the loop factor
# along X's way up (Sizing, "Open-loop latch"). Its open loop latches at sf_0c:
# ngspice's forced-X run finds the balanced X, an unstable solution and a latched one
# with X at S.
LATCHING = Path("tests/cases/ota_mmzcc_latching.json")
DESIGN = Path("designs") / OTA / "sizes.json"
COMMAND = "python -m aitsizer size"
# the hysteresis study, whose decks (X forced rail to rail in 0.1 mV steps, INN swept
# rail to rail in 0.5 mV steps) and readers this test runs
STUDY = Path("tests/cases/dc_hysteresis.py")
# a solution of the sizer's curve against ngspice's (1.1 mV apart at sf_0c, VCM 0.4 V), and
# two branches of a sweep apart
SOLUTION_LIMIT = 0.01
APART = 5e-3
# many steps, so that the first chord stands for the small-signal factor; the chord
# holds the tail's current, which the small-signal formula leaves out (0.333 against
# 0.386 at tt_0c), and a factor of 2 either way lies past the limit
FINE_STEPS = 400
SMALL_SIGNAL_LIMIT = 0.1


def corner(name):
    return next(entry for entry in read(DEFAULT).corners if entry.name == name)


def sizer_curve(sizes, name, vcm, steps=12):
    at = corner(name)
    point = solve(Corner(at.process, TABLES, (NFET, PFET)), at.temp, at.vdd, study().IREF,
                  np.asarray([vcm]), sizes)
    assert np.all(point.settled), f"the sizer's point at {name}, VCM {vcm:g} V did not settle"
    x_way, restoring = latch_curve(point, 1.0, steps)
    return point, np.ravel(x_way), np.ravel(restoring)


def crossings(x, current):
    """X where the current changes sign, past the balanced X (the first point)"""
    found = []
    for index in range(1, len(x) - 1):
        if np.sign(current[index]) != np.sign(current[index + 1]):
            share = current[index] / (current[index] - current[index + 1])
            found.append(float(x[index] + share * (x[index + 1] - x[index])))
    return found


def cell_netlist(sizes_json, folder):
    schematic, _ = write_views(sizes_json, folder / "views", COMMAND)
    return netlist(schematic, folder / f"{OTA}.spice").read_text()


@functools.lru_cache(maxsize=None)
def study():
    """The decks and readers of the hysteresis study, which this test shares"""
    spec = importlib.util.spec_from_file_location("dc_hysteresis", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def follower_inn(cell, at, vcm, folder):
    deck = (header(f"follower at {at.name}, VCM {vcm:g} V", at.process, at.temp) + study().sources(at, vcm)
            + "xdut vdd vss inp out out iref ota_mmzcc\n"
            + ".control\nset num_threads=1\nop\nlet inn_point = v(out)\nprint inn_point\n.endc\n" + cell + ".end\n")
    return figure(run(folder, deck, "follower.sp"), "inn_point")


def ngspice_solutions(cell, at, vcm, folder):
    """X of each DC solution of the open loop at the follower's INN, from X forced rail
    to rail"""
    inn = follower_inn(cell, at, vcm, folder)
    run(folder, study().force_deck(at, vcm, cell, inn), "force.sp")
    found = study().solutions(read_raw(Path(folder) / "force.raw")[0])[0]
    return [x for x, _ in found]


def hysteresis(cell, at, vcm, folder):
    """The largest difference of X between the open loop's INN swept up and swept down,
    rail to rail, and the INN where it falls"""
    inn = follower_inn(cell, at, vcm, folder)
    run(folder, study().sweep_deck(at, vcm, cell, inn, fine=False), "sweep.sp")
    up, down = (read_raw(Path(folder) / f"wide_{name}.raw")[0] for name in ("up", "down"))
    result = study().hysteresis(up, down, inn)[0]
    return float(result["x_gap"]), float(result["x_at"]) + inn


def test_swing_factor_takes_the_greatest_chord_in_either_order():
    x_way = np.array([[0.20], [0.21], [0.22], [0.23]])
    conductance = 1e-9
    # rises of 6, 18 and 24 pA over 10, 20 and 30 mV: chord factors 0.4, 0.1 and 0.2
    early = np.array([[0.0], [6e-12], [18e-12], [24e-12]])
    assert swing_factor(x_way, early, conductance)[0] == pytest.approx(0.4)
    # the least rise last: chord factors 0.1, 0.2 and 0.4
    late = np.array([[0.0], [9e-12], [16e-12], [18e-12]])
    assert swing_factor(x_way, late, conductance)[0] == pytest.approx(0.4)
    # a current that falls on the way up passes 1
    falling = np.array([[0.0], [5e-12], [-2e-12], [10e-12]])
    assert swing_factor(x_way, falling, conductance)[0] > 1


def test_swing_factor_fails_on_garbled_input():
    x_way = np.array([[0.20], [0.21], [0.22]])
    garbled = np.array([[0.0], [np.nan], [18e-12]])
    factor = swing_factor(x_way, garbled, 1e-9)
    assert np.isnan(factor[0])
    # a NaN factor is the least slack of all, so the constraint fails
    assert least(np.array([MARGINS["latch"] - factor]))[0] < 0
    with pytest.raises(ValueError):
        swing_factor(x_way[:1], garbled[:1], 1e-9)
    with pytest.raises(ValueError):
        swing_factor(x_way, garbled[:2], 1e-9)


def test_first_chord_is_the_small_signal_factor():
    sizes = single(json.loads(LATCHING.read_text()))
    for name in ("tt_0c", "fs_70c"):
        point, x_way, restoring = sizer_curve(sizes, name, 0.25, FINE_STEPS)
        values = model_values(point, sizes, 15e-12)
        conductance = float(np.ravel(values["gds1"] + values["gdsm"])[0])
        first = 1 - (restoring[1] - restoring[0]) / (conductance * (x_way[1] - x_way[0]))
        small = float(np.ravel(mmzcc.feedback_factor(values))[0])
        print(f"{name}: first chord {first:.3f}, small-signal factor {small:.3f}")
        assert abs(first - small) < SMALL_SIGNAL_LIMIT


@pytest.mark.parametrize("name, vcm, count", [("sf_0c", 0.4, 3), ("fs_70c", 0.1, 1)])
def test_solutions_against_ngspice(name, vcm, count, tmp_path):
    """A second simulation: the X of each DC solution that the sizer's curve gives,
    against ngspice with X forced rail to rail at the follower's INN"""
    sizes_json = json.loads(LATCHING.read_text())
    point, x_way, restoring = sizer_curve(single(sizes_json), name, vcm)
    ours = [float(np.ravel(point.nodes["X"])[0])] + crossings(x_way, restoring)
    theirs = ngspice_solutions(cell_netlist(sizes_json, tmp_path), corner(name), vcm, tmp_path)
    print(f"{name}, VCM {vcm:g} V: sizer {', '.join(f'{x:.4f}' for x in ours)} V; "
          f"ngspice {', '.join(f'{x:.4f}' for x in theirs)} V")
    assert len(theirs) == count
    # the balanced and the unstable solution; the latched one lies past the way's end,
    # near S, where the servo no longer holds S at its balanced value, so the sizer
    # shows it as a current that still pulls X up at the end
    if count == 3:
        assert restoring[-1] < 0
        theirs = theirs[:2]
    assert len(ours) == len(theirs)
    for sizer_x, spice_x in zip(ours, theirs):
        assert abs(sizer_x - spice_x) < SOLUTION_LIMIT


def test_constraint_flags_the_latching_sizing():
    result = Evaluator(read(DEFAULT), TABLES).evaluate(single(json.loads(LATCHING.read_text())))
    for name, latches in (("sf_0c", True), ("fs_0c", False)):
        slack = float(result.slack[name]["latch_swing"][0])
        factor = np.ravel(result.figures[name]["latch_swing_factor"])
        print(f"{name}: loop factor along the way up at +3 sigma, worst {factor.max():.2f}, slack {slack:+.3f}")
        assert (slack < 0) == latches


@pytest.mark.xfail(strict=True, reason="miss:open_loop_latch: the committed sizing latches at sf_0c")
def test_committed_sizing_has_no_open_loop_hysteresis(tmp_path):
    cell = cell_netlist(json.loads(DESIGN.read_text()), tmp_path)
    gap, at = hysteresis(cell, corner("sf_0c"), 0.4, tmp_path)
    print(f"sf_0c, VCM 0.4 V: X up and down apart by {gap * 1e3:.1f} mV at most (INN {at:.3f} V)")
    assert gap < APART


def test_sweep_finds_the_latching_sizings_hysteresis(tmp_path):
    cell = cell_netlist(json.loads(LATCHING.read_text()), tmp_path)
    gap, at = hysteresis(cell, corner("sf_0c"), 0.4, tmp_path)
    print(f"sf_0c, VCM 0.4 V: X up and down apart by {gap * 1e3:.1f} mV at most (INN {at:.3f} V)")
    assert gap > APART
