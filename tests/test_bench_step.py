"""Step testbench"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from aitsizer.kit import mim_capacitance_ff
from aitsizer.size.opcheck import OpCheckError, simulate
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, run
from aitsizer.views.step_plot import (DATA, FIGURES, Timing, crossing, deck, measure, read_wave,
                                      settling, timing)
from aitsizer.views.xschem import XschemError, netlist, netlist_bench

CELL = "ota_mmzcc"
BENCH = Path("benches/step.sch")
CORNER = "tt_0c"
CL = 15e-12
IREF = 50e-9
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The .op of the hand calculation sits at the middle of the step, where the rising
# output slews; MPO and MO move little with the common mode.
VCM = 0.25

# Rising edge: X falls and turns M2 off, so MPO and the feed-forward mirror MO charge
# OUT, whose load is CL and the output side of Cc. In the transient MO rises to about
# 1.45 times its .op current, while INN's well and Cc's share as X falls add about a
# quarter to the load (20.5 pF against 16.7 pF at tt_0c), so the 10 % to 90 % rate read
# 0.78 to 0.91 of (MPO + MO) / (CL + Cc) at the ten corners (runs of 2026-12-25). Half or twice the rate,
# or the falling edge's rate in its place (0.31 at tt_0c), lands outside this window.
RISE_LOW = 0.7
RISE_HIGH = 1.1

# Falling edge: X must rise for M2 to sink, and only the pair's current can lift X
# against Cc, so the output falls no faster than the tail current over Cc. The pair's
# source falls onto X through the input wells' capacitance and M1A leaves saturation,
# so the edge is far slower than this bound (0.05 to 0.33 of it at the ten corners).
FALL_HIGH = 1.0

# The bench's figures against those read from its own output in Python
DATA_LIMIT = 1e-3

# Over the last 200 us of each hold the output must stay within a tenth of the 2 mV
# band, so that the level at the end of the hold stands for the final level
HOLD_TAIL = 200e-6
HOLD_LIMIT = 0.2e-3


def corner():
    found = [entry for entry in read(DEFAULT).corners if entry.name == CORNER]
    if len(found) != 1:
        pytest.fail(f"the specification has no corner {CORNER}", pytrace=False)
    return found[0]


def compensation_ff(text):
    """Cc in fF, from the one MIM capacitor of the cell's netlist"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and MIM_MODEL in (word.lower() for word in words):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            count = float(values.get("MF", 1)) * float(values.get("m", 1))
            found.append(count * mim_capacitance_ff(float(values["W"]), float(values["L"])))
    if len(found) != 1:
        pytest.fail(f"the cell's netlist holds {len(found)} {MIM_MODEL} capacitors, not one", pytrace=False)
    return found[0]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_bench")
    try:
        path = netlist_bench(BENCH, folder / "step.spice")
    except XschemError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"netlisted {path}")
    return path.read_text()


@pytest.fixture(scope="module")
def runs(tmp_path_factory, bench):
    folder = tmp_path_factory.mktemp("step")
    try:
        cell = netlist(Path("designs") / CELL / f"{CELL}.sch", folder / f"{CELL}.spice")
        print(f"{CORNER}: running the step bench", flush=True)
        log = run(folder / "step", deck(bench, corner()), "step.sp")
        print(f"{CORNER}, VCM {VCM:g} V: running the .op", flush=True)
        op = simulate(cell, corner(), VCM, IREF, folder / "op", cl=CL)
    except (XschemError, SpiceError, OpCheckError) as error:
        pytest.fail(str(error), pytrace=False)

    result = {name: figure(log, name) for name in FIGURES}
    for name, value in result.items():
        if not math.isfinite(value) or value <= 0:
            pytest.fail(f"{name} is {value}, not a finite positive number", pytrace=False)
    result["wave"] = read_wave(folder / "step" / DATA)
    result["cc_f"] = compensation_ff(cell.read_text()) * 1e-15
    result["currents"] = op["currents_na"]
    return result


def test_figures(runs):
    for name in FIGURES:
        print(f"{CORNER}: {name} {runs[name]:.4g}")
    assert runs["settle_1pct_us"] == max(runs["settle_rise_us"], runs["settle_fall_us"])


def test_rise_against_output_stage(runs):
    currents = runs["currents"]
    output = (currents["MPO"] + currents["MO"]) * 1e-9 / (CL + runs["cc_f"]) / 1e3
    internal = currents["MT"] * 1e-9 / runs["cc_f"] / 1e3
    ratio = runs["sr_rise_v_per_ms"] / output
    print(f"MPO {currents['MPO']:.2f} nA, MO {currents['MO']:.2f} nA, MT {currents['MT']:.2f} nA, "
          f"CL {CL * 1e12:g} pF, Cc {runs['cc_f'] * 1e12:.3f} pF")
    print(f"sr_rise_v_per_ms {runs['sr_rise_v_per_ms']:.3f}, (MPO + MO) / (CL + Cc) {output:.3f} V/ms, "
          f"ratio {ratio:.3f}, window {RISE_LOW:g} to {RISE_HIGH:g}; MT / Cc {internal:.2f} V/ms")
    assert output < internal
    assert RISE_LOW <= ratio <= RISE_HIGH


def test_fall_under_pair_slew(runs):
    internal = runs["currents"]["MT"] * 1e-9 / runs["cc_f"] / 1e3
    ratio = runs["sr_fall_v_per_ms"] / internal
    print(f"sr_fall_v_per_ms {runs['sr_fall_v_per_ms']:.3f}, MT / Cc {internal:.2f} V/ms, ratio {ratio:.3f}, "
          f"at most {FALL_HIGH:g}")
    assert ratio <= FALL_HIGH


def test_figures_against_data_file(runs, bench):
    time, out, _ = runs["wave"]
    values = measure(time, out, timing(bench))
    for name in FIGURES:
        error = (values[name] - runs[name]) / runs[name]
        print(f"{name}: bench {runs[name]:.6g}, data file {values[name]:.6g}, {error * 100:+.4f} %")
        assert abs(error) <= DATA_LIMIT


def test_holds_end_settled(runs, bench):
    time, out, _ = runs["wave"]
    at = timing(bench)
    for name, end in (("high", at.down), ("low", at.end)):
        late = (time >= end - HOLD_TAIL) & (time <= end)
        moved = np.ptp(out[late])
        print(f"{name} hold: OUT moves {moved * 1e6:.2f} uV over its last {HOLD_TAIL * 1e6:g} us, "
              f"limit {HOLD_LIMIT * 1e6:g} uV")
        assert moved <= HOLD_LIMIT


# Synthetic outputs: pieces of straight line after each input edge, at the bench's
# 20 us and 1.02 ms, as (time from the edge, V)
TIMING = Timing(0.15, 0.35, 20e-6, 1020e-6, 2020e-6)

# 5 V/ms up, then 10 mV over and back, into 2 mV at 92 us
RISE = [(0, 0.15), (5e-6, 0.15), (45e-6, 0.35), (60e-6, 0.36), (100e-6, 0.35)]
# 2.5 V/ms down, into 2 mV at 81.2 us
FALL = [(0, 0.35), (2e-6, 0.35), (82e-6, 0.15)]
# the same, then 10 mV under and back, into 2 mV at 140 us
FALL_UNDER = FALL + [(100e-6, 0.14), (150e-6, 0.15)]


def bump(height):
    return [(400e-6, 0.35), (410e-6, 0.35 + height), (420e-6, 0.35)]


def points(rise, fall):
    pairs = [(0.0, rise[0][1])]
    pairs += [(TIMING.up + offset, value) for offset, value in rise]
    pairs += [(TIMING.down + offset, value) for offset, value in fall]
    return pairs


def synthetic(bench, pairs, folder):
    """The bench's .control run on OUT driven by a piecewise-linear source"""
    control = re.search(r"^\.control$.*?^\.endc$", bench, re.MULTILINE | re.DOTALL)
    if not control:
        pytest.fail("the step bench holds no .control section", pytrace=False)
    source = " ".join(f"{time:.9g} {value:.9g}" for time, value in pairs)
    text = (f"* step bench measurements on a synthetic output\n"
            f"vout out 0 pwl({source})\nrload out 0 1meg\n{control.group(0)}\n.end\n")
    log = run(folder, text, "synthetic.sp")
    return {name: figure(log, name) for name in FIGURES}


def sampled(pairs):
    """The piecewise-linear output on a 0.2 us grid with its corners"""
    times = np.array([time for time, _ in pairs])
    grid = np.union1d(np.arange(0, TIMING.end, 0.2e-6), np.append(times, TIMING.end))
    grid = grid[grid <= TIMING.end]
    return grid, np.interp(grid, times, [value for _, value in pairs])


CASES = {
    "rise settles last": (RISE, FALL, 5.0, 2.5, 92.0, 81.2, 92.0),
    "fall settles last": (RISE, FALL_UNDER, 5.0, 2.5, 92.0, 140.0, 140.0),
    "bump just past the band": (RISE + bump(2.1e-3), FALL, 5.0, 2.5, 410 + 10 / 21, 81.2, 410 + 10 / 21),
    "bump just inside the band": (RISE + bump(1.9e-3), FALL, 5.0, 2.5, 92.0, 81.2, 92.0),
    "feedthrough at both edges": ([(0, 0.15), (0.1e-6, 0.18), (1e-6, 0.15)] + RISE[1:],
                                  [(0, 0.35), (0.1e-6, 0.32), (1e-6, 0.35)] + FALL[1:], 5.0, 2.5, 92.0, 81.2, 92.0),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_bench_control_on_synthetic_output(bench, tmp_path, case):
    rise, fall, *expected = CASES[case]
    found = synthetic(bench, points(rise, fall), tmp_path)
    print(f"{case}: " + ", ".join(f"{name} {found[name]:.6g}" for name in FIGURES))
    assert [found[name] for name in FIGURES] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("case", sorted(CASES))
def test_measure_on_synthetic_output(case):
    rise, fall, *expected = CASES[case]
    time, out = sampled(points(rise, fall))
    values = measure(time, out, TIMING)
    assert [values[name] for name in FIGURES] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [([(0, 0.15), (5e-6, 0.15), (45e-6, 0.32)], [(0, 0.32), (2e-6, 0.32), (82e-6, 0.15)]),
                                        (RISE, [(0, 0.35), (2e-6, 0.35), (82e-6, 0.18)])],
                         ids=["rise short of 90 %", "fall short of 10 %"])
def test_output_short_of_the_step_fails(bench, tmp_path, rise, fall):
    with pytest.raises(SpiceError):
        synthetic(bench, points(rise, fall), tmp_path)
    time, out = sampled(points(rise, fall))
    with pytest.raises(SpiceError, match="no crossing"):
        measure(time, out, TIMING)


def test_timing_read_from_the_bench(bench):
    at = timing(bench)
    assert (at.low, at.high) == (0.15, 0.35)
    assert (at.up, at.down, at.end) == pytest.approx((20e-6, 1020e-6, 2020e-6), rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("vinp inp 0 pulse(0.15 0.35 20u 100n 100n 999.9u)\ntran 1u 2.02m 0 0.2u\n", "not 7"),
    ("vinp inp 0 pulse(0.15 0.35 20u 100n 100n width 4m)\ntran 1u 2.02m 0 0.2u\n", "cannot read"),
    ("vinp inp 0 pulse(0.15 0.35 20u 100n 100n 999.9u 4m)\n", "not one of each"),
    ("vinp inp 0 pulse(0.15 0.35 20u 100n 100n 999.9u 4m)\ntran 1u 1m 0 0.2u\n", "before the run ends"),
    ("vinp inp 0 pulse(0.35 0.15 20u 100n 100n 999.9u 4m)\ntran 1u 2.02m 0 0.2u\n", "before the run ends"),
])
def test_garbled_timing_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        timing(text)


def test_crossing_first_and_last():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossing(time, values, 1.0, 1, 0, 4) == pytest.approx(0.5)
    assert crossing(time, values, 1.0, 1, 0, 4, last=True) == pytest.approx(2.5)
    assert crossing(time, values, 1.0, -1, 0, 4) == pytest.approx(1.5)
    assert crossing(time, values, 1.0, 0, 0, 4, last=True) == pytest.approx(3.5)
    # the window leaves out the first rise
    assert crossing(time, values, 1.0, 1, 1, 4) == pytest.approx(2.5)


def test_crossing_just_at_the_level_counts():
    assert crossing(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.0, 1, 0, 1) == pytest.approx(1.0)
    with pytest.raises(SpiceError, match="no crossing"):
        crossing(np.array([0.0, 1.0]), np.array([0.0, 0.999]), 1.0, 1, 0, 1)


def test_settling_band_limits():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    # past the band at 3 s by 0.1 %: the last crossing falls after it
    out = np.array([1.0, 0.0, 0.0, 0.002002, 0.0, 0.0])
    assert settling(time, out, 0, 10, 0.002) == pytest.approx(3 + 0.000002 / 0.002002)
    # inside by 0.1 %: the output settled on the way down from the edge
    out[3] = 0.001998
    assert settling(time, out, 0, 10, 0.002) == pytest.approx(0.998)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no step data"):
        read_wave(tmp_path / DATA)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / DATA
    path.write_text("0 0.15 0 0.15\n1e-6 x 1e-6 0.35\n")
    with pytest.raises(SpiceError, match="no step data"):
        read_wave(path)


def test_data_of_two_time_axes_fails(tmp_path):
    path = tmp_path / DATA
    path.write_text("0 0.15 0 0.15\n1e-6 0.2 2e-6 0.35\n")
    with pytest.raises(SpiceError, match="one time axis"):
        read_wave(path)


def test_data_running_backwards_fails(tmp_path):
    path = tmp_path / DATA
    path.write_text("0 0.15 0 0.15\n2e-6 0.2 2e-6 0.35\n1e-6 0.2 1e-6 0.35\n")
    with pytest.raises(SpiceError, match="backwards"):
        read_wave(path)
