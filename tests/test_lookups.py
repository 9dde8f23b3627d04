"""Table lookups against a direct .op"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from aitsizer.gmid.lookups import (COPY_TOLERANCE, LookupsError, _geometry, check_copies, copy_spread,
                                   flatten, match, own_sense, parse_netlist, read_devices, read_params,
                                   undefined_params, worst)
from aitsizer.gmid.table import OutsideTable, load_table
from aitsizer.spice import header
from conftest import small_tables

CASES = Path("tests/cases")
DEVICES = CASES / "lookups_devices.json"
BENCH = CASES / "lookups_bench.spice"
NETLIST = CASES / "lookups_stage.spice"
TABLES = small_tables("lookups_grid")
LIMITS = {"gmid": 5, "idw": 10, "gmgds": 15, "gmbid": 5}


def lookups(tmp_path, devices=DEVICES, bench=BENCH, netlist=NETLIST, tables=TABLES,
            corner="tt_0c", environment=None, params=()):
    command = [sys.executable, "-m", "aitsizer", "lookups", "--devices", str(devices),
               "--bench", str(bench), "--tables", str(tables), "--out", str(tmp_path / "runs")]
    for param in params:
        command += ["--param", param]
    if corner:
        command += ["--corner", corner]
    if netlist:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True,
                            env={**os.environ, **(environment or {})})
    print(result.stdout + result.stderr)
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.endswith("_err_pct"):
            values[name.removesuffix("_err_pct")] = float(value)
    return values


def write_devices(tmp_path, change):
    devices = json.loads(DEVICES.read_text())
    change(devices)
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(devices))
    return path


def row(device, count, gmid, idw, gmgds, gmbid):
    return {"device": device, "count": count, "gmid": gmid, "idw": idw, "gmgds": gmgds, "gmbid": gmbid}


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_picks_each_figure(order):
    print(f"worst error of each figure, the larger row {order}")
    rows = [row("pair", 1, 3.0, 0.5, 2.0, 0.1), row("load", 4, 1.0, 7.0, 9.0, 0.2)]
    if order == "second":
        rows.reverse()
    chosen = worst(rows)
    assert chosen["gmid"][0] == 3.0 and chosen["gmid"][1]["device"] == "pair"
    assert chosen["idw"][0] == 7.0 and chosen["idw"][1]["device"] == "load"
    assert chosen["gmgds"][0] == 9.0 and chosen["gmgds"][1]["count"] == 4
    assert chosen["gmbid"][0] == 0.2 and chosen["gmbid"][1]["device"] == "load"


def test_worst_takes_a_missing_number():
    print("an error that is not a number counts as the worst")
    chosen = worst([row("pair", 1, 3.0, 0.5, 2.0, 0.1), row("load", 2, float("nan"), 0.1, 0.1, 0.1)])
    assert chosen["gmid"][1]["device"] == "load"


def test_worst_of_nothing_fails():
    print("no compared device is an error, not a pass")
    with pytest.raises(LookupsError, match="no device"):
        worst([])


def copies(difference, device="pair", count=2, name="gmgds"):
    one = row(device, 1, 0.1, 0.2, 0.6, 0.3)
    copy = dict(one, count=count)
    copy[name] += difference
    return [one, copy]


@pytest.mark.parametrize("order", ["first", "second"])
def test_copy_spread_picks_the_largest(order):
    print(f"largest difference of a copy from its 1x point, the larger device {order}")
    rows = copies(2e-7, "pair", 2, "gmid") + copies(-5e-7, "load", 4, "gmbid")
    if order == "second":
        rows.reverse()
    spread, chosen, name = copy_spread(rows)
    assert spread == pytest.approx(5e-7) and chosen["device"] == "load" and chosen["count"] == 4
    assert name == "gmbid"


def test_copy_spread_takes_a_missing_number():
    print("a copy whose error is not a number counts as the largest difference")
    rows = copies(1e-9) + copies(float("nan"), "load")
    spread, chosen, _ = copy_spread(rows)
    assert spread == float("inf") and chosen["device"] == "load"


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_copies_just_inside_and_past_the_tolerance(factor, fails):
    print(f"a copy {factor} times the tolerance from its 1x point: {'fails' if fails else 'passes'}")
    rows = copies(factor * COPY_TOLERANCE)
    if fails:
        with pytest.raises(LookupsError, match="pair 2x differs from its 1x point.*gm/gds"):
            check_copies(rows)
    else:
        assert check_copies(rows) == pytest.approx(factor * COPY_TOLERANCE)


@pytest.mark.parametrize("case", ["no 1x point", "no copies", "missing figure", "garbled figure"])
def test_copy_spread_of_bad_rows_fails(case):
    print(f"rows that cannot be compared fail: {case}")
    rows = copies(0.0)
    if case == "no 1x point":
        rows = rows[1:]
    elif case == "no copies":
        rows = rows[:1]
    elif case == "missing figure":
        del rows[1]["idw"]
    else:
        rows[1]["idw"] = "0.2"
    with pytest.raises(LookupsError):
        copy_spread(rows)


def test_own_sense_turns_a_swapped_finger():
    print("a finger written source first is turned round")
    assert own_sense(0.3, 0.4, 0.1) == (0.3, 0.4, -0.1)
    vgs, vds, vsb = own_sense(-0.1, -0.4, -0.3)
    assert (round(vgs, 9), round(vds, 9), round(vsb, 9)) == (0.3, 0.4, -0.1)


@pytest.mark.parametrize("axis, point", [
    ("vgs", {"vgs": 0.47}),
    ("vds", {"vds": 0.04}),
    ("vsb", {"vsb": 0.11}),
    ("vsb", {"vsb": -0.21}),
    ("length", {"length": 2.05}),
    ("width", {"width": 0.9}),
    ("temp", {"temp": 28}),
])
def test_point_outside_the_grid_names_its_axis(axis, point):
    print(f"a point just outside the {axis} axis raises an error that names it: {point}")
    table = load_table("pfet_01v8_lvt", "tt", TABLES)
    bias = {"temp": 27, "length": 2, "width": 3, "vgs": 0.3, "vds": 0.1, "vsb": 0.0} | point
    with pytest.raises(OutsideTable, match=rf"\b{axis} = "):
        table.look("gm_id", **bias)


def test_point_outside_the_table_exits_nonzero(tmp_path):
    print("a corner at 70 C against tables that end at 27 C fails and names the axis")
    result = lookups(tmp_path, corner="tt_70c")
    assert result.returncode != 0
    assert "lookups: failed: device " in result.stderr
    assert "temp = 70 is outside the table" in result.stderr
    assert "_err_pct" not in result.stdout


def test_missing_table_fails(tmp_path):
    print("a missing table stops the run before any simulation")
    (tmp_path / "empty").mkdir()
    result = lookups(tmp_path, tables=tmp_path / "empty")
    assert result.returncode != 0
    assert "no table" in result.stderr
    assert "_err_pct" not in result.stdout


GARBLED = {
    "three nets": ("xt1 TAIL VBP VDD VDD sky130", "xt1 TAIL VBP VDD sky130"),
    "no .ends": (".ends\n\n.subckt bd_stage", ".subckt bd_stage"),
    "width not a number": ("xt1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 ",
                           "xt1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3,5 "),
    "unknown subcircuit": ("xload X OUT VSS nmirror", "xload X OUT VSS nmiror"),
    "port count": ("xload X OUT VSS nmirror", "xload X OUT nmirror"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, case):
    print(f"a garbled netlist fails: {case}")
    old, new = GARBLED[case]
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "stage.spice"
    path.write_text(text.replace(old, new, 1))
    result = lookups(tmp_path, netlist=path)
    assert result.returncode != 0
    assert "lookups: failed:" in result.stderr
    assert "_err_pct" not in result.stdout


def test_netlist_with_a_dummy_passes(tmp_path):
    print("the stage and its dummy finger: the dummy is left out, and the run passes")
    result = lookups(tmp_path)
    assert result.returncode == 0
    assert "dummy fingers left out: 1" in result.stdout
    values = figures(result.stdout)
    assert sorted(values) == sorted(LIMITS)
    for name, limit in LIMITS.items():
        assert values[name] <= limit, f"{name} {values[name]} % above {limit} %"

    # the dummy is neither read in the bench nor simulated alone
    bench = (tmp_path / "runs" / "tt_0c" / "bench.sp").read_text()
    assert "xdut.xp1." in bench and "xdut.xpd." not in bench
    direct = (tmp_path / "runs" / "tt_0c" / "direct.sp").read_text()
    assert direct.count("sky130_fd_pr__pfet_01v8_lvt W=3 L=2") == 2 * 2 * (1 + 2 + 4)


def test_output_says_the_copies_equal_1x(tmp_path):
    print("the output names the 2x and 4x points as copies of 1x, and their errors equal it")
    result = lookups(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    statement = [line for line in lines if "2x and 4x points are copies of the 1x finger" in line]
    assert len(statement) == 1 and "equal the 1x point by construction" in statement[0]
    rows = [line for line in lines if line.startswith("lookups:   ")]
    assert len(rows) == 5 * 3
    for first in range(0, len(rows), 3):
        assert ", copies of 1x:" not in rows[first]
        assert all(", copies of 1x:" in line for line in rows[first + 1:first + 3])
        errors = [line.rsplit(": ", 1)[1] for line in rows[first:first + 3]]
        assert errors[0] == errors[1] == errors[2]


def test_dummy_is_left_out_of_the_match():
    print("the dummy shares gate, bulk and source with pair_n but is not one of its fingers")
    fingers = flatten(parse_netlist(NETLIST.read_text()), "bd_stage")
    assert len(fingers) == 17
    found = match(read_devices(DEVICES), fingers)
    assert [finger.path for finger in found["pair_n"]] == ["xdut.xp1", "xdut.xp2"]
    assert [finger.path for finger in found["pair_p"]] == ["xdut.xq1", "xdut.xq2"]
    assert len(found["load_out"]) == 4 and found["load_out"][0].path == "xdut.xload.xb1"


def test_extracted_names_and_a_dummy_device(tmp_path):
    print("nets with extraction suffixes match, and a listed dummy is left out")
    netlist = """* extracted
.subckt unit D G S B
X0 S__label2xt0 G__label1xt2 D__label0xt0 B__label3xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X1 S__label2xt6 S__label2xt4 S__label2xt5 B__label3xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0 ps=0 w=2 l=1
X3 D__label0xt2 G__label1xt3 S__label2xt2 B__label3xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
Rw0 D D__label0xn1 1.42133
.ends
"""
    fingers = flatten(parse_netlist(netlist), "unit")
    path = tmp_path / "devices.json"
    path.write_text(json.dumps([
        {"name": "unit", "device": "nfet_01v8_lvt", "nets": {"D": "D", "G": "G", "S": "S", "B": "B"},
         "finger_width": 2, "fingers": 2, "length": 1},
        {"name": "edge", "device": "nfet_01v8_lvt", "nets": {"D": "S", "G": "S", "S": "S", "B": "B"},
         "finger_width": 2, "fingers": 1, "length": 1}]))
    found = match(read_devices(path), fingers)
    assert sorted(found) == ["unit"]
    assert [finger.path for finger in found["unit"]] == ["xdut.x0", "xdut.x3"]


@pytest.mark.parametrize("case", ["width", "net", "finger count"])
def test_device_not_found_fails(tmp_path, case):
    print(f"a device that the netlist does not hold fails: {case}")

    def change(devices):
        if case == "width":
            devices[1]["finger_width"] = 1
        elif case == "net":
            devices[1]["nets"]["B"] = "INP"
        else:
            devices[3]["fingers"] = 3

    result = lookups(tmp_path, devices=write_devices(tmp_path, change))
    assert result.returncode != 0
    expected = "the sizes give 3" if case == "finger count" else "not in the netlist"
    assert expected in result.stderr
    assert "_err_pct" not in result.stdout


def test_failed_simulation_exits_nonzero(tmp_path):
    print("a bench whose operating point fails stops the run")
    path = tmp_path / "bench.spice"
    path.write_text(BENCH.read_text() + "vshort VDD 0 0.4\n")
    result = lookups(tmp_path, bench=path)
    assert result.returncode != 0
    assert "ngspice failed on" in result.stderr
    assert "_err_pct" not in result.stdout


def test_no_corner_outside_signoff_fails(tmp_path):
    print("without --corner and outside signoff the command fails")
    environment = {name: "" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS",
                                         "SIGNOFF_TEMP", "SIGNOFF_DIR")}
    result = lookups(tmp_path, corner=None, environment=environment)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr


def test_runs_under_signoff_variables(tmp_path):
    print("with signoff's header, netlist, process, temperature and folder")
    path = tmp_path / "header.spice"
    path.write_text(header("signoff-style header", "tt", 0) + ".param vdd=0.5\n")
    environment = {"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(NETLIST.resolve()),
                   "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "0", "SIGNOFF_CORNER": "tt_0c",
                   "SIGNOFF_DIR": str(tmp_path / "signoff")}
    result = lookups(tmp_path, netlist=None, corner=None, environment=environment)
    assert result.returncode == 0
    assert "lookups: tt_0c," in result.stdout
    assert sorted(figures(result.stdout)) == sorted(LIMITS)
    deck = (tmp_path / "signoff" / "bench.sp").read_text()
    assert f'.include "{path.resolve()}"' in deck and ".option wnflag=1" in deck


def test_quoted_expressions_are_one_word():
    print("xschem's nrd='0.29 / W' and a braced expression are read as one parameter each")
    netlist = """* xschem
.subckt unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sd=0 mult=1 m=1
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt L = 1 W=2 nf=1 nrd={ 0.29 / W }
.ends
"""
    fingers = flatten(parse_netlist(netlist), "unit")
    assert [(finger.path, finger.width, finger.length) for finger in fingers] == [
        ("xdut.xm1", 2.0, 1.0), ("xdut.xm2", 2.0, 1.0)]


NRD_NETLIST = """* xschem
.subckt unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 nrd='0.29 / W' nrs=0.5
.ends
"""


def test_nrd_and_nrs_reach_the_direct_deck():
    print("NRD and NRS, a number over W or a number, are read in squares and swap with drain and source")
    finger = flatten(parse_netlist(NRD_NETLIST), "unit")[0]
    assert finger.geometry["nrd"] == pytest.approx(0.145) and finger.geometry["nrs"] == 0.5
    assert "nrd=0.145 nrs=0.5" in _geometry(finger, swapped=False)
    assert "nrd=0.5 nrs=0.145" in _geometry(finger, swapped=True)


@pytest.mark.parametrize("value", ["'0.29*W'", "'0.29/L'", "'/W'", "abc"])
def test_garbled_nrd_fails(value):
    print(f"an NRD of {value} fails")
    with pytest.raises(LookupsError):
        flatten(parse_netlist(NRD_NETLIST.replace("nrd='0.29 / W'", f"nrd={value}")), "unit")


def test_bench_parameters():
    print("a bench's parameters in braces, against those the header defines")
    bench = "vdd VDD 0 {vdd}\nvinp INP 0 {vcm}\ncl OUT 0 {max(cl, 1p)}\nxdut VDD INP OUT cell\n"
    assert undefined_params(bench, ".param vdd=0.5\n") == ["cl", "vcm"]
    assert undefined_params(bench, ".param vdd=0.5 vcm=0.25\n.param cl=15p\n") == []
    assert read_params(["vcm=0.25", "CL=15p"]) == {"vcm": "0.25", "cl": "15p"}
    for garbled in ("vcm", "vcm=", "=0.25", "vcm=fast"):
        with pytest.raises(LookupsError, match="parameter|number"):
            read_params([garbled])


def parametric_bench(tmp_path):
    text = BENCH.read_text()
    assert text.count("0.27\n") == 2
    path = tmp_path / "bench.spice"
    path.write_text(text.replace("0.27\n", "{vin}\n"))
    return path


def test_undefined_bench_parameter_fails(tmp_path):
    print("a bench parameter that nothing defines stops the run before any simulation")
    result = lookups(tmp_path, bench=parametric_bench(tmp_path))
    assert result.returncode != 0
    assert "uses vin, which the header does not define" in result.stderr
    assert not (tmp_path / "runs" / "tt_0c" / "bench.sp").exists()


def test_param_defines_a_bench_parameter(tmp_path):
    print("--param vin=0.27 gives the stage the inputs of the fixed bench")
    result = lookups(tmp_path, bench=parametric_bench(tmp_path), params=["vin=0.27"])
    assert result.returncode == 0
    assert sorted(figures(result.stdout)) == sorted(LIMITS)
    header_text = (tmp_path / "runs" / "tt_0c" / "header.spice").read_text()
    assert ".param vin=0.27" in header_text


def test_param_under_signoff_fails(tmp_path):
    print("under signoff the header defines the parameters, so --param is refused")
    path = tmp_path / "header.spice"
    path.write_text(header("signoff-style header", "tt", 0) + ".param vdd=0.5\n")
    environment = {"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(NETLIST.resolve()),
                   "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "0", "SIGNOFF_CORNER": "tt_0c",
                   "SIGNOFF_DIR": str(tmp_path / "signoff")}
    result = lookups(tmp_path, netlist=None, corner=None, environment=environment, params=["vin=0.27"])
    assert result.returncode != 0
    assert "--param needs --corner" in result.stderr
