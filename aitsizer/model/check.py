"""Small-signal models against ngspice .ac and .pz"""

import math
import sys
from pathlib import Path

import numpy as np

from aitsizer.model import miller, mmzcc
from aitsizer.model.circuit import ModelError, spice_netlist
from aitsizer.spice import SpiceError, read_raw, run

CASES_FOLDER = Path("tests/cases/model")
RUNS = Path("build/model")

# model against ngspice: relative error of gain, poles, zero and GBW; PM in degrees
LIMIT_PCT = 2.0
LIMIT_DEG = 1.0

AC = """
.control
set num_threads=1
set filetype=binary
ac dec 400 1m 10g
write ac.raw v({output})
pz {first} 0 {output} 0 vol pz
print all
.endc
.end
"""


def models():
    return {"mmzcc": mmzcc, "miller": miller}


def deck_of(circuit, values, title):
    return spice_netlist(circuit, values, title) + AC.format(
        output=circuit.output, first=next(iter(circuit.inputs)))


def committed(deck, name, write):
    """The committed test netlist, which must equal the one the model writes now"""
    path = CASES_FOLDER / f"{name}.sp"
    if write:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck)
    if not path.is_file():
        raise ModelError(f"{path} is missing: write it with python -m aitsizer model-check --write")
    if path.read_text() != deck:
        raise ModelError(f"{path} differs from the model: write it with python -m aitsizer model-check --write")
    return path


def simulate(circuit, values, title, folder, name, write=False):
    """ngspice's response at 400 points a decade, and its poles and zeros"""
    deck = committed(deck_of(circuit, values, title), name, write)
    log = run(folder, deck.read_text(), name=deck.name)
    plot = read_raw(folder / "ac.raw")[0]
    frequency = plot.get("frequency")
    real = plot.get(f"v({circuit.output.lower()})")
    if frequency is None or real is None:
        raise SpiceError(f"{folder}: ac.raw lacks frequency or v({circuit.output})")
    return frequency, real, _pz(log, folder)


def _pz(log, folder):
    found = {"pole": [], "zero": []}
    for line in log.splitlines():
        line = line.strip()
        for kind in found:
            if line.startswith(f"{kind}(") and "=" in line:
                text = line.split("=", 1)[1].replace(" ", "")
                real, imag = text.split(",")
                found[kind].append(complex(float(real), float(imag)))
    if not found["pole"]:
        raise SpiceError(f"{folder}: .pz printed no pole")
    return found


def read_ac(frequency, values, scale):
    """Gain, GBW and PM from ngspice's complex response"""
    response = scale * np.asarray(values)
    omega = 2 * math.pi * np.real(np.asarray(frequency))
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))

    # phase taken relative to DC, so a positive gain starts at 0
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    above = np.nonzero(magnitude >= 1)[0]
    if magnitude[0] < 1 or len(above) == len(magnitude):
        raise ModelError("the ngspice response does not cross unity gain in the sweep")
    last = above[-1]
    if last + 1 >= len(magnitude):
        raise ModelError("the ngspice response crosses unity at the end of the sweep")
    low, high = np.log(magnitude[last]), np.log(magnitude[last + 1])
    weight = low / (low - high)
    log_omega = np.log(omega[last]) + weight * (np.log(omega[last + 1]) - np.log(omega[last]))
    crossing = phase[last] + weight * (phase[last + 1] - phase[last])
    gain = magnitude[0] * (1 if abs(phase[0]) < math.pi / 2 else -1)
    return {"gain": gain, "gbw_hz": math.exp(log_omega) / (2 * math.pi),
            "pm_deg": 180 + math.degrees(crossing)}


def nearest(value, candidates):
    if not candidates:
        raise ModelError(f"ngspice gave no root to match {value:.4g}")
    return min(candidates, key=lambda other: abs(other - value))


def relative(model, simulated):
    return abs(model - simulated) / abs(simulated) * 100


def compare(name, values, feedforward, module, folder, model_name="mmzcc", write=False):
    """Every figure of one case, model against ngspice"""
    rows = []
    circuit, symbols = module.build(feedforward), module.check_values(values, feedforward)
    response = circuit.numeric(symbols)
    frequency, values_ac, roots = simulate(
        circuit, symbols, f"{model_name} {name}: open loop", folder / "open", f"{model_name}_{name}_open", write)
    measured = read_ac(frequency, values_ac, circuit.scale)

    rows.append(("gain", response.gain, measured["gain"], relative(response.gain, measured["gain"]), "%"))
    rows.append(("gbw_hz", response.gbw_hz(), measured["gbw_hz"],
                 relative(response.gbw_hz(), measured["gbw_hz"]), "%"))
    pm = response.phase_margin_deg()
    rows.append(("pm_deg", pm, measured["pm_deg"], abs(pm - measured["pm_deg"]), "deg"))

    # every pole, and the compensation zero, against ngspice's .pz (rad/s)
    for index, pole in enumerate(sorted(response.poles, key=abs), 1):
        other = nearest(pole, roots["pole"])
        rows.append((f"pole{index}_hz", pole.real / (2 * math.pi), other.real / (2 * math.pi),
                     relative(pole, other), "%"))
    zero = module.compensation_zero(response, values, feedforward)
    other = nearest(zero, roots["zero"])
    rows.append(("zero_hz", zero.real / (2 * math.pi), other.real / (2 * math.pi),
                 relative(zero, other), "%"))

    # the unity-gain follower's loop, broken at the transconductance that INN controls
    follower = module.build(feedforward, follower=True)
    looped = follower.numeric(symbols)
    frequency, values_ac, _ = simulate(
        follower, symbols, f"{model_name} {name}: follower loop", folder / "loop",
        f"{model_name}_{name}_loop", write)
    measured = read_ac(frequency, values_ac, follower.scale)
    rows.append(("loop_pm_deg", looped.phase_margin_deg(), measured["pm_deg"],
                 abs(looped.phase_margin_deg() - measured["pm_deg"]), "deg"))
    rows.append(("loop_gbw_hz", looped.gbw_hz(), measured["gbw_hz"],
                 relative(looped.gbw_hz(), measured["gbw_hz"]), "%"))
    return rows


def failures(rows):
    return [row for row in rows if row[3] > (LIMIT_DEG if row[4] == "deg" else LIMIT_PCT)]


def closed_form_rows(module, values, feedforward):
    """Closed forms against the exact roots: gain, every pole, the zero, GBW and PM"""
    response, form = module.exact(values, feedforward), module.closed_form(values, feedforward)
    rows = [("gain", form.gain, response.gain, relative(form.gain, response.gain), "%")]
    exact_poles = sorted(response.poles, key=abs)
    for index, pole in enumerate(sorted(form.poles, key=abs), 1):
        other = nearest(pole, exact_poles)
        rows.append((f"pole{index}_hz", pole.real / (2 * math.pi), other.real / (2 * math.pi),
                     relative(pole, other), "%"))
    zero = module.compensation_zero(response, values, feedforward)
    rows.append(("zero_hz", form.zeros[-1].real / (2 * math.pi), zero.real / (2 * math.pi),
                 relative(form.zeros[-1], zero), "%"))
    rows.append(("gbw_hz", form.gbw_hz(), response.gbw_hz(), relative(form.gbw_hz(), response.gbw_hz()), "%"))
    rows.append(("pm_deg", form.phase_margin_deg(), response.phase_margin_deg(),
                 abs(form.phase_margin_deg() - response.phase_margin_deg()), "deg"))
    return rows


def print_rows(rows, left, right, limits=True):
    for quantity, first, second, error, unit in rows:
        limit = LIMIT_DEG if unit == "deg" else LIMIT_PCT
        mark = ("ok" if error <= limit else "above its limit") if limits else ""
        print(f"  {quantity:<12} {left} {first:>12.5g}  {right} {second:>12.5g}  "
              f"error {error:8.4f} {unit:<3} {f'(limit {limit:g}) ' if limits else ''}{mark}")


def largest(worst, rows):
    """The largest error of each kind of figure so far, the poles counted as one kind"""
    worst = dict(worst)
    for quantity, _, _, error, unit in rows:
        key = "pole_hz" if quantity.startswith("pole") else quantity
        if key not in worst or error > worst[key][0]:
            worst[key] = (error, unit)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    write = "--write" in argv
    folders = [arg for arg in argv if not arg.startswith("--")]
    out = Path(folders[0]) if folders else RUNS
    failed = 0
    worst = {}
    for model_name, module in models().items():
        for case, (values, feedforward) in module.cases().items():
            print(f"{model_name} {case}, model against ngspice:")
            try:
                rows = compare(case, values, feedforward, module, out / model_name / case, model_name, write)
                form = closed_form_rows(module, values, feedforward)
            except (ModelError, SpiceError, OSError) as error:
                print(f"  FAIL: {str(error).splitlines()[0]}")
                failed += 1
                continue
            print_rows(rows, "model", "ngspice")
            print(f"{model_name} {case}, closed form against the exact roots:")
            print_rows(form, "closed", "exact", limits=False)
            failed += bool(failures(rows))
            worst = largest(worst, rows)
    print("largest model-against-ngspice errors: " + ", ".join(
        f"{key} {error:.4f} {unit}" for key, (error, unit) in worst.items()))
    print(f"model-check: {failed} case(s) failed")
    return 1 if failed else 0
