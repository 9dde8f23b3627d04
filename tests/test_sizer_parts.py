"""Parts of the sizer: fast lookups, vectorised responses and the specification"""

import numpy as np
import pytest

from aitsizer.gmid.table import load_table
from aitsizer.model import mmzcc
from aitsizer.size import spec
from aitsizer.size.fastlook import FastTable
from aitsizer.size.response import dc_gain, respond

TABLES = "build/tables"


@pytest.mark.parametrize("device,corner", [("pfet_01v8_lvt", "sf"), ("nfet_01v8_lvt", "fs")])
def test_fast_lookup_matches_table(device, corner):
    fast, table = FastTable(device, corner, TABLES), load_table(device, corner, TABLES)
    rng = np.random.default_rng(7)
    vgs, vds, vsb = rng.uniform(0, 0.5, 200), rng.uniform(0.05, 0.5, 200), rng.uniform(-0.4, 0.5, 200)
    it, il, iw = fast.index("temp", 70), fast.index("length", 4.0), fast.index("width", 3.0)
    for name in ("id", "gm_id", "gds_id", "gmb_id", "cgg"):
        error = np.max(np.abs(fast.look(name, it, il, iw, vgs, vds, vsb) / table.look(name, 70, 4.0, 3.0, vgs, vds, vsb) - 1))
        print(f"{device} {corner} {name}: largest error {error:.2e}")
        assert error < 1e-9
    current = table.look("id", 70, 4.0, 3.0, vgs, vds, vsb)
    assert np.max(np.abs(fast.vgs_at(current, it, il, iw, vds, vsb) - vgs)) < 1e-9


def test_lookup_off_the_grid_fails():
    fast = FastTable("nfet_01v8_lvt", "tt", TABLES)
    with pytest.raises(ValueError, match="not on the table's grid"):
        fast.index("length", 0.7)
    assert np.isnan(fast.look("id", 0, 0, 0, fast.axes["vgs"][-1] + 0.05, 0.2, 0.0))


@pytest.mark.parametrize("case", ["nominal", "zero_on_second_pole", "crowded"])
def test_response_matches_exact_roots(case):
    values, _ = mmzcc.cases()[case]
    fast, exact = respond(values), mmzcc.exact(values)
    loop_fast, loop = respond(values, follower=True), mmzcc.loop(values)
    print(f"{case}: GBW {fast.gbw_hz():.2f} against {exact.gbw_hz():.2f} Hz, "
          f"loop PM {loop_fast.phase_margin_deg():.3f} against {loop.phase_margin_deg():.3f} deg")
    assert fast.gain == pytest.approx(exact.gain, rel=1e-9)
    assert dc_gain(values) == pytest.approx(exact.gain, rel=1e-9)
    assert fast.gbw_hz() == pytest.approx(exact.gbw_hz(), rel=1e-6)
    assert loop_fast.phase_margin_deg() == pytest.approx(loop.phase_margin_deg(), abs=1e-6)
    assert sorted(np.abs(fast.zeros)) == pytest.approx(sorted(abs(zero) for zero in exact.zeros), rel=1e-6)


def test_specification_rows_read():
    read = spec.read()
    print(f"{len(read.corners)} corners, common modes {read.vcms(spec.NEEDED)}")
    assert len(read.corners) == 10
    assert read.rows["dc_gain"].low == 40 and read.rows["supply_current"].high == 1.0
    assert read.condition("cl") == pytest.approx(15e-12) and read.condition("iref") == pytest.approx(50e-9)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="no limits file"):
        spec.read(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.read(garbled)


def test_unknown_and_missing_rows_fail(tmp_path):
    text = spec.DEFAULT.read_text()
    unknown = tmp_path / "unknown.toml"
    unknown.write_text(text + '\n[[spec]]\nname = "slew_mystery"\nfigure = "step.x"\nmin = 1\n')
    with pytest.raises(spec.SpecError, match="does not know the row"):
        spec.read(unknown)
    start = text.index('[[spec]]\nname = "gbw"')
    end = text.index("[[spec]]", start + 1)
    missing = tmp_path / "missing.toml"
    missing.write_text(text[:start] + text[end:])
    with pytest.raises(spec.SpecError, match="needs the row"):
        spec.read(missing)
