"""Sizer constraints at one corner"""

import numpy as np
import pytest

from aitsizer.size import spec
from aitsizer.size.evaluate import DIODE_FLOOR, MARGINS, least, slacks
from aitsizer.size.op import thermal_voltage

SPEC = spec.read(spec.DEFAULT)
CORNERS = {corner.name: corner for corner in SPEC.corners}
ROWS = SPEC.rows
VCMS = SPEC.vcms(("dc_gain", "gbw", "phase_margin", "supply_current"))
MIDDLE = VCMS.index(0.25)

# a common mode outside every row
OUTSIDE = 0.45

# a step of a thousandth of the edge on either side
STEP = 1e-3


def row_masks(vcms):
    return {name: np.array([value in ROWS[name].vcm for value in vcms])
            for name in ("dc_gain", "gbw", "phase_margin", "supply_current")}


def baseline(vcms=VCMS):
    """Measures of one candidate that meet every constraint with room to spare"""
    count = len(vcms)

    def flat(value):
        return np.full((1, count), value)

    return {"vsd_tail": flat(0.25), "vsd_pair": flat(0.25), "vds_outputs": flat(0.2),
            "vds_diodes": flat(0.2), "iref_node": flat(0.2), "converged": flat(True),
            "inside_tables": flat(True),
            "gain_db": flat(60.0), "gbw_khz_high_cc": flat(30.0), "pm_deg_low_cc": flat(70.0),
            "idd_ua": flat(0.5), "gain_db_weak_cross": flat(60.0), "latch_factor": flat(0.3),
            "latch_swing_factor": flat(0.3), "bias_spread": flat(0.0)}


# Edge of each constraint from its limit and margin: the measure, its edge at a
# corner, and +1 where the measure must stay below the edge or -1 where above it
EDGES = {
    "tail_headroom": ("vsd_tail", lambda corner: 4 * thermal_voltage(corner.temp) + MARGINS["headroom"], -1),
    "pair_headroom": ("vsd_pair", lambda corner: 4 * thermal_voltage(corner.temp) + MARGINS["headroom"], -1),
    "saturation": ("vds_outputs", lambda corner: 3 * thermal_voltage(corner.temp) + MARGINS["saturation"], -1),
    "diode": ("vds_diodes", lambda corner: DIODE_FLOOR + MARGINS["diode"], -1),
    "reference": ("iref_node", lambda corner: corner.vdd - 4 * thermal_voltage(corner.temp), 1),
    "dc_gain": ("gain_db", lambda corner: ROWS["dc_gain"].low + MARGINS["dc_gain"], -1),
    "gbw": ("gbw_khz_high_cc", lambda corner: ROWS["gbw"].low * (1 + MARGINS["gbw"]), -1),
    "phase_margin": ("pm_deg_low_cc", lambda corner: ROWS["phase_margin"].low + MARGINS["phase_margin"], -1),
    "supply_current": ("idd_ua", lambda corner: ROWS["supply_current"].high * (1 - MARGINS["supply_current"]), 1),
    "dc_gain_ppf": ("gain_db_weak_cross", lambda corner: ROWS["dc_gain"].low, -1),
    "latch": ("latch_factor", lambda corner: MARGINS["latch"], 1),
    "latch_swing": ("latch_swing_factor", lambda corner: MARGINS["latch"], 1),
}


def others_pass(slack, name):
    return all(value > 0 for key, value in slack.items() if key != name)


def test_baseline_meets_every_constraint():
    for corner in SPEC.corners:
        slack = slacks(baseline(), ROWS, corner, row_masks(VCMS))
        print(f"{corner.name}: least slack {min(float(value[0]) for value in slack.values()):.4f}")
        assert set(slack) == set(EDGES) | {"converged", "inside_tables"}
        assert others_pass(slack, None)


@pytest.mark.parametrize("corner_name", ["tt_0c", "fs_70c"])
@pytest.mark.parametrize("name", sorted(EDGES))
def test_constraint_fails_just_past_its_edge_and_passes_just_inside(name, corner_name):
    corner = CORNERS[corner_name]
    key, edge_at, side = EDGES[name]
    edge = edge_at(corner)

    # move one common mode to either side of the edge
    for direction, fails in ((side, True), (-side, False)):
        measures = baseline()
        measures[key][0, MIDDLE] = edge * (1 + direction * STEP)
        slack = slacks(measures, ROWS, corner, row_masks(VCMS))
        print(f"{corner_name} {name}: {key} {measures[key][0, MIDDLE]:.5g} against edge {edge:.5g}, "
              f"slack {slack[name][0]:.3g}")
        assert (slack[name][0] < 0) == fails
        assert others_pass(slack, name)


@pytest.mark.parametrize("corner_name", ["tt_0c", "fs_70c"])
@pytest.mark.parametrize("name", ["converged", "inside_tables"])
def test_unsettled_or_outside_point_fails_its_own_constraint(corner_name, name):
    corner = CORNERS[corner_name]
    assert slacks(baseline(), ROWS, corner, row_masks(VCMS))[name][0] > 0
    measures = baseline()
    measures[name][0, MIDDLE] = False
    slack = slacks(measures, ROWS, corner, row_masks(VCMS))
    assert slack[name][0] < 0
    assert others_pass(slack, name)


def test_tail_headroom_edge_at_0c_is_4_ut_plus_5_mv():
    corner = CORNERS["tt_0c"]
    assert corner.temp == 0
    assert EDGES["tail_headroom"][1](corner) == pytest.approx(0.0991, abs=5e-4)

    # the slack itself crosses zero at 0.0991 V
    for vsd, fails in ((0.0981, True), (0.1001, False)):
        measures = baseline()
        measures["vsd_tail"][0, MIDDLE] = vsd
        slack = slacks(measures, ROWS, corner, row_masks(VCMS))["tail_headroom"][0]
        print(f"tail VSD {vsd} V at 0 C: slack {slack * 1e3:.2f} mV")
        assert (slack < 0) == fails
        assert slack == pytest.approx(vsd - 0.0991, abs=5e-4)


def test_least_picks_the_smaller_in_either_order():
    assert least(np.array([[0.2, 0.1]]))[0] == 0.1
    assert least(np.array([[0.1, 0.2]]))[0] == 0.1
    assert least(np.array([[-0.3, 0.4, 0.2]]))[0] == -0.3


def test_least_counts_a_nan_as_the_least():
    result = least(np.array([[0.3, np.nan, -5.0]]))[0]
    print(f"least with a NaN: {result}")
    assert not np.isnan(result)
    assert result < -5.0


def test_least_ignores_a_masked_out_common_mode():
    values = np.array([[0.2, -0.5, np.nan, 0.3]])
    mask = np.array([True, False, False, True])
    assert least(values, mask)[0] == 0.2
    assert least(values, np.ones(4, dtype=bool))[0] < -0.5


@pytest.mark.parametrize("name,key", [("dc_gain", "gain_db"), ("dc_gain_ppf", "gain_db_weak_cross")])
def test_gain_past_its_limit_fails_only_inside_the_row_common_modes(name, key):
    corner = CORNERS["tt_0c"]
    vcms = VCMS + (OUTSIDE,)
    masks = row_masks(vcms)
    assert not masks["dc_gain"][-1] and masks["dc_gain"][MIDDLE]
    past = EDGES[name][1](corner) * (1 - STEP)

    # outside the row, then inside it
    for index, fails in ((len(vcms) - 1, False), (MIDDLE, True)):
        measures = baseline(vcms)
        measures[key][0, index] = past
        slack = slacks(measures, ROWS, corner, masks)[name][0]
        print(f"{name}: {key} {past:.3f} dB at VCM {vcms[index]} V, slack {slack:.3f}")
        assert (slack < 0) == fails


@pytest.mark.parametrize("key", sorted(baseline()))
def test_missing_measure_raises(key):
    measures = baseline()
    del measures[key]
    with pytest.raises(KeyError):
        slacks(measures, ROWS, CORNERS["tt_0c"], row_masks(VCMS))


@pytest.mark.parametrize("name", ["gbw", "supply_current"])
def test_bias_spread_moves_the_edge(name):
    # a GBW 10 % inside its edge fails with the bias current 2 sigma of 6 % low, and
    # passes at 4 %; a supply current 10 % inside its edge likewise when it runs high
    corner = CORNERS["tt_0c"]
    key, edge_at, side = EDGES[name]
    for spread, fails in ((0.12, True), (0.08, False)):
        measures = baseline()
        measures[key][0, MIDDLE] = edge_at(corner) * (1 - side * 0.10)
        measures["bias_spread"][0, MIDDLE] = spread
        slack = slacks(measures, ROWS, corner, row_masks(VCMS))
        print(f"{name}: spread {spread}, slack {slack[name][0]:.4f}")
        assert (slack[name][0] < 0) == fails
        assert others_pass(slack, name)
