"""The size command"""

import json
import sys
import time
from pathlib import Path

import numpy as np

from aitsizer.designs import OTA, ota_sizes, write_views
from aitsizer.gmid.sweep import TABLES, TableError
from aitsizer.size import area as area_model
from aitsizer.size.bounds import Reach, refusals
from aitsizer.size.evaluate import (CONSTRAINTS, DIODE_FLOOR, DIODES, MARGINS, MIM_HIGH, MIM_LOW,
                                   SATURATED, SCALES)
from aitsizer.size.op import PASSES, small_signal, thermal_voltage
from aitsizer.size.optimise import Sizer, candidate, single
from aitsizer.size.spec import DEFAULT, SpecError, read
from aitsizer.size.start import StartError
from aitsizer.size.topology import BY_NAME, DEVICES

COMMAND = "python -m aitsizer size"
OUT = Path("designs/ota_mmzcc")

# what a failed count constraint means
COUNTS = {"converged": f"the operating point did not settle in {PASSES} passes",
          "inside_tables": "a bias lies outside the gm/ID tables"}

# how each constraint's slack reads in a report
UNITS = {"dB": "dB", "relative": "of the limit", "deg": "deg", "V": "V", "factor": "", "count": ""}


def _format(value, unit):
    if unit == "relative":
        return f"{value * 100:+.1f} %"
    return f"{value:+.4g} {UNITS[unit]}".rstrip()


def slack_rows(result):
    """(corner, constraint, slack) of the one candidate in result"""
    rows = []
    for corner, slacks in result.slack.items():
        for name, slack in slacks.items():
            rows.append((corner, name, float(np.ravel(slack)[0])))
    return rows


def binding(result):
    """The constraint with the least slack at each corner, over its scale"""
    picks = {}
    for corner, name, slack in slack_rows(result):
        scaled = slack / SCALES[CONSTRAINTS[name]]
        if corner not in picks or scaled < picks[corner][2]:
            picks[corner] = (name, slack, scaled)
    return picks


def figure_rows(result, spec):
    """The specification's figures of the candidate at each corner: the worst over the
    row's common modes"""
    lines = []
    for corner, figures in result.figures.items():
        gain = np.ravel(figures["gain_db"])
        gbw = np.ravel(figures["gbw_khz_high_cc"])
        pm = np.ravel(figures["pm_deg_low_cc"])
        idd = np.ravel(figures["idd_ua"])
        lines.append((corner, float(np.nanmin(gain)) if np.any(np.isfinite(gain)) else float("nan"),
                      float(np.nanmin(gbw)), float(np.nanmin(pm)) if np.any(np.isfinite(pm)) else float("nan"),
                      float(np.nanmax(idd)) if np.any(np.isfinite(idd)) else float("nan")))
    return lines


def rule_of(name, ut):
    """The VDS rule of a device and the least VDS it asks, or None for the servo"""
    if name in ("MT", "M1A", "M1B"):
        return "4 UT", 4 * ut
    if name in SATURATED:
        return "3 UT", 3 * ut
    if name in DIODES:
        return ("diode" if BY_NAME[name].drain == BY_NAME[name].gate else "feed"), DIODE_FLOOR
    if name in ("MG", "MPG"):
        return "servo", None
    return "none", None


def operating_table(point, vcm_index, vcm, corner):
    ut = thermal_voltage(corner.temp)
    lines = [f"operating point at {corner.name}, VCM {vcm:g} V (OUT at VCM); margin: VDS less the "
             f"device's rule: 4 UT for the tail and pair, 3 UT for a mirror output, the tables' "
             f"least VDS for a diode or its feed, none for the servo, M2 and MC",
             f"  {'device':<6} {'id nA':>9} {'vgs V':>7} {'vds V':>7} {'vsb V':>7} {'gm/ID':>7} "
             f"{'margin V':>9} rule"]
    for device in DEVICES:
        bias = point.bias[device.name]
        pick = lambda value: float(np.ravel(value)[vcm_index] if np.size(value) > 1 else np.ravel(value)[0])
        gm = small_signal(point, device.name, ("gm",))["gm"]
        current = pick(bias["id"])
        ratio = pick(gm) / current if current > 0 else float("nan")
        rule, need = rule_of(device.name, ut)
        margin = f"{pick(bias['vds']) - need:+9.3f}" if need is not None else f"{'-':>9}"
        lines.append(f"  {device.name:<6} {current * 1e9:9.2f} {pick(bias['vgs']):7.3f} "
                     f"{pick(bias['vds']):7.3f} {pick(bias['vsb']):7.3f} {ratio:7.2f} "
                     f"{margin} {rule}")
    nodes = "  nodes: " + ", ".join(f"{name} {float(np.ravel(value)[vcm_index]):.3f}"
                                    for name, value in point.nodes.items())
    lines.append(nodes)
    return "\n".join(lines)


def predictions(result, spec, vcms):
    """Predicted figures per corner and common mode, with the operating points"""
    out = {"cell": "ota_mmzcc", "generator": f"written by {COMMAND}", "corners": {}}
    for corner in spec.corners:
        figures = result.figures[corner.name]
        point = result.points[corner.name]
        per_vcm = {}
        for index, vcm in enumerate(vcms):
            pick = lambda name: round(float(np.ravel(figures[name])[index]), 4)
            record = {"gain_db": pick("gain_db"), "gbw_khz": pick("gbw_khz"), "pm_deg": pick("pm_deg"),
                      "idd_ua": pick("idd_ua"), "gbw_khz_high_cc": pick("gbw_khz_high_cc"),
                      "pm_deg_low_cc": pick("pm_deg_low_cc"), "noise_uv": pick("noise_uv"),
                      "offset_mv": pick("offset_mv"), "bias_sigma_pct": pick("bias_sigma_pct")}
            record["nodes"] = {name: round(float(np.ravel(value)[index]), 4)
                               for name, value in point.nodes.items()}
            record["currents_na"] = {name: round(float(np.ravel(bias["id"])[index]) * 1e9, 3)
                                     for name, bias in point.bias.items()}
            per_vcm[f"{vcm:g}"] = record
        out["corners"][corner.name] = per_vcm
    out["area_um2"] = round(float(result.area[0]), 1)
    out["conditions"] = {"cl_f": spec.condition("cl"), "iref_a": spec.condition("iref"),
                         "mim_low": MIM_LOW, "mim_high": MIM_HIGH}
    return out


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def device_entries(sizes):
    """Each device of the sizing with its model, the cell's nets and its size, in the lookups format"""
    fets, _ = ota_sizes(sizes)
    entries = []
    for device in DEVICES:
        size = fets[device.name]
        entries.append({"name": device.name, "device": device.model, "nets": device.nets,
                        "finger_width": size.finger_width, "fingers": size.fingers,
                        "length": size.length})
    return entries


def write_devices(sizes, folder):
    """Write devices.json of the sizing into folder"""
    path = Path(folder) / "devices.json"
    write_json(path, {"cell": OTA, "generator": f"written by {COMMAND}", "devices": device_entries(sizes)})
    return path


def main(limits=None, out=None, tables=None, stretch=False, generations=None, population=None,
         passes=None, pair_rounds=None, start=None, log=print):
    try:
        spec = read(limits or DEFAULT)

        # refuse a specification that no sizing can meet before searching
        reasons = refusals(spec, Reach([corner.process for corner in spec.corners], tables or TABLES))
        if reasons:
            print(f"size: {spec.path} cannot be met; nothing is written:", file=sys.stderr)
            for reason in reasons:
                print(f"  {reason}", file=sys.stderr)
            return 1
        sizer = Sizer(spec, tables or TABLES, stretch=stretch, log=log)
        start_entry = None
        if start is not None:
            start_entry = json.loads(Path(start).read_text())
            sizer.space.encode(start_entry)
    except (SpecError, TableError, ValueError, OSError, KeyError, TypeError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    log(f"size: {len(spec.corners)} corners, common modes {', '.join(f'{v:g}' for v in sizer.evaluator.vcm_all)} V, "
        f"CL {spec.condition('cl') * 1e12:g} pF, IREF {spec.condition('iref') * 1e9:g} nA")
    log("margins: " + ", ".join(f"{name} {value:g}" for name, value in MARGINS.items()))

    # search, then check every common mode on the snapped sizes
    began = time.monotonic()
    counts = {"generations": generations, "population": population, "passes": passes,
              "pair_rounds": pair_rounds}
    try:
        x = sizer.run(**{name: count for name, count in counts.items() if count is not None},
                      start_entry=start_entry)
    except StartError as error:
        print(f"size: no start: {error}", file=sys.stderr)
        return 2
    entry = candidate(sizer.space.sizes(x))
    sizes = single(entry)
    vcms = sizer.evaluator.vcm_all
    result = sizer.evaluator.evaluate(sizes, vcms, predict=True)
    seconds = time.monotonic() - began

    # report each corner's worst figures and binding constraint
    log(f"{'corner':<8} {'gain dB':>8} {'GBW kHz':>8} {'PM deg':>7} {'IDD uA':>7}   binding constraint and its slack")
    picks = binding(result)
    for corner, gain, gbw, pm, idd in figure_rows(result, spec):
        name, slack, _ = picks[corner]
        log(f"{corner:<8} {gain:8.2f} {gbw:8.2f} {pm:7.2f} {idd:7.3f}   {name} {_format(slack, CONSTRAINTS[name])}")
    log(f"GBW at Cc {MIM_HIGH:+.1%}, PM of the follower's loop at Cc {MIM_LOW:+.1%}")

    failed = [(corner, name, slack) for corner, name, slack in slack_rows(result) if not slack >= 0]
    if failed:
        print("size: no sizing meets every row; nothing is written. Rows and corners not met, "
              "with the best figure reached:", file=sys.stderr)
        figures = {row[0]: row for row in figure_rows(result, spec)}
        for corner, name, slack in failed:
            detail = COUNTS.get(name) or _format(slack, CONSTRAINTS[name])
            if name in ("area", "area_small"):
                limit = spec.rows[name].high * (1 - MARGINS[name])
                detail = f"box {float(result.area[0]):.0f} um2 against {limit:.0f} um2 ({detail})"
            if corner in figures and name in ("dc_gain", "gbw", "phase_margin", "supply_current"):
                value = figures[corner][1 + ("dc_gain", "gbw", "phase_margin", "supply_current").index(name)]
                detail = f"{value:.4g} {spec.rows[name].unit} ({detail} past the limit with its margin)"
            print(f"  {name} at {corner}: {detail}", file=sys.stderr)
        return 1

    # operating points, area and outputs
    for corner in spec.corners:
        for index, vcm in enumerate(vcms):
            if vcm in (vcms[0], vcms[-1]) or index == len(vcms) // 2:
                log(operating_table(result.points[corner.name], index, vcm, corner))
    log(area_model.table(area_model.breakdown(entry)))
    log(f"sized in {seconds:.0f} s, {sizer.evaluations} evaluations; area {result.area[0]:.0f} um2")

    folder = Path(out or OUT)
    data = {"cell": "ota_mmzcc", "generator": f"written by {COMMAND}", **entry}
    write_json(folder / "sizes.json", data)
    write_json(folder / "predictions.json", predictions(result, spec, vcms))
    write_views(data, folder, COMMAND)
    write_devices(data, folder)
    log(f"wrote {folder}/sizes.json, predictions.json, devices.json, ota_mmzcc.sch and ota_mmzcc.sym")
    return 0
