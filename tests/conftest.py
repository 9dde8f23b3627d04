"""Shared test set-up"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.chdir(ROOT)

# small gm/ID tables of the tests, each from its grid in tests/cases
SMALL_GRIDS = ("gmid_tiny_grid", "lookups_grid", "charts_grid")


def small_tables(grid):
    return ROOT / "build" / "test_tables" / grid


@pytest.fixture(scope="session", autouse=True)
def build_small_tables():
    # sweep them once; an unchanged table is kept from the last run
    from aitsizer.gmid.sweep import build_all
    for grid in SMALL_GRIDS:
        assert build_all(ROOT / "tests" / "cases" / f"{grid}.toml", small_tables(grid), workers=2) == 0
