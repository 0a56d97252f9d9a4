# ==============================================================================
# test_phase.py: per-cycle phase error, counts, charge and sign
# ==============================================================================
import numpy as np
import pytest

from rouleau import phase
from rouleau.edges import MeasureError

PERIOD = 2.5e-9


def test_late_feedback_gives_positive_error():
    ref = 1e-9 + PERIOD * np.arange(10)
    when, errors = phase.phase_errors(ref, ref + 10e-12)
    assert len(errors) == 10
    assert np.allclose(errors, 10e-12, atol=1e-18)
    _, early = phase.phase_errors(ref, ref - 7e-12)
    assert np.allclose(early, -7e-12, atol=1e-18)


def test_unpaired_edges_are_left_out():
    ref = PERIOD * np.arange(1, 6)
    when, errors = phase.phase_errors(ref, ref[2:] + 3e-12)
    assert np.allclose(when, ref[2:])


@pytest.mark.parametrize("values, expected", [([3, -5, 4], -5), ([4, -5, 3], -5), ([-2, 7], 7), ([7, -2], 7)])
def test_worst_takes_largest_magnitude_in_either_order(values, expected):
    assert phase.worst(values) == expected


def test_last_cycles_never_shortens():
    with pytest.raises(MeasureError):
        phase.last_cycles(np.arange(5), np.arange(5), 20)
    times, values = phase.last_cycles(np.arange(30), np.arange(30) * 2, 20)
    assert values[0] == 20 and len(values) == 20


def test_edge_counts_find_one_extra_edge():
    ref = PERIOD * np.arange(5)
    clock = np.sort(np.concatenate([np.arange(-1, 40) * PERIOD / 8 + 1e-12, [2.6e-9 + 1e-13]]))
    counts = phase.edge_counts(ref, clock)
    assert list(counts) == [8, 9, 8, 8]


def test_edge_counts_need_spanning_clock():
    with pytest.raises(MeasureError):
        phase.edge_counts(PERIOD * np.arange(5), PERIOD * np.arange(2) / 8)


def test_cycle_charge_of_known_pulses():
    time = np.arange(0, 10e-9, 0.1e-12)
    ref = 1e-9 + PERIOD * np.arange(4)
    current = np.zeros_like(time)
    for edge, sign in zip(ref, (1, -1, 1, 1)):
        current[(time >= edge) & (time < edge + 40e-12)] = sign * 10e-6
    centres, charge = phase.cycle_charge(time, current, ref)
    assert np.allclose(centres, ref[:3])  # the last window runs past the run
    assert np.allclose(charge, [400e-18, -400e-18, 400e-18], rtol=1e-2)


def test_sign_errors():
    errors = np.array([5e-12, -3e-12, 0.2e-12, 4e-12])
    charges = np.array([1e-16, 1e-16, -1e-16, 2e-16])
    assert phase.sign_errors(errors, charges, 1e-12) == (1, 3)
    assert phase.sign_errors(-errors, charges, 1e-12) == (2, 3)


@pytest.mark.parametrize("ref, fb", [([2e-9, 1e-9, 3e-9], [1e-9]), ([1e-9, float("nan")], [1e-9]), ([1e-9], [1e-9])])
def test_garbled_edges_fail(ref, fb):
    with pytest.raises(MeasureError):
        phase.phase_errors(ref, fb)
