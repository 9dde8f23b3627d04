"""The Bode plot's reading of the openloop bench's data"""

import numpy as np
import pytest

from aitsizer.spice import SpiceError
from aitsizer.views.bode import crossing, read_response


def test_crossing_of_one_pole():
    # a single pole of 40 dB at DC and 10 Hz: unity gain near 1 kHz, phase -90 deg
    frequency = np.logspace(0, 5, 501)
    response = 100 / (1 + 1j * frequency / 10)
    gain = 20 * np.log10(abs(response))
    phase = np.degrees(np.angle(response))
    unity, phase_there = crossing(frequency, gain, phase)
    assert unity == pytest.approx(999.95, rel=1e-3)
    assert phase_there == pytest.approx(-89.43, abs=0.05)


def test_crossing_takes_the_first_fall_through_zero():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    # falls through 0 dB between 1 and 2 Hz, rises and falls again between 4 and 5 Hz
    gain = np.array([2.0, -2.0, -1.0, 1.0, -1.0])
    phase = np.array([-10.0, -30.0, -50.0, -70.0, -90.0])
    assert crossing(frequency, gain, phase) == (pytest.approx(1.5), pytest.approx(-20.0))
    # a shallow fall first and a steep one after it: still the first
    gain = np.array([2.0, 1.0, -0.5, 4.0, -4.0])
    assert crossing(frequency, gain, phase) == (pytest.approx(8 / 3), pytest.approx(-43.33, abs=0.01))


def test_gain_that_never_falls_through_zero_fails():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(SpiceError, match="does not cross 0 dB"):
        crossing(frequency, np.array([3.0, 2.0, 0.001]), np.zeros(3))


def test_gain_just_at_zero_is_a_crossing():
    unity, _ = crossing(np.array([1.0, 2.0]), np.array([1.0, 0.0]), np.zeros(2))
    assert unity == pytest.approx(2.0)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no response data"):
        read_response(tmp_path / "bode.txt")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text("1 2 1 x\n2 3 2 y\n")
    with pytest.raises(SpiceError, match="no response data"):
        read_response(path)


def test_data_of_two_frequency_axes_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text("1 2 1 -10\n2 1 3 -20\n")
    with pytest.raises(SpiceError, match="one frequency axis"):
        read_response(path)


def test_data_file_read_in_its_columns(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text("1 20 1 -10\n10 0 10 -90\n")
    frequency, gain, phase = read_response(path)
    assert list(frequency) == [1, 10] and list(gain) == [20, 0] and list(phase) == [-10, -90]
