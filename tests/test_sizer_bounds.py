"""Specifications refused before the search"""

import math
import time
from types import SimpleNamespace

import numpy as np
import pytest

from aitsizer.size import bounds
from aitsizer.size.bounds import Reach, refusals
from aitsizer.size.command import main
from aitsizer.size.spec import DEFAULT, SpecError, read

TABLES = "build/tables"


def variant(tmp_path, old, new, name="limits.toml"):
    """The specification with one piece of text replaced"""
    text = DEFAULT.read_text()
    if text.count(old) < 1:
        pytest.fail(f"{old!r} is not in {DEFAULT}", pytrace=False)
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def gbw_row(limit_khz):
    return ('name = "gbw"\nfigure = "openloop.gbw_khz"\nmin = 10\n',
            f'name = "gbw"\nfigure = "openloop.gbw_khz"\nmin = {limit_khz!r}\n')


@pytest.fixture(scope="module")
def reach():
    return Reach([corner.process for corner in read(DEFAULT).corners], TABLES)


def gbw_bound_khz(reach):
    spec = read(DEFAULT)
    left = spec.rows["supply_current"].high * 1e-6 - spec.condition("iref")
    return reach.gm_id * left / (2 * math.pi * spec.condition("cl")) / 1e3


def test_default_specification_is_not_refused(reach):
    print(f"tables reach {reach.supply:g} V, largest gm/ID {reach.gm_id:.4g} /V, "
          f"GBW bound {gbw_bound_khz(reach):.4g} kHz")
    assert refusals(read(DEFAULT), reach) == []


def test_gbw_of_1_mhz_is_refused_within_10_s(tmp_path, capsys):
    path = variant(tmp_path, *gbw_row(1000))
    start = time.monotonic()
    status = main(limits=path, out=tmp_path / "out", log=lambda line: None)
    seconds = time.monotonic() - start
    error = capsys.readouterr().err
    print(error, f"refused in {seconds:.1f} s")
    assert status == 1
    assert "row gbw" in error and "1000 kHz" in error
    assert seconds < 10
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("factor,refused", [(0.99, False), (1.01, True)])
def test_gbw_either_side_of_the_bound(tmp_path, reach, factor, refused):
    limit = round(gbw_bound_khz(reach) * factor, 3)
    reasons = refusals(read(variant(tmp_path, *gbw_row(limit))), reach)
    print(f"GBW {limit} kHz: {reasons}")
    assert bool(reasons) == refused
    assert all("row gbw" in reason for reason in reasons)


def test_supply_past_the_tables_is_refused_with_its_range(tmp_path, reach):
    past = round(reach.supply + 0.05, 3)
    path = variant(tmp_path, "vdd = 0.5\n", f"vdd = {past!r}\n")
    reasons = refusals(read(path), reach)
    print(reasons)
    assert len(reasons) == len(read(path).corners)
    assert all(f"VDD {past:g} V lies past the gm/ID tables" in reason and f"reach {reach.supply:g} V" in reason
               for reason in reasons)


def test_supply_at_the_tables_edge_is_not_refused(tmp_path, reach):
    path = variant(tmp_path, "vdd = 0.5\n", f"vdd = {reach.supply!r}\n")
    assert refusals(read(path), reach) == []


def test_current_limit_under_the_reference_is_refused(tmp_path, reach):
    path = variant(tmp_path, 'figure = "loop.idd_ua"\nmax = 1.0\n', 'figure = "loop.idd_ua"\nmax = 0.04\n')
    reasons = refusals(read(path), reach)
    assert len(reasons) == 1 and "supply_current" in reasons[0]


def test_gbw_in_an_unknown_unit_fails(tmp_path, reach):
    path = variant(tmp_path, 'min = 10\nunit = "kHz"\n', 'min = 10\nunit = "kHz per um"\n')
    with pytest.raises(SpecError, match="unit"):
        refusals(read(path), reach)


def fake_table(gate_top, drain_top, gm_id):
    axes = {"vgs": np.array([-0.2, gate_top]), "vds": np.array([0.01, drain_top])}
    return SimpleNamespace(axes=axes, arrays={"gm_id": np.array([[1.0, gm_id]])})


@pytest.mark.parametrize("order", [1, -1])
def test_reach_takes_the_least_range_and_the_largest_gm_id_in_either_order(monkeypatch, order):
    tables = {"tt": fake_table(0.65, 0.6, 30.0), "ss": fake_table(0.55, 0.65, 38.0)}
    monkeypatch.setattr(bounds, "load_table", lambda device, process, folder: tables[process])
    reach = Reach(["tt", "ss"][::order], TABLES)
    assert reach.supply == 0.55
    assert reach.gm_id == 38.0


def test_missing_tables_fail(tmp_path):
    with pytest.raises(Exception, match="no table"):
        Reach(["tt"], tmp_path)
