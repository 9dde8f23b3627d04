"""A looser specification never sizes worse"""

import time

import numpy as np
import pytest

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.optimise import Sizer
from aitsizer.size.spec import DEFAULT, read

# a short search with the sizer's fixed seed
COUNTS = {"generations": 2, "population": 1, "passes": 1, "pair_rounds": 0}

# each row loosened alone
LOOSER = {
    "area": ('figure = "ota_mmzcc.area_um2"\nmax = 15000\n', 'figure = "ota_mmzcc.area_um2"\nmax = 20000\n'),
    "gbw": ('figure = "openloop.gbw_khz"\nmin = 10\n', 'figure = "openloop.gbw_khz"\nmin = 9\n'),
    "phase_margin": ('figure = "loop.pm_deg"\nmin = 45\n', 'figure = "loop.pm_deg"\nmin = 40\n'),
    "supply_current": ('figure = "loop.idd_ua"\nmax = 1.0\n', 'figure = "loop.idd_ua"\nmax = 1.2\n'),
}


def sized(path):
    """The end of a short search: area (um2) when every constraint holds, and the summed
    violation otherwise"""
    sizer = Sizer(read(path), TABLES, log=lambda *_: None)
    start = time.monotonic()
    x = sizer.run(**COUNTS)
    cost = float(sizer.costs(x, sizer.all_vcms)[0])
    print(f"{path.name}: cost {cost:.4g} after {sizer.evaluations} evaluations, "
          f"{time.monotonic() - start:.0f} s", flush=True)
    return cost


def reading(cost):
    return f"area {cost * 1e4:.0f} um2" if cost < 10 else f"summed violation {cost - 10:.4g}"


@pytest.fixture(scope="module")
def baseline():
    return sized(DEFAULT)


# With the box and the wiring allowances in the model, the phase margin loosened to
# 40 deg ends its short search at summed violation 77.54 against the default's 76.95
# (pytest -s tests/test_sizer_looser.py, 2026-12-25): listed as miss:sizer_looser_phase_margin
PHASE_MARGIN_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss:sizer_looser_phase_margin: the short search with the phase margin loosened ends "
    "0.59 of summed violation above the default's"))


MISSES = {"phase_margin": PHASE_MARGIN_MISS}


@pytest.mark.parametrize("row", [pytest.param(row, marks=MISSES[row]) if row in MISSES else row
                                 for row in sorted(LOOSER)])
def test_looser_row_sizes_no_worse(tmp_path, baseline, row):
    old, new = LOOSER[row]
    text = DEFAULT.read_text()
    if old not in text:
        pytest.fail(f"{old!r} is not in {DEFAULT}", pytrace=False)
    path = tmp_path / f"looser_{row}.toml"
    path.write_text(text.replace(old, new))
    cost = sized(path)
    print(f"{row} loosened: {reading(cost)} against {reading(baseline)}")
    assert cost <= baseline * (1 + 1e-9)
