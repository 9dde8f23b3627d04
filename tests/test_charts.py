"""gm/ID charts"""

import shutil

import pytest

from aitsizer.cli import main
from aitsizer.gmid.charts import DEVICES
from conftest import small_tables as tables_of

PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def small_tables():
    return tables_of("charts_grid")


def test_charts_written(small_tables, tmp_path):
    print("charts of every device from the small tables")
    assert main(["charts", "--tables", str(small_tables), "--out", str(tmp_path)]) == 0
    for device in DEVICES:
        path = tmp_path / f"{device}.png"
        size = path.stat().st_size
        print(f"{path.name}: {size / 1e3:.0f} kB")
        assert size > 0
        assert path.read_bytes()[:len(PNG)] == PNG


def test_missing_table_fails(small_tables, tmp_path, capsys):
    print("charts fail when the slow-cold table of nfet_01v8_lvt is missing")
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in small_tables.glob("*.npz"):
        if path.name != "nfet_01v8_lvt_fs.npz":
            shutil.copy(path, folder)

    # drop the missing table's device; the other device still has all of its own
    assert main(["charts", "nfet_01v8_lvt", "--tables", str(folder), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "nfet_01v8_lvt_fs.npz" in error
    assert not (tmp_path / "nfet_01v8_lvt.png").exists()


def test_empty_folder_fails(tmp_path, capsys):
    print("charts fail on a folder with no tables")
    assert main(["charts", "--tables", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no table" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
