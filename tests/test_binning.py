"""Model bins of multi-finger devices"""

import pytest

from aitsizer.spice import figure, header, run

# One multi-finger device against a single finger at the finger width
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "width": 4, "fingers": 4, "length": 1},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "width": 10, "fingers": 2, "length": 1},
}

# VGS and VDS in magnitude; the pfet's source and bulk sit at 0 V
GATE = 0.3
DRAIN = 0.25


def deck(kind, section):
    device = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    finger = device["width"] / device["fingers"]
    return header(f"{kind} {device['fingers']} fingers against one", section) + f"""\
vg g 0 {sign * GATE}
vmulti dm 0 {sign * DRAIN}
vsingle ds 0 {sign * DRAIN}
xmulti dm g 0 0 {device['model']} W={device['width']} L={device['length']} nf={device['fingers']}
xsingle ds g 0 0 {device['model']} W={finger:g} L={device['length']} nf=1
.control
set num_threads=1
op
let multi = abs(i(vmulti))
let single = abs(i(vsingle))
print multi
print single
.endc
.end
"""


@pytest.mark.parametrize("section", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fingers_carry_finger_current(tmp_path, kind, section):
    device = DEVICES[kind]
    print(f"simulating {kind} W {device['width']} nf {device['fingers']} L {device['length']} at {section}")
    log = run(tmp_path, deck(kind, section))
    multi = figure(log, "multi")
    single = figure(log, "single")

    # compare with nf fingers of one
    error = multi / (device["fingers"] * single) - 1
    print(f"{kind} {section}: multi {multi * 1e9:.2f} nA, single {single * 1e9:.3f} nA, "
          f"nf x single {device['fingers'] * single * 1e9:.2f} nA, error {error:+.2%}")
    assert abs(error) < 0.01
