"""Size sweep script inputs"""

import subprocess

import pytest


def run(path):
    return subprocess.run(["bash", "tests/sweep_sizes.sh", str(path)], capture_output=True, text=True)


def test_missing_list_fails(tmp_path):
    print("a missing sweep list fails")
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no sweep list" in result.stdout


@pytest.mark.parametrize("text", ["short 0.84 4 0.35 0.42 4\n", "long 1 4 1 1 2 1 extra\n"])
def test_garbled_row_fails(tmp_path, text):
    print(f"a sweep row with the wrong field count fails: {text.strip()}")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stdout


def test_empty_list_fails(tmp_path):
    print("a sweep list with no size fails")
    path = tmp_path / "sweep.txt"
    path.write_text("# nothing\n")
    result = run(path)
    assert result.returncode != 0
    assert "0 sizes" in result.stdout
