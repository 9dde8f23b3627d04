"""Mismatch statistics of make mc"""

import math

import pytest

from aitsizer.size.predict import PredictError
from aitsizer.views.mc import (CMRR, OFFSET, SampleError, check_summary, predicted_sigma,
                               read_samples, statistics, under, worst)

CONDITION = "tt_0c_cl_15p_iref_50n_vcm_0.25"

LOG = """Circuit: * run at tt, 0.5 v, 0 c
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1
{lines}
Note: Simulation executed from .control section
"""


def write_samples(folder, bench, lines):
    """A run.log of each sample, keyed by sample number, as signoff sim leaves them"""
    for number, text in lines.items():
        run = folder / "spec" / bench / f"{CONDITION}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(LOG.format(lines=text))


def offsets(folder, values):
    write_samples(folder, "offset", {number: f"vos_mv = {value}" for number, value in values.items()})


# statistics

def test_mean_and_sigma_by_hand():
    result = statistics([1.0, 2.0, 4.0])
    print(f"mean {result.mean}, sigma {result.sigma}")
    assert result.count == 3
    assert result.mean == pytest.approx(7 / 3, rel=1e-12)
    assert result.sigma == pytest.approx(math.sqrt(7 / 3), rel=1e-12)


def test_two_values_are_enough():
    result = statistics([1.0, 2.0])
    assert result.mean == pytest.approx(1.5)
    assert result.sigma == pytest.approx(math.sqrt(0.5))


@pytest.mark.parametrize("values", [[], [3.0]])
def test_too_few_values_fail(values):
    with pytest.raises(SampleError, match="at least 2"):
        statistics(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(bad):
    with pytest.raises(SampleError, match="not finite"):
        statistics([1.0, bad, 2.0])


# worst sample

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0], (2, -3.0)),
    ([-3.0, 1.0], (1, -3.0)),
    ([3.0, -1.0], (1, 3.0)),
    ([-1.0, 3.0], (2, 3.0)),
    ([0.5, -2.0, 1.5], (2, -2.0)),
])
def test_worst_offset_is_largest_magnitude(values, expected):
    assert worst(values, "abs") == expected


@pytest.mark.parametrize("values, expected", [
    ([61.0, 55.0], (2, 55.0)),
    ([55.0, 61.0], (1, 55.0)),
    ([58.0, 52.5, 70.0], (2, 52.5)),
])
def test_worst_cmrr_is_least(values, expected):
    assert worst(values, "min") == expected


@pytest.mark.parametrize("values, sense, expected", [
    ([2.0, -2.0], "abs", (1, 2.0)),
    ([-2.0, 2.0], "abs", (1, -2.0)),
    ([52.0, 60.0, 52.0], "min", (1, 52.0)),
])
def test_ties_keep_lower_sample(values, sense, expected):
    assert worst(values, sense) == expected


def test_worst_fails_on_bad_input():
    with pytest.raises(SampleError, match="unknown sense"):
        worst([1.0, 2.0], "max")
    with pytest.raises(SampleError, match="no samples"):
        worst([], "abs")
    with pytest.raises(SampleError, match="not finite"):
        worst([1.0, math.nan], "min")


def test_under_counts_strictly_below():
    assert under([59.99, 60.0, 60.01], 60.0) == 1
    assert under([60.01, 59.99], 60.0) == 1


# reading the runs

def test_samples_in_order(tmp_path):
    offsets(tmp_path, {3: "3.0e+00", 1: "-2.460051812e+00", 2: "1.5"})
    assert read_samples(tmp_path, "offset", "vos_mv", 3) == [-2.460051812, 1.5, 3.0]


def test_one_figure_among_others(tmp_path):
    write_samples(tmp_path, "rejection", {
        number: f"cmrr_db = {value}\npsrr_db = 7.4e+01\npsrr_vss_db = 4.8e+01"
        for number, value in {1: "5.7601718646e+01", 2: "6.1e+01"}.items()})
    assert read_samples(tmp_path, "rejection", "cmrr_db", 2) == [57.601718646, 61.0]


def test_missing_sample_folder_fails(tmp_path):
    offsets(tmp_path, {1: "1.0", 3: "2.0"})
    with pytest.raises(SampleError, match="no folder of sample"):
        read_samples(tmp_path, "offset", "vos_mv", 3)


def test_extra_sample_fails(tmp_path):
    offsets(tmp_path, {1: "1.0", 2: "2.0", 3: "3.0"})
    with pytest.raises(SampleError, match="3 samples where 2"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(SampleError, match="no runs"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


def test_missing_log_fails(tmp_path):
    offsets(tmp_path, {1: "1.0", 2: "2.0"})
    (tmp_path / "spec" / "offset" / f"{CONDITION}_sample_2" / "run.log").unlink()
    with pytest.raises(SampleError, match="no log"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


def test_missing_figure_line_fails(tmp_path):
    write_samples(tmp_path, "offset", {1: "vos_mv = 1.0", 2: "psrr_db = 7.4e+01"})
    with pytest.raises(SampleError, match="0 lines of vos_mv"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


def test_repeated_figure_line_fails(tmp_path):
    write_samples(tmp_path, "offset", {1: "vos_mv = 1.0", 2: "vos_mv = 1.0\nvos_mv = 2.0"})
    with pytest.raises(SampleError, match="2 lines of vos_mv"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


@pytest.mark.parametrize("text", ["-2.46e+0x", "1_000", "--1.0"])
def test_garbled_value_fails(tmp_path, text):
    offsets(tmp_path, {1: "1.0", 2: text})
    with pytest.raises(SampleError, match="number"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_sample_fails(tmp_path, text):
    offsets(tmp_path, {1: "1.0", 2: text})
    with pytest.raises(SampleError, match="not finite"):
        read_samples(tmp_path, "offset", "vos_mv", 2)


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_bad_count_fails(tmp_path, count):
    offsets(tmp_path, {1: "1.0", 2: "2.0"})
    with pytest.raises(SampleError, match="sample count"):
        read_samples(tmp_path, "offset", "vos_mv", count)


# signoff's own summary and the prediction

SUMMARY = "offset tt_0c cl=15p iref=50n vcm=0.25 mismatch: vos_mv={low}..{high}(sigma {sigma})\n"


def test_summary_agrees():
    values = [1.0, 2.0, 4.0]
    check_summary(SUMMARY.format(low=1, high=4, sigma="1.53"), OFFSET, values)


@pytest.mark.parametrize("low, high, sigma", [(1, 4, "1.60"), (1, 4, "1.50"), (1.01, 4, "1.53"),
                                              (1, 3.99, "1.53")])
def test_summary_disagreement_fails(low, high, sigma):
    with pytest.raises(SampleError, match="signoff's"):
        check_summary(SUMMARY.format(low=low, high=high, sigma=sigma), OFFSET, [1.0, 2.0, 4.0])


def test_summary_of_another_figure_fails():
    with pytest.raises(SampleError, match="0 mismatch summaries of cmrr_db"):
        check_summary(SUMMARY.format(low=1, high=4, sigma="1.53"), CMRR, [1.0, 2.0, 4.0])


def test_prediction_read_and_missing():
    predictions = {"corners": {"tt_0c": {"0.25": {"offset_mv": 5.7783}}, "tt_70c": {"0.25": {}}}}
    assert predicted_sigma(predictions, "tt_0c") == 5.7783
    with pytest.raises(PredictError, match="no positive offset_mv"):
        predicted_sigma(predictions, "tt_70c")
    with pytest.raises(PredictError, match="no point"):
        predicted_sigma(predictions, "ss_0c")
