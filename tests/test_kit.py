"""Process kit selection"""

import subprocess
import sys

import pytest

from aitsizer.kit import KitError, check_kit


def test_known_kit():
    print("sky130 is accepted")
    assert check_kit("sky130") == "sky130"


def test_wrong_kit_refused():
    print("a kit that is not on this machine is refused by name")
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        check_kit("nokit")


def test_wrong_kit_on_the_command_line():
    print("python -m aitsizer layout --kit nokit exits 2 with the reason")
    result = subprocess.run([sys.executable, "-m", "aitsizer", "layout", "--kit", "nokit",
                             "--out", "build/nokit"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown process kit 'nokit'" in result.stderr
    assert "sky130" in result.stderr
