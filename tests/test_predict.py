"""The sizer's predictions against ngspice"""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from aitsizer.size.predict import (ERRORS, PredictError, bench_body, errors, limits, past, predicted,
                                   read_figures, subcircuits)
from aitsizer.spice import header
from aitsizer.views.xschem import netlist

PREDICTIONS = Path("designs/ota_mmzcc/predictions.json")
SCHEMATIC = Path("designs/ota_mmzcc/ota_mmzcc.sch")
CORNER = "tt_0c"
VCM = 0.25
PARAMETERS = {"vdd": "0.5", "vcm": "0.25", "cl": "15p", "iref": "50n"}

# a hundredth of a unit on either side of a limit
STEP = 0.01

SIMULATED = {"gain_db": 50.0, "gbw_khz": 12.0, "pm_deg": 60.0}
PREDICTION = {"gain_db": 1.5, "gbw_khz": 2.4, "pm_deg": 5.0}

# The feedback inductor is 1 TH. A 1 GH one is 6.3 Mohm at 1 mHz, which loads OUT
# (about 8 Mohm) and takes some 7 dB off the gain.
# xschem's end of a bench deck: its copy of the cell, here a stand-in resistor
CELL_COPY = """\
**** end user architecture code
**.ends

* expanding   symbol:  ota_mmzcc.sym # of pins=6
.subckt ota_mmzcc VDD VSS INP INN OUT IREF
R1 OUT VSS 1k
.ends
.GLOBAL GND
.end
"""

OPENLOOP = """\
** sch_path: benches/openloop.sch
**.subckt openloop
xdut VDD GND INP INN OUT IREF ota_mmzcc
V1 VDD GND {vdd}
V2 INP GND dc {vcm} ac 1
L1 OUT INN 1T
C1 INN GND 1
C2 OUT GND {cl}
I1 VDD IREF {iref}
**** begin user architecture code
.include /no/such/kit/models.spice
.param vdd=0.5 vcm=0.1 cl=1p
+ iref=10n
.temp 27
.control
ac dec 10 1m 100meg
meas ac gain_db find vdb(out) at=1m
meas ac ugf when vdb(out)=0
let gbw_khz = ugf/1000
print gbw_khz
.endc
""" + CELL_COPY

LOOP = """\
** sch_path: benches/loop.sch
**.subckt loop
xdut VDD GND INP INN OUT IREF ota_mmzcc
V1 VDD GND {vdd}
V2 INP GND {vcm}
Vinj INN OUT dc 0 ac 1
C2 OUT GND {cl}
I1 VDD IREF {iref}
**** begin user architecture code
.include /no/such/kit/models.spice
.param vdd=0.5 vcm=0.1 cl=1p iref=10n
.control
op
let idd_ua = -i(v1)*1e6
let iin_na = abs(i(v2))*1e9
print idd_ua
print iin_na
ac dec 20 1m 100meg
let tloop = -v(out)/v(inn)
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tmag=0
meas ac ph_ugf find tph at=$&ugf
let pm_deg = 180 + ph_ugf
print pm_deg
.endc
""" + CELL_COPY


def shifted(sign):
    return {name: value + sign * PREDICTION[name] for name, value in SIMULATED.items()}


def spec_limits():
    bounds = limits()
    assert sorted(bounds) == sorted(ERRORS), f"the specification's predict rows are {sorted(bounds)}"
    return bounds


def write_case(tmp_path, predictions=None, decks=("openloop", "loop")):
    """Header, netlist, predictions and decks of a run, and signoff's variables for it"""
    path = tmp_path / "header.spice"
    path.write_text(header("predict test", "tt", 0))
    cell = tmp_path / "ota_mmzcc.spice"
    cell.write_text(".subckt ota_mmzcc VDD VSS INP INN OUT IREF\nR1 OUT VSS 1k\n.ends\n")
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in decks:
        (benches / f"{name}.spice").write_text({"openloop": OPENLOOP, "loop": LOOP}[name])
    written = tmp_path / "predictions.json"
    written.write_text(json.dumps(predictions if predictions is not None else
                                  json.loads(PREDICTIONS.read_text())))
    environment = {"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(cell),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": CORNER,
                   **{f"SIGNOFF_{name.upper()}": value for name, value in PARAMETERS.items()}}
    return environment, written, benches


def predict(environment, written, benches):
    command = [sys.executable, "-m", "aitsizer", "predict", "--predictions", str(written),
               "--benches", str(benches)]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, **environment})
    print(result.stdout + result.stderr)
    return result


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name in ERRORS:
            values[name] = float(value)
    return values


@pytest.mark.parametrize("sign", [1, -1])
def test_errors_either_side(sign):
    print(f"predictions {'above' if sign > 0 else 'below'} the simulated figures")
    result = errors(shifted(sign), SIMULATED)
    assert result["gain_err_db"] == pytest.approx(1.5)
    assert result["gbw_err_pct"] == pytest.approx(20.0)
    assert result["pm_err_deg"] == pytest.approx(5.0)


def test_gbw_error_is_relative_to_the_simulated():
    print("the GBW error is taken against the simulated GBW, not the predicted one")
    result = errors({**SIMULATED, "gbw_khz": 15.0}, {**SIMULATED, "gbw_khz": 12.0})
    assert result["gbw_err_pct"] == pytest.approx(25.0)


def test_no_simulated_gbw_fails():
    print("a simulated GBW of zero is an error, not an infinite figure")
    with pytest.raises(PredictError, match="not a positive figure"):
        errors(SIMULATED, {**SIMULATED, "gbw_khz": 0.0})


@pytest.mark.parametrize("name", sorted(ERRORS))
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_edges(name, sign):
    bounds = spec_limits()
    figure = ERRORS[name][0]
    base = SIMULATED[figure]
    print(f"{name} just past and just inside {bounds[name]:g}, prediction {'above' if sign > 0 else 'below'}")
    for offset, expected in ((STEP, [name]), (-STEP, [])):
        error = bounds[name] + offset
        difference = error * base / 100 if name == "gbw_err_pct" else error
        result = errors({**SIMULATED, figure: base + sign * difference}, SIMULATED)
        assert result[name] == pytest.approx(error)
        assert past({name: result[name]}, bounds) == expected


def test_error_not_a_number_is_past():
    print("an error that is not a number reads as past its limit")
    assert past({"pm_err_deg": math.nan}, spec_limits()) == ["pm_err_deg"]


def test_missing_corner_fails():
    print("predictions without the corner fail")
    written = json.loads(PREDICTIONS.read_text())
    del written["corners"][CORNER]
    with pytest.raises(PredictError, match=f"no corner {CORNER}"):
        predicted(written, CORNER, VCM)


def test_missing_vcm_fails():
    print("predictions without the common mode fail, and 0.25 V matches the key 0.25")
    written = json.loads(PREDICTIONS.read_text())
    assert predicted(written, CORNER, 0.25 + 1e-9)["gain_db"] == written["corners"][CORNER]["0.25"]["gain_db"]
    del written["corners"][CORNER]["0.25"]
    with pytest.raises(PredictError, match="no VCM 0.25 V"):
        predicted(written, CORNER, VCM)


def test_prediction_not_a_number_fails():
    print("a predicted figure that is not a number fails")
    written = json.loads(PREDICTIONS.read_text())
    written["corners"][CORNER]["0.25"]["pm_deg"] = None
    with pytest.raises(PredictError, match="no finite pm_deg"):
        predicted(written, CORNER, VCM)


@pytest.mark.parametrize("line", ["gain_db = 4.56e+01dB", "gain_db = 45.6 dB", "gain_db = nan",
                                  "gain_db = ", "gain_db = 4.5.6"])
def test_garbled_figure_fails(line):
    print(f"a garbled figure line fails: '{line}'")
    log = f"Circuit: openloop\n{line}\ngbw_khz = 1.42e+01\n"
    with pytest.raises(PredictError, match="gain_db"):
        read_figures(log, ("gain_db", "gbw_khz"), "openloop")


def test_figures_read_once():
    print("a figure printed once is read; a missing or repeated one fails")
    log = "ugf                 =  1.429456e+04\ngain_db             =  4.563949e+01\ngbw_khz = 1.429456e+01\n"
    assert read_figures(log, ("gain_db", "gbw_khz"), "openloop") == {"gain_db": 45.63949, "gbw_khz": 14.29456}
    with pytest.raises(PredictError, match="printed no pm_deg"):
        read_figures(log, ("pm_deg",), "loop")
    with pytest.raises(PredictError, match="2 times"):
        read_figures(log + "gain_db = 45\n", ("gain_db",), "openloop")


def test_bench_body_drops_what_the_run_supplies():
    print("the bench's title, models, temperature, own parameters and cell copy are dropped")
    # a bench that carries the project's own model header as well
    header_lines = header("bench models", "tt", 27).splitlines()
    with_models = OPENLOOP.replace("**** begin user architecture code\n",
                                   "**** begin user architecture code\n" + "\n".join(header_lines[1:]) + "\n")
    body = bench_body(with_models, {"ota_mmzcc"})
    text = "\n".join(body)
    assert "sch_path" not in text and ".lib" not in text and ".temp" not in text
    assert ".include" not in text
    assert "R1 OUT VSS" not in text
    assert not any(line.lower().startswith((".param", ".subckt", ".ends", ".end ")) or line == ".end"
                   for line in body)
    assert body[body.index(".control") + 1] == "set num_threads=1"
    assert "xdut VDD GND INP INN OUT IREF ota_mmzcc" in body and ".GLOBAL GND" in body


def test_bench_body_keeps_other_parameters():
    print("parameters other than vdd, vcm, cl and iref stay")
    deck = OPENLOOP.replace(".param vdd=0.5 vcm=0.1", ".param vdd = 0.5 ratio={2 * 3} vcm=0.1")
    assert ".param ratio={2 * 3}" in bench_body(deck, {"ota_mmzcc"})


def test_bench_without_the_cell_fails():
    print("a netlist without the bench's cell fails")
    with pytest.raises(PredictError, match="no subcircuit ota_mmzcc"):
        bench_body(OPENLOOP, {"other"})
    with pytest.raises(PredictError, match="no .control block"):
        bench_body(OPENLOOP.replace(".control", "*").replace(".endc", "*"), {"ota_mmzcc"})


def test_missing_corner_exits_nonzero(tmp_path):
    print("the command fails on predictions without the corner, before any simulation")
    written = json.loads(PREDICTIONS.read_text())
    del written["corners"][CORNER]
    result = predict(*write_case(tmp_path, written))
    assert result.returncode != 0
    assert f"no corner {CORNER}" in result.stderr
    assert not printed(result.stdout) and not list((tmp_path / "run").glob("*.sp"))


def test_missing_vcm_exits_nonzero(tmp_path):
    print("the command fails on predictions without the common mode")
    written = json.loads(PREDICTIONS.read_text())
    del written["corners"][CORNER]["0.25"]
    result = predict(*write_case(tmp_path, written))
    assert result.returncode != 0
    assert "no VCM 0.25 V" in result.stderr and not printed(result.stdout)


def test_other_load_exits_nonzero(tmp_path):
    print("the command fails when signoff sets another load than the sizing's")
    environment, written, benches = write_case(tmp_path)
    result = predict({**environment, "SIGNOFF_CL": "10p"}, written, benches)
    assert result.returncode != 0
    assert "sized at cl" in result.stderr


@pytest.mark.parametrize("deck", ["openloop", "loop"])
def test_missing_deck_exits_nonzero(tmp_path, deck):
    print(f"the command fails without the {deck} deck")
    others = tuple(name for name in ("openloop", "loop") if name != deck)
    result = predict(*write_case(tmp_path, decks=others))
    assert result.returncode != 0
    assert f"no {deck} deck" in result.stderr and not printed(result.stdout)


def test_outside_signoff_exits_nonzero(tmp_path):
    print("without signoff's variables the command fails")
    environment, written, benches = write_case(tmp_path)
    result = predict({**environment, "SIGNOFF_NETLIST": "", "SIGNOFF_VCM": ""}, written, benches)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST, SIGNOFF_VCM not set" in result.stderr


def test_end_to_end_at_tt_0c(tmp_path):
    """The schematic's netlist in both decks at tt_0c, VCM 0.25 V, the predictions
    within the specification's limits"""
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS} not found: python -m aitsizer size writes it", pytrace=False)
    environment, written, benches = write_case(tmp_path)

    # netlist the schematic
    cell = netlist(SCHEMATIC, tmp_path / "netlist" / "ota_mmzcc.spice")
    assert "ota_mmzcc" in subcircuits(cell.read_text())
    print(f"netlisted {cell}")

    # add signoff's parameters to the header
    path = Path(environment["SIGNOFF_HEADER"])
    path.write_text(path.read_text() + "".join(f".param {name}={value}\n" for name, value in PARAMETERS.items()))

    # run the command
    started = time.monotonic()
    result = predict({**environment, "SIGNOFF_NETLIST": str(cell)}, written, benches)
    print(f"predict took {time.monotonic() - started:.1f} s")
    assert result.returncode == 0
    values = printed(result.stdout)
    assert sorted(values) == sorted(ERRORS)
    assert all(math.isfinite(value) and value >= 0 for value in values.values())
    assert past(values, spec_limits()) == []

    # check the run decks
    for name in ("openloop", "loop"):
        deck = (tmp_path / "run" / f"{name}.sp").read_text()
        assert "/no/such/kit" not in deck and "R1 OUT VSS 1k" not in deck
        assert ".param vdd=0.5 vcm=0.25 cl=1.5e-11 iref=5e-08" in deck
