# ==============================================================================
# test_edges.py: crossings, frequency and averages on known signals
# ==============================================================================
import numpy as np
import pytest

from rouleau import edges


def square(frequency, stop, step=0.5e-12, delay=0.0, rise=10e-12, vdd=0.7):
    """Trapezoid clock whose rising edges cross vdd/2 at delay + rise/2 + k/frequency."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase * period - period / 2) / rise, 0, 1)
    return time, vdd * np.where(phase * period < period / 2, up, 1 - down)


def test_rising_edges_at_known_times():
    time, volts = square(400e6, 10e-9, delay=1e-9)
    found = edges.crossings(time, volts, 0.35)
    expected = 1e-9 + 5e-12 + np.arange(len(found)) * 2.5e-9
    assert len(found) == 4
    assert np.max(np.abs(found - expected)) < 0.01e-12


def test_falling_edges_differ_from_rising():
    time, volts = square(400e6, 10e-9, delay=1e-9)
    rising = edges.crossings(time, volts, 0.35, rising=True)
    falling = edges.crossings(time, volts, 0.35, rising=False)
    # falling edges sit half a period after rising ones
    assert abs(falling[falling > rising[0]][0] - rising[0] - 1.25e-9) < 0.01e-12


def test_hysteresis_ignores_ringing():
    time = np.linspace(0, 1e-9, 1001)
    volts = np.where(time > 0.5e-9, 0.7, 0.0)
    volts = volts + 0.02 * np.sin(2 * np.pi * 40e9 * time) * (time > 0.5e-9)
    volts[(time > 0.5e-9) & (time < 0.52e-9)] = 0.36 + 0.02 * np.sin(2 * np.pi * 400e9 * time[(time > 0.5e-9) & (time < 0.52e-9)])
    assert len(edges.crossings(time, volts, 0.35, hysteresis=0.035)) == 1


def test_frequency_of_known_clock():
    time, volts = square(3.2e9, 5e-9)
    frequency = edges.frequency(edges.crossings(time, volts, 0.35))
    assert abs(frequency / 3.2e9 - 1) < 1e-6


def test_frequency_window_and_too_few_edges():
    time, volts = square(3.2e9, 5e-9)
    found = edges.crossings(time, volts, 0.35)
    assert abs(edges.frequency(found, start=2e-9, stop=4e-9) / 3.2e9 - 1) < 1e-6
    with pytest.raises(edges.MeasureError):
        edges.frequency(found, start=2e-9, stop=2.2e-9)


def test_average_of_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert edges.average(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(edges.MeasureError):
        edges.average(time, time, 0.5e-9, 2e-9)


@pytest.mark.parametrize("time, volts", [
    ([0, 1, 2], [0, 1]),                      # lengths differ
    ([0, 1, 2], [0, float("nan"), 1]),        # a nan in the waveform
    ([0, 2, 1], [0, 1, 0]),                   # time runs backwards
    ([0], [0]),                               # one point
])
def test_garbled_waveforms_fail(time, volts):
    with pytest.raises(edges.MeasureError):
        edges.crossings(time, volts, 0.5)
