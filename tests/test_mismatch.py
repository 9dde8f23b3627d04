"""Mismatch of ota_mmzcc: the kit's Vth constants, the offset sigma against the Pelgrom
estimate, and the bias chain's current spread against a second simulation"""

import csv
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aitsizer.gmid.sweep import TABLES
from aitsizer.kit import pdk_root
from aitsizer.size import evaluate
from aitsizer.size.evaluate import Evaluator, bias_sigma, vth_slope
from aitsizer.size.optimise import Sizer, candidate, single
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.topology import NFET, PFET

CONFIG = "signoff/ota_mmzcc.toml"
SIZES = Path("designs/ota_mmzcc/sizes.json")
CORNER = "tt_0c"
VCM = 0.25
IREF_UA = 0.05
SAMPLES = 30

# 30 samples give a sigma within about 13 % (one sigma of the estimate, 1 / sqrt(58));
# 30 % holds that twice over, while a factor 2 either way is 100 % up or 50 % down.
OFFSET_LIMIT = 0.30
# The bias chain's estimate read 1.21 to 1.26 times the simulated spread (evaluate,
# BIAS_SIGMAS); a factor 1.6 either way holds that with the sampling error and still
# catches a factor 2 (Testbenches, "Checks")
SPREAD_FACTOR = 1.6


def relative_error(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0 or value <= 0:
        raise ValueError(f"cannot compare {value} with {reference}")
    return value / reference - 1


def within_factor(value, reference, factor):
    return 1 / factor <= 1 + relative_error(value, reference) <= factor


def simulate(tmp_path, bench):
    out = tmp_path / bench
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(SAMPLES),
                           "--schematic", "--out", str(out)], capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "spec"


def sample_values(folder, bench, name, vcm):
    """One figure of each mismatch sample at a common mode, in sample order"""
    found = {}
    for log in (folder / bench).glob(f"{CORNER}_*_vcm_{vcm:g}_sample_*/run.log"):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        match = re.search(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M)
        if match is None:
            raise ValueError(f"{log} holds no {name}")
        found[number] = float(match.group(1))
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise ValueError(f"samples of {bench} at VCM {vcm:g}: {sorted(found)}")
    return np.array([found[number] for number in sorted(found)])


@pytest.fixture(scope="module")
def predicted():
    """The sizer's offset sigma and bias spread at the corner, from the kit's constants"""
    spec = read(DEFAULT)
    sizes = single(json.loads(SIZES.read_text()))
    evaluator = Evaluator(spec, TABLES)
    result = evaluator.evaluate(sizes, (VCM,), predict=True)
    point = result.points[CORNER]
    figures = result.figures[CORNER]
    return {"offset_mv": float(np.ravel(figures["offset_mv"])[0]),
            "bias_sigma": float(np.ravel(bias_sigma(point, sizes))[0])}


def test_slopes_are_the_simulated_library():
    # the constant that the combined library's delvto of each model multiplies
    models = (pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    for model, value in ((NFET, 5.456e-3), (PFET, 1.089e-2)):
        assert f"sw_mm_vth0_sky130_fd_pr__{model}*mismatch_factor*MC_MM_SWITCH" in models
        assert vth_slope(model) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = garbled\n",
                                  "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 1e-3\n"
                                  "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 2e-3\n",
                                  "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = -1e-3\n"])
def test_missing_or_garbled_slope_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    monkeypatch.setattr(evaluate, "mismatch_library", lambda: path)
    vth_slope.cache_clear()
    try:
        with pytest.raises(ValueError):
            vth_slope(NFET)
    finally:
        vth_slope.cache_clear()


def test_offset_sigma_against_pelgrom(tmp_path, predicted):
    folder = simulate(tmp_path, "offset")
    values = sample_values(folder, "offset", "vos_mv", VCM)
    sigma = float(np.std(values, ddof=1))
    # signoff's own statistic of the row
    with open(folder / "values.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "offset_sigma"]
    assert len(rows) == 1 and float(rows[0]["value"]) == pytest.approx(sigma, rel=1e-9)
    error = relative_error(sigma, predicted["offset_mv"])
    print(f"offset sigma {sigma:.3f} mV over {SAMPLES} samples against {predicted['offset_mv']:.3f} mV "
          f"predicted at {CORNER}: {error:+.1%}")
    assert abs(error) <= OFFSET_LIMIT


def test_bias_spread_against_simulation(tmp_path, predicted):
    # the supply current less IREF is every mirror off PB and the branches that follow
    folder = simulate(tmp_path, "loop")
    current = sample_values(folder, "loop", "idd_ua", VCM) - IREF_UA
    spread = float(np.std(current, ddof=1) / np.mean(current))
    print(f"bias spread {spread:.3f} simulated against {predicted['bias_sigma']:.3f} predicted at {CORNER}")
    assert within_factor(predicted["bias_sigma"], spread, SPREAD_FACTOR)


def test_factor_two_breaks_every_bound():
    for factor in (2.0, 0.5):
        assert abs(relative_error(4.0 * factor, 4.0)) > OFFSET_LIMIT
        assert not within_factor(0.05 * factor, 0.05, SPREAD_FACTOR)


def test_bounds_just_past_their_limits():
    assert abs(relative_error(1 + OFFSET_LIMIT * 0.999, 1.0)) <= OFFSET_LIMIT
    assert abs(relative_error(1 + OFFSET_LIMIT * 1.001, 1.0)) > OFFSET_LIMIT
    assert within_factor(SPREAD_FACTOR * 0.999, 1.0, SPREAD_FACTOR)
    assert not within_factor(SPREAD_FACTOR * 1.001, 1.0, SPREAD_FACTOR)
    assert not within_factor(1 / (SPREAD_FACTOR * 1.001), 1.0, SPREAD_FACTOR)


@pytest.mark.parametrize("value, reference", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("inf"))])
def test_relative_error_refuses_a_missing_value(value, reference):
    with pytest.raises(ValueError):
        relative_error(value, reference)


def test_missing_sample_fails(tmp_path):
    for number in (1, 3):
        folder = tmp_path / "offset" / f"{CORNER}_cl_15p_iref_50n_vcm_0.25_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("vos_mv = 1.0\n")
    with pytest.raises(ValueError):
        sample_values(tmp_path, "offset", "vos_mv", VCM)


@pytest.fixture(scope="module")
def sizer():
    return Sizer(read(DEFAULT), TABLES, log=lambda *args: None)


def test_start_from_a_sizing_gives_it_again(sizer):
    entry = json.loads(SIZES.read_text())
    x = sizer.space.encode(entry)
    assert candidate(sizer.space.sizes(x)) == {"devices": entry["devices"], "cc": entry["cc"]}


@pytest.mark.parametrize("device, key, value", [("MNR", "length", 0.7), ("MNB", "length", 1.0),
                                                 ("M2", "fingers", 7)])
def test_start_off_the_search_fails(sizer, device, key, value):
    # a length off the grid, a group whose devices differ, M2 off its mirror rule
    entry = json.loads(SIZES.read_text())
    entry["devices"][device][key] = value
    with pytest.raises(ValueError):
        sizer.space.encode(entry)
