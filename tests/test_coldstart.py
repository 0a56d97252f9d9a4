# ==============================================================================
# test_coldstart.py: lock time and settled state of a cold start
# ==============================================================================
import math

import pytest

from rouleau import coldstart
from rouleau.coldstart import ModelError
from rouleau.icarus import Cycle

PERIOD = 2.5e-9


def cycles(errors, band=4, icp=18, cal_fail=0, vd=-0.05):
    return [Cycle((k + 1) * PERIOD, error, vd, band, icp, 5, int(abs(error) < 20e-12), cal_fail)
            for k, error in enumerate(errors)]


def ringing(count, last_outside, size=60e-12):
    """Errors beyond 20 ps up to cycle last_outside, alternating in sign, then within it."""
    return [size * (-1) ** k if k <= last_outside else 5e-12 * (-1) ** k for k in range(count)]


@pytest.mark.parametrize("last_outside", [100, 2400])
def test_lock_time_known_answer(last_outside):
    time, locked = coldstart.lock_time(cycles(ringing(3000, last_outside)))
    assert locked
    assert time == pytest.approx((last_outside + 2) * PERIOD)


def test_lock_time_counts_a_late_excursion():
    errors = ringing(3000, 100)
    errors[2000] = -25e-12
    time, _ = coldstart.lock_time(cycles(errors))
    assert time == pytest.approx(2002 * PERIOD)


def test_missing_feedback_edge_counts_as_outside():
    errors = ringing(3000, 100)
    errors[1500] = math.nan
    time, _ = coldstart.lock_time(cycles(errors))
    assert time == pytest.approx(1502 * PERIOD)


def test_lock_time_of_a_run_that_never_settles():
    time, locked = coldstart.lock_time(cycles(ringing(3000, 2900)))
    assert not locked
    assert time == pytest.approx(3000 * PERIOD)


def test_settled_state():
    start = coldstart.settled(cycles(ringing(1000, 100), band=6, icp=21, vd=-0.061), 1)
    assert (start.band, start.icp) == (6, 21)
    assert start.vd == pytest.approx(-0.061)
    assert start.lock_us == pytest.approx(102 * PERIOD * 1e6)


def test_cal_fail_at_the_end_fails():
    with pytest.raises(ModelError):
        coldstart.settled(cycles(ringing(1000, 100), cal_fail=1), 0)


def test_moving_code_at_the_end_fails():
    rows = cycles(ringing(1000, 100))
    rows[-1] = Cycle(rows[-1].t_ref_s, 0.0, -0.05, 4, 19, 5, 1, 0)
    with pytest.raises(ModelError):
        coldstart.settled(rows, 0)


def test_empty_run_fails():
    with pytest.raises(ModelError):
        coldstart.lock_time([])


def fake_run(lock_us, locked):
    def run(folder, params_path, nsel, cycles):
        start = coldstart.Start(nsel, [], lock_us + nsel, locked, 4 - nsel, 10 + nsel, -0.05 + 0.01 * nsel, {})
        start.figures = {"locked_us": lock_us + nsel + 0.5}
        return start
    return run


def test_table_rows_follow_rates(monkeypatch):
    monkeypatch.setattr(coldstart, "run", fake_run(5.0, True))
    lines = coldstart.table("unused", "unused").splitlines()
    assert len(lines) == 5
    assert lines[2].startswith("| 7 | 2.8 GHz | 5.00 us | 5.50 us | 4 | 10 | -50.0 mV |")
    assert lines[4].startswith("| 9 | 3.6 GHz | 7.00 us | 7.50 us | 2 | 12 | -30.0 mV |")


def test_table_refuses_a_run_that_never_locks(monkeypatch):
    monkeypatch.setattr(coldstart, "run", fake_run(12.0, False))
    with pytest.raises(ModelError):
        coldstart.table("unused", "unused")


# ------------------------------------------------------------------------------
# trimmed code
# ------------------------------------------------------------------------------
def trim_log(states, codes, band=1, cal_fail=0):
    return [Cycle((k + 1) * PERIOD, 0.0, 0.0, band, code, state, 0, cal_fail)
            for k, (state, code) in enumerate(zip(states, codes))]


def trim_run(code=10, after=40, moved=None):
    """Search at code 16, trim at 8, the divide at 16 with the status a state behind, then the code."""
    states = [4] * 100 + [11] * 50 + [13] * 30 + [14] * 3 + [16] * after
    codes = [16] * 100 + [8] * 50 + [8] * 10 + [16] * 20 + [code] * (3 + after)
    if moved is not None:
        codes[-1] = moved
    return trim_log(states, codes)


@pytest.mark.parametrize("code", [10, 12])
def test_trimmed_code_known_answer(code):
    trim = coldstart.trimmed(trim_run(code))
    assert (trim.band, trim.icp, trim.cycle) == (1, code, 183)


def test_trimmed_code_refuses_a_run_that_ends_in_the_trim():
    with pytest.raises(ModelError):
        coldstart.trimmed(trim_run()[:183])
    with pytest.raises(ModelError):
        coldstart.trimmed(trim_run(after=10))


def test_trimmed_code_refuses_a_moving_code_and_a_failed_calibration():
    with pytest.raises(ModelError):
        coldstart.trimmed(trim_run(moved=11))
    rows = trim_run()
    rows[120] = Cycle(rows[120].t_ref_s, 0.0, 0.0, 1, 8, 11, 0, 1)
    with pytest.raises(ModelError):
        coldstart.trimmed(rows)
    rows = trim_run()
    rows[150] = Cycle(rows[150].t_ref_s, 0.0, 0.0, 1, 8, 18, 0, 0)
    with pytest.raises(ModelError):
        coldstart.trimmed(rows)
    with pytest.raises(ModelError):
        coldstart.trimmed([])
