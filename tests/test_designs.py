"""Kit devices of the cells' schematics"""

import pytest

from aitsizer.designs import instances
from aitsizer.layout.cells import FetSize
from aitsizer.layout.primitives import SD_GAP

# cell, fingers of each active device, active devices, dummies
CELLS = [("nfet_unit", 4, ["MN"], 2), ("bd_pair", 4, ["MA", "MB"], 8)]


@pytest.mark.parametrize("cell,fingers,active,dummies", CELLS)
def test_one_device_a_finger(cell, fingers, active, dummies):
    # the kit's delvto reads the total W, so one device with nf fingers would shift
    # apart from the extracted fingers at ss, ff, sf and fs
    size = FetSize(2.5, fingers, 1.0)
    devices = instances(cell, size)
    print([(device["name"], device["params"]["W"], device["params"]["nf"]) for device in devices])
    assert len(devices) == len(active) * fingers + dummies
    for device in devices:
        params = device["params"]
        assert params["nf"] == 1 and params["W"] == 2.5 and params["L"] == 1.0
        assert params["ad"] == params["as"] == pytest.approx(2.5 * SD_GAP / 2)
        assert params["pd"] == params["ps"] == pytest.approx(2.5 + SD_GAP)
    for name in active:
        fingers_of = [device for device in devices if device["name"].rstrip("0123456789") == name]
        assert len(fingers_of) == fingers
        assert len({tuple(sorted(device["pins"].items())) for device in fingers_of}) == 1


def test_names_unique():
    devices = instances("bd_pair", FetSize(4.0, 8, 1.0))
    names = [device["name"] for device in devices]
    assert len(names) == len(set(names)) == 2 * 8 + 8
