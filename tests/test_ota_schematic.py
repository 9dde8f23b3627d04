"""Schematic and symbol of ota_mmzcc"""

import re

import pytest

from aitsizer.designs import OTA, ota_instances, write_views
from aitsizer.size.topology import CC_BOTTOM, CC_TOP, DEVICES, PORTS
from aitsizer.views.xschem import netlist, read_records, read_symbol, write_schematic

COMMAND = "python -m aitsizer cells"
WIDTHS = (0.5, 1.0, 3.0, 5.0)
DUMMIES = {"M1A": 4, "M1B": 2}


def sample_sizes():
    devices = {}
    for index, device in enumerate(DEVICES):
        fingers = 4 if device.group == "pair" else 1 + index % 3
        devices[device.name] = {"finger_width": WIDTHS[index % len(WIDTHS)], "fingers": fingers,
                                "length": 0.5 + index % 2}
    devices["M1B"] = dict(devices["M1A"])
    return {"cell": OTA, "generator": "python -m aitsizer size", "devices": devices,
            "cc": {"width": 20.0, "length": 20.0}}


def dummy_name(device):
    return "MDUM" + device.name[1:]


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    schematic, symbol = write_views(sample_sizes(), folder / "views", COMMAND)
    print(f"wrote {schematic} and {symbol}")
    output = netlist(schematic, folder / "netlist" / f"{OTA}.spice")
    print(f"netlisted {output}")
    return schematic, symbol, spice_lines(output.read_text())


def test_instance_count():
    sizes = sample_sizes()
    devices = ota_instances(sizes)
    fingers = sum(entry["fingers"] for entry in sizes["devices"].values())
    dummies = sum(DUMMIES.get(device.name, 2) for device in DEVICES)
    print(f"{len(devices)} instances, {fingers} fingers, {dummies} dummies and Cc")
    assert len(devices) == fingers + dummies + 1


def test_fingers_and_nets():
    sizes = sample_sizes()
    by_name = {instance["name"]: instance for instance in ota_instances(sizes)}
    for device in DEVICES:
        size = sizes["devices"][device.name]
        print(f"checking {device.name}: {size['fingers']} fingers of W {size['finger_width']} L {size['length']}")
        dummy = {"D": device.source, "G": device.source, "S": device.source, "B": device.bulk}
        rows = [(f"{device.name}{index}", device.nets) for index in range(1, size["fingers"] + 1)]
        rows += [(f"{dummy_name(device)}{index}", dummy)
                 for index in range(1, DUMMIES.get(device.name, 2) + 1)]
        for name, nets in rows:
            instance = by_name[name]
            assert instance["symbol"] == f"sky130_fd_pr/{device.model}.sym"
            assert instance["pins"] == nets, name
            params = instance["params"]
            assert params["nf"] == 1 and params["model"] == device.model
            assert params["W"] == size["finger_width"] and params["L"] == size["length"]

    print("checking Cc")
    cc = by_name["CC"]
    assert cc["symbol"] == "sky130_fd_pr/cap_mim_m3_1.sym"
    assert cc["pins"] == {"c0": CC_TOP, "c1": CC_BOTTOM}
    assert cc["params"]["W"] == cc["params"]["L"] == 20.0


def test_kit_devices_only():
    print("checking every instance is a kit device with no multiplier")
    for instance in ota_instances(sample_sizes()):
        assert instance["symbol"].startswith("sky130_fd_pr/"), instance["name"]
        params = instance["params"]
        assert "m" not in params, instance["name"]
        assert params.get("mult", 1) == 1 and params.get("MF", 1) == 1, instance["name"]


def test_netlist(views):
    _, _, lines = views
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    print(f"subckt line: {subckt}")
    assert subckt == [[".subckt", OTA] + [name for name, _ in PORTS]]

    sizes = sample_sizes()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    for device in DEVICES:
        fingers = [name for name in names if re.fullmatch(f"X{device.name}[0-9]+", name)]
        dummies = [name for name in names if re.fullmatch(f"X{dummy_name(device)}[0-9]+", name)]
        print(f"{device.name}: {len(fingers)} fingers, {len(dummies)} dummies")
        assert len(fingers) == sizes["devices"][device.name]["fingers"]
        assert len(dummies) == DUMMIES.get(device.name, 2)

    print("checking Cc and the multipliers")
    cc = [line.split() for line in lines if line.startswith("XCC ")]
    assert len(cc) == 1 and cc[0][1:3] == [CC_TOP, CC_BOTTOM]
    for line in lines:
        for token in line.split():
            if token.startswith(("m=", "mult=", "MF=")):
                assert token.split("=")[1] == "1", line


def test_symbol_in_a_parent(views, tmp_path, monkeypatch):
    _, symbol, _ = views
    monkeypatch.setenv("XSCHEM_USER_LIBRARY_PATH", str(symbol.parent))
    read_symbol.cache_clear()
    try:
        print("reading the symbol's pins")
        pins = [pin.name for pin in read_symbol(symbol.name).pins]
        assert pins == [name for name, _ in PORTS]
        kind, fields = read_records(symbol.read_text())[0]
        assert kind == "v" and COMMAND in fields[0]

        # Place the symbol in a parent and netlist it
        connections = {name: name for name, _ in PORTS}
        parent = write_schematic(tmp_path / "parent.sch", "parent", PORTS,
                                 [{"symbol": symbol.name, "name": "x1", "pins": connections}], COMMAND)
        text = netlist(parent, tmp_path / "parent.spice").read_text()
    finally:
        read_symbol.cache_clear()
    lines = spice_lines(text)
    print(f"parent instance: {[line for line in lines if line.startswith('x1 ')]}")
    assert f"x1 {' '.join(connections)} {OTA}" in lines


def test_rebuild(views, tmp_path):
    schematic, symbol, _ = views
    again = write_views(sample_sizes(), tmp_path, COMMAND)
    print("comparing a rebuild")
    assert again[0].read_bytes() == schematic.read_bytes()
    assert again[1].read_bytes() == symbol.read_bytes()


def test_bad_sizes():
    sizes = sample_sizes()
    del sizes["devices"]["MZ"]
    print("checking a missing device is named")
    with pytest.raises(ValueError, match="MZ"):
        ota_instances(sizes)

    sizes = sample_sizes()
    sizes["devices"]["M1B"]["fingers"] = 8
    print("checking an unequal pair")
    with pytest.raises(ValueError, match="M1A and M1B"):
        ota_instances(sizes)

    sizes = sample_sizes()
    del sizes["cc"]
    print("checking a missing Cc")
    with pytest.raises(ValueError, match="cc"):
        ota_instances(sizes)
