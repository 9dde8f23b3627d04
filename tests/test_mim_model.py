"""MIM capacitance against the kit's model"""

import pytest

from aitsizer.kit import mim_capacitance_ff
from aitsizer.spice import figure, header, run

DECK = """\
v1 top 0 dc 0 ac 1
xc top 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1
.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = -imag(i(v1)) / (2 * pi * 1e6)
print farad
.endc
.end
"""


def simulate(folder, width, length, section="tt"):
    deck = header("cap_mim_m3_1 capacitance", section) + DECK.format(width=width, length=length)
    log = run(folder / section, deck, "mim.sp")
    return figure(log, "farad") * 1e15


@pytest.mark.parametrize("width,length", [(30.0, 30.0), (10.0, 10.0), (5.0, 40.0)])
def test_mim_capacitance(tmp_path, width, length):
    simulated = simulate(tmp_path, width, length)
    estimate = mim_capacitance_ff(width, length)
    print(f"cap_mim_m3_1 {width} x {length} um: ngspice {simulated:.1f} fF, estimate {estimate:.1f} fF")
    assert estimate == pytest.approx(simulated, rel=0.02)


def test_mim_cap_corners(tmp_path):
    typical = simulate(tmp_path, 30.0, 30.0)
    low = simulate(tmp_path, 30.0, 30.0, "ll")
    high = simulate(tmp_path, 30.0, 30.0, "hh")
    print(f"cap_mim_m3_1 30 x 30 um: ll {low:.1f} fF ({low / typical - 1:+.1%}), "
          f"tt {typical:.1f} fF, hh {high:.1f} fF ({high / typical - 1:+.1%})")
    assert 0.80 * typical < low < 0.95 * typical
    assert 1.05 * typical < high < 1.20 * typical
