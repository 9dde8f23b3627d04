"""Xschem view tests"""

import os
import shutil

import pytest

from aitsizer.views import xschem
from aitsizer.views.xschem import XschemError, netlist, read_records, read_symbol, write_schematic

pytestmark = pytest.mark.skipif(
    not shutil.which("xschem") or not os.environ.get("PDK_ROOT"),
    reason="needs xschem and PDK_ROOT")

COMMAND = "python -m aitsizer cells"
CELL = "mixed"
PFET = "sky130_fd_pr/pfet_01v8_lvt.sym"
NFET = "sky130_fd_pr/nfet_01v8_lvt.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"

# Ports out of alphabetical order on purpose
PORTS = [("VOUT", "out"), ("VDD", "inout"), ("INP", "in"), ("INM", "in"), ("VSS", "inout"), ("TAIL", "inout")]

INSTANCES = [
    {"symbol": PFET, "name": "XA", "pins": {"D": "DA", "G": "INP", "S": "TAIL", "B": "VDD"},
     "params": {"L": 1, "W": 16, "nf": 4, "mult": 1, "model": "pfet_01v8_lvt", "spiceprefix": "X"}},
    {"symbol": PFET, "name": "XB", "pins": {"D": "VOUT", "G": "INM", "S": "TAIL", "B": "VDD"},
     "params": {"L": 1, "W": 16, "nf": 4, "mult": 1, "model": "pfet_01v8_lvt", "spiceprefix": "X"}},
    {"symbol": NFET, "name": "XN", "pins": {"S": "VSS", "B": "VSS", "D": "DA", "G": "DA"},
     "params": {"L": 2, "W": 4.5, "nf": 2, "mult": 1, "model": "nfet_01v8_lvt", "spiceprefix": "X"}},
    {"symbol": MIM, "name": "XC", "pins": {"c0": "VOUT", "c1": "DA"},
     "params": {"W": 10, "L": 12, "MF": 1, "model": "cap_mim_m3_1", "spiceprefix": "X"}},
]

EXPECTED = {
    "XA": (["DA", "INP", "TAIL", "VDD"], {"L": "1", "W": "16", "nf": "4"}),
    "XB": (["VOUT", "INM", "TAIL", "VDD"], {"L": "1", "W": "16", "nf": "4"}),
    "XN": (["DA", "DA", "VSS", "VSS"], {"L": "2", "W": "4.5", "nf": "2"}),
    "XC": (["VOUT", "DA"], {"W": "10", "L": "12"}),
}


def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


@pytest.fixture
def mixed_netlist(tmp_path):
    schematic = write_schematic(tmp_path / f"{CELL}.sch", CELL, PORTS, INSTANCES, COMMAND)
    print(f"wrote {schematic}")
    output = netlist(schematic, tmp_path / "out" / f"{CELL}.spice")
    print(f"netlisted {output}")
    return schematic, output.read_text()


def test_symbol_pin_order():
    for reference, names in ((PFET, ["D", "G", "S", "B"]), (NFET, ["D", "G", "S", "B"]), (MIM, ["c0", "c1"])):
        print(f"checking pins of {reference}")
        assert [pin.name for pin in read_symbol(reference).pins] == names


def test_subckt_ports(mixed_netlist):
    _, text = mixed_netlist
    subckt = [line for line in spice_lines(text) if line.lower().startswith(".subckt")]
    print(f"subckt line: {subckt}")
    assert len(subckt) == 1
    assert subckt[0].split()[1:] == [CELL] + [name for name, _ in PORTS]
    assert any(line.lower().startswith(".ends") for line in spice_lines(text))


def test_instance_nets_and_sizes(mixed_netlist):
    _, text = mixed_netlist
    lines = {line.split()[0]: line.split() for line in spice_lines(text) if line.startswith("X")}
    for name, (nets, sizes) in EXPECTED.items():
        print(f"checking instance {name}")
        tokens = lines[f"X{name}"]
        assert tokens[1:1 + len(nets)] == nets
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        for key, value in sizes.items():
            assert params[key] == value, f"{name} {key}"

    # Check the template expressions came through
    for name in ("XA", "XB", "XN"):
        params = dict(token.split("=", 1) for token in lines[f"X{name}"] if "=" in token)
        for key in ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"):
            assert key in params, f"{name} lacks {key}"


def test_header_and_notice(tmp_path):
    schematic = write_schematic(tmp_path / f"{CELL}.sch", CELL, PORTS, INSTANCES, COMMAND)
    records = read_records(schematic.read_text())
    print("checking generated notice")
    kind, fields = records[0]
    assert kind == "v"
    assert fields[0].startswith("xschem version=3.4.5 file_version=1.2\n")
    assert COMMAND in fields[0].split("\n", 1)[1]
    texts = [fields[0] for kind, fields in records if kind == "T"]
    assert any(COMMAND in text for text in texts)


def test_instances_do_not_overlap(tmp_path):
    schematic = write_schematic(tmp_path / f"{CELL}.sch", CELL, PORTS, INSTANCES, COMMAND)
    boxes = []
    for kind, fields in read_records(schematic.read_text()):
        if kind == "C" and fields[0].startswith("sky130_fd_pr/"):
            x1, y1, x2, y2 = read_symbol(fields[0]).box
            x, y = float(fields[1]), float(fields[2])
            boxes.append((x + x1, y + y1, x + x2, y + y2))
    print(f"checking {len(boxes)} instance outlines")
    assert len(boxes) == len(INSTANCES)
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            apart = (first[2] < second[0] or second[2] < first[0]
                     or first[3] < second[1] or second[3] < first[1])
            assert apart, f"{first} overlaps {second}"


def test_deterministic(tmp_path):
    first = write_schematic(tmp_path / "a" / f"{CELL}.sch", CELL, PORTS, INSTANCES, COMMAND)
    second = write_schematic(tmp_path / "b" / f"{CELL}.sch", CELL, PORTS, INSTANCES, COMMAND)
    print("comparing two writes")
    assert first.read_bytes() == second.read_bytes()


def test_bad_inputs(tmp_path):
    print("checking rejected inputs")
    with pytest.raises(ValueError):
        write_schematic(tmp_path / "other.sch", CELL, PORTS, INSTANCES, COMMAND)
    with pytest.raises(ValueError):
        write_schematic(tmp_path / f"{CELL}.sch", CELL, [("VDD", "supply")], INSTANCES, COMMAND)
    unconnected = [dict(INSTANCES[0], pins={"D": "DA", "G": "INP", "S": "TAIL"})]
    with pytest.raises(ValueError):
        write_schematic(tmp_path / f"{CELL}.sch", CELL, PORTS, unconnected, COMMAND)


def test_missing_schematic(tmp_path):
    print("netlisting a missing schematic")
    with pytest.raises(XschemError):
        netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")
    assert xschem.main([str(tmp_path / "absent.sch"), str(tmp_path / "absent.spice")]) != 0


def test_garbled_schematic(tmp_path):
    garbled = tmp_path / "garbled.sch"
    garbled.write_text("this is { not a schematic\nC {nowhere.sym} 0 0\n")
    print("netlisting a garbled schematic")
    with pytest.raises(XschemError) as error:
        netlist(garbled, tmp_path / "garbled.spice")
    print(f"xschem error: {str(error.value).splitlines()[0]}")
