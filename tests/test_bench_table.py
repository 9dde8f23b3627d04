"""The testbench table: the worst figure over common modes, and missing runs"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "bench_table.py"
spec = importlib.util.spec_from_file_location("bench_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def write_run(root, bench, point, text):
    folder = root / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("first,second", [(50.0, 45.0), (45.0, 50.0)])
def test_least_cmrr_is_picked_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "rejection", "tt_0c_cl_15p_iref_50n_vcm_0.1", f"cmrr_db = {first}\n")
    write_run(tmp_path, "rejection", "tt_0c_cl_15p_iref_50n_vcm_0.4", f"cmrr_db = {second}\n")
    runs = table.read_runs_of(tmp_path, "rejection")
    worst = table.worst_of(runs[("rejection", "cmrr_db", "tt_0c")], min)
    assert worst == (45.0, "0.1" if first == 45.0 else "0.4")


@pytest.mark.parametrize("first,second", [(100.0, 200.0), (200.0, 100.0)])
def test_longest_settling_is_picked_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "step", "tt_0c_cl_15p_iref_50n", f"settle_1pct_us = {first}\n")
    write_run(tmp_path, "step", "ss_0c_cl_15p_iref_50n", f"settle_1pct_us = {second}\n")
    runs = table.read_runs_of(tmp_path, "step")
    assert table.worst_of(runs[("step", "settle_1pct_us", "tt_0c")], max) == (first, "-")
    assert table.worst_of(runs[("step", "settle_1pct_us", "ss_0c")], max) == (second, "-")


def test_a_run_without_its_figure_is_the_worst(tmp_path):
    write_run(tmp_path, "swing", "sf_0c_cl_15p_iref_50n_vcm_0.25", "swing: no level is printed\n")
    runs = table.read_runs_of(tmp_path, "swing")
    assert table.worst_of(runs[("swing", "vout_low_v", "sf_0c")], max) == (None, "0.25")


def test_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no runs of bench noise"):
        table.read_runs_of(tmp_path, "noise")


def test_a_garbled_folder_name_fails(tmp_path):
    write_run(tmp_path, "noise", "somewhere", "vn_1k_uv = 1\n")
    with pytest.raises(SystemExit, match="not a corner's folder"):
        table.read_runs_of(tmp_path, "noise")
