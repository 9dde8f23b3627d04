"""Operating point of ota_mmzcc in ngspice"""

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from aitsizer.size.topology import DEVICES
from aitsizer.spice import SpiceError, device_vector, header, kit_instance, read_raw, run

CELL = "ota_mmzcc"
NODES = ("IREF", "PB", "S", "G", "X", "Y", "Z", "OUT", "INP", "INN")
INSTANCE = "xdut"
# deck net of each port; every other node is read inside the instance
PORT_NETS = {"VDD": "vdd", "VSS": "vss", "INP": "inp", "INN": "inn", "OUT": "out", "IREF": "iref"}
DECK = "op.sp"
RAW = "op.raw"
CL = 15e-12

# largest difference of a node in V, and of a current as a fraction of the simulated one
NODE_LIMIT = 0.020
CURRENT_LIMIT = 0.10


class OpCheckError(RuntimeError):
    pass


def _logical_lines(text):
    """Lines with continuations joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text):
    """Ports of the cell's .subckt line and its instances as (name, model) pairs"""
    ports, instances, inside = None, [], False
    for line in _logical_lines(text):
        # Blank out quoted expressions, because xschem writes nrd='0.29 / W' with spaces
        tokens = re.sub(r"'[^']*'", "''", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == CELL:
            ports, inside = [token for token in tokens[2:] if "=" not in token], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            words = [token for token in tokens if "=" not in token]
            instances.append((words[0], words[-1].lower()))
    if ports is None:
        raise OpCheckError(f"the netlist holds no .subckt {CELL}")
    return ports, instances


def fingers(instances):
    """Instance names of each device's fingers, found by the device's name and a
    finger number, so that its dummies (MDUM...) are left out"""
    found = {}
    for device in DEVICES:
        pattern = re.compile(rf"x{re.escape(device.name)}[0-9]+", re.IGNORECASE)
        names = [name for name, _ in instances if pattern.fullmatch(name)]
        if not names:
            raise OpCheckError(f"the netlist holds no finger of {device.name}")
        models = {model for name, model in instances if pattern.fullmatch(name)}
        if models != {f"sky130_fd_pr__{device.model}"}:
            raise OpCheckError(f"the fingers of {device.name} are {', '.join(sorted(models))}, "
                               f"not sky130_fd_pr__{device.model}")
        found[device.name] = names
    return found


def deck(netlist, corner, vcm, iref, ports, found, cl=CL, ac=False):
    """Deck of the cell as a unity-gain follower at one corner, INP at VCM; with ac, an
    .ac sweep of the follower follows the .op"""
    if sorted(port.upper() for port in ports) != sorted(PORT_NETS):
        raise OpCheckError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORT_NETS)}")
    saves = [f"@{kit_instance(f'{INSTANCE}.{name.lower()}', device.model)}[id]"
             for device in DEVICES for name in found[device.name]]
    title = f"{CELL} operating point at {corner.name}, VCM {vcm:g} V"
    lines = [header(title, corner.process, corner.temp).rstrip(),
             f'.include "{Path(netlist).resolve()}"',
             f"vdd vdd 0 {corner.vdd:g}",
             "vss vss 0 0",
             f"iref vdd iref {iref:g}",
             f"vinp inp 0 {vcm:g}" + (" ac 1" if ac else ""),
             # INN meets OUT through 0 V, so that both nodes are written
             "vfollow inn out 0",
             f"cl out 0 {cl:g}",
             f"{INSTANCE} {' '.join(PORT_NETS[port.upper()] for port in ports)} {CELL}",
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             "save all",
             *(f"save {' '.join(saves[start:start + 20])}" for start in range(0, len(saves), 20)),
             "op",
             f"write {RAW}",
             *(["set appendwrite", "ac dec 10 0.1 10meg", f"write {RAW}"] if ac else []),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def _node(plot, name):
    net = PORT_NETS.get(name, f"{INSTANCE}.{name.lower()}")
    for key in (net, f"v({net})"):
        if key in plot:
            return plot[key]
    raise OpCheckError(f"the operating point holds no voltage of {name} ({net})")


def _single(values, what):
    if len(values) != 1 or not math.isfinite(float(values[0].real)):
        raise OpCheckError(f"{what} is {values!r}, not one finite operating-point value")
    return float(values[0].real)


def simulate(netlist, corner, vcm, iref, folder, cl=CL):
    """Node voltages in V and each device's drain current in nA, all fingers together,
    from an ngspice .op of the cell as a unity-gain follower"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OpCheckError(f"no netlist at {netlist}")
    if not shutil.which("ngspice"):
        raise OpCheckError("ngspice is not on PATH")
    ports, instances = read_cell(netlist.read_text())
    found = fingers(instances)

    # run the deck, dropping a raw file left by an earlier run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)
    try:
        run(folder, deck(netlist, corner, vcm, iref, ports, found, cl), DECK)
        plots = read_raw(folder / RAW)
    except SpiceError as error:
        raise OpCheckError(f"the operating point at {corner.name} failed: {error}") from error
    if len(plots) != 1:
        raise OpCheckError(f"{folder / RAW} holds {len(plots)} plots, not one operating point")
    plot = plots[0]

    # Sum each device's fingers. BSIM4 gives id in the device's own sense, so a pfet's
    # current out of its drain is positive, as in the sizer's tables.
    nodes = {name: _single(_node(plot, name), f"V({name})") for name in NODES}
    currents = {}
    for device in DEVICES:
        total = 0.0
        for name in found[device.name]:
            instance = kit_instance(f"{INSTANCE}.{name.lower()}", device.model)
            try:
                values = device_vector(plot, instance, "id")
            except SpiceError as error:
                raise OpCheckError(f"{device.name}: {error}") from error
            total += _single(values, f"the drain current of {name}")
        currents[device.name] = total * 1e9
    return {"nodes": nodes, "currents_na": currents}


@dataclass
class Comparison:
    """Nodes and currents past their limits, each as (name, predicted, simulated,
    error), and the worst of each; a node's error is in V, a current's relative"""
    nodes: list
    currents: list
    worst_node: tuple
    worst_current: tuple

    @property
    def passed(self):
        return not self.nodes and not self.currents


def _values(record, key, names, which):
    group = record.get(key) if isinstance(record, dict) else None
    if not isinstance(group, dict):
        raise OpCheckError(f"the {which} operating point has no {key}")
    missing = [name for name in names if name not in group]
    if missing:
        raise OpCheckError(f"the {which} operating point lacks {key} of {', '.join(missing)}")
    try:
        return {name: float(group[name]) for name in names}
    except (TypeError, ValueError) as error:
        raise OpCheckError(f"the {which} operating point holds a {key} value that is not a number: {error}") from error


def _rank(error):
    return abs(error) if math.isfinite(error) else math.inf


def relative_error(predicted, simulated):
    if simulated == 0:
        return 0.0 if predicted == 0 else math.inf
    return (predicted - simulated) / abs(simulated)


def compare(predicted, simulated):
    """Nodes off by more than NODE_LIMIT and currents off by more than CURRENT_LIMIT
    of the simulated current; a value that is not a number counts as off"""
    names = [device.name for device in DEVICES]
    node_rows, current_rows = [], []
    for key, group, error, rows in (("nodes", NODES, lambda first, second: first - second, node_rows),
                                    ("currents_na", names, relative_error, current_rows)):
        first = _values(predicted, key, group, "predicted")
        second = _values(simulated, key, group, "simulated")
        rows += [(name, first[name], second[name], error(first[name], second[name])) for name in group]

    # the worst of each is kept whether or not it is off
    return Comparison(
        nodes=[row for row in node_rows if not _rank(row[3]) <= NODE_LIMIT],
        currents=[row for row in current_rows if not _rank(row[3]) <= CURRENT_LIMIT],
        worst_node=max(node_rows, key=lambda row: _rank(row[3])),
        worst_current=max(current_rows, key=lambda row: _rank(row[3])))


def table(predicted, simulated):
    """Every node and current, predicted beside simulated, with past-limit rows marked"""
    result = compare(predicted, simulated)
    nodes_off = {row[0] for row in result.nodes}
    currents_off = {row[0] for row in result.currents}
    lines = [f"  {'node':<6} {'table V':>9} {'ngspice V':>9} {'diff mV':>9}"]
    for name in NODES:
        first, second = predicted["nodes"][name], simulated["nodes"][name]
        lines.append(f"  {name:<6} {first:9.4f} {second:9.4f} {(first - second) * 1e3:+9.1f}"
                     f"{'  off' if name in nodes_off else ''}")
    lines.append(f"  {'device':<6} {'table nA':>9} {'ngspice nA':>10} {'diff %':>8}")
    for device in DEVICES:
        first, second = predicted["currents_na"][device.name], simulated["currents_na"][device.name]
        error = relative_error(first, second)
        lines.append(f"  {device.name:<6} {first:9.2f} {second:10.2f} {error * 100:+8.1f}"
                     f"{'  off' if device.name in currents_off else ''}")
    name, _, _, error = result.worst_node
    lines.append(f"  worst node {name} {error * 1e3:+.1f} mV, limit {NODE_LIMIT * 1e3:g} mV")
    name, _, _, error = result.worst_current
    lines.append(f"  worst current {name} {error * 100:+.1f} %, limit {CURRENT_LIMIT * 100:g} %")
    return "\n".join(lines)
