"""Table lookups against ngspice"""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aitsizer.gmid.sweep import TABLES, TableError
from aitsizer.gmid.table import OutsideTable, load_table
from aitsizer.spice import OPTIONS, SpiceError, device_vector, header, kit_instance, read_raw, run

KIT_PREFIX = "sky130_fd_pr__"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(-?\d+(?:\.\d+)?)c$")

# worst relative errors, in the order and under the names that the bench prints
FIGURES = ("gmid", "idw", "gmgds", "gmbid")
LABELS = {"gmid": "gm/ID", "idw": "ID/W", "gmgds": "gm/gds", "gmbid": "gmb/ID"}
COUNTS = (1, 2, 4)

# The 2x and 4x points repeat each finger of the 1x point at its bias, so their errors
# must equal those of 1x; this bound, in percentage points, only absorbs rounding.
COPY_TOLERANCE = 1e-6

# W and L of an extracted finger against the sizes, in um
SIZE_TOLERANCE = 0.0005


class LookupsError(RuntimeError):
    pass


@dataclass
class Finger:
    path: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    geometry: dict


@dataclass
class Device:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    fingers: int
    length: float


def net_name(name):
    return name.lower().split("__", 1)[0]


def _number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise LookupsError(f"{where}: cannot read the number '{text}'")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def _squares(text, width, where):
    """NRD or NRS as a number of squares: a number, or a number over W as xschem writes it"""
    bare = text.strip("'{}").lower()
    match = re.fullmatch(r"(.+)/w", bare)
    if match:
        return _number(match.group(1), where) / width
    return _number(bare, where)


def _logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its line number"""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LookupsError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_netlist(text, source="netlist"):
    """Subcircuits of a netlist: name to (ports, element lines as token lists)"""
    cells = {}
    current = None
    for number, line in _logical_lines(text):
        where = f"{source}:{number}"
        line = re.sub(r"\s*=\s*", "=", line.strip().lower())

        # close up quoted and braced expressions, such as xschem's nrd='0.29 / W'
        line = re.sub(r"'[^']*'|\{[^}]*\}", lambda found: re.sub(r"\s+", "", found.group(0)), line)
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise LookupsError(f"{where}: .subckt inside subcircuit {current}")
            if len(tokens) < 2:
                raise LookupsError(f"{where}: .subckt without a name")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            cells[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise LookupsError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is not None and tokens[0].startswith("x"):
            cells[current][1].append((where, tokens))
    if current is not None:
        raise LookupsError(f"{source}: subcircuit {current} has no .ends")
    return cells


def flatten(cells, cell, prefix="xdut"):
    """Kit fingers of a cell, with nets named at the cell's own level"""
    if cell not in cells:
        raise LookupsError(f"the netlist holds no subcircuit {cell}")
    fingers = []

    def walk(name, path, ports, stack):
        for where, tokens in cells[name][1]:
            words = [token for token in tokens if "=" not in token]
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            if len(words) < 2:
                raise LookupsError(f"{where}: cannot read the instance '{' '.join(tokens)}'")
            instance, nodes, target = words[0], words[1:-1], words[-1]

            # name a net by the port it reaches, or by its own path below the cell
            def outer(node):
                local = net_name(node)
                if local in ports:
                    return ports[local]
                if local in ("0", "gnd"):
                    return "0"
                return f"{path}.{local}" if path else local

            # take a kit finger, or go down into one of the netlist's subcircuits
            model = target[len(KIT_PREFIX):] if target.startswith(KIT_PREFIX) else None
            if model in DEVICES:
                if len(nodes) != 4:
                    raise LookupsError(f"{where}: {instance} has {len(nodes)} nets, a kit fet has 4")
                numbers = {key: _number(value, where) for key, value in values.items()
                           if key in ("w", "l", "nf", "m", "mult", "ad", "as", "pd", "ps")}
                if "w" not in numbers or "l" not in numbers:
                    raise LookupsError(f"{where}: {instance} has no W or L")
                for key in ("nf", "m", "mult"):
                    if numbers.get(key, 1.0) != 1.0:
                        raise LookupsError(f"{where}: {instance} has {key}={numbers[key]:g}; "
                                           f"the check reads one kit device a finger")
                full = ".".join(part for part in (prefix, path, instance) if part)
                drain, gate, source, bulk = (outer(node) for node in nodes)
                geometry = {key: numbers[key] for key in ("ad", "as", "pd", "ps") if key in numbers}
                geometry.update({key: _squares(values[key], numbers["w"], where)
                                 for key in ("nrd", "nrs") if key in values})
                fingers.append(Finger(full, model, drain, gate, source, bulk, numbers["w"],
                                      numbers["l"], geometry))
            elif target in cells:
                inner_ports = cells[target][0]
                if len(nodes) != len(inner_ports):
                    raise LookupsError(f"{where}: {instance} gives {len(nodes)} nets to {target}, "
                                       f"which has {len(inner_ports)} ports")
                if target in stack:
                    raise LookupsError(f"{where}: {target} instantiates itself")
                inner = {net_name(port): outer(node) for port, node in zip(inner_ports, nodes)}
                walk(target, f"{path}.{instance}" if path else instance, inner, stack + [target])
            elif not target.startswith("sky130_"):
                raise LookupsError(f"{where}: {instance} is an instance of {target}, "
                                   f"which is neither a subcircuit of the netlist nor a kit device")

    walk(cell, "", {net_name(port): net_name(port) for port in cells[cell][0]}, [cell])
    return fingers


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise LookupsError(f"{path}: no devices file")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise LookupsError(f"{path}: not JSON ({error})") from error
    entries = data.get("devices") if isinstance(data, dict) else data
    if not isinstance(entries, list) or not entries:
        raise LookupsError(f"{path}: no device listed")
    devices = []
    for index, entry in enumerate(entries):
        try:
            nets = entry["nets"]
            device = Device(str(entry["name"]), entry["device"], net_name(nets["D"]),
                            net_name(nets["G"]), net_name(nets["S"]), net_name(nets["B"]),
                            float(entry["finger_width"]), int(entry["fingers"]), float(entry["length"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LookupsError(f"{path}: device {index + 1} lacks or garbles {error}") from error
        if device.device not in DEVICES:
            raise LookupsError(f"{path}: {device.name} is a {device.device}; known: {', '.join(DEVICES)}")
        if device.fingers < 1 or device.width <= 0 or device.length <= 0:
            raise LookupsError(f"{path}: {device.name} needs a positive finger count, width and length")
        devices.append(device)
    return devices


def is_dummy(item):
    return item.drain == item.source


def match(devices, fingers):
    """The fingers of each device, found by model, size and nets; dummies are left out"""
    found = {}
    for device in devices:
        if is_dummy(device):
            continue
        chosen = [finger for finger in fingers if not is_dummy(finger)
                  and finger.device == device.device
                  and abs(finger.width - device.width) <= SIZE_TOLERANCE
                  and abs(finger.length - device.length) <= SIZE_TOLERANCE
                  and finger.gate == device.gate and finger.bulk == device.bulk
                  and sorted((finger.drain, finger.source)) == sorted((device.drain, device.source))]
        if not chosen:
            raise LookupsError(
                f"device {device.name} ({device.device}, W {device.width:g} um, L {device.length:g} um, "
                f"D {device.drain}, G {device.gate}, S {device.source}, B {device.bulk}) is not in the netlist")
        if len(chosen) != device.fingers:
            raise LookupsError(f"device {device.name}: {len(chosen)} fingers in the netlist, "
                               f"the sizes give {device.fingers}")
        found[device.name] = chosen
    return found


def own_sense(vgs, vds, vbs):
    """VGS, VDS and VSB in the device's own sense.

    BSIM4 gives the three signed for the type (a pfet's VSG is positive) but in the
    instance's terminal order, and extraction may swap drain and source, so a
    negative VDS turns the finger round.
    """
    if vds < 0:
        vgs, vbs, vds = vgs - vds, vbs - vds, -vds
    return vgs, vds, -vbs


def vector(plot, name, quantity):
    try:
        values = device_vector(plot, name, quantity)
    except SpiceError as error:
        raise LookupsError(str(error)) from error
    if len(values) != 1:
        raise LookupsError(f"{quantity} of {name} has {len(values)} values, not one operating point")
    return float(values[0])


def _control(saves, raw):
    lines = [".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"save {' '.join(group)}" for group in saves]
    lines += ["op", f"write {raw}", ".endc", ".end"]
    return lines


def bench_deck(header_path, netlist, bench, fingers):
    body = [line for line in bench.splitlines() if line.strip().lower() != ".end"]
    if any(line.strip().lower().startswith(".control") for line in body):
        raise LookupsError("the bench must hold no .control block")
    saves = [[f"@{kit_instance(finger.path, finger.device)}[{quantity}]"
              for quantity in ("id", "vgs", "vds", "vbs")] for finger in fingers]
    lines = ["* lookups: operating point of the bench",
             f'.include "{header_path}"',
             f".option {OPTIONS}",
             f'.include "{netlist}"',
             *body,
             *_control(saves, "bench.raw")]
    return "\n".join(lines) + "\n"


def operating_points(plot, fingers):
    points = {}
    for finger in fingers:
        name = kit_instance(finger.path, finger.device)
        raw = [vector(plot, name, quantity) for quantity in ("vgs", "vds", "vbs")]
        points[finger.path] = (*own_sense(*raw), raw[1] < 0)
    return points


def _geometry(finger, swapped):
    geometry = dict(finger.geometry)
    if swapped:
        for first, second in (("ad", "as"), ("pd", "ps"), ("nrd", "nrs")):
            if first in geometry or second in geometry:
                geometry[first], geometry[second] = finger.geometry.get(second), finger.geometry.get(first)
    return " ".join(f"{key}={value:.6g}" for key, value in sorted(geometry.items()) if value is not None)


def direct_deck(header_path, devices, found, points):
    """Each device alone at its fingers' bias, at 1x, 2x and 4x its finger count"""
    lines = ["* lookups: each device alone at its operating point",
             f'.include "{header_path}"',
             f".option {OPTIONS}"]
    saves = []
    for index, device in enumerate(devices, 1):
        if device.name not in found:
            continue
        sign = 1 if device.device.startswith("nfet") else -1
        lines.append(f"* {device.name}")
        for number, finger in enumerate(found[device.name], 1):
            vgs, vds, vsb, swapped = points[finger.path]
            node = f"{index}_{number}"
            lines += [f"vg{node} g{node} 0 {sign * vgs:.9g}",
                      f"vd{node} d{node} 0 {sign * vds:.9g}",
                      f"vb{node} b{node} 0 {-sign * vsb:.9g}"]
            geometry = _geometry(finger, swapped)

            # Repeat the finger as the block draws it, one nf=1 device a finger. No DC
            # figure depends on area or perimeter, so 2x and 4x must equal 1x exactly.
            for count in COUNTS:
                for copy in range(count):
                    name = f"x{index}_{count}_{number}_{copy}"
                    lines.append(f"{name} d{node} g{node} 0 b{node} {KIT_PREFIX}{device.device} "
                                 f"W={finger.width:g} L={finger.length:g} nf=1 {geometry}".rstrip())
                    saves.append([f"@{kit_instance(name, device.device)}[{quantity}]"
                                  for quantity in ("id", "gm", "gmbs", "gds")])
    lines += _control(saves, "direct.raw")
    return "\n".join(lines) + "\n"


def direct_sums(plot, devices, found):
    """Total |ID|, gm, gmb and gds of each device at each count"""
    sums = {}
    for index, device in enumerate(devices, 1):
        if device.name not in found:
            continue
        for count in COUNTS:
            total = dict.fromkeys(("id", "gm", "gmb", "gds"), 0.0)
            for number in range(1, len(found[device.name]) + 1):
                for copy in range(count):
                    name = kit_instance(f"x{index}_{count}_{number}_{copy}", device.device)
                    total["id"] += abs(vector(plot, name, "id"))
                    total["gm"] += vector(plot, name, "gm")
                    total["gmb"] += vector(plot, name, "gmbs")
                    total["gds"] += vector(plot, name, "gds")
            sums[device.name, count] = total
    return sums


def table_sums(table, temp, device, fingers, points):
    """Total ID, gm, gmb and gds of a device from the table, one lookup a finger"""
    bias = np.array([points[finger.path][:3] for finger in fingers])
    vgs, vds, vsb = bias[:, 0], bias[:, 1], bias[:, 2]
    current = table.look("id", temp, device.length, device.width, vgs, vds, vsb)
    total = {"id": float(np.sum(current))}
    for name, quantity in (("gm", "gm_id"), ("gmb", "gmb_id"), ("gds", "gds_id")):
        total[name] = float(np.sum(table.look(quantity, temp, device.length, device.width,
                                              vgs, vds, vsb) * current))
    return total


def figures(total, width):
    """gm/ID, ID/W, gm/gds and gmb/ID of summed quantities over their total width in um"""
    return {"gmid": total["gm"] / total["id"], "idw": total["id"] / width,
            "gmgds": total["gm"] / total["gds"], "gmbid": total["gmb"] / total["id"]}


def relative_errors(table, direct):
    errors = {}
    for name in FIGURES:
        if not direct[name] or not math.isfinite(direct[name]):
            raise LookupsError(f"the direct {LABELS[name]} is {direct[name]:g}, so no error can be taken")
        errors[name] = 100 * abs(table[name] / direct[name] - 1)
    return errors


def worst(rows):
    """Each figure's largest error and the row that holds it; a value that is not a
    number counts as the largest"""
    if not rows:
        raise LookupsError("no device was compared, so there is no worst error")
    chosen = {}
    for row in rows:
        for name in FIGURES:
            value = row[name]
            rank = value if math.isfinite(value) else math.inf
            if name not in chosen or rank > chosen[name][0]:
                chosen[name] = (rank, row)
    return {name: (row[name], row) for name, (_, row) in chosen.items()}


def copy_spread(rows):
    """Largest difference, in percentage points, between a 2x or 4x row and the 1x row
    of its device, with the row and figure that hold it; a difference that is not a
    number counts as the largest"""
    try:
        ones = {row["device"]: row for row in rows if row["count"] == 1}
        chosen = None
        for row in rows:
            if row["count"] == 1:
                continue
            if row["device"] not in ones:
                raise LookupsError(f"{row['device']} has a {row['count']}x point but no 1x point")
            for name in FIGURES:
                difference = abs(row[name] - ones[row["device"]][name])
                rank = difference if math.isfinite(difference) else math.inf
                if chosen is None or rank > chosen[0]:
                    chosen = (rank, row, name)
    except (KeyError, TypeError) as error:
        raise LookupsError(f"a row of errors lacks or garbles {error}") from error
    if chosen is None:
        raise LookupsError("no 2x or 4x point was compared with its 1x point")
    return chosen


def check_copies(rows):
    """The spread of the copies, or an error when they do not equal the 1x point"""
    spread, row, name = copy_spread(rows)
    if not spread <= COPY_TOLERANCE:
        raise LookupsError(f"{row['device']} {row['count']}x differs from its 1x point by {spread:.3g} "
                           f"percentage points of {LABELS[name]}, but copies of one finger at one bias "
                           f"must equal it")
    return spread


@dataclass
class Setting:
    process: str
    temp: float
    corner: str
    header: Path
    netlist: Path
    folder: Path


def read_params(items):
    """Bench parameters from NAME=VALUE words"""
    params = {}
    for item in items or ():
        name, equals, value = item.partition("=")
        name, value = name.strip().lower(), value.strip()
        if not equals or not re.fullmatch(r"[a-z_]\w*", name) or not value:
            raise LookupsError(f"cannot read the parameter '{item}': give NAME=VALUE, such as vcm=0.25")
        _number(value, f"--param {name}")
        params[name] = value
    return params


def setting(corner=None, netlist=None, out=None, environment=None, params=None):
    """Corner, header, netlist and run folder: given, or those of signoff"""
    environment = os.environ if environment is None else environment
    params = params or {}
    if corner:
        parsed = CORNER.match(corner)
        if not parsed:
            raise LookupsError(f"cannot read the corner '{corner}': give PROCESS_TEMPc, such as tt_0c")
        if not netlist:
            raise LookupsError("--corner needs --netlist")
        process, temp = parsed.group(1), float(parsed.group(2))
        folder = Path(out or "build/lookups") / corner
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(header(f"lookups at {corner}", process, temp)
                        + "".join(f".param {name}={value}\n" for name, value in params.items()))
        return Setting(process, temp, corner, path.resolve(), Path(netlist).resolve(), folder)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS",
                                 "SIGNOFF_TEMP", "SIGNOFF_DIR") if not environment.get(name)]
    if netlist:
        missing = [name for name in missing if name != "SIGNOFF_NETLIST"]
    if missing:
        raise LookupsError(f"no corner given and {', '.join(missing)} not set: "
                           f"give --corner and --netlist, or run under signoff")
    if params:
        raise LookupsError("--param needs --corner; under signoff the header defines the parameters")
    process = environment["SIGNOFF_PROCESS"]
    if process not in PROCESSES:
        raise LookupsError(f"SIGNOFF_PROCESS={process} is none of {', '.join(PROCESSES)}")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise LookupsError(f"SIGNOFF_TEMP={environment['SIGNOFF_TEMP']} is not a number") from error
    return Setting(process, temp, environment.get("SIGNOFF_CORNER", f"{process}_{temp:g}c"),
                   Path(environment["SIGNOFF_HEADER"]).resolve(),
                   Path(netlist or environment["SIGNOFF_NETLIST"]).resolve(),
                   Path(environment["SIGNOFF_DIR"]))


def undefined_params(bench, header_text):
    """Parameters that the bench uses in braces and the header does not define"""
    defined = set()
    for line in header_text.lower().splitlines():
        if line.startswith(".param"):
            defined |= set(re.findall(r"([a-z_]\w*)\s*=", line))
    used = []
    for expression in re.findall(r"\{([^}]*)\}", bench.lower()):
        used += re.findall(r"(?<![\w.])([a-z_]\w*)(?!\w|\s*\()", expression)
    return sorted(set(used) - defined)


def bench_cell(bench):
    for line in bench.splitlines():
        tokens = [token for token in line.lower().split() if "=" not in token]
        if tokens and tokens[0] == "xdut":
            return tokens[-1]
    raise LookupsError("the bench has no instance xdut of the cell")


def check(devices_path, bench_path, where, tables=TABLES):
    """Rows of errors, one for each device and count, after printing them"""
    devices = read_devices(devices_path)
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise LookupsError(f"{bench_path}: no bench")
    if not where.netlist.is_file():
        raise LookupsError(f"{where.netlist}: no netlist")
    if not where.header.is_file():
        raise LookupsError(f"{where.header}: no header")
    bench = bench_path.read_text()
    cell = bench_cell(bench)
    missing = undefined_params(bench, where.header.read_text())
    if missing:
        raise LookupsError(f"{bench_path} uses {', '.join(missing)}, which the header does not define: "
                           f"give --param NAME=VALUE with --corner, or run under signoff")

    # find the looked-up devices
    fingers = flatten(parse_netlist(where.netlist.read_text(), str(where.netlist)), cell)
    found = match(devices, fingers)
    for device in devices:
        if device.name not in found:
            print(f"lookups: {device.name} left out: its drain and source share net {device.drain}")
    dummies = sum(1 for finger in fingers if is_dummy(finger))
    print(f"lookups: {where.corner}, cell {cell}, {len(found)} devices, "
          f"{sum(map(len, found.values()))} fingers; dummy fingers left out: {dummies}", flush=True)

    # load the tables before any simulation
    kinds = sorted({device.device for device in devices if device.name in found})
    loaded = {kind: load_table(kind, where.process, tables) for kind in kinds}

    # read every finger's operating point in the bench
    used = [finger for device in devices if device.name in found for finger in found[device.name]]
    run(where.folder, bench_deck(where.header, where.netlist, bench, used), "bench.sp")
    points = operating_points(_one_plot(where.folder / "bench.raw"), used)

    # simulate each device alone at the same bias
    run(where.folder, direct_deck(where.header, devices, found, points), "direct.sp")
    sums = direct_sums(_one_plot(where.folder / "direct.raw"), devices, found)

    rows = []
    for device in devices:
        if device.name not in found:
            continue
        try:
            total = table_sums(loaded[device.device], where.temp, device, found[device.name], points)
        except OutsideTable as error:
            raise LookupsError(f"device {device.name}: {error}") from error
        table = figures(total, device.width * device.fingers)
        bias = np.array([points[finger.path][:3] for finger in found[device.name]])
        print(f"lookups: {device.name} {device.device} {device.fingers} x {device.width:g} um, "
              f"L {device.length:g} um: VGS {bias[:, 0].mean():.4f} V, VDS {bias[:, 1].mean():.4f} V, "
              f"VSB {bias[:, 2].mean():+.4f} V, ID {total['id'] * 1e9:.3f} nA; table gm/ID "
              f"{table['gmid']:.3f} /V, ID/W {table['idw'] * 1e9:.4g} nA/um, gm/gds {table['gmgds']:.2f}, "
              f"gmb/ID {table['gmbid']:.3f} /V")
        for count in COUNTS:
            direct = figures(sums[device.name, count], device.width * device.fingers * count)
            errors = relative_errors(table, direct)
            rows.append({"device": device.name, "count": count, **errors})
            label = "" if count == 1 else ", copies of 1x"
            print(f"lookups:   {count}x {device.fingers * count} fingers{label}: "
                  + ", ".join(f"{LABELS[name]} {errors[name]:.3f} %" for name in FIGURES))
    return rows


def _one_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise LookupsError(f"{path}: {len(plots)} plots, expected one operating point")
    return plots[0]


def main(devices, bench, corner=None, netlist=None, tables=None, out=None, params=None):
    try:
        where = setting(corner, netlist, out, params=read_params(params))
        rows = check(devices, bench, where, tables or TABLES)

        # take the worst of the 1x points, once the copies are known to equal them
        spread = check_copies(rows)
        chosen = worst([row for row in rows if row["count"] == 1])
    except (LookupsError, TableError, OutsideTable, SpiceError, OSError) as error:
        print(f"lookups: failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value, row = chosen[name]
        print(f"lookups: worst {LABELS[name]} {value:.3f} % at {row['device']}")
    print(f"lookups: the 2x and 4x points are copies of the 1x finger at the same bias, so they "
          f"equal the 1x point by construction (at most {spread:.1g} percentage points apart)")
    for name in FIGURES:
        print(f"{name}_err_pct = {chosen[name][0]:.4f}")
    return 0
