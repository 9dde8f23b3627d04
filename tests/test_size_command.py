"""Failures of the size command"""

import re
import time

from aitsizer.gmid.sweep import TABLES, table_path
from aitsizer.size.command import main
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.topology import NFET, PFET

GBW_ROW = 'name = "gbw"\nfigure = "openloop.gbw_khz"\nmin = 10\n'
# inside the bound that refuses a specification before the search (380 kHz here), but
# far past what the circuit reaches
GBW_KHZ = 300


def written(folder):
    return sorted(folder.rglob("*")) if folder.exists() else []


def test_infeasible_gbw_fails_at_every_corner(tmp_path, capsys):
    text = DEFAULT.read_text()
    assert text.count(GBW_ROW) == 1
    limits = tmp_path / "ota_mmzcc.limits.toml"
    limits.write_text(text.replace(GBW_ROW, GBW_ROW.replace("min = 10\n", f"min = {GBW_KHZ}\n")))
    spec = read(limits)
    assert spec.rows["gbw"].low == GBW_KHZ

    # one short generation and one local pass
    print(f"sizing against GBW {GBW_KHZ} kHz", flush=True)
    start = time.monotonic()
    out = tmp_path / "out"
    code = main(limits=limits, out=out, tables=TABLES, generations=1, population=1, passes=1,
                pair_rounds=0)
    seconds = time.monotonic() - start
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.err)
        print(f"size returned {code} in {seconds:.0f} s")

    assert code != 0
    assert "nothing is written" in captured.err
    for corner in spec.corners:
        assert f"  gbw at {corner.name}: " in captured.err, corner.name
    # the box of the best candidate, against the area row less its margin
    assert re.search(r"^  area at all: box \d+ um2 against 13500 um2 \(-\d", captured.err, re.M)
    assert "local pass 1:" in captured.out
    assert "local pass 2:" not in captured.out
    assert written(out) == []


def test_missing_tables_are_named(tmp_path, capsys):
    missing = tmp_path / "none"
    out = tmp_path / "out"
    code = main(out=out, tables=missing)
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"size returned {code}: {error.strip()}")

    assert code != 0
    processes = {corner.process for corner in read(DEFAULT).corners}
    assert any(str(table_path(device, process, missing)) in error
               for device in (NFET, PFET) for process in processes)
    assert written(out) == []
    assert not missing.exists()
