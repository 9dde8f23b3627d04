"""Predicted figures against ngspice"""

import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aitsizer.spice import SpiceError, run

PREDICTIONS = Path("designs/ota_mmzcc/predictions.json")
BENCHES = Path("build/benches")
SPEC = Path("signoff/ota_mmzcc.limits.toml")

# figures that each bench deck prints
FIGURES = {"openloop": ("gain_db", "gbw_khz"), "loop": ("pm_deg",)}

# printed errors, each with its figure and unit
ERRORS = {"gbw_err_pct": ("gbw_khz", "%"), "pm_err_deg": ("pm_deg", "deg"),
          "gain_err_db": ("gain_db", "dB")}
UNITS = {"gain_db": "dB", "gbw_khz": "kHz", "pm_deg": "deg"}

# parameters that signoff sets, each from SIGNOFF_<NAME>
PARAMETERS = ("vdd", "vcm", "cl", "iref")

# conditions of predictions.json, by the parameter they must equal
CONDITIONS = {"cl": "cl_f", "iref": "iref_a"}

VCM_TOLERANCE = 1e-6
CONDITION_TOLERANCE = 1e-3

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
FLOAT = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)", re.IGNORECASE)

# lines of a bench deck that the run deck supplies itself
SUPPLIED = (".lib", ".include", ".inc", ".temp", ".end")


class PredictError(RuntimeError):
    pass


@dataclass
class Setting:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    parameters: dict


def si_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise PredictError(f"{where}: cannot read the number '{text}'")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def setting(environment=None):
    """Corner, header, netlist, run folder and parameters, as signoff sets them"""
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    names += [f"SIGNOFF_{name.upper()}" for name in PARAMETERS]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise PredictError(f"{', '.join(missing)} not set: run the command under signoff")

    # read the parameters and find the files
    parameters = {name: si_number(environment[f"SIGNOFF_{name.upper()}"], f"SIGNOFF_{name.upper()}")
                  for name in PARAMETERS}
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise PredictError(f"{path}: no {what}")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(environment["SIGNOFF_CORNER"], header, netlist, folder, parameters)


def read_predictions(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as error:
        raise PredictError(f"{path}: no predictions file") from error
    except json.JSONDecodeError as error:
        raise PredictError(f"{path}: not JSON: {error}") from error


def _vcm_key(key, vcm):
    try:
        return abs(float(key) - vcm) <= VCM_TOLERANCE
    except ValueError:
        return False


def predicted(predictions, corner, vcm):
    """The predicted gain, GBW and phase margin at a corner and input common mode"""
    corners = predictions.get("corners", {})
    if corner not in corners:
        raise PredictError(f"predictions hold no corner {corner} (only {', '.join(corners) or 'none'})")
    keys = [key for key in corners[corner] if _vcm_key(key, vcm)]
    if not keys:
        raise PredictError(f"predictions hold no VCM {vcm:g} V at {corner} "
                           f"(only {', '.join(corners[corner]) or 'none'})")
    entry = corners[corner][keys[0]]
    values = {}
    for name in UNITS:
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"the prediction at {corner}, VCM {vcm:g} V has no finite {name}: {value}")
        values[name] = float(value)
    return values


def check_conditions(predictions, parameters):
    """Fail when signoff runs at another load or reference current than the sizing"""
    conditions = predictions.get("conditions", {})
    for parameter, key in CONDITIONS.items():
        if key not in conditions:
            continue
        sized, given = conditions[key], parameters[parameter]
        if not math.isclose(sized, given, rel_tol=CONDITION_TOLERANCE):
            raise PredictError(f"the predictions were sized at {parameter} {sized:g}, "
                               f"but the run sets {given:g}")


def errors(predicted_values, simulated):
    """GBW error relative to the simulated GBW in %, phase margin and gain errors absolute"""
    gbw = simulated["gbw_khz"]
    if not gbw > 0:
        raise PredictError(f"the simulated GBW is {gbw:g} kHz, not a positive figure")
    return {"gbw_err_pct": abs(predicted_values["gbw_khz"] - gbw) / gbw * 100,
            "pm_err_deg": abs(predicted_values["pm_deg"] - simulated["pm_deg"]),
            "gain_err_db": abs(predicted_values["gain_db"] - simulated["gain_db"])}


def limits(spec=SPEC):
    """The max of each specification row on a predict figure, by the figure's name"""
    try:
        with open(spec, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError):
        return {}
    return {row["figure"].split(".", 1)[1]: row["max"] for row in rows
            if row.get("figure", "").startswith("predict.") and "max" in row}


def past(values, bounds):
    """Names of the errors above their limit; an error that is not a number is past"""
    return [name for name, value in values.items() if name in bounds and not value <= bounds[name]]


def read_figures(log, names, deck):
    """Each named figure, printed exactly once as a finite number"""
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE)
        printed = [match.group(1).strip() for line in log.splitlines() if (match := pattern.match(line))]
        if not printed:
            raise PredictError(f"the {deck} deck printed no {name}")
        if len(printed) > 1:
            raise PredictError(f"the {deck} deck printed {name} {len(printed)} times")
        if not FLOAT.fullmatch(printed[0]):
            raise PredictError(f"the {deck} deck printed {name} as '{printed[0]}', not a number")
        value = float(printed[0])
        if not math.isfinite(value):
            raise PredictError(f"the {deck} deck printed {name} as {value}")
        values[name] = value
    return values


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def bench_cell(lines):
    for line in lines:
        tokens = [token for token in line.lower().split() if "=" not in token]
        if tokens and tokens[0] == "xdut":
            return tokens[-1]
    raise PredictError("the bench deck has no instance xdut of the cell")


def _joined(lines):
    """Continuation lines joined outside .control blocks"""
    joined = []
    in_control = False
    for line in lines:
        word = line.strip().lower()
        if not in_control and line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
            continue
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        joined.append(line)
    return joined


def _other_parameters(line):
    assignments = ASSIGNMENT.findall(line.split(None, 1)[1] if len(line.split()) > 1 else "")
    kept = [f"{name}={value}" for name, value in assignments if name.lower() not in PARAMETERS]
    return ".param " + " ".join(kept) if kept else None


def bench_body(text, cells):
    """A bench deck without its title, its models, its temperature, its own values of
    the parameters and its copies of the cells"""
    lines = _joined(text.splitlines()[1:])
    cell = bench_cell(lines)
    if cell not in cells:
        raise PredictError(f"the netlist holds no subcircuit {cell}, which the bench instantiates")

    body = []
    depth = 0
    in_control = False
    controls = 0
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""

        # skip the deck's copy of a cell, with any subcircuit inside it
        if depth:
            depth += 1 if word == ".subckt" else -1 if word == ".ends" else 0
            continue
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() in cells:
            depth = 1
            continue

        # keep every control line, with one ngspice thread
        if in_control:
            body.append(line)
            in_control = word != ".endc"
            continue
        if word == ".control":
            body += [line, "set num_threads=1"]
            in_control = True
            controls += 1
            continue

        if word in SUPPLIED:
            continue
        if word == ".param":
            line = _other_parameters(line)
            if line is None:
                continue
        body.append(line)
    if not controls:
        raise PredictError("the bench deck has no .control block")
    return body


def run_deck(name, body, where):
    values = " ".join(f"{parameter}={where.parameters[parameter]:.12g}" for parameter in PARAMETERS)
    lines = [f"* predict: {name} at {where.corner}, VCM {where.parameters['vcm']:g} V",
             f'.include "{where.header}"',
             f".param {values}",
             f'.include "{where.netlist}"',
             *body,
             ".end"]
    return "\n".join(lines) + "\n"


def bench_decks(benches):
    decks = {}
    for name in FIGURES:
        path = Path(benches) / f"{name}.spice"
        if not path.is_file():
            raise PredictError(f"{path}: no {name} deck; xschem writes it from the {name} testbench")
        decks[name] = path.read_text()
    return decks


def simulate(decks, where):
    cells = subcircuits(where.netlist.read_text())
    simulated = {}
    for name, text in decks.items():
        # write the run deck, simulate and read its figures
        started = time.monotonic()
        print(f"predict: {name} at {where.corner}, VCM {where.parameters['vcm']:g} V", flush=True)
        log = run(where.folder, run_deck(name, bench_body(text, cells), where), f"{name}.sp")
        simulated.update(read_figures(log, FIGURES[name], name))
        print(f"predict: {name} done in {time.monotonic() - started:.1f} s", flush=True)
    return simulated


def main(predictions=None, benches=None, environment=None):
    # check every input before the first simulation
    try:
        where = setting(environment)
        written = read_predictions(predictions or PREDICTIONS)
        check_conditions(written, where.parameters)
        expected = predicted(written, where.corner, where.parameters["vcm"])
        simulated = simulate(bench_decks(benches or BENCHES), where)
        result = errors(expected, simulated)
    except (PredictError, SpiceError, OSError) as error:
        print(f"predict: failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1

    # report each figure against its prediction and limit
    bounds = limits()
    for name, (figure, unit) in ERRORS.items():
        verdict = ""
        if name in bounds:
            side = "past" if name in past({name: result[name]}, bounds) else "inside"
            verdict = f", {side} the limit of {bounds[name]:g} {unit}"
        print(f"predict: {figure} simulated {simulated[figure]:.4g} {UNITS[figure]}, "
              f"predicted {expected[figure]:.4g}, error {result[name]:.3f} {unit}{verdict}")
    for name in ERRORS:
        print(f"{name} = {result[name]:.4f}")
    return 0
