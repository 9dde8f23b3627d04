"""Devices file of the ota_mmzcc sizing"""

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from aitsizer.designs import OTA, load_sizes
from aitsizer.gmid.lookups import flatten, match, parse_netlist, read_devices
from aitsizer.size.command import device_entries, write_devices
from aitsizer.size.topology import DEVICES
from aitsizer.views.xschem import netlist

FOLDER = Path("designs") / OTA


def test_every_device_present():
    entries = device_entries(load_sizes(OTA))
    print(f"{len(entries)} devices: {', '.join(entry['name'] for entry in entries)}")
    assert [entry["name"] for entry in entries] == [device.name for device in DEVICES]
    for entry, device in zip(entries, DEVICES):
        assert entry["device"] == device.model
        assert entry["nets"] == {"D": device.drain, "G": device.gate, "S": device.source,
                                 "B": device.bulk}


def test_sizes_from_sizes_json():
    sizes = load_sizes(OTA)
    entries = {entry["name"]: entry for entry in device_entries(sizes)}
    for name, size in sizes["devices"].items():
        print(f"{name}: {size['fingers']} x {size['finger_width']} um, L {size['length']} um")
        assert entries[name]["fingers"] == size["fingers"]
        assert entries[name]["finger_width"] == size["finger_width"]
        assert entries[name]["length"] == size["length"]


def test_committed_file_is_rebuilt(tmp_path):
    print("devices.json from the committed sizes.json is the committed file")
    path = write_devices(load_sizes(OTA), tmp_path)
    assert path.read_bytes() == (FOLDER / "devices.json").read_bytes()
    assert len(read_devices(path)) == len(DEVICES)


@pytest.mark.parametrize("name", ["MNR", "M1B", "M2"])
def test_missing_device_fails(tmp_path, name):
    print(f"sizes without {name} write no devices file")
    sizes = copy.deepcopy(load_sizes(OTA))
    del sizes["devices"][name]
    with pytest.raises(ValueError, match=rf"lack device {name}\b"):
        write_devices(sizes, tmp_path)
    assert not (tmp_path / "devices.json").exists()


def test_cells_writes_devices_file(tmp_path):
    print("python -m aitsizer cells rebuilds devices.json beside the schematic")
    result = subprocess.run([sys.executable, "-m", "aitsizer", "cells", OTA, "--out", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    written = json.loads((tmp_path / OTA / "devices.json").read_text())
    assert written == json.loads((FOLDER / "devices.json").read_text())


def test_every_device_in_the_netlist(tmp_path):
    print("each device of the file is found in the netlist of the committed schematic")
    output = netlist(FOLDER / f"{OTA}.sch", tmp_path / f"{OTA}.spice")
    fingers = flatten(parse_netlist(output.read_text(), str(output)), OTA)
    found = match(read_devices(FOLDER / "devices.json"), fingers)
    sizes = load_sizes(OTA)["devices"]
    print(f"{len(found)} devices, {sum(map(len, found.values()))} fingers of {len(fingers)}")
    assert sorted(found) == sorted(device.name for device in DEVICES)
    for name, chosen in found.items():
        assert len(chosen) == sizes[name]["fingers"]
