"""Openloop and loop testbenches"""

import json
import math
import re
from pathlib import Path

import pytest

from aitsizer.kit import mim_capacitance_ff
from aitsizer.size.opcheck import OpCheckError, fingers, read_cell, simulate
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, kit_instance, run
from aitsizer.views.xschem import XschemError, netlist, netlist_bench

CELL = "ota_mmzcc"
BENCHES = Path("benches")
PREDICTIONS = Path("designs") / CELL / "predictions.json"
CORNER = "tt_0c"
VCM = 0.25
CL = 15e-12
IREF = 50e-9
INPUT = "M1A"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# pfets whose sources sit on VDD, each carrying a branch that the supply feeds
SUPPLY_BRANCHES = ("MPB", "MT", "MPG", "MZ", "MO", "MPO")

# The loop bench's double injection against the replica-loaded broken loop of
# tests/cases/loop_replica.spice. The replica leaves out only the current that INN draws
# because OUT moves; it read 0.006 to 0.035 deg above the bench over the 30 corners and
# common modes of the table (tests/cases/loop_probe_study.py, Sizing, "Phase margin
# probe"), so 0.1 deg holds its own error about three times over and is 22 times
# smaller than the smallest error of a voltage probe alone (2.20 deg).
REPLICA = Path("tests/cases/loop_replica.spice")
PM_LIMIT_DEG = 0.1

# Limits of the other comparisons
SUPPLY_LIMIT = 0.02
PREDICTED_GBW_LIMIT = 0.20

# The output pole can only lower GBW below gm1 / (2 pi Cc), so the ratio must sit in this
# window. Half or twice the GBW lands outside it.
GBW_RATIO_LOW = 0.6
GBW_RATIO_HIGH = 1.0


def corner():
    found = [entry for entry in read(DEFAULT).corners if entry.name == CORNER]
    if len(found) != 1:
        pytest.fail(f"the specification has no corner {CORNER}", pytrace=False)
    return found[0]


def deck(bench_netlist, probes=()):
    """The bench's deck at the corner and VCM, as signoff runs it, with probe lines
    added at the end of its own .control"""
    at = corner()
    body = Path(bench_netlist).read_text()
    if probes:
        if body.count("\n.endc") != 1:
            pytest.fail(f"{bench_netlist} holds no single .endc for the probes", pytrace=False)
        body = body.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    parameters = f".param vdd={at.vdd:g} vcm={VCM:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"{Path(bench_netlist).stem} at {CORNER}, VCM {VCM:g} V", at.process, at.temp) + parameters + body


def figures(log, names):
    values = {name: figure(log, name) for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            pytest.fail(f"{name} is {value}, not a finite number", pytrace=False)
    return values


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def compensation_ff(text):
    """Cc in fF, from the one MIM capacitor of the cell's netlist"""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and MIM_MODEL in (word.lower() for word in words):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            count = float(values.get("MF", 1)) * float(values.get("m", 1))
            found.append(count * mim_capacitance_ff(float(values["W"]), float(values["L"])))
    if len(found) != 1:
        pytest.fail(f"the cell's netlist holds {len(found)} {MIM_MODEL} capacitors, not one", pytrace=False)
    return found[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    try:
        # netlist the cell and both benches
        cell = netlist(Path("designs") / CELL / f"{CELL}.sch", folder / f"{CELL}.spice")
        openloop = netlist_bench(BENCHES / "openloop.sch", folder / "openloop.spice")
        loop = netlist_bench(BENCHES / "loop.sch", folder / "loop.spice")
        print(f"netlisted {cell}, {openloop} and {loop}")

        # probe the phase at the unity-gain frequency and the input's gmbs on the open loop
        _, instances = read_cell(cell.read_text())
        names = [kit_instance(f"xdut.{name.lower()}", "pfet_01v8_lvt") for name in fingers(instances)[INPUT]]
        probes = ["let out_phase = 180 / pi * cph(v(out))",
                  "meas ac phase_gbw find out_phase when vdb(out)=0 fall=1",
                  "let gm1 = 0",
                  *(f"let gm1 = gm1 + @{name}[gmbs]" for name in names),
                  "print gm1"]

        print(f"{CORNER}, VCM {VCM:g} V: running openloop", flush=True)
        openloop_log = run(folder / "openloop", deck(openloop, probes))
        print(f"{CORNER}, VCM {VCM:g} V: running loop", flush=True)
        loop_log = run(folder / "loop", deck(loop))
        print(f"{CORNER}, VCM {VCM:g} V: running the replica-loaded loop", flush=True)
        replica_log = run(folder / "replica", deck(REPLICA) + cell.read_text())
        print(f"{CORNER}, VCM {VCM:g} V: running the .op", flush=True)
        op = simulate(cell, corner(), VCM, IREF, folder / "op", cl=CL)
    except (XschemError, SpiceError, OpCheckError) as error:
        pytest.fail(str(error), pytrace=False)

    result = figures(openloop_log, ("gain_db", "gbw_khz", "phase_gbw", "gm1"))
    result |= figures(loop_log, ("pm_deg", "idd_ua", "iin_na"))
    result |= figures(replica_log, ("pm_replica",))
    result["cc_ff"] = compensation_ff(cell.read_text())
    result["op"] = op
    result["fingers"] = len(names)
    return result


def test_figures_beside_predictions(runs):
    predicted = json.loads(PREDICTIONS.read_text())["corners"][CORNER][f"{VCM:g}"]
    for name in ("gain_db", "gbw_khz", "pm_deg", "idd_ua"):
        print(f"{name}: bench {runs[name]:.4g}, predicted {predicted[name]:.4g}")
    print(f"iin_na: bench {runs['iin_na']:.4g}")
    assert runs["gain_db"] > 0 and runs["gbw_khz"] > 0 and runs["idd_ua"] > 0 and runs["iin_na"] >= 0


def test_probe_phase_margin_against_replica(runs):
    open_loop = 180 + runs["phase_gbw"]
    print(f"loop bench pm_deg {runs['pm_deg']:.3f} deg, replica-loaded loop {runs['pm_replica']:.3f} deg, "
          f"limit {PM_LIMIT_DEG:g} deg")
    print(f"for reference, 180 + the open loop's phase at unity gain {open_loop:.3f} deg "
          f"(INN's load on OUT left out)")
    assert abs(runs["pm_deg"] - runs["pm_replica"]) <= PM_LIMIT_DEG


def test_gbw_against_input_transconductance(runs):
    estimate_khz = runs["gm1"] / (2 * math.pi * runs["cc_ff"] * 1e-15) / 1e3
    ratio = runs["gbw_khz"] / estimate_khz
    print(f"gm1 {runs['gm1'] * 1e9:.1f} nS ({INPUT}, gmbs of {runs['fingers']} fingers), "
          f"Cc {runs['cc_ff']:.1f} fF")
    print(f"gbw_khz {runs['gbw_khz']:.3f}, gm1 / (2 pi Cc) {estimate_khz:.3f} kHz, ratio {ratio:.3f}, "
          f"window {GBW_RATIO_LOW:g} to {GBW_RATIO_HIGH:g}")
    assert GBW_RATIO_LOW <= ratio <= GBW_RATIO_HIGH


def test_gbw_against_prediction(runs):
    predicted = json.loads(PREDICTIONS.read_text())["corners"][CORNER][f"{VCM:g}"]["gbw_khz"]
    error = (runs["gbw_khz"] - predicted) / predicted
    print(f"gbw_khz {runs['gbw_khz']:.3f}, predicted {predicted:.3f} kHz, {error * 100:+.1f} %, "
          f"limit {PREDICTED_GBW_LIMIT * 100:g} %")
    assert abs(error) <= PREDICTED_GBW_LIMIT


def test_supply_current_against_branches(runs):
    currents = runs["op"]["currents_na"]
    branches_ua = (IREF * 1e9 + sum(currents[name] for name in SUPPLY_BRANCHES)) / 1e3
    error = (runs["idd_ua"] - branches_ua) / branches_ua
    print(f"branches: IREF {IREF * 1e9:.1f} nA, " + ", ".join(f"{name} {currents[name]:.2f} nA" for name in SUPPLY_BRANCHES))
    print(f"idd_ua {runs['idd_ua']:.5f}, sum of the branches {branches_ua:.5f} uA, {error * 100:+.2f} %, "
          f"limit {SUPPLY_LIMIT * 100:g} %")
    assert abs(error) <= SUPPLY_LIMIT
