"""Rejection testbench"""

import math
from pathlib import Path

import pytest

from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, run
from aitsizer.views.xschem import XschemError, netlist, netlist_bench

CELL = "ota_mmzcc"
BENCH = Path("benches") / "rejection.sch"
DIFFERENTIAL = Path("tests/cases/rejection_differential.spice")
COMMON_MODE = Path("tests/cases/rejection_common_mode.spice")
FOLLOWER = Path("tests/cases/rejection_follower.spice")
CORNER = "tt_0c"
VCM = 0.25
CL = 15e-12
IREF = 50e-9

# The bench and the two open-loop decks solve one network at one DC point and differ
# only in how INN is driven, so CMRR must agree to the solver's tolerance. 0.05 dB (0.6 %)
# leaves room for a DC point converged a little apart, and is 120 times under the 6 dB of
# a factor of 2. A ratio read upside down misses it by twice the CMRR.
CMRR_LIMIT_DB = 0.05

# The follower reads |1 + A_dm - A_cm| / |A_dd|, the bench |A_dm| / |A_dd|. With the gain
# above its 40 dB row and |A_cm| under 1, the follower reads high by at most
# 20 log10(1 + 2 / 100) = 0.17 dB, and INN's small load on OUT adds a few mdB, so the
# bound is 0.2 dB, 30 times under a factor of 2. The same holds from VSS.
PSRR_LIMIT_DB = 0.2

# Cinn and Lfb leak 1 / (w^2 L C) = 2.5e-11 of OUT into INN at 1 Hz, so in the
# common-mode deck INN must follow INP's 1 V to within 1 uV.
DRIVE_LIMIT = 1e-6


def corner():
    found = [entry for entry in read(DEFAULT).corners if entry.name == CORNER]
    if len(found) != 1:
        pytest.fail(f"the specification has no corner {CORNER}", pytrace=False)
    return found[0]


def deck(path, cell=""):
    """A deck at the corner and VCM, as signoff runs it, with the cell's subcircuit
    appended where the deck does not hold it"""
    at = corner()
    parameters = f".param vdd={at.vdd:g} vcm={VCM:g} cl={CL:g} iref={IREF:g}\n"
    return (header(f"{Path(path).stem} at {CORNER}, VCM {VCM:g} V", at.process, at.temp)
            + parameters + Path(path).read_text() + cell)


def finite(log, name):
    value = figure(log, name)
    if not math.isfinite(value):
        raise SpiceError(f"figure '{name}' is {value}, not a finite number")
    return value


def open_loop_cmrr_db(differential_log, common_mode_log):
    """CMRR from the two open-loop decks, each driven with 1 V"""
    return finite(differential_log, "gain_dm_db") - finite(common_mode_log, "gain_cm_db")


def follower_psrr_db(follower_log, name):
    """Supply rejection from a follower driven with 1 V on one supply"""
    return -finite(follower_log, name)


def agrees(bench_db, second_db, limit_db):
    if not (math.isfinite(bench_db) and math.isfinite(second_db)):
        raise ValueError(f"cannot compare {bench_db} with {second_db}")
    return abs(bench_db - second_db) <= limit_db


def loop_term_db(runs):
    """Upper bound of the follower's own excess over the bench's PSRR"""
    gain = 10 ** (runs["gain_dm_db"] / 20)
    common = 10 ** (runs["gain_cm_db"] / 20)
    return 20 * math.log10(1 + (1 + common) / gain)


# Measurement helpers

def test_open_loop_cmrr_subtracts_common_mode_gain():
    assert open_loop_cmrr_db("gain_dm_db = 53.2\n", "gain_cm_db = -1.5\n") == pytest.approx(54.7)
    assert open_loop_cmrr_db("gain_dm_db = 40\n", "gain_cm_db = 45\n") == pytest.approx(-5.0)


def test_open_loop_cmrr_with_logs_swapped_fails():
    with pytest.raises(SpiceError, match="gain_dm_db"):
        open_loop_cmrr_db("gain_cm_db = -1.5\n", "gain_dm_db = 53.2\n")


@pytest.mark.parametrize("text", ["", "gain_dm_db = \n", "gain_dm_db = abc\n", "gain_dm_db = nan\n",
                                  "gain_dm_db = inf\n", "gain_dm_db = 53.2\ngain_dm_db = 53.3\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(SpiceError):
        open_loop_cmrr_db(text, "gain_cm_db = -1.5\n")
    with pytest.raises(SpiceError):
        follower_psrr_db(text.replace("gain_dm_db", "follower_vdd_db"), "follower_vdd_db")


def test_follower_psrr_is_the_loss_from_the_supply():
    assert follower_psrr_db("follower_vdd_db = -74.4\n", "follower_vdd_db") == pytest.approx(74.4)
    with pytest.raises(SpiceError, match="follower_vss_db"):
        follower_psrr_db("follower_vdd_db = -74.4\n", "follower_vss_db")


@pytest.mark.parametrize("limit", [CMRR_LIMIT_DB, PSRR_LIMIT_DB])
def test_agreement_holds_to_its_limit_in_both_orders(limit):
    for bench, second in ((60.0, 60.0 + limit * 0.99), (60.0 + limit * 0.99, 60.0)):
        assert agrees(bench, second, limit)
    for bench, second in ((60.0, 60.0 + limit * 1.01), (60.0 + limit * 1.01, 60.0)):
        assert not agrees(bench, second, limit)


@pytest.mark.parametrize("limit", [CMRR_LIMIT_DB, PSRR_LIMIT_DB])
def test_factor_of_two_and_swapped_sense_disagree(limit):
    assert not agrees(54.7, 54.7 + 20 * math.log10(2), limit)
    assert not agrees(54.7, 54.7 - 20 * math.log10(2), limit)
    assert not agrees(-54.7, 54.7, limit)


def test_loop_term_at_the_gain_row_stays_under_the_psrr_limit():
    assert loop_term_db({"gain_dm_db": 40.0, "gain_cm_db": 0.0}) == pytest.approx(0.172, abs=1e-3)
    assert loop_term_db({"gain_dm_db": 40.0, "gain_cm_db": 0.0}) < PSRR_LIMIT_DB
    assert loop_term_db({"gain_dm_db": 60.0, "gain_cm_db": -20.0}) == pytest.approx(0.00955, abs=1e-4)
    with pytest.raises(KeyError):
        loop_term_db({"gain_dm_db": 40.0})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_agreement_with_a_missing_value_fails(value):
    with pytest.raises(ValueError):
        agrees(value, 60.0, CMRR_LIMIT_DB)
    with pytest.raises(ValueError):
        agrees(60.0, value, CMRR_LIMIT_DB)


# Bench against the second simulation

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rejection")
    try:
        # netlist the cell and the bench
        cell = netlist(Path("designs") / CELL / f"{CELL}.sch", folder / f"{CELL}.spice")
        bench = netlist_bench(BENCH, folder / "rejection.spice")
        print(f"netlisted {cell} and {bench}")
        cell_text = cell.read_text()

        print(f"{CORNER}, VCM {VCM:g} V: running rejection", flush=True)
        bench_log = run(folder / "bench", deck(bench))
        print(f"{CORNER}, VCM {VCM:g} V: running the differential open loop", flush=True)
        differential_log = run(folder / "differential", deck(DIFFERENTIAL, cell_text))
        print(f"{CORNER}, VCM {VCM:g} V: running the common-mode open loop", flush=True)
        common_mode_log = run(folder / "common_mode", deck(COMMON_MODE, cell_text))
        print(f"{CORNER}, VCM {VCM:g} V: running the followers", flush=True)
        follower_log = run(folder / "follower", deck(FOLLOWER, cell_text))

        return {"cmrr_db": finite(bench_log, "cmrr_db"),
                "psrr_db": finite(bench_log, "psrr_db"),
                "psrr_vss_db": finite(bench_log, "psrr_vss_db"),
                "gain_dm_db": finite(differential_log, "gain_dm_db"),
                "gain_cm_db": finite(common_mode_log, "gain_cm_db"),
                "drive_error": finite(common_mode_log, "drive_error"),
                "cmrr_second": open_loop_cmrr_db(differential_log, common_mode_log),
                "psrr_second": follower_psrr_db(follower_log, "follower_vdd_db"),
                "psrr_vss_second": follower_psrr_db(follower_log, "follower_vss_db")}
    except (XschemError, SpiceError) as error:
        pytest.fail(str(error), pytrace=False)


def test_cmrr_against_open_loop_decks(runs):
    print(f"common-mode deck: INN off INP's 1 V by {runs['drive_error']:.3g} V, limit {DRIVE_LIMIT:g} V")
    print(f"cmrr_db: bench {runs['cmrr_db']:.5f}, open loop {runs['gain_dm_db']:.5f} - "
          f"({runs['gain_cm_db']:.5f}) = {runs['cmrr_second']:.5f} dB, limit {CMRR_LIMIT_DB:g} dB")
    assert runs["drive_error"] <= DRIVE_LIMIT
    assert agrees(runs["cmrr_db"], runs["cmrr_second"], CMRR_LIMIT_DB)


def test_psrr_against_follower(runs):
    print(f"psrr_db: bench {runs['psrr_db']:.4f}, follower {runs['psrr_second']:.4f} dB, "
          f"gap {runs['psrr_second'] - runs['psrr_db']:+.4f} dB, loop term at most "
          f"{loop_term_db(runs):.4f} dB, limit {PSRR_LIMIT_DB:g} dB")
    assert agrees(runs["psrr_db"], runs["psrr_second"], PSRR_LIMIT_DB)


def test_psrr_vss_against_follower(runs):
    print(f"psrr_vss_db: bench {runs['psrr_vss_db']:.4f}, follower {runs['psrr_vss_second']:.4f} dB, "
          f"gap {runs['psrr_vss_second'] - runs['psrr_vss_db']:+.4f} dB, loop term at most "
          f"{loop_term_db(runs):.4f} dB, limit {PSRR_LIMIT_DB:g} dB")
    assert agrees(runs["psrr_vss_db"], runs["psrr_vss_second"], PSRR_LIMIT_DB)
