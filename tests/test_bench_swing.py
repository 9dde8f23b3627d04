"""Swing testbench"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, run
from aitsizer.views.xschem import XschemError, netlist, netlist_bench

CELL = "ota_mmzcc"
BENCHES = Path("benches")
CORNER = "tt_0c"
VCM = 0.25
CL = 15e-12
IREF = 50e-9

# The bench interpolates the gain linearly in dB between 10 mV steps. Its curvature
# near the edges leaves that interpolation well under 0.1 dB off, so the openloop
# bench must read 40 dB within 0.5 dB at each printed level. A factor of 2 in gain
# (6 dB), or an edge 20 mV astray, lies far outside.
EDGE_LIMIT_DB = 0.5
INSIDE_MV = 20
# the openloop bench holds OUT at the printed level within this, after one correction
# of its target by the offset it read
LEVEL_LIMIT = 0.2e-3

# openloop's feedback choke, which the copy puts in series with the level source
CHOKE = "Lfb OUT INN 1G m=1"
# the first line of the swing bench's search, after its sweep
SEARCH = "* Stop on a gain that is not a number"


def corner():
    found = [entry for entry in read(DEFAULT).corners if entry.name == CORNER]
    if len(found) != 1:
        pytest.fail(f"the specification has no corner {CORNER}", pytrace=False)
    return found[0]


def deck(body, title):
    at = corner()
    parameters = f".param vdd={at.vdd:g} vcm={VCM:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"{title} at {CORNER}, VCM {VCM:g} V", at.process, at.temp) + parameters + body


def with_level(openloop_text, target):
    """The openloop deck with a DC source of VCM less target in series with its choke,
    and OUT's DC level printed after its own measures"""
    if openloop_text.count(CHOKE) != 1 or openloop_text.count("\n.endc") != 1:
        raise ValueError(f"the openloop deck holds no single '{CHOKE}' and .endc")
    text = openloop_text.replace(CHOKE, f"Vlevel FB OUT {VCM - target:.9g}\nLfb FB INN 1G m=1")
    return text.replace("\n.endc", "\nop\nlet out_level = v(out)\nprint out_level\n.endc")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    try:
        cell = netlist(Path("designs") / CELL / f"{CELL}.sch", folder / f"{CELL}.spice")
        swing = netlist_bench(BENCHES / "swing.sch", folder / "swing.spice")
        openloop = netlist_bench(BENCHES / "openloop.sch", folder / "openloop.spice")
    except XschemError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"netlisted {cell}, {swing} and {openloop}")
    return {"folder": folder, "swing": swing.read_text(), "openloop": openloop.read_text()}


@pytest.fixture(scope="module")
def edges(decks):
    print(f"{CORNER}, VCM {VCM:g} V: running swing", flush=True)
    try:
        log = run(decks["folder"] / "swing", deck(decks["swing"], "swing"))
    except SpiceError as error:
        pytest.fail(str(error), pytrace=False)
    values = {name: figure(log, name) for name in ("vout_low_v", "vout_high_v")}
    for name, value in values.items():
        if not math.isfinite(value):
            pytest.fail(f"{name} is {value}, not a finite number", pytrace=False)
    print(f"vout_low_v {values['vout_low_v']:.5f} V, vout_high_v {values['vout_high_v']:.5f} V")
    return values


def openloop_runs(decks, targets):
    """OUT's level and the gain of the openloop bench at each target, two runs at once"""
    def one(item):
        name, target = item
        log = run(decks["folder"] / name, deck(with_level(decks["openloop"], target), f"openloop, {name}"))
        return figure(log, "out_level"), figure(log, "gain_db")

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            return dict(zip(targets, pool.map(one, targets.items())))
    except SpiceError as error:
        pytest.fail(str(error), pytrace=False)


@pytest.fixture(scope="module")
def openloop(decks, edges):
    # run at each edge, then again with the target moved by the offset read there
    first = openloop_runs(decks, {f"{name}_first": level for name, level in edges.items()})
    offsets = {name: level - first[f"{name}_first"][0] for name, level in edges.items()}
    targets = {name: level + offsets[name] for name, level in edges.items()}

    # step 20 mV in from each edge and 20 mV out, with the same offset
    inward = {"vout_low_v": 1, "vout_high_v": -1}
    for name, level in edges.items():
        step = inward[name] * INSIDE_MV * 1e-3
        targets[f"{name}_inside"] = level + step + offsets[name]
        targets[f"{name}_outside"] = level - step + offsets[name]
    print(f"{CORNER}: running openloop at {len(targets)} levels", flush=True)
    return openloop_runs(decks, targets)


def test_openloop_reads_40db_at_the_edges(edges, openloop):
    for name, level in edges.items():
        out, gain = openloop[name]
        print(f"{name} {level * 1e3:.2f} mV: openloop OUT {out * 1e3:.2f} mV, gain {gain:.3f} dB, "
              f"limit 40 +- {EDGE_LIMIT_DB:g} dB")
        assert abs(out - level) <= LEVEL_LIMIT
    for name in edges:
        assert abs(openloop[name][1] - 40) <= EDGE_LIMIT_DB


def test_openloop_inside_and_outside_the_edges(edges, openloop):
    for name in edges:
        for side in ("inside", "outside"):
            out, gain = openloop[f"{name}_{side}"]
            print(f"{name}, {INSIDE_MV} mV {side}: openloop OUT {out * 1e3:.2f} mV, gain {gain:.3f} dB")
    for name in edges:
        assert openloop[f"{name}_inside"][1] > 40
        assert openloop[f"{name}_outside"][1] < 40


def test_level_source_needs_one_choke(decks):
    text = with_level(decks["openloop"], 0.1)
    assert "Vlevel FB OUT 0.15\n" in text and "Lfb FB INN" in text and "print out_level" in text
    with pytest.raises(ValueError):
        with_level(decks["openloop"].replace(CHOKE, ""), 0.1)
    with pytest.raises(ValueError):
        with_level(decks["openloop"] + CHOKE + "\n", 0.1)


# The bench's search, run by ngspice on made-up steps of 10 mV from 10 to 490 mV

def search(decks, tmp_path, gains, levels=None, lines=()):
    """The bench's figures from its own search on given gains, or the SpiceError that
    its run raised"""
    text = decks["swing"]
    if text.count(SEARCH) != 1:
        pytest.fail(f"the swing bench holds no single '{SEARCH}'", pytrace=False)
    body = text[text.index(SEARCH):text.index("\n.endc") + len("\n.endc")]
    targets = [0.01 * (index + 1) for index in range(len(gains))]
    levels = targets if levels is None else levels
    # run one .op first, as batch mode wants an analysis
    setup = [".control", "set num_threads=1", "op", "destroy all", "let step = 10m", f"let count = {len(gains)}",
             f"let target = vector({len(gains)})", f"let level = vector({len(gains)})",
             f"let gain = vector({len(gains)})"]
    for index, (target, level, gain) in enumerate(zip(targets, levels, gains)):
        setup += [f"let target[{index}] = {target:.9g}", f"let level[{index}] = {level:.9g}",
                  f"let gain[{index}] = {gain}"]
    circuit = "* swing search\nVa a 0 1\nRa a 0 1k\n"
    try:
        log = run(tmp_path, circuit + "\n".join(setup + list(lines)) + "\n" + body + "\n.end\n")
    except SpiceError as error:
        return error
    return figure(log, "vout_low_v"), figure(log, "vout_high_v")


def peak(center=0.25, top=60.0, slope=800.0):
    """Gains that fall linearly from a peak, so that linear interpolation is exact"""
    return [top - slope * abs(0.01 * (index + 1) - center) for index in range(49)]


def test_search_interpolates_each_edge(decks, tmp_path):
    low, high = search(decks, tmp_path, peak())
    print(f"peak of 60 dB at 250 mV, 800 dB/V each side: {low:.6f} and {high:.6f} V")
    assert low == pytest.approx(0.225, abs=1e-7) and high == pytest.approx(0.275, abs=1e-7)


def test_search_reads_the_level_not_the_target(decks, tmp_path):
    levels = [0.01 * (index + 1) - 0.003 for index in range(49)]
    low, high = search(decks, tmp_path, peak(), levels)
    assert low == pytest.approx(0.222, abs=1e-7) and high == pytest.approx(0.272, abs=1e-7)


@pytest.mark.parametrize("heights", [(55.0, 45.0), (45.0, 55.0)])
def test_search_takes_the_outermost_crossings(decks, tmp_path, heights):
    # two humps with a dip under 40 dB between them, higher on either side
    gains = [max(heights[0] - 800 * abs(0.01 * (index + 1) - 0.15),
                 heights[1] - 800 * abs(0.01 * (index + 1) - 0.35), 20.0) for index in range(49)]
    low, high = search(decks, tmp_path, gains)
    expected_low = 0.15 - (heights[0] - 40) / 800
    expected_high = 0.35 + (heights[1] - 40) / 800
    print(f"humps of {heights[0]:g} and {heights[1]:g} dB: {low:.6f} and {high:.6f} V")
    assert low == pytest.approx(expected_low, abs=1e-7) and high == pytest.approx(expected_high, abs=1e-7)


@pytest.mark.parametrize("end, at_end", [(40.001, True), (39.999, False)])
def test_search_at_the_ends_of_the_sweep(decks, tmp_path, end, at_end):
    gains = peak()
    gains[0] = gains[-1] = end
    gains[1] = gains[-2] = 30.0
    gains[2] = gains[-3] = 30.0
    low, high = search(decks, tmp_path, gains)
    print(f"{end:g} dB at both ends: {low:.6f} and {high:.6f} V")
    if at_end:
        assert (low, high) == (pytest.approx(0.01), pytest.approx(0.49))
    else:
        assert (low, high) == (pytest.approx(0.225, abs=1e-7), pytest.approx(0.275, abs=1e-7))


@pytest.mark.parametrize("top, reached", [(40.001, True), (39.999, False)])
def test_search_needs_40db_somewhere(decks, tmp_path, top, reached):
    result = search(decks, tmp_path, peak(top=top))
    if reached:
        assert result[0] < 0.25 < result[1]
    else:
        assert isinstance(result, SpiceError) and "stays under 40 dB" in str(result)


@pytest.mark.parametrize("garbled", ["0 * log(0)", "log(0)", "1e300 * 1e300"])
def test_search_stops_on_a_gain_that_is_not_a_number(decks, tmp_path, garbled):
    gains = peak()
    gains[10] = garbled
    result = search(decks, tmp_path, gains)
    assert isinstance(result, SpiceError) and "not a number" in str(result)


def test_search_stops_without_gains(decks, tmp_path):
    result = search(decks, tmp_path, peak(), lines=["unlet gain"])
    assert isinstance(result, SpiceError)


@pytest.mark.parametrize("move", [0.068, 0.016, 0.004, -0.0004])
def test_search_stops_where_out_is_not_held(decks, tmp_path, move):
    # OUT moves by move instead of 10 mV between the steps at 220 and 230 mV, across the
    # low edge at 225 mV
    levels = [0.01 * (index + 1) + (move - 0.01 if index >= 22 else 0) for index in range(49)]
    result = search(decks, tmp_path, peak(), levels)
    print(f"OUT moves {move * 1e3:g} mV: {str(result).splitlines()[0]}")
    assert isinstance(result, SpiceError) and "not held" in str(result)


def test_search_ignores_steps_outside_the_range(decks, tmp_path):
    # a latched step far under the low edge is left alone
    levels = [0.01 * (index + 1) for index in range(49)]
    levels[5] = 0.0001
    low, high = search(decks, tmp_path, peak(), levels)
    assert low == pytest.approx(0.225, abs=1e-7) and high == pytest.approx(0.275, abs=1e-7)


def test_search_prints_each_figure_once(decks):
    printed = re.findall(r"^print (vout_\w+)$", decks["swing"], re.M)
    assert sorted(printed) == ["vout_high_v", "vout_low_v"]
