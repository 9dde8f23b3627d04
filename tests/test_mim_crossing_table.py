"""The MIM crossing study's table: the worst figure over common modes, and a missing corner"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "mim_crossing_table.py"
spec = importlib.util.spec_from_file_location("mim_crossing_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

HEAD = "row,where,value,unit,netlist\n"


def values(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_least_gbw_and_greatest_current_in_either_order(tmp_path, order):
    lines = ["gbw,tt_0c cl=15p iref=50n vcm=0.1,12.5,kHz,schematic",
             "gbw,tt_0c cl=15p iref=50n vcm=0.4,11.5,kHz,schematic",
             "supply_current,tt_0c cl=15p iref=50n vcm=0.1,0.30,uA,schematic",
             "supply_current,tt_0c cl=15p iref=50n vcm=0.4,0.25,uA,schematic"]
    path = values(tmp_path, "values.csv", lines[::order])
    worst = table.worst_figures([str(path)])
    assert worst[("gbw", "tt_0c")] == (11.5, "0.4")
    assert worst[("supply_current", "tt_0c")] == (0.30, "0.1")


def test_a_crossed_corner_missing_fails(tmp_path, capsys):
    rows = ("dc_gain", "gbw", "phase_margin", "supply_current")
    nominal = values(tmp_path, "nominal.csv",
                     [f"{row},tt_0c cl=15p iref=50n vcm=0.25,1,x,schematic" for row in rows])
    crossed = values(tmp_path, "crossed.csv",
                     [f"{row},tt_0c_caplow cl=15p iref=50n vcm=0.25,1,x,schematic" for row in rows])
    with pytest.raises(SystemExit, match="no dc_gain at tt_0c_caphigh"):
        table.main([str(nominal), str(crossed)])
