# ==============================================================================
# test_char.py: filter figures of merit on known waveforms
# ==============================================================================
import math

import numpy as np
import pytest

from rouleau import char
from rouleau.char import CharError, Network

NETWORK = Network(r2=6e3, r3=12.6e3, c1=0.48e-12, c2=18.4e-12)
CURRENT = 10e-6
TAU = 2 * 0.48e-12 * 6e3  # 5.76 ns
JUMP = CURRENT * (12.6e3 - TAU / 18.4e-12)


def ideal_rise(time, start, network=NETWORK, current=CURRENT):
    """One output's move under a long pulse from start, the op-amp ideal."""
    tau = char.time_constant(network)
    width = np.clip(time - start, 0, None)
    return char.ramp(current, network, width) + char.jump(current, network) * (1 - np.exp(-width / tau))


def ideal_pulse(time, start, width, network=NETWORK, current=CURRENT):
    """One output's move for a pulse of the given width, the op-amp ideal."""
    tau = char.time_constant(network)
    rise = ideal_rise(np.minimum(time, start + width), start, network, current)
    tail = char.jump(current, network) * (1 - math.exp(-width / tau)) * (1 - np.exp(-np.clip(time - start - width, 0, None) / tau))
    return rise - tail


def solve(function, low, high):
    """The root of an increasing function between low and high."""
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# eqs. (3) and (4) under a current drive
# ------------------------------------------------------------------------------
def test_the_jump_and_ramp_of_the_nominal_filter():
    assert char.time_constant(NETWORK) == pytest.approx(5.76e-9)
    assert char.jump(CURRENT, NETWORK) == pytest.approx(10e-6 * (12.6e3 - 5.76e-9 / 18.4e-12))
    assert char.ramp(CURRENT, NETWORK, 18.4e-9) == pytest.approx(10e-3)
    assert char.full_step(CURRENT, NETWORK, 18.4e-9) == pytest.approx(JUMP + 10e-3)


# ------------------------------------------------------------------------------
# shortest pulse
# ------------------------------------------------------------------------------
def test_the_ideal_rise_follows_after_its_known_width():
    time = np.linspace(0, 105e-9, 10501)
    width = char.follow_width(time, ideal_rise(time, 5e-9), 5e-9, 105e-9, CURRENT, NETWORK)
    known = solve(lambda w: 0.05 * char.full_step(CURRENT, NETWORK, w) - JUMP * math.exp(-w / TAU), 0, 100e-9)
    assert width == pytest.approx(known, rel=1e-3)
    assert 16e-9 < width < 18e-9


def test_twice_the_time_constant_takes_about_twice_the_width():
    slow = Network(r2=12e3, r3=12.6e3, c1=0.48e-12, c2=1.0)  # no ramp, so the width is tau ln 20
    fast = Network(r2=6e3, r3=12.6e3, c1=0.48e-12, c2=1.0)
    time = np.linspace(0, 205e-9, 20501)
    one = char.follow_width(time, ideal_rise(time, 5e-9, fast), 5e-9, 205e-9, CURRENT, fast)
    two = char.follow_width(time, ideal_rise(time, 5e-9, slow), 5e-9, 205e-9, CURRENT, slow)
    assert one == pytest.approx(5.76e-9 * math.log(20), rel=1e-3)
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_a_rise_that_falls_short_never_follows():
    time = np.linspace(0, 105e-9, 10501)
    with pytest.raises(CharError):
        char.follow_width(time, 0.9 * ideal_rise(time, 5e-9), 5e-9, 105e-9, CURRENT, NETWORK)


def test_a_move_of_the_wrong_sign_never_follows():
    time = np.linspace(0, 105e-9, 10501)
    with pytest.raises(CharError):
        char.follow_width(time, -ideal_rise(time, 5e-9), 5e-9, 105e-9, CURRENT, NETWORK)


# ------------------------------------------------------------------------------
# shortest period
# ------------------------------------------------------------------------------
def test_a_pulse_settles_at_its_known_time():
    width, start = 18e-9, 5e-9
    time = np.linspace(0, start + width + 150e-9, 17301)
    period = char.settle_period(time, ideal_pulse(time, start, width), start, width, CURRENT, NETWORK)
    left = JUMP * (1 - math.exp(-width / TAU))
    known = width + TAU * math.log(left / (0.05 * char.full_step(CURRENT, NETWORK, width)))
    assert period == pytest.approx(known, rel=1e-3)
    assert 33e-9 < period < 36e-9


def test_a_pulse_that_never_settles_fails():
    width, start = 18e-9, 5e-9
    time = np.linspace(0, start + width + 150e-9, 17301)
    move = ideal_pulse(time, start, width) + 0.1 * JUMP  # a standing error past the band
    with pytest.raises(CharError):
        char.settle_period(time, move, start, width, CURRENT, NETWORK)


def test_a_short_record_fails():
    time = np.linspace(0, 20e-9, 4)
    with pytest.raises(CharError):
        char.settle_period(time, ideal_pulse(time, 5e-9, 10e-9), 5e-9, 10e-9, CURRENT, NETWORK)


# ------------------------------------------------------------------------------
# largest current
# ------------------------------------------------------------------------------
def stair(moves_mv, start=5e-9, high=60e-9, period=100e-9, level=0.35):
    """fst, slw and vcm of pulses whose common mode moves by moves_mv on each plateau; the outputs
    lag the current by 0.5 ns."""
    time = np.linspace(0, start + len(moves_mv) * period, 20 * len(moves_mv) * 100 + 1)
    common = np.full(time.shape, level)
    for number, move in enumerate(moves_mv):
        rise = start + number * period
        common[(time >= rise + 0.5e-9) & (time <= rise + high + 0.5e-9)] += move * 1e-3
    swing = 0.1 * ((time - start) % period < high)
    return time, common + swing, common - swing, np.full(time.shape, level)


def test_stair_errors_read_each_plateau_in_percent_of_vcm():
    time, fst, slw, vcm = stair([0.35, -1.75, 3.5])
    errors = char.stair_errors(time, fst, slw, vcm, 5e-9, 60e-9, 100e-9, 3)
    assert errors == pytest.approx([0.1, -0.5, 1.0], abs=1e-9)


def test_the_largest_current_stops_at_the_first_error_past_the_bound():
    points = [(3e-6, 0.01), (6e-6, 0.2), (9e-6, 0.49), (12e-6, -0.6), (15e-6, 0.1)]
    assert char.largest_within(points) == 9e-6
    assert char.largest_within(list(reversed(points))) == 9e-6


def test_an_error_past_the_bound_of_either_sign_counts():
    assert char.largest_within([(1e-6, 0.0), (2e-6, 0.51), (3e-6, 0.0)]) == 1e-6
    assert char.largest_within([(1e-6, 0.0), (2e-6, -0.51), (3e-6, 0.0)]) == 1e-6


def test_no_bracket_fails():
    with pytest.raises(CharError):
        char.largest_within([(1e-6, 0.7), (2e-6, 0.9)])
    with pytest.raises(CharError):
        char.largest_within([(1e-6, 0.1), (2e-6, 0.2)])
    with pytest.raises(CharError):
        char.largest_within([])


# ------------------------------------------------------------------------------
# symmetry and common mode after the trains
# ------------------------------------------------------------------------------
def train(end_fst, end_slw, cm_shift, start=5e-9, down=485e-9, stop=1065e-9, level=0.35):
    """Outputs flat at level, moved apart and by cm_shift at the DN train, ending at end_*."""
    time = np.linspace(0, stop, 21301)
    fst, slw = np.full(time.shape, level), np.full(time.shape, level)
    up = (time >= start) & (time < down)
    fst[up] += 0.2 + cm_shift
    slw[up] += -0.2 + cm_shift
    late = time >= down
    fst[late], slw[late] = end_fst, end_slw
    return time, fst, slw, np.full(time.shape, level)


def test_train_figures_read_the_moves_against_the_start():
    figures = char.train_figures(*train(0.35 * 1.002, 0.35 * 0.999, 1.4e-3), 5e-9, 485e-9, 1065e-9, 1e-9)
    assert figures["cm_error_pct"] == pytest.approx(0.4)
    assert figures["symmetry_fst_pct"] == pytest.approx(0.2)
    assert figures["symmetry_slw_pct"] == pytest.approx(-0.1)
    assert figures["symmetry_pct"] == pytest.approx(0.2)
    assert figures["train_vd_mv"] == pytest.approx(400)
    assert figures["symmetry_vd_mv"] == pytest.approx(0.35 * 3e-3 * 1e3)


def test_train_figures_take_the_worse_output_in_either_order():
    figures = char.train_figures(*train(0.35 * 0.999, 0.35 * 1.002, -1.4e-3), 5e-9, 485e-9, 1065e-9, 1e-9)
    assert figures["symmetry_pct"] == pytest.approx(0.2)
    assert figures["cm_error_pct"] == pytest.approx(0.4)


def test_a_train_that_ends_before_its_reading_fails():
    time, fst, slw, vcm = train(0.35, 0.35, 0.0, stop=600e-9)
    with pytest.raises(CharError):
        char.train_figures(time, fst, slw, vcm, 5e-9, 485e-9, 1065e-9, 1e-9)


# ------------------------------------------------------------------------------
# hold
# ------------------------------------------------------------------------------
def test_hold_reads_each_output_against_its_level_after_the_pulse():
    time = np.linspace(0, 50.005e-6, 5001)
    fst = 0.36 - 3.6e-3 * time / 50e-6
    slw = 0.34 + 6.8e-3 * time / 50e-6
    figures = char.hold_figures(time, fst, slw, 0.0, 50e-6)
    assert figures["hold_fst_pct"] == pytest.approx(-1.0)
    assert figures["hold_slw_pct"] == pytest.approx(2.0)
    assert figures["hold_50us_pct"] == pytest.approx(2.0)
    swapped = char.hold_figures(time, slw, fst, 0.0, 50e-6)
    assert swapped["hold_50us_pct"] == pytest.approx(2.0)


def test_a_hold_record_shorter_than_50_us_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(CharError):
        char.hold_figures(time, 0.35 + 0 * time, 0.35 + 0 * time, 0.0, 50e-6)


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def test_a_table_reads_back(tmp_path):
    path = tmp_path / "char.txt"
    path.write_text("".join(f"{t:.6e} 0.36 0.34 0.35\n" for t in np.linspace(0, 1e-9, 20)))
    time, fst, slw, vcm = char.read_table(path)
    assert len(time) == 20 and fst[0] == 0.36 and slw[-1] == 0.34 and vcm[3] == 0.35


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CharError):
        char.read_table(tmp_path / "char.txt")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "char.txt"
    lines = [f"{t:.6e} 0.36 0.34 0.35" for t in np.linspace(0, 1e-9, 20)]
    lines[7] = "1.0e-10 0.36 nan? 0.35"
    path.write_text("\n".join(lines))
    with pytest.raises(CharError):
        char.read_table(path)
    lines[7] = "1.0e-10 0.36 0.35"
    path.write_text("\n".join(lines))
    with pytest.raises(CharError):
        char.read_table(path)


def test_a_table_whose_time_turns_back_fails(tmp_path):
    path = tmp_path / "char.txt"
    times = list(np.linspace(0, 1e-9, 20))
    times[5], times[6] = times[6], times[5]
    path.write_text("".join(f"{t:.6e} 0.36 0.34 0.35\n" for t in times))
    with pytest.raises(CharError):
        char.read_table(path)


def test_window_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 10e-9, 11)
    assert char.window_mean(time, time * 1e9, 2.5e-9, 7.5e-9) == pytest.approx(5.0)
    with pytest.raises(CharError):
        char.window_mean(time, time, 5e-9, 12e-9)


def test_a_move_from_zero_fails():
    with pytest.raises(CharError):
        char.relative_move(0.0, 0.1)
    assert char.relative_move(0.35, 0.3535) == pytest.approx(1.0)
