"""Noise testbench against the sizer's prediction"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.evaluate import Evaluator, input_noise, model_values
from aitsizer.size.op import small_signal
from aitsizer.size.opcheck import OpCheckError, fingers, read_cell
from aitsizer.size.optimise import single
from aitsizer.size.predict import PredictError
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.topology import BY_NAME
from aitsizer.spice import SpiceError, figure, header, kit_instance, read_raw, run
from aitsizer.views.noise_plot import (DATA, SPOT, WRITE, density_at, predicted_noise,
                                       read_spectrum)
from aitsizer.views.xschem import XschemError, netlist, netlist_bench

CELL = "ota_mmzcc"
DESIGN = Path("designs") / CELL
BENCH = Path("benches/noise.sch")
CORNER = "tt_0c"
VCM = 0.25
CL = 15e-12
IREF = 50e-9

# The drain noise that evaluate.input_noise sums, each referred by the pair's gmb
NOISE_DEVICES = ("M1A", "M1B", "M3", "M4", "MC")
GROUPS = {"pair": ("M1A", "M1B"), "loads": ("M3", "M4")}

# The bench read 1.2 to 1.8 % above the prediction at the ten corners, and every
# device of the sum 0.98 to 1.07 times its table value in power (noise bench and its
# ngspice summary, 2026-12-25). 10 % of density holds that five times over, while a
# factor 2 of noise power moves the density 41 % up or 29 % down.
LIMIT = 0.10

# Shares of the noise power. At tt_0c a factor 2 of the pair's or the loads' power
# moves its share by 0.095 at the least (test_factor_two_breaks_every_bound).
SHARE_LIMIT = 0.05

# Per-device summary at the spot frequency, written for the split
SUMMARY = [f"noise v(out) vinp lin 1 {SPOT:g} {SPOT:g} 1", "set filetype=binary", "write split.raw"]


def relative_error(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0 or value < 0:
        raise ValueError(f"cannot compare {value} with {reference}")
    return value / reference - 1


def device_split(plot, found, models):
    """Output noise power (V^2/Hz) of each device in a one-point summary plot: its
    whole, its channel (id) and its flicker (1overf) part, summed over its fingers"""
    frequency = plot.get("frequency")
    if frequency is None or len(frequency) != 1 or abs(np.real(frequency[0]) - SPOT) > 1e-6 * SPOT:
        raise SpiceError(f"the noise summary is not one point at {SPOT:g} Hz")
    split = {}
    for device, names in found.items():
        parts = {"whole": 0.0, "id": 0.0, "1overf": 0.0}
        for name in names:
            instance = kit_instance(f"xdut.{name.lower()}", models[device])
            for part in parts:
                key = f"onoise.{instance}" if part == "whole" else f"onoise.{instance}.{part}"
                if key not in plot or len(plot[key]) != 1:
                    raise SpiceError(f"the noise summary has no {key}")
                value = float(np.real(plot[key][0]))
                if not math.isfinite(value) or value < 0:
                    raise SpiceError(f"{key} is {value}")
                parts[part] += value ** 2
        split[device] = parts
    return split


def deck(bench, probes):
    at = next(entry for entry in read(DEFAULT).corners if entry.name == CORNER)
    body = Path(bench).read_text()
    if body.count("\n.endc") != 1:
        pytest.fail(f"{bench} holds no single .endc for the probes", pytrace=False)
    body = body.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    parameters = f".param vdd={at.vdd:g} vcm={VCM:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"noise at {CORNER}, VCM {VCM:g} V", at.process, at.temp) + parameters + body


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    try:
        cell = netlist(DESIGN / f"{CELL}.sch", folder / f"{CELL}.spice")
        spice = netlist_bench(BENCH, folder / "noise.spice")
        print(f"netlisted {cell} and {spice}")
        _, instances = read_cell(cell.read_text())
        found = fingers(instances)

        print(f"{CORNER}, VCM {VCM:g} V: running the noise bench with a device summary", flush=True)
        log = run(folder / "run", deck(spice, SUMMARY + WRITE), "noise.sp")
        plot = read_raw(folder / "run" / "split.raw")[0]
        split = device_split(plot, found, {name: BY_NAME[name].model for name in found})
        spectrum = read_spectrum(folder / "run" / DATA)
    except (XschemError, SpiceError, OpCheckError) as error:
        pytest.fail(str(error), pytrace=False)

    output = float(np.real(plot["onoise_spectrum"][0]))
    referred = float(np.real(plot["inoise_spectrum"][0]))
    return {"vn_1k_uv": figure(log, "vn_1k_uv"), "split": split, "gain": output / referred,
            "output": output, "referred": referred, "spectrum": spectrum}


@pytest.fixture(scope="module")
def prediction():
    """The sizer's input noise at the corner, device by device, from the gm/ID tables"""
    spec = read(DEFAULT)
    spec = dataclasses.replace(spec, corners=[entry for entry in spec.corners if entry.name == CORNER])
    sizes = single(json.loads((DESIGN / "sizes.json").read_text()))
    evaluator = Evaluator(spec, TABLES)
    point = evaluator.evaluate(sizes, (VCM,), predict=True).points[CORNER]
    values = model_values(point, sizes, evaluator.cl)
    gmb = float(np.ravel(values["gmb1"])[0])
    devices = {}
    for name in NOISE_DEVICES:
        noise = small_signal(point, name, ("sid_thermal", "sid_flicker"))
        devices[name] = {part: float(np.ravel(value)[0]) for part, value in noise.items()}

    # the devices here must be the ones that the sizer sums
    total = sum(entry["sid_thermal"] + entry["sid_flicker"] for entry in devices.values())
    density = float(np.ravel(input_noise(point, values))[0])
    assert math.sqrt(total) / gmb == pytest.approx(density, rel=1e-9)
    return {"gmb": gmb, "devices": devices, "total": total, "noise_uv": density * 1e6}


def predicted_shares(prediction):
    devices, total = prediction["devices"], prediction["total"]
    shares = {group: sum(devices[name]["sid_thermal"] + devices[name]["sid_flicker"] for name in names) / total
              for group, names in GROUPS.items()}
    shares["thermal"] = sum(entry["sid_thermal"] for entry in devices.values()) / total
    shares["flicker"] = sum(entry["sid_flicker"] for entry in devices.values()) / total
    return shares


def test_bench_against_prediction(bench, prediction):
    committed = predicted_noise(json.loads((DESIGN / "predictions.json").read_text()), CORNER, VCM)
    error = relative_error(bench["vn_1k_uv"], committed)
    shares = predicted_shares(prediction)
    print(f"vn_1k_uv {bench['vn_1k_uv']:.4f}, predicted {committed:.4f} uV/rtHz "
          f"(tables now {prediction['noise_uv']:.4f}), {error * 100:+.2f} %, limit {LIMIT * 100:g} %")
    print(f"prediction: thermal {shares['thermal']:.3f}, flicker {shares['flicker']:.3f} of the power; "
          f"pair {shares['pair']:.3f}, loads {shares['loads']:.3f}")
    assert prediction["noise_uv"] == pytest.approx(committed, rel=1e-3)
    assert abs(error) <= LIMIT


def test_spectrum_reads_the_figure(bench):
    frequency, density = bench["spectrum"]
    spot = density_at(frequency, density, SPOT) * 1e6
    print(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz, {spot:.5f} uV/rtHz at {SPOT:g} Hz, "
          f"bench {bench['vn_1k_uv']:.5f}")
    assert len(frequency) == 101
    assert spot == pytest.approx(bench["vn_1k_uv"], rel=1e-4)
    assert bench["referred"] * 1e6 == pytest.approx(bench["vn_1k_uv"], rel=1e-4)


def test_summary_holds_every_source(bench):
    whole = sum(parts["whole"] for parts in bench["split"].values())
    print(f"devices {whole:.5g} V^2/Hz against the output's {bench['output'] ** 2:.5g} V^2/Hz")
    assert whole == pytest.approx(bench["output"] ** 2, rel=1e-3)


def test_split_against_prediction(bench, prediction):
    split, power = bench["split"], bench["output"] ** 2
    predicted = predicted_shares(prediction)
    for group, names in GROUPS.items():
        share = sum(split[name]["whole"] for name in names) / power
        print(f"{group}: ngspice {share:.4f}, predicted {predicted[group]:.4f} of the power, "
              f"limit {SHARE_LIMIT:g}")
        assert abs(share - predicted[group]) <= SHARE_LIMIT

    # channel and flicker noise of the summed devices, each referred to the input
    gmb2 = prediction["gmb"] ** 2
    for part, key in (("id", "sid_thermal"), ("1overf", "sid_flicker")):
        simulated = math.sqrt(sum(split[name][part] for name in NOISE_DEVICES)) / bench["gain"]
        expected = math.sqrt(sum(entry[key] for entry in prediction["devices"].values()) / gmb2)
        error = relative_error(simulated, expected)
        print(f"{key}: ngspice {simulated * 1e9:.2f}, tables {expected * 1e9:.2f} nV/rtHz, "
              f"{error * 100:+.2f} %, limit {LIMIT * 100:g} %")
        assert abs(error) <= LIMIT


def test_factor_two_breaks_every_bound(prediction):
    shares = predicted_shares(prediction)
    for factor in (2, 0.5):
        assert abs(relative_error(math.sqrt(factor), 1)) > LIMIT
        for group in GROUPS:
            moved = factor * shares[group] / (1 + (factor - 1) * shares[group])
            print(f"{group} x{factor:g}: share {shares[group]:.3f} to {moved:.3f}")
            assert abs(moved - shares[group]) > SHARE_LIMIT


# The readers and comparisons

def test_relative_error_just_past_the_limit():
    assert abs(relative_error(1.0999, 1.0)) <= LIMIT
    assert abs(relative_error(1.1001, 1.0)) > LIMIT
    assert abs(relative_error(0.9001, 1.0)) <= LIMIT
    assert abs(relative_error(0.8999, 1.0)) > LIMIT
    assert relative_error(2.0, 1.0) == pytest.approx(1.0)
    assert relative_error(1.0, 2.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("value, reference", [(math.nan, 1.0), (1.0, math.nan), (1.0, 0.0),
                                              (math.inf, 1.0), (1.0, -1.0), (-1.0, 1.0)])
def test_relative_error_refuses_a_missing_value(value, reference):
    with pytest.raises(ValueError):
        relative_error(value, reference)


def summary_plot(values, frequency=SPOT):
    """A one-point summary of M1A (two fingers), each finger's whole, id and 1overf"""
    plot = {"frequency": np.array([frequency])}
    for index, (whole, channel, flicker) in enumerate(values, 1):
        instance = kit_instance(f"xdut.xm1a{index}", "pfet_01v8_lvt")
        plot[f"onoise.{instance}"] = np.array([whole])
        plot[f"onoise.{instance}.id"] = np.array([channel])
        plot[f"onoise.{instance}.1overf"] = np.array([flicker])
    return plot


FOUND = {"M1A": ["XM1A1", "XM1A2"]}
MODELS = {"M1A": "pfet_01v8_lvt"}


def test_split_sums_powers_over_fingers():
    split = device_split(summary_plot([(5.0, 4.0, 3.0), (1.0, 2.0, 0.0)]), FOUND, MODELS)
    assert split == {"M1A": {"whole": 26.0, "id": 20.0, "1overf": 9.0}}


def test_split_without_a_finger_fails():
    plot = summary_plot([(5.0, 4.0, 3.0), (1.0, 2.0, 0.0)])
    del plot[f"onoise.{kit_instance('xdut.xm1a2', 'pfet_01v8_lvt')}.1overf"]
    with pytest.raises(SpiceError, match="has no"):
        device_split(plot, FOUND, MODELS)


def test_split_of_a_garbled_value_fails():
    with pytest.raises(SpiceError, match="is nan"):
        device_split(summary_plot([(5.0, math.nan, 3.0), (1.0, 2.0, 0.0)]), FOUND, MODELS)


def test_split_at_another_frequency_fails():
    with pytest.raises(SpiceError, match="not one point"):
        device_split(summary_plot([(5.0, 4.0, 3.0), (1.0, 2.0, 0.0)], frequency=1.001e3), FOUND, MODELS)


def test_spectrum_read_in_its_columns(tmp_path):
    path = tmp_path / DATA
    path.write_text("1 6e-6\n1000 9e-7\n100000 1.1e-6\n")
    frequency, density = read_spectrum(path)
    assert list(frequency) == [1, 1000, 100000] and list(density) == [6e-6, 9e-7, 1.1e-6]


@pytest.mark.parametrize("text", ["1 6e-6\n1000 x\n", "1 6e-6 1\n1000 9e-7 1\n", "1 6e-6\n",
                                  "1000 6e-6\n1 9e-7\n", "1 6e-6\n1000 0\n", "1 6e-6\n1000 nan\n", ""])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / DATA
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SpiceError, match="no spectrum data"):
        read_spectrum(tmp_path / DATA)


def test_density_between_points_on_log_scales():
    frequency, density = np.array([10.0, 1000.0]), np.array([1.0, 0.1])
    assert density_at(frequency, density, 100.0) == pytest.approx(math.sqrt(0.1))
    assert density_at(frequency, density, 1000.0) == pytest.approx(0.1)
    assert density_at(frequency, density, 10.0) == pytest.approx(1.0)


def test_density_just_outside_the_spectrum_fails():
    frequency, density = np.array([1.0, 1e5]), np.array([6e-6, 1e-6])
    for at in (0.9999, 1.00001e5):
        with pytest.raises(SpiceError, match="outside the spectrum"):
            density_at(frequency, density, at)


def test_predicted_noise_read():
    predictions = {"corners": {"tt_0c": {"0.25": {"noise_uv": 0.9059}, "0.1": {"noise_uv": 0.811}}}}
    assert predicted_noise(predictions, "tt_0c", 0.25) == 0.9059
    assert predicted_noise(predictions, "tt_0c", 0.1) == 0.811


@pytest.mark.parametrize("predictions", [{}, {"corners": {"tt_70c": {"0.25": {"noise_uv": 1.0}}}},
                                         {"corners": {"tt_0c": {"0.1": {"noise_uv": 1.0}}}},
                                         {"corners": {"tt_0c": {"0.25": {"gain_db": 53.0}}}},
                                         {"corners": {"tt_0c": {"0.25": {"noise_uv": math.nan}}}},
                                         {"corners": {"tt_0c": {"0.25": {"noise_uv": True}}}},
                                         {"corners": {"tt_0c": {"0.25": {"noise_uv": "0.9"}}}},
                                         {"corners": {"tt_0c": {"0.25": {"noise_uv": 0.0}}}}])
def test_missing_prediction_fails(predictions):
    with pytest.raises(PredictError):
        predicted_noise(predictions, "tt_0c", 0.25)
