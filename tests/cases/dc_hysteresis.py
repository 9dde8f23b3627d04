"""Open-loop DC hysteresis of ota_mmzcc"""

import argparse
import json
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.model import mmzcc  # noqa: E402
from aitsizer.size.evaluate import vth_slope  # noqa: E402
from aitsizer.size.spec import DEFAULT, NEEDED, read  # noqa: E402
from aitsizer.size.topology import DEVICES, NFET  # noqa: E402
from aitsizer.spice import device_vector, figure, header, kit_instance, read_raw, run  # noqa: E402
from aitsizer.views.xschem import netlist  # noqa: E402

CELL = "ota_mmzcc"
SCHEMATIC = Path("designs") / CELL / f"{CELL}.sch"
IREF = 50e-9
SKEWS = ("sf", "fs")
JOBS = 3

# INN sweeps: +-3 mV about the follower's INN in 0.5 uV steps, and rail to rail in 0.5 mV steps
FINE_SPAN = 3e-3
FINE_STEPS = 12000
WIDE_STEPS = 1000
# X forced from VSS to VDD in 0.1 mV steps, at the follower's INN
FORCE_STEPS = 5000
# nodesets on X, as fractions of VDD, at these offsets of INN from the follower's
LOW, HIGH = 0.1, 0.9
OFFSETS = (-30e-6, -3e-6, 0.0, 3e-6, 30e-6)
# two branches or two solutions differ where X differs by more than this
APART = 5e-3

NODES = ("out", "xdut.x", "xdut.y", "xdut.s")
LOOP_QUANTITIES = {"M1A": ("gds",), "M4": ("gds",), "M3": ("gm",), "MC": ("gm", "gds", "id"),
                   "M1B": ("id",), "MF": ("id",)}


def cell_devices(text):
    """Each topology device's finger instances, model, and total W L, from the netlisted cell"""
    joined = re.sub(r"\n\+", " ", text)
    by_nets = {(d.drain, d.gate, d.source, d.bulk): d for d in DEVICES}
    found = {}
    for line in joined.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        device = by_nets.get(tuple(net.upper() for net in fields[1:5]))
        if device is None:
            continue
        sizes = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)", line))
        entry = found.setdefault(device.name, {"model": device.model, "instances": [], "area": 0.0,
                                               "parameters": []})
        entry["instances"].append(fields[0].lower())
        entry["parameters"].append(" ".join(fields[5:]))
        entry["area"] += float(sizes["W"]) * float(sizes["L"])
    return found


def sources(at, vcm):
    return (f"vdd vdd 0 {at.vdd:g}\nvss vss 0 0\niref vdd iref {IREF:g}\n"
            f"vinp inp 0 {vcm:g}\n")


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *lines, ".endc"]) + "\n"


def mc_replicas(devices):
    """Copies of MC with the gate at S, the highest that X can reach, and the drain at
    Y, nominal and 3 sigma low in Vth"""
    sigma = vth_slope(NFET) / math.sqrt(devices["MC"]["area"])
    lines = []
    for index, shift in enumerate((0.0, 3 * sigma)):
        lines += [f"egate{index} gate{index} 0 xdut.s 0 1", f"vshift{index} shifted{index} gate{index} {shift:.6f}",
                  f"edrain{index} drain{index} 0 xdut.y 0 1", f"vcross{index} drain{index} sense{index} 0"]
        lines += [f"xcross{index}_{finger} sense{index} shifted{index} 0 0 {parameters}"
                  for finger, parameters in enumerate(devices["MC"]["parameters"])]
    return "\n".join(lines) + "\n"


def follower_deck(at, vcm, cell, devices):
    saves = [f"v({node})" for node in NODES] + ["i(vcross0)", "i(vcross1)"]
    for name, quantities in LOOP_QUANTITIES.items():
        model = devices[name]["model"]
        saves += [f"@{kit_instance('xdut.' + instance, model)}[{q}]"
                  for instance in devices[name]["instances"] for q in quantities]
    lines = [f"save {' '.join(saves[i:i + 16])}" for i in range(0, len(saves), 16)]
    lines += ["op", "write follower.raw"]
    return (header(f"follower at {at.name}, VCM {vcm:g} V", at.process, at.temp)
            + sources(at, vcm) + "xdut vdd vss inp out out iref ota_mmzcc\n" + mc_replicas(devices)
            + control(lines) + cell + ".end\n")


def sweep_deck(at, vcm, cell, inn, fine=True):
    """INN swept up and down about the follower's INN (fine), then rail to rail (wide)"""
    low, high = inn - FINE_SPAN, inn + FINE_SPAN
    step, wide = 2 * FINE_SPAN / FINE_STEPS, at.vdd / WIDE_STEPS
    lines = [f"save v(inn) {' '.join(f'v({node})' for node in NODES)}"]
    if fine:
        lines += [f"dc vinn {low:.9f} {high:.9f} {step:.6g}", "write fine_up.raw",
                  f"dc vinn {high:.9f} {low:.9f} {-step:.6g}", "write fine_down.raw"]
    lines += [f"dc vinn 0 {at.vdd:g} {wide:.6g}", "write wide_up.raw",
              f"dc vinn {at.vdd:g} 0 {-wide:.6g}", "write wide_down.raw"]
    return (header(f"open-loop sweeps at {at.name}, VCM {vcm:g} V", at.process, at.temp)
            + sources(at, vcm) + f"vinn inn 0 {inn:.9f}\nxdut vdd vss inp inn out iref ota_mmzcc\n"
            + control(lines) + cell + ".end\n")


def force_deck(at, vcm, cell, inn):
    lines = [f"save i(vforce) {' '.join(f'v({node})' for node in NODES)}",
             f"dc vforce 0 {at.vdd:g} {at.vdd / FORCE_STEPS:.6g}", "write force.raw"]
    return (header(f"X forced at {at.name}, VCM {vcm:g} V", at.process, at.temp)
            + sources(at, vcm) + f"vinn inn 0 {inn:.9f}\nxdut vdd vss inp inn out iref ota_mmzcc\n"
            + "vforce xdut.x 0 0\n" + control(lines) + cell + ".end\n")


def tag(label):
    return label.replace("+", "p").replace("-", "m")


def nodeset_deck(at, vcm, cell, inn):
    # INN is OUT times fb plus vset, so that one deck holds both the follower (fb 1,
    # vset 0) and the open loop (fb 0); alterparam and reset change the nodeset between ops
    cases = [("follower", 1, 0.0)] + [(f"{offset * 1e6:+g}u", 0, offset) for offset in OFFSETS]
    lines = []
    for label, fb, offset in cases:
        for state, fraction in (("low", LOW), ("high", HIGH)):
            lines += [f"alterparam fb={fb}", f"alterparam vset={(1 - fb) * (inn + offset):.9f}",
                      f"alterparam xset={fraction * at.vdd:g}", "reset", "op"]
            for index, node in enumerate(NODES):
                name = f"{state}_{index}_{tag(label)}"
                lines += [f"let {name} = v({node})", f"print {name}"]
    deck = (header(f"nodesets at {at.name}, VCM {vcm:g} V", at.process, at.temp)
            + f".param fb=0 vset={inn:.9f} xset=0\n" + sources(at, vcm)
            + "vinn inn sum {vset}\nesum sum 0 out 0 {fb}\n"
            + "xdut vdd vss inp inn out iref ota_mmzcc\n.nodeset v(xdut.x)={xset}\n"
            + control(lines) + cell + ".end\n")
    return deck, cases


def branches(up, down):
    """Both directions of one sweep on the up sweep's INN, and where X differs"""
    inn = np.real(up["v(inn)"])
    back = np.real(down["v(inn)"])
    order = np.argsort(back)
    pair = {}
    for node in NODES:
        key = f"v({node})"
        pair[node] = (np.real(up[key]), np.interp(inn, back[order], np.real(down[key])[order]))
    apart = np.abs(pair["xdut.x"][0] - pair["xdut.x"][1]) > APART
    return inn, pair, apart


def jump(inn, x):
    """INN at the largest step of X along a sweep"""
    index = int(np.argmax(np.abs(np.diff(x))))
    return inn[index], abs(x[index + 1] - x[index])


def hysteresis(up, down, centre):
    inn, pair, apart = branches(up, down)
    step = abs(inn[1] - inn[0])
    out_gap = np.abs(pair["out"][0] - pair["out"][1])
    x_gap = np.abs(pair["xdut.x"][0] - pair["xdut.x"][1])
    result = {"out_gap": out_gap.max(), "out_at": inn[np.argmax(out_gap)] - centre,
              "x_gap": x_gap.max(), "x_at": inn[np.argmax(x_gap)] - centre,
              "width": 0.0, "open": False, "step": step}
    if apart.any():
        where = np.nonzero(apart)[0]
        result["width"] = inn[where[-1]] - inn[where[0]] + step
        result["open"] = bool(apart[0] or apart[-1])
    result["latch_at"], _ = jump(inn, pair["xdut.x"][0])
    result["release_at"], _ = jump(inn, pair["xdut.x"][1])
    return result, inn, pair


def gain_at(inn, out, x, centre):
    """Slope of OUT at the follower's INN over +-5 steps, and the steepest slope between
    points that X joins without a jump"""
    slope = np.diff(out) / np.diff(inn)
    index = int(np.argmin(np.abs(inn - centre)))
    local = (out[index + 5] - out[index - 5]) / (inn[index + 5] - inn[index - 5])
    smooth = np.abs(np.diff(x)) < APART / 5
    steepest = np.max(np.abs(slope[smooth])) if smooth.any() else math.nan
    return local, steepest


def solutions(plot):
    """Zero crossings of the current that the cell drives into X, each stable where
    that current falls with X; the barrier is the least current between the first two"""
    vx = np.real(plot["v(xdut.x)"])
    current = np.real(plot["i(vforce)"])
    found = []
    for index in np.nonzero(np.diff(np.sign(current)))[0]:
        fraction = current[index] / (current[index] - current[index + 1])
        at = vx[index] + fraction * (vx[index + 1] - vx[index])
        found.append((at, current[index + 1] < current[index]))
    conductance = -np.gradient(current, vx)
    negative = vx[conductance < 0]
    barrier = math.nan
    if len(found) >= 2:
        inside = (vx > found[0][0]) & (vx < found[1][0])
        if inside.any():
            barrier = -current[inside].min()
    first = found[0][0] if found else math.nan
    g_first = float(np.interp(first, vx, conductance)) if found else math.nan
    span = (negative.min(), negative.max()) if negative.size else None
    return found, g_first, span, barrier


def spice_factor(plot, devices):
    """The sizer's loop factor, nominal and at +3 sigma of MC, from ngspice's own values,
    and MC's current with its gate at S over the current that M1B leaves for Y"""
    total = {}
    for name, quantities in LOOP_QUANTITIES.items():
        model = devices[name]["model"]
        for q in quantities:
            total[name, q] = sum(abs(float(device_vector(plot, kit_instance("xdut." + instance, model), q)[0]))
                                 for instance in devices[name]["instances"])
    values = {"gds1": total["M1A", "gds"], "gdsm": total["M4", "gds"], "gmm": total["M3", "gm"],
              "gmc": total["MC", "gm"], "gdsc": total["MC", "gds"]}
    sigma = vth_slope(NFET) / math.sqrt(devices["MC"]["area"])
    shift = 3 * sigma * total["MC", "gm"] / total["MC", "id"]
    strong = dict(values, gmc=values["gmc"] * math.exp(shift))
    feed = total["M1B", "id"] - total["MF", "id"]
    starve = [abs(float(np.real(plot[f"i(vcross{index})"][0]))) / feed for index in (0, 1)]
    return mmzcc.feedback_factor(values), mmzcc.feedback_factor(strong), values["gds1"] + values["gdsm"], starve


def point(job):
    root, at, vcm, cell, devices = job
    started = time.monotonic()
    folder = Path(root) / f"{at.name}_{vcm:g}"

    # follower's point
    run(folder, follower_deck(at, vcm, cell, devices), "follower.sp", timeout=None)
    plot = read_raw(folder / "follower.raw")[0]
    inn = float(np.real(plot["v(out)"][0]))
    row = {"corner": at.name, "vcm": vcm, "inn": inn, "x": float(np.real(plot["v(xdut.x)"][0])),
           "y": float(np.real(plot["v(xdut.y)"][0]))}
    row["factor"], row["factor_3s"], row["gx0"], row["starve"] = spice_factor(plot, devices)

    # INN swept up and down
    run(folder, sweep_deck(at, vcm, cell, inn), "sweep.sp", timeout=None)
    raw = {name: read_raw(folder / f"{name}.raw")[0] for name in ("fine_up", "fine_down", "wide_up", "wide_down")}
    row["fine"], fine_inn, fine = hysteresis(raw["fine_up"], raw["fine_down"], inn)
    row["wide"], _, _ = hysteresis(raw["wide_up"], raw["wide_down"], inn)
    row["gain"], row["steepest"] = gain_at(fine_inn, fine["out"][0], fine["xdut.x"][0], inn)

    # X forced at the follower's INN
    run(folder, force_deck(at, vcm, cell, inn), "force.sp", timeout=None)
    row["solutions"], row["gx"], row["negative"], row["barrier"] = solutions(read_raw(folder / "force.raw")[0])

    # nodesets on X
    deck, cases = nodeset_deck(at, vcm, cell, inn)
    log = run(folder, deck, "nodeset.sp", timeout=None)
    row["nodesets"] = []
    for label, _, offset in cases:
        low = [figure(log, f"low_{index}_{tag(label)}") for index in range(len(NODES))]
        high = [figure(log, f"high_{index}_{tag(label)}") for index in range(len(NODES))]
        row["nodesets"].append((label, low, high, abs(high[1] - low[1]) > APART))
    row["seconds"] = time.monotonic() - started
    return row


def sizer_factors(spec, schematic, vcms):
    """The sizer's own loop factors, nominal and at +3 sigma, where sizes.json and the
    gm/ID tables are at hand"""
    path = Path(schematic).with_name("sizes.json")
    try:
        from aitsizer.gmid.sweep import TABLES
        from aitsizer.size.evaluate import Evaluator
        from aitsizer.size.op import Sizes
        sizes = Sizes.from_json(json.loads(path.read_text()))
        result = Evaluator(spec, TABLES).evaluate(sizes, vcms)
    except Exception as error:  # the sizer's figures are a comparison only
        print(f"sizer's loop factors not read ({path}): {error}")
        return {}
    out = {}
    for corner in spec.corners:
        figures = result.figures[corner.name]
        for index, vcm in enumerate(vcms):
            out[corner.name, vcm] = (float(np.ravel(figures["ppf_factor"])[index]),
                                     float(np.ravel(figures["latch_factor"])[index]),
                                     float(np.ravel(figures["gain_db"])[index]))
    return out


def micro(value):
    return f"{value * 1e6:+.1f}"


def milli(value):
    return f"{value * 1e3:+.3f}"


def report(rows, sizer):
    print("\nOpen-loop INN swept up and down; offsets from the follower's INN in uV")
    print("| corner | VCM (V) | follower INN (V) | X (V) | gain at the point (dB) | steepest dOUT/dINN (dB) "
          "| max dOUT fine (V) at | max dX fine (V) at | width fine (uV) | latch at, up (mV) "
          "| release at, down (mV) | width wide (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        fine, wide = row["fine"], row["wide"]
        width = f"{'>=' if fine['open'] else ''}{fine['width'] * 1e6:.1f}"
        latch = milli(wide["latch_at"] - row["inn"]) if wide["width"] else "none"
        release = milli(wide["release_at"] - row["inn"]) if wide["width"] else "none"
        wide_width = f"{'>=' if wide['open'] else ''}{wide['width'] * 1e3:.1f}"
        print(f"| {row['corner']} | {row['vcm']:g} | {row['inn']:.6f} | {row['x']:.4f} "
              f"| {20 * math.log10(abs(row['gain'])):.2f} | {20 * math.log10(row['steepest']):.2f} "
              f"| {fine['out_gap']:.4f} at {micro(fine['out_at'])} | {fine['x_gap']:.4f} at {micro(fine['x_at'])} "
              f"| {width} | {latch} | {release} | {wide_width} |")

    print("\nSolutions at the follower's INN: X forced, and nodesets on X low and high")
    print("| corner | VCM (V) | X of each solution (V) | barrier (nA) | negative gX over X (V) "
          "| loop factor from gX | spice factor | spice +3 sigma | sizer factor | sizer +3 sigma | sizer gain (dB) "
          "| MC at V(S) / Y feed | +3 sigma | follower, X low / high (V) | INN offsets with two solutions |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        found = ", ".join(f"{x:.4f}{'' if stable else ' (unstable)'}" for x, stable in row["solutions"])
        negative = f"{row['negative'][0]:.3f} to {row['negative'][1]:.3f}" if row["negative"] else "none"
        barrier = f"{row['barrier'] * 1e9:.3f}" if math.isfinite(row["barrier"]) else "-"
        factor = 1 - row["gx"] / row["gx0"]
        ours = sizer.get((row["corner"], row["vcm"]))
        theirs = " | ".join(f"{value:.3f}" for value in ours[:2]) + f" | {ours[2]:.2f}" if ours else "- | - | -"
        follower = row["nodesets"][0]
        two = [label for label, _, _, split in row["nodesets"][1:] if split]
        print(f"| {row['corner']} | {row['vcm']:g} | {found} | {barrier} | {negative} | {factor:.3f} "
              f"| {row['factor']:.3f} | {row['factor_3s']:.3f} | {theirs} "
              f"| {row['starve'][0]:.3f} | {row['starve'][1]:.3f} | {follower[1][1]:.4f} / {follower[2][1]:.4f} | {', '.join(two) or 'none'} |")

    print("\nNodesets on X in the open loop: OUT and X from X low, then from X high (V)")
    for row in rows:
        cells = [f"{label}: {low[0]:.4f} {low[1]:.4f} / {high[0]:.4f} {high[1]:.4f}"
                 for label, low, high, _ in row["nodesets"][1:]]
        print(f"{row['corner']} {row['vcm']:g}: " + "; ".join(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Open-loop DC hysteresis of ota_mmzcc, run from the repository's root")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC))
    parser.add_argument("--all", action="store_true", help="every corner of the specification, not only sf and fs")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    args = parser.parse_args(argv)
    started = time.monotonic()

    spec = read(DEFAULT)
    corners = [at for at in spec.corners if args.all or at.process in SKEWS]
    vcms = spec.vcms(NEEDED)
    print(f"{args.schematic}: {len(corners)} corners, VCM {', '.join(f'{v:g}' for v in vcms)} V")
    sizer = sizer_factors(spec, args.schematic, vcms)

    with tempfile.TemporaryDirectory() as root:
        cell = netlist(Path(args.schematic), Path(root) / f"{CELL}.spice").read_text()
        devices = cell_devices(cell)
        missing = [name for name in LOOP_QUANTITIES if name not in devices]
        if missing:
            raise SystemExit(f"the netlist holds no {', '.join(missing)}")
        work = [(root, at, vcm, cell, devices) for at in corners for vcm in vcms]
        rows = []
        with ProcessPoolExecutor(max(1, min(args.jobs, JOBS))) as pool:
            futures = [pool.submit(point, job) for job in work]
            for future in as_completed(futures):
                row = future.result()
                rows.append(row)
                print(f"[{len(rows)}/{len(work)}] {row['corner']} VCM {row['vcm']:g} V: "
                      f"hysteresis {row['wide']['width'] * 1e3:.1f} mV, {len(row['solutions'])} solution(s) "
                      f"at the follower's INN, {row['seconds']:.0f} s", flush=True)

    order = {(at.name, vcm): index for index, (_, at, vcm, _, _) in enumerate(work)}
    rows.sort(key=lambda row: order[row["corner"], row["vcm"]])
    report(rows, sizer)
    worst = max(rows, key=lambda row: (row["wide"]["width"], row["fine"]["width"]))
    if worst["wide"]["width"] or worst["fine"]["width"]:
        print(f"worst hysteresis {worst['wide']['width'] * 1e3:.1f} mV of INN at {worst['corner']}, "
              f"VCM {worst['vcm']:g} V (latches at {milli(worst['wide']['latch_at'] - worst['inn'])} mV and "
              f"releases at {milli(worst['wide']['release_at'] - worst['inn'])} mV from the follower's INN)")
    else:
        print("no hysteresis at any point")
    print(f"run time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
