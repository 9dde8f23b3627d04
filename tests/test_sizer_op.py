"""Operating point of ota_mmzcc in ngspice against the sizer"""

import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from aitsizer.designs import OTA, ota_instances, write_views
from aitsizer.gmid.sweep import TABLES
from aitsizer.size import opcheck
from aitsizer.size.opcheck import (CURRENT_LIMIT, NODE_LIMIT, NODES, OpCheckError, compare, fingers,
                                   read_cell, simulate, table)
from aitsizer.size.command import predictions
from aitsizer.size.evaluate import Evaluator
from aitsizer.size.optimise import single
from aitsizer.size.spec import DEFAULT, Corner, read
from aitsizer.size.topology import DEVICES, PORTS
from aitsizer.views.xschem import netlist

CASE = Path("tests/cases/ota_mmzcc_candidate.json")
COMMAND = "python -m aitsizer size"
CORNERS = ("sf_0c", "fs_70c")
VCM = 0.25

# a step of a hundredth of the limit on either side
STEP = 0.01


DESIGN = Path("designs") / OTA


def predicted_point(sizes, spec):
    """The sizer's operating point of sizes at VCM, as predictions.json records it"""
    evaluator = Evaluator(spec, TABLES)
    result = evaluator.evaluate(single(sizes), (VCM,), predict=True)
    return predictions(result, spec, (VCM,))


def read_design():
    """sizes.json and predictions.json of the sized cell, or a failed test"""
    paths = [DESIGN / "sizes.json", DESIGN / "predictions.json"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found: {COMMAND} writes them", pytrace=False)
    return [json.loads(path.read_text()) for path in paths]


def test_operating_point_matches_the_sizer(tmp_path):
    """A candidate of the search (tests/cases), its operating point from the tables
    against a direct ngspice .op of its netlisted schematic"""
    sizes = json.loads(CASE.read_text())
    check_against_ngspice(sizes, predicted_point(sizes, read(DEFAULT)), tmp_path)


def test_operating_point_of_the_sizing(tmp_path):
    """The written sizing, its predictions.json against a direct ngspice .op"""
    sizes, predictions = read_design()
    check_against_ngspice(sizes, predictions, tmp_path)


def check_against_ngspice(sizes, predicted_all, tmp_path):
    spec = read(DEFAULT)
    corners = {corner.name: corner for corner in spec.corners}

    # draw and netlist the schematic
    schematic, _ = write_views(sizes, tmp_path / "views", COMMAND)
    spice = netlist(schematic, tmp_path / "netlist" / f"{OTA}.spice")
    print(f"netlisted {spice}")

    failures = []
    for name in CORNERS:
        predicted = predicted_all.get("corners", {}).get(name, {}).get(f"{VCM:g}")
        if predicted is None:
            pytest.fail(f"no prediction at {name}, VCM {VCM:g} V", pytrace=False)

        # simulate and compare
        print(f"{name}, VCM {VCM:g} V: running the .op", flush=True)
        start = time.monotonic()
        simulated = simulate(spice, corners[name], VCM, spec.condition("iref"), tmp_path / name,
                             cl=spec.condition("cl"))
        print(f"{name}: .op took {time.monotonic() - start:.1f} s")
        print(table(predicted, simulated))
        result = compare(predicted, simulated)
        failures += [f"{name}: {node} predicted {first:.4f} V, simulated {second:.4f} V"
                     for node, first, second, _ in result.nodes]
        failures += [f"{name}: {device} predicted {first:.2f} nA, simulated {second:.2f} nA "
                     f"({error * 100:+.1f} %)" for device, first, second, error in result.currents]
    assert not failures, "\n".join(failures)


def record(node=0.25, current=100.0):
    return {"nodes": {name: node for name in NODES},
            "currents_na": {device.name: current for device in DEVICES}}


# a node moved by a step of its limit in V, or a current by a step of its limit as a
# fraction; the other kind must stay clean
LIMITS = {"nodes": ("S", NODE_LIMIT), "currents_na": ("MT", CURRENT_LIMIT)}


@pytest.mark.parametrize("kind", ["nodes", "currents_na"])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_its_limit_fails_and_just_inside_passes(kind, sign):
    name, limit = LIMITS[kind]
    simulated = record()
    for factor, fails in ((1 + STEP, True), (1 - STEP, False)):
        predicted = record()
        if kind == "nodes":
            predicted[kind][name] += sign * factor * limit
        else:
            predicted[kind][name] *= 1 + sign * factor * limit
        result = compare(predicted, simulated)
        off, other, worst = ((result.nodes, result.currents, result.worst_node) if kind == "nodes"
                             else (result.currents, result.nodes, result.worst_current))
        print(f"{name} off by {sign * factor} of its limit: {len(off)} off")
        assert [row[0] for row in off] == ([name] if fails else [])
        assert result.passed is not fails
        assert worst[0] == name
        assert not other


def test_current_error_is_relative_to_the_simulated():
    print("100 nA predicted against 90.8 nA simulated is 10.1 % off")
    predicted, simulated = record(), record()
    predicted["currents_na"]["MO"], simulated["currents_na"]["MO"] = 100.0, 90.8
    assert [row[0] for row in compare(predicted, simulated).currents] == ["MO"]

    print("90.8 nA predicted against 100 nA simulated is 9.2 % off")
    predicted["currents_na"]["MO"], simulated["currents_na"]["MO"] = 90.8, 100.0
    result = compare(predicted, simulated)
    assert result.passed
    assert math.isclose(result.worst_current[3], -0.092)


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_worst_node_of_two(order):
    smaller, larger = order
    predicted, simulated = record(), record()
    predicted["nodes"][smaller] += 0.030
    predicted["nodes"][larger] -= 0.050
    result = compare(predicted, simulated)
    print(f"{smaller} +30 mV, {larger} -50 mV: worst {result.worst_node[0]}")
    assert result.worst_node[0] == larger
    assert math.isclose(result.worst_node[3], -0.050)
    assert sorted(row[0] for row in result.nodes) == sorted(order)


@pytest.mark.parametrize("order", [("M3", "M4"), ("M4", "M3")])
def test_worst_current_of_two(order):
    smaller, larger = order
    predicted, simulated = record(), record()
    predicted["currents_na"][smaller] *= 1.15
    predicted["currents_na"][larger] *= 0.60
    result = compare(predicted, simulated)
    print(f"{smaller} +15 %, {larger} -40 %: worst {result.worst_current[0]}")
    assert result.worst_current[0] == larger
    assert math.isclose(result.worst_current[3], -0.40)
    assert sorted(row[0] for row in result.currents) == sorted(order)


def test_nan_counts_as_off():
    predicted = record()
    predicted["nodes"]["Z"] = float("nan")
    predicted["currents_na"]["MZ"] = float("nan")
    result = compare(predicted, record())
    print(f"NaN at Z and MZ: worst {result.worst_node[0]} and {result.worst_current[0]}")
    assert result.worst_node[0] == "Z" and result.worst_current[0] == "MZ"
    assert not result.passed


@pytest.mark.parametrize("side", ["predicted", "simulated"])
@pytest.mark.parametrize("key,name", [("nodes", "PB"), ("currents_na", "MC")])
def test_missing_entry_raises(side, key, name):
    records = {"predicted": record(), "simulated": record()}
    del records[side][key][name]
    print(f"{name} left out of the {side} {key}")
    with pytest.raises(OpCheckError, match=f"{side}.*{name}"):
        compare(records["predicted"], records["simulated"])


def sample_sizes():
    devices = {device.name: {"finger_width": 1.0, "fingers": 12 if device.name == "M2" else 4,
                             "length": 1.0} for device in DEVICES}
    return {"cell": OTA, "devices": devices, "cc": {"width": 20.0, "length": 20.0}}


def netlist_text(sizes):
    """A netlist of the cell as xschem writes it, without running xschem"""
    lines = [f".subckt {OTA} {' '.join(name for name, _ in PORTS)}"]
    for instance in ota_instances(sizes):
        params = instance["params"]
        if instance["name"] == "CC":
            lines.append(f"XCC {instance['pins']['c0']} {instance['pins']['c1']} sky130_fd_pr__cap_mim_m3_1 "
                         f"W={params['W']} L={params['L']} MF=1 m=1")
            continue
        pins = instance["pins"]
        lines.append(f"X{instance['name']} {pins['D']} {pins['G']} {pins['S']} {pins['B']} "
                     f"sky130_fd_pr__{params['model']} L={params['L']} W={params['W']} nf=1 "
                     f"nrd='0.29 / W' nrs='0.29 / W'")
        lines.append("+ sa=0 sb=0 sd=0 mult=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_fingers_leave_out_dummies():
    sizes = sample_sizes()
    ports, instances = read_cell(netlist_text(sizes))
    found = fingers(instances)
    print(f"ports {' '.join(ports)}; M2 fingers {' '.join(found['M2'])}")
    assert ports == [name for name, _ in PORTS]
    for device in DEVICES:
        assert len(found[device.name]) == sizes["devices"][device.name]["fingers"], device.name
        assert not any("DUM" in name for name in found[device.name])
    assert "XM210" in found["M2"]


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    path = tmp_path / f"{OTA}.spice"
    path.write_text(netlist_text(sample_sizes()))
    monkeypatch.setenv("PATH", str(tmp_path))
    print("running with no ngspice on PATH")
    with pytest.raises(OpCheckError, match="ngspice"):
        simulate(path, Corner("tt_0c", "tt", 0.5, 0.0), VCM, 50e-9, tmp_path / "run")


def test_failed_run_raises(tmp_path):
    path = tmp_path / f"{OTA}.spice"
    path.write_text(netlist_text(sample_sizes()))
    print("running at a process section that the kit does not have")
    with pytest.raises(OpCheckError, match="failed"):
        simulate(path, Corner("xx_0c", "xx", 0.5, 0.0), VCM, 50e-9, tmp_path / "run")


def plot_of(sizes):
    """A plot in place of ngspice's: every node at 0.25 V and 1 nA in every finger"""
    plot = {net: np.array([0.25]) for net in ("iref", "out", "inp", "inn")}
    plot.update({f"{opcheck.INSTANCE}.{name.lower()}": np.array([0.25]) for name in NODES})
    for device in DEVICES:
        for index in range(1, sizes["devices"][device.name]["fingers"] + 1):
            instance = opcheck.kit_instance(f"{opcheck.INSTANCE}.x{device.name.lower()}{index}", device.model)
            plot[f"i(@{instance}[id])"] = np.array([1e-9])
    return plot


def fake_run(tmp_path, monkeypatch, sizes, plot):
    path = tmp_path / f"{OTA}.spice"
    path.write_text(netlist_text(sizes))
    monkeypatch.setattr(opcheck, "run", lambda *arguments, **keywords: "")
    monkeypatch.setattr(opcheck, "read_raw", lambda raw: [plot])
    return simulate(path, Corner("tt_0c", "tt", 0.5, 0.0), VCM, 50e-9, tmp_path / "run")


def test_fingers_are_summed(tmp_path, monkeypatch):
    sizes = sample_sizes()
    simulated = fake_run(tmp_path, monkeypatch, sizes, plot_of(sizes))
    print(f"currents of a plot with 1 nA a finger: {simulated['currents_na']}")
    assert simulated["nodes"] == {name: 0.25 for name in NODES}
    for device in DEVICES:
        assert math.isclose(simulated["currents_na"][device.name], sizes["devices"][device.name]["fingers"])


@pytest.mark.parametrize("missing", ["node", "current", "nan"])
def test_missing_vector_raises(tmp_path, monkeypatch, missing):
    sizes = sample_sizes()
    plot = plot_of(sizes)
    instance = opcheck.kit_instance(f"{opcheck.INSTANCE}.xmz2", "pfet_01v8_lvt")
    if missing == "node":
        del plot[f"{opcheck.INSTANCE}.z"]
    elif missing == "current":
        del plot[f"i(@{instance}[id])"]
    else:
        plot[f"i(@{instance}[id])"] = np.array([np.nan])
    print(f"reading a plot with a {missing} vector")
    with pytest.raises(OpCheckError, match="Z" if missing == "node" else "MZ|xmz2"):
        fake_run(tmp_path, monkeypatch, sizes, plot)


@pytest.mark.parametrize("gate,drain,expected", [((-0.2, 0.65), (0.01, 0.6), (0.01, 0.6)),
                                                  ((0.02, 0.6), (0.01, 0.65), (0.02, 0.6))])
def test_diode_range_lies_inside_both_axes(gate, drain, expected):
    from types import SimpleNamespace

    from aitsizer.size.op import diode_range
    table = SimpleNamespace(axes={"vgs": np.array(gate), "vds": np.array(drain)})
    assert diode_range(table) == expected
