# ==============================================================================
# test_coldstart.py: cycle log reading and lock time
# ==============================================================================
import pytest

from rouleau import coldstart
from rouleau.coldstart import ModelError

PERIOD = 2.5e-9


def log_text(errors, band=4, icp=18, cal_fail=0, vd=-0.05):
    lines = [f"{(k + 1) * PERIOD:.6e} {error:.4e} {vd:+.5f} {band} {icp} ACQ {int(abs(error) < 20e-12)} {cal_fail}"
             for k, error in enumerate(errors)]
    return "\n".join(lines + ["lock_us = 7.1"]) + "\n"


def ringing(cycles, last_outside, size=60e-12):
    """Errors beyond 20 ps up to cycle last_outside, alternating in sign, then within it."""
    return [size * (-1) ** k if k <= last_outside else 5e-12 * (-1) ** k for k in range(cycles)]


# ------------------------------------------------------------------------------
# lock time
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("last_outside", [100, 2400])
def test_lock_time_known_answer(last_outside):
    rows, figures = coldstart.read_log(log_text(ringing(3000, last_outside)))
    time, locked = coldstart.lock_time(rows)
    assert locked
    assert time == pytest.approx((last_outside + 2) * PERIOD)
    assert figures == {"lock_us": 7.1}


def test_lock_time_counts_a_late_excursion():
    errors = ringing(3000, 100)
    errors[2000] = -25e-12
    time, locked = coldstart.lock_time(coldstart.read_log(log_text(errors))[0])
    assert time == pytest.approx(2002 * PERIOD)


def test_lock_time_of_a_run_that_never_settles():
    errors = ringing(3000, 2900)
    time, locked = coldstart.lock_time(coldstart.read_log(log_text(errors))[0])
    assert not locked
    assert time == pytest.approx(3000 * PERIOD)


def test_settled_state():
    rows, _ = coldstart.read_log(log_text(ringing(1000, 100), band=6, icp=21, vd=-0.061))
    start = coldstart.settled(rows, 1)
    assert (start.band, start.icp) == (6, 21)
    assert start.vd == pytest.approx(-0.061)
    assert start.lock_us == pytest.approx(102 * PERIOD * 1e6)


def test_cal_fail_at_the_end_fails():
    rows, _ = coldstart.read_log(log_text(ringing(1000, 100), cal_fail=1))
    with pytest.raises(ModelError):
        coldstart.settled(rows, 0)


# ------------------------------------------------------------------------------
# garbled logs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("damage", [
    "",
    "2.5e-09 1e-12 0.0 4 18 ACQ 1\n",
    "2.5e-09 1e-12 x 4 18 ACQ 1 0\n",
    "2.5e-09 nan 0.0 4 18 ACQ 1 0\n",
    "5e-09 1e-12 0.0 4 18 ACQ 1 0\n2.5e-09 1e-12 0.0 4 18 ACQ 1 0\n",
    "2.5e-09 1e-12 0.0 4 18 ACQ 1 0\nERROR: pll_model.u_ring: control outside the fitted range\n",
    "2.5e-09 1e-12 0.0 4 18 ACQ 1 0\nassertion failed in u_filter\n",
])
def test_garbled_log_fails(damage):
    with pytest.raises(ModelError):
        coldstart.read_log(damage)
