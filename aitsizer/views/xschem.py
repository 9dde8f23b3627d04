"""Xschem schematic view"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from aitsizer.kit import pdk_root, xschemrc

XSCHEM_VERSION = "3.4.5"
PIN_LAYER = "5"
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
LABEL_SYMBOL = "devices/lab_pin.sym"

# Sheet spacing in xschem units
GRID = 10
PORT_PITCH = 40
CHARACTER = 10
MARGIN = 40
ANNOTATION = 100

# Symbol drawing in xschem units, with the width of one character of a 0.2 label
PIN_PITCH = 20
PIN_STUB = 20
PIN_HALF = 2.5
LABEL_CHARACTER = 7

# Braced fields that close each record type
RECORD_GROUPS = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "E": 1, "F": 1,
                 "L": 1, "B": 1, "A": 1, "P": 1, "N": 1, "T": 2, "C": 2}

# Batch settings. Xschem 3.4 reads top_is_subckt (top_subckt is the older name), and the
# bespice listener that the kit rcfile opens is turned off so that parallel runs open no sockets.
BATCH_TCL = "set top_is_subckt 1; set top_subckt 1; set undo_type memory; set bespice_listen_port {}"

# A testbench is netlisted as the top level, not as a subcircuit
BENCH_TCL = "set top_is_subckt 0; set top_subckt 0; set undo_type memory; set bespice_listen_port {}"

# Benches name the project's symbols by their path from here, such as
# designs/ota_mmzcc/ota_mmzcc.sym, and xschem resolves such a path from its working folder
PROJECT_ROOT = Path(__file__).resolve().parents[2]

# Xschem reports these on a schematic it cannot read but still exits with status 0
LOAD_ERRORS = ("SKIP RECORD", "unable to open", "Symbol not found", "IS MISSING")


class XschemError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float


@dataclass(frozen=True)
class Symbol:
    reference: str
    path: Path
    pins: tuple
    template: tuple
    box: tuple


def _read_braced(text, start):
    """Unescaped text of the braced field that opens at start, and the index past it"""
    characters = []
    index = start + 1
    while index < len(text):
        character = text[index]
        if character == "\\" and index + 1 < len(text):
            characters.append(text[index + 1])
            index += 2
            continue
        if character == "}":
            return "".join(characters), index + 1
        characters.append(character)
        index += 1
    raise ValueError("unterminated brace")


def _skip_space(text, index):
    while index < len(text) and text[index].isspace():
        index += 1
    return index


def read_records(text):
    """Records of an xschem file as (type, fields) with braced fields unescaped"""
    records = []
    index = _skip_space(text, 0)
    while index < len(text):
        kind = text[index]
        groups = RECORD_GROUPS.get(kind)
        if groups is None:
            raise ValueError(f"unknown record type '{kind}'")
        index += 1
        fields = []
        while groups:
            index = _skip_space(text, index)
            if index >= len(text):
                raise ValueError(f"truncated '{kind}' record")
            if text[index] == "{":
                value, index = _read_braced(text, index)
                groups -= 1
            else:
                end = index
                while end < len(text) and not text[end].isspace() and text[end] != "{":
                    end += 1
                value, index = text[index:end], end
            fields.append(value)
        records.append((kind, fields))
        index = _skip_space(text, index)
    return records


def read_properties(text):
    """Key and raw value pairs of a property string, with quotes kept and None for a bare key"""
    pairs = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        start = index
        while index < len(text) and not text[index].isspace() and text[index] != "=":
            index += 1
        key = text[start:index]
        if index >= len(text) or text[index] != "=":
            pairs.append((key, None))
            continue

        # Read the value up to unquoted white space
        index += 1
        start = index
        quoted = False
        while index < len(text):
            character = text[index]
            if character == "\\":
                index += 2
                continue
            if character == '"':
                quoted = not quoted
            elif character.isspace() and not quoted:
                break
            index += 1
        pairs.append((key, text[start:index]))
    return pairs


def unquote(raw):
    if len(raw) >= 2 and raw[0] == '"' and raw[-1] == '"':
        return re.sub(r"\\(.)", r"\1", raw[1:-1], flags=re.S)
    return raw


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def library_path():
    """Folders that xschem searches for symbols, in the order the kit's xschemrc sets"""
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        executable = shutil.which("xschem")
        if executable:
            share = Path(executable).resolve().parent.parent / "share" / "xschem"
    folders = []
    if share:
        folders += [Path(share) / "xschem_library" / "devices", Path(share) / "xschem_library"]
    folders.append(pdk_root() / "libs.tech" / "xschem")
    folders += [Path(folder) for folder in os.environ.get("XSCHEM_USER_LIBRARY_PATH", "").split(":") if folder]
    return folders


def find_symbol(reference):
    for folder in library_path():
        candidate = folder / reference
        if candidate.is_file():
            return candidate
    raise ValueError(f"symbol {reference} is not on the xschem library path")


@lru_cache(maxsize=None)
def read_symbol(reference):
    path = find_symbol(reference)
    pins = []
    template = ()
    xs, ys = [], []
    for kind, fields in read_records(path.read_text(encoding="utf-8")):
        # Take the default instance properties
        if kind == "K":
            for key, raw in read_properties(fields[0]):
                if key == "template" and raw is not None:
                    template = tuple(read_properties(unquote(raw)))

        # Collect pins and the outline
        elif kind in ("L", "B"):
            x1, y1, x2, y2 = (float(value) for value in fields[1:5])
            xs += [x1, x2]
            ys += [y1, y2]
            if kind == "B" and fields[0] == PIN_LAYER:
                name = unquote(dict(read_properties(fields[5])).get("name") or "")
                pins.append(Pin(name, (x1 + x2) / 2, (y1 + y2) / 2))
        elif kind == "A":
            x, y, radius = (float(value) for value in fields[1:4])
            xs += [x - radius, x + radius]
            ys += [y - radius, y + radius]
        elif kind == "P":
            count = int(fields[1])
            points = [float(value) for value in fields[2:2 + 2 * count]]
            xs += points[0::2]
            ys += points[1::2]
        elif kind == "T":
            xs.append(float(fields[1]))
            ys.append(float(fields[2]))

    if not pins:
        raise ValueError(f"symbol {reference} has no pins")
    box = (min(xs), min(ys), max(xs), max(ys))
    return Symbol(reference, path, tuple(pins), template, box)


def _number(value):
    value = round(value, 4)
    if value == int(value):
        return str(int(value))
    return f"{value:.10g}"


def _value(value):
    text = f"{value:.12g}" if isinstance(value, float) else str(value)
    if text == "" or '"' in text or any(character.isspace() for character in text):
        return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return text


def _check_name(kind, name):
    if not isinstance(name, str) or not re.fullmatch(r"[^\s{}\"'\\=]+", name):
        raise ValueError(f"{kind} name {name!r} must be one word without quotes, braces or '='")


def _snap_up(value):
    return int(math.ceil(round(value / GRID, 6)) * GRID)


def _instance_record(symbol, x, y, flip, properties):
    return f"C {{{symbol}}} {_number(x)} {_number(y)} 0 {flip} {{{escape(properties)}}}\n"


def _check_header(cell, ports, command):
    """Port names of a cell after checking its name, ports and generating command"""
    _check_name("cell", cell)
    if not command or "\n" in command:
        raise ValueError("command must be one line of text")
    port_names = []
    for name, direction in ports:
        _check_name("port", name)
        if direction not in PORT_SYMBOLS:
            raise ValueError(f"port {name} has direction {direction!r}, not one of {', '.join(PORT_SYMBOLS)}")
        port_names.append(name)
    if len(set(port_names)) != len(port_names):
        raise ValueError(f"port names repeat: {' '.join(port_names)}")
    return port_names


def _version_record(notice):
    return (f"v {{xschem version={XSCHEM_VERSION} file_version=1.2\n"
            f"* {escape(notice)}\n"
            f"* Changes made here are lost when that command runs again.\n"
            "}\n")


def schematic_text(cell, ports, instances, command):
    """Text of a schematic whose SPICE netlist is .subckt cell with the ports in order"""
    port_names = _check_header(cell, ports, command)

    # Check instances against their symbols
    symbols = []
    instance_names = []
    nets = list(port_names)
    for instance in instances:
        name = instance["name"]
        _check_name("instance", name)
        symbol = read_symbol(instance["symbol"])
        pin_names = [pin.name for pin in symbol.pins]
        connections = instance["pins"]
        missing = [pin for pin in pin_names if pin not in connections]
        extra = [pin for pin in connections if pin not in pin_names]
        if missing or extra:
            raise ValueError(f"instance {name} of {instance['symbol']} must connect exactly "
                             f"{' '.join(pin_names)}, got {' '.join(connections)}")
        for net in connections.values():
            _check_name("net", net)
            nets.append(net)
        if "name" in instance.get("params", {}):
            raise ValueError(f"instance {name} sets its name among params")
        symbols.append(symbol)
        instance_names.append(name)
    label_count = sum(len(symbol.pins) for symbol in symbols)
    generated = {f"p{index + 1}" for index in range(len(ports))}
    generated |= {f"l{index + 1}" for index in range(label_count)}
    clashes = sorted(set(instance_names) & generated)
    if len(set(instance_names)) != len(instance_names) or clashes:
        raise ValueError(f"instance names must be unique and differ from the port and label "
                         f"names p1, l1 and so on: {' '.join(instance_names)}")

    # Size the grid cells so that labels and annotations of neighbours stay apart
    label_width = CHARACTER * max((len(net) for net in nets), default=1) + MARGIN
    widest = max((symbol.box[2] - symbol.box[0] for symbol in symbols), default=0)
    tallest = max((symbol.box[3] - symbol.box[1] for symbol in symbols), default=0)
    cell_width = _snap_up(widest + 2 * label_width + ANNOTATION)
    cell_height = _snap_up(tallest + 2 * MARGIN)
    columns = max(1, math.ceil(math.sqrt(len(instances))))
    grid_x = _snap_up(CHARACTER * max((len(name) for name in port_names), default=1) + 2 * MARGIN)

    # Write the header and the visible notice
    notice = f"This file is generated by {command}."
    lines = [
        _version_record(notice),
        "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n",
        f"T {{{escape(notice)}}} 0 {-2 * PORT_PITCH} 0 0 0.4 0.4 {{}}\n",
    ]

    # Place ports in order, which also numbers them for the subcircuit line
    for index, (name, direction) in enumerate(ports):
        properties = f"name=p{index + 1} lab={name} sim_pinnumber={index + 1}"
        lines.append(_instance_record(PORT_SYMBOLS[direction], 0, index * PORT_PITCH, 0, properties))

    # Place instances on the grid, each pin with a label on it
    label = 0
    for index, (instance, symbol) in enumerate(zip(instances, symbols)):
        column, row = index % columns, index // columns
        x = grid_x + column * cell_width + label_width + _snap_up(-symbol.box[0])
        y = row * cell_height + MARGIN + _snap_up(-symbol.box[1])

        entries = {key: raw for key, raw in symbol.template if key != "name"}
        for key, value in instance.get("params", {}).items():
            entries[key] = _value(value)
        properties = [f"name={instance['name']}"]
        properties += [key if raw is None else f"{key}={raw}" for key, raw in entries.items()]
        lines.append(_instance_record(symbol.reference, x, y, 0, "\n".join(properties) + "\n"))

        centre = (symbol.box[0] + symbol.box[2]) / 2
        for pin in symbol.pins:
            label += 1
            flip = 1 if pin.x > centre else 0
            properties = f"name=l{label} sig_type=std_logic lab={instance['pins'][pin.name]}"
            lines.append(_instance_record(LABEL_SYMBOL, x + pin.x, y + pin.y, flip, properties))
    return "".join(lines)


def write_schematic(path, cell, ports, instances, command):
    path = Path(path)
    if path.stem != cell or path.suffix != ".sch":
        raise ValueError(f"xschem names the subcircuit after its file, so cell {cell} must be "
                         f"written to {cell}.sch, not {path.name}")
    text = schematic_text(cell, ports, instances, command)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(text.encode("utf-8"))
    return path


def symbol_text(cell, ports, command):
    """Text of a subcircuit symbol that netlists as @name @pinlist @symname, pins in port order.

    Inputs sit on the left, and outputs and inouts on the right, as xschem's own
    symbol maker places them.
    """
    _check_header(cell, ports, command)
    left = [name for name, direction in ports if direction == "in"]
    right = [name for name, direction in ports if direction != "in"]

    # Size the outline to the pin labels
    rows = max(len(left), len(right), 1)
    top_pin = -(rows - 1) * PIN_PITCH // 2
    top = top_pin - PIN_PITCH
    bottom = top_pin + rows * PIN_PITCH
    longest = max((len(name) for name in left), default=0) + max((len(name) for name in right), default=0)
    half = max(2 * GRID, _snap_up((LABEL_CHARACTER * longest + 2 * GRID) / 2))

    # Write the header, the properties and the outline
    lines = [
        _version_record(f"This file is generated by {command}."),
        "G {}\n",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
        "V {}\n", "S {}\n", "E {}\n",
        f"L 4 {-half} {top} {half} {top} {{}}\n",
        f"L 4 {half} {top} {half} {bottom} {{}}\n",
        f"L 4 {half} {bottom} {-half} {bottom} {{}}\n",
        f"L 4 {-half} {bottom} {-half} {top} {{}}\n",
    ]

    # Draw each pin in port order, which sets the order of @pinlist
    rows_used = {"left": 0, "right": 0}
    for index, (name, direction) in enumerate(ports):
        side = "left" if direction == "in" else "right"
        y = top_pin + rows_used[side] * PIN_PITCH
        rows_used[side] += 1
        sign = -1 if side == "left" else 1
        x = sign * (half + PIN_STUB)
        properties = f"name={name} dir={direction} pinnumber={index + 1}"
        lines.append(f"B {PIN_LAYER} {_number(x - PIN_HALF)} {_number(y - PIN_HALF)} "
                     f"{_number(x + PIN_HALF)} {_number(y + PIN_HALF)} {{{properties}}}\n")
        lines.append(f"L 4 {x} {y} {sign * half} {y} {{}}\n")
        flip = 0 if side == "left" else 1
        lines.append(f"T {{{name}}} {sign * (half - GRID // 2)} {y - 6} 0 {flip} 0.2 0.2 {{}}\n")

    # Name the instance above and the cell below
    lines.append(f"T {{@name}} {-half} {top - 2 * GRID} 0 0 0.2 0.2 {{}}\n")
    lines.append(f"T {{@symname}} {-half} {bottom + GRID // 2} 0 0 0.2 0.2 {{}}\n")
    return "".join(lines)


def write_symbol(path, cell, ports, command):
    path = Path(path)
    if path.stem != cell or path.suffix != ".sym":
        raise ValueError(f"xschem names the subcircuit after its symbol's file, so cell {cell} must be "
                         f"written to {cell}.sym, not {path.name}")
    text = symbol_text(cell, ports, command)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(text.encode("utf-8"))
    return path


def _run_xschem(schematic, output, tcl, folder=None):
    """Netlist of one schematic by xschem in batch mode, as text, after checking the run"""
    if not schematic.is_file():
        raise XschemError(f"no schematic at {schematic}")
    executable = shutil.which("xschem")
    if not executable:
        raise XschemError("xschem is not on PATH")

    # Create ~/.xschem, because some xschem builds exit with status 1 and no netlist without it
    Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)

    # Drop a stale netlist
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # Run xschem. Option -r keeps stdout and stderr open, without it every message is lost.
    command = [executable, "-r", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
               "--tcl", tcl, "-o", str(output.parent), "-N", output.name, str(schematic)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=300, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise XschemError(f"xschem timed out on {schematic}") from error
    log = result.stdout.strip()

    # Check the run and the netlist
    if result.returncode != 0:
        raise XschemError(f"xschem exited with status {result.returncode} on {schematic}:\n{log}")
    errors = [marker for marker in LOAD_ERRORS if marker in log]
    if errors:
        raise XschemError(f"xschem could not read {schematic} ({', '.join(errors)}):\n{log}")
    if not output.is_file():
        raise XschemError(f"xschem wrote no netlist to {output}:\n{log}")
    text = output.read_text(encoding="utf-8", errors="replace")
    errors = [marker for marker in LOAD_ERRORS if marker in text]
    if errors:
        raise XschemError(f"netlist {output} reports {', '.join(errors)}:\n{text}")
    return text, log


def netlist(sch_path, out_path):
    """Netlist a schematic with xschem into a SPICE subcircuit at out_path"""
    output = Path(out_path).resolve()
    text, log = _run_xschem(Path(sch_path).resolve(), output, BATCH_TCL)
    if not re.search(r"^\.subckt\s+\S+", text, re.M | re.I) or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise XschemError(f"netlist {output} holds no .subckt and .ends pair:\n{text}\n{log}")
    return output


def netlist_bench(sch_path, out_path):
    """Netlist a testbench with xschem into a top-level SPICE deck at out_path"""
    schematic = Path(sch_path).resolve()
    output = Path(out_path).resolve()
    text, log = _run_xschem(schematic, output, BENCH_TCL, PROJECT_ROOT)

    # Check that the bench is the top level and that the deck ends
    if re.search(rf"^\.subckt\s+{re.escape(schematic.stem)}\b", text, re.M | re.I):
        raise XschemError(f"netlist {output} holds the bench as a subcircuit:\n{text}\n{log}")
    if not re.search(r"^\.end\s*$", text, re.M | re.I):
        raise XschemError(f"netlist {output} holds no .end line:\n{text}\n{log}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aitsizer.views.xschem",
                                     description="Netlist one xschem schematic to a SPICE subcircuit, "
                                                 "or a testbench to a top-level deck.")
    parser.add_argument("schematic", help="xschem .sch file")
    parser.add_argument("netlist", help="SPICE file to write")
    parser.add_argument("--bench", action="store_true", help="netlist a testbench as the top level")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench:
            path = netlist_bench(arguments.schematic, arguments.netlist)
        else:
            path = netlist(arguments.schematic, arguments.netlist)
    except (XschemError, ValueError) as error:
        print(f"xschem netlist failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
