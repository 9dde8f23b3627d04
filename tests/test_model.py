"""Small-signal models against ngspice and a hand calculation"""

import math

import numpy as np
import pytest

from aitsizer.model import check, miller, mmzcc
from aitsizer.model.circuit import ModelError, Response
from aitsizer.spice import SpiceError

CASES = [("mmzcc", name) for name in mmzcc.cases()] + [("miller", name) for name in miller.cases()]


@pytest.mark.parametrize("model,case", CASES)
def test_case_against_ngspice(tmp_path, model, case):
    module = check.models()[model]
    values, feedforward = module.cases()[case]
    rows = check.compare(case, values, feedforward, module, tmp_path, model)
    check.print_rows(rows, "model", "ngspice")
    assert not check.failures(rows)


def test_zero_sits_on_second_pole():
    values, _ = mmzcc.cases()["zero_on_second_pole"]
    response = mmzcc.exact(values)
    second = sorted(response.poles, key=abs)[1]
    zero = mmzcc.compensation_zero(response, values)
    print(f"second pole {second.real / (2 * math.pi):.1f} Hz, zero {zero.real / (2 * math.pi):.1f} Hz")
    assert abs(zero / second - 1) < 1e-3
    assert values["gmo"] / mmzcc.NOMINAL["gmo"] == pytest.approx(
        mmzcc.zero_on_second_pole(mmzcc.NOMINAL)["gmo"] / mmzcc.NOMINAL["gmo"], rel=1e-4)


def test_zero_changes_half_plane_without_feedforward():
    with_path = mmzcc.compensation_zero(mmzcc.exact(mmzcc.NOMINAL), mmzcc.NOMINAL)
    without = mmzcc.compensation_zero(mmzcc.exact(mmzcc.NOMINAL, False), mmzcc.NOMINAL, False)
    print(f"zero with the auxiliary path {with_path.real / (2 * math.pi):.4g} Hz, "
          f"without {without.real / (2 * math.pi):.4g} Hz")
    assert with_path.real < 0 < without.real


def test_follower_loop_phase_margin(tmp_path):
    # the model's phase margin is the follower's, where only INN carries the loop
    rows = check.compare("nominal", mmzcc.NOMINAL, True, mmzcc, tmp_path)
    loop = {row[0]: row for row in rows}["loop_pm_deg"]
    print(f"loop phase margin: model {loop[1]:.3f} deg, ngspice {loop[2]:.3f} deg")
    assert loop[3] < check.LIMIT_DEG


def test_hand_calculation():
    # Miller OTA at nominal values
    values = miller.NOMINAL
    response = miller.exact(values)
    hand = mmzcc.textbook(values)
    second = abs(sorted(response.poles, key=abs)[1]) / (2 * math.pi)
    zero = miller.compensation_zero(response, values).real / (2 * math.pi)
    print(f"GBW {response.gbw_hz():.0f} Hz against gm1 / (2 pi Cc) {hand['gbw_hz']:.0f} Hz")
    print(f"second pole {second:.0f} Hz against gm2 / (2 pi CL) {hand['output_pole_hz']:.0f} Hz")
    print(f"zero {zero:.0f} Hz against gm2 / (2 pi Cc) {hand['miller_zero_hz']:.0f} Hz")
    assert response.gbw_hz() == pytest.approx(hand["gbw_hz"], rel=0.05)
    assert second == pytest.approx(hand["output_pole_hz"], rel=0.25)
    assert zero == pytest.approx(hand["miller_zero_hz"], rel=0.05)


def test_closed_form_fails_where_poles_crowd():
    values, feedforward = mmzcc.cases()["crowded"]
    rows = {row[0]: row for row in check.closed_form_rows(mmzcc, values, feedforward)}
    nominal = {row[0]: row for row in check.closed_form_rows(mmzcc, mmzcc.NOMINAL, True)}
    print(f"closed-form zero error: nominal {nominal['zero_hz'][3]:.1f} %, crowded {rows['zero_hz'][3]:.1f} %")
    print(f"closed-form GBW error: nominal {nominal['gbw_hz'][3]:.1f} %, crowded {rows['gbw_hz'][3]:.1f} %")
    # half of the input's current reaches X past the mirror, so a slow mirror moves the
    # zero by tens of percent, not by multiples
    assert rows["zero_hz"][3] > 2 * nominal["zero_hz"][3]
    assert rows["gbw_hz"][3] > 4 * nominal["gbw_hz"][3]


ROW = ("gbw_hz", 1.0, 1.0, 0.0, "%")


@pytest.mark.parametrize("error,unit,fails", [
    (2.0, "%", False), (2.001, "%", True), (1.0, "deg", False), (1.001, "deg", True)])
def test_failures_at_each_limit(error, unit, fails):
    row = ("x", 1.0, 1.0, error, unit)
    assert bool(check.failures([row])) is fails


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    rows = [("pole1_hz", 0, 0, 0.5, "%"), ("pole2_hz", 0, 0, 1.5, "%"), ("gain", 0, 0, 0.2, "%")][::order]
    worst = check.largest({}, rows)
    print(worst)
    assert worst["pole_hz"] == (1.5, "%") and worst["gain"] == (0.2, "%")
    assert check.largest(worst, [("gain", 0, 0, 0.1, "%")])["gain"] == (0.2, "%")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_in_both_orders(order):
    candidates = [complex(-100), complex(-130), complex(120)][::order]
    assert check.nearest(complex(-118), candidates) == complex(-130)
    assert check.nearest(complex(-112), candidates) == complex(-100)
    assert check.nearest(complex(118), candidates) == complex(120)


def test_no_root_to_match_fails():
    with pytest.raises(ModelError, match="no root"):
        check.nearest(complex(-1), [])


def test_missing_value_fails():
    values = dict(mmzcc.NOMINAL)
    del values["gm2"]
    with pytest.raises(ModelError, match="missing values: gm2"):
        mmzcc.exact(values)


def test_unknown_or_negative_value_fails():
    with pytest.raises(ModelError, match="unknown names: gm3"):
        mmzcc.exact({**mmzcc.NOMINAL, "gm3": 1e-6})
    with pytest.raises(ModelError, match="cc = -1e-12"):
        mmzcc.exact({**mmzcc.NOMINAL, "cc": -1e-12})


def test_stale_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "CASES_FOLDER", tmp_path)
    with pytest.raises(ModelError, match="is missing"):
        check.committed("* deck\n", "absent", write=False)
    (tmp_path / "changed.sp").write_text("* old deck\n")
    with pytest.raises(ModelError, match="differs from the model"):
        check.committed("* new deck\n", "changed", write=False)


def test_pz_without_poles_fails(tmp_path):
    with pytest.raises(SpiceError, match="no pole"):
        check._pz("zero(1) = -1.0e+03, 0.0e+00\n", tmp_path)


def test_response_without_unity_crossing_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(ModelError, match="does not cross unity"):
        check.read_ac(frequency, np.full(50, 0.5 + 0j), 1)
    with pytest.raises(ModelError):
        Response(0.5, [complex(-10)], []).gbw_hz()


def test_read_ac_of_a_single_pole():
    # A0 1000, pole at 10 rad/s: unity near 10 krad/s and PM near 90 deg
    frequency = np.logspace(-2, 6, 2000)
    omega = 2 * math.pi * frequency
    values = 1000 / (1 + 1j * omega / 10)
    measured = check.read_ac(frequency, values, 1)
    print(measured)
    assert measured["gbw_hz"] == pytest.approx(10 * math.sqrt(1000 ** 2 - 1) / (2 * math.pi), rel=1e-3)
    assert measured["pm_deg"] == pytest.approx(90.06, abs=0.05)
