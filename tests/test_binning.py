"""Model bins of multi-finger devices"""

import re
from pathlib import Path

import pytest

from aitsizer.spice import OPTIONS, SpiceError, figure, header, run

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


# The kit's corner Vth shift (delvto) scales with the instance's total W and W*L, not
# W/nf, so at ss a multi-finger device is shifted less than one finger of it even in
# the right bin. The option can't mend that, so these cases stay open.
SHIFT_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss: the kit's delvto at ss is computed from the total W, so nf fingers are shifted "
    "less than one finger (nfet W 4 nf 4: 22.1 mV against 24.8 mV)"))


@pytest.mark.parametrize("section", ["tt", pytest.param("ss", marks=SHIFT_MISS)])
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


def test_header_sets_option():
    text = header("options", "ss", 70)
    print(text)
    assert f".option {OPTIONS}\n" in text and OPTIONS == "wnflag=1"
    assert " ss\n" in text and ".temp 70\n" in text


def test_every_deck_uses_header():
    # a .lib line in any other source means a deck written around the header
    root = Path(__file__).resolve().parents[1]
    sources = [path for folder in ("aitsizer", "tests") for path in (root / folder).rglob("*.py")]
    offenders = []
    for path in sources:
        if path.name == "spice.py" and path.parent.name == "aitsizer":
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.match(r"\s*\.lib\s", line):
                offenders.append(f"{path.relative_to(root)}:{number}")
    print(f"checked {len(sources)} sources, decks without the header: {offenders}")
    assert sources and not offenders


def test_garbled_deck_raises(tmp_path):
    deck = header("garbled") + """\
vin a 0 dc
xq a b no_such_device W=1
.control
set num_threads=1
op
print v(a)
.endc
.end
"""
    with pytest.raises(SpiceError) as caught:
        run(tmp_path, deck)
    print(str(caught.value).splitlines()[0])


def test_deck_without_model_raises(tmp_path):
    # an nfet_01v8_lvt under 0.42 um has no bin
    deck = header("too narrow") + """\
vd d 0 0.25
xn d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.3 L=1 nf=1
.control
set num_threads=1
op
print i(vd)
.endc
.end
"""
    with pytest.raises(SpiceError, match="valid modelname") as caught:
        run(tmp_path, deck)
    print(str(caught.value).splitlines()[0])


def resistor_deck(title, printed):
    return header(title) + f"""\
vd d 0 0.25
rd d 0 1k
.control
set num_threads=1
op
print {printed}
.endc
.end
"""


def test_missing_figure_raises(tmp_path):
    log = run(tmp_path, resistor_deck("no figure", "i(vd)"))
    print(f"current printed: {figure(log, 'i(vd)'):.3e} A")
    with pytest.raises(SpiceError, match="expected one figure"):
        figure(log, "multi")


def test_missing_vector_raises(tmp_path):
    # ngspice exits 0 here, so only the log tells
    with pytest.raises(SpiceError, match="exit 0") as caught:
        run(tmp_path, resistor_deck("missing vector", "v(nowhere)"))
    print(str(caught.value).splitlines()[0])
