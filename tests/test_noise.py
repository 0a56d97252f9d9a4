# ==============================================================================
# test_noise.py: known answers of the jitter budget
# ==============================================================================
import math

import numpy as np
import pytest

from rouleau import loopmodel, noise

CARRIER = 3.2e9
F1, F2 = noise.BAND


def loop(icp):
    return loopmodel.Loop(icp=icp, kvco=1.1e9, n=8, r3=12.6e3, c2=18.4e-12)


# ==============================================================================
# loop shaping and integration
# ==============================================================================
def test_flat_reference_noise_through_a_wide_loop():
    # crossover near 1 THz, so |H| is 1 across the band
    wide = loop(1e3)
    floor = 1e-14
    found = noise.jitter(noise.GRID, noise.reference_side(wide, noise.GRID, floor * np.ones_like(noise.GRID)))
    expected = 8 * math.sqrt(floor * (F2 - F1)) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=2e-3)


def test_free_running_oscillator_through_a_narrow_loop():
    # crossover near 1 Hz, so the loop leaves the oscillator alone across the band
    narrow = loop(1e-12)
    level = 1e3  # rad^2 Hz, so S_phi = level / f^2
    found = noise.jitter(noise.GRID, noise.oscillator_side(narrow, noise.GRID, level / noise.GRID ** 2))
    expected = math.sqrt(level * (1 / F1 - 1 / F2)) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=2e-3)


def test_control_noise_and_pump_noise_scale_as_written():
    assert noise.control_noise(1e9, 1e6, 1e-16) == pytest.approx(1e18 * 1e-16 / 1e12)
    assert noise.pump_noise(10e-6, 1e-24) == pytest.approx((2 * math.pi / 10e-6) ** 2 * 1e-24)
    assert noise.edge_noise(1e-13, 4e8) == pytest.approx(2 * (2 * math.pi * 4e8 * 1e-13) ** 2 / 4e8)


def test_jitter_refuses_a_band_it_does_not_cover():
    with pytest.raises(noise.NoiseError):
        noise.jitter([1e3, 1e4], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.jitter(noise.GRID, -np.ones_like(noise.GRID))


# ==============================================================================
# impulse sensitivity from kicks
# ==============================================================================
def test_a_sensitivity_of_known_rms_is_recovered():
    period = 1 / CARRIER

    def shape(phase):
        return 1e11 + 3e12 * math.cos(2 * math.pi * phase) - 1.5e12 * math.sin(6 * math.pi * phase)

    kicks = noise.kick_times(period)
    rises, falls, shift = [], [], 0.0
    time, index = 0.2 * period, 0
    while time < kicks[-1] + 3 * period:
        while index < len(kicks) and kicks[index] < time:
            phase = ((kicks[index] - rises[-1]) / period) % 1.0
            step = shape(phase) * noise.KICK_CHARGE * period / (2 * math.pi)
            shift += step
            time -= step
            index += 1
        rises.append(time)
        falls.append(time + period / 2)
        time += period

    found_period, shifts, residual = noise.kick_shifts([np.array(rises), np.array(falls)], kicks)
    phases = noise.kick_phases(np.array(rises), kicks, found_period)
    fitted = noise.Sensitivity(phases, 2 * math.pi * shifts / found_period / noise.KICK_CHARGE)
    expected_rms = math.sqrt(1e11 ** 2 + (3e12 ** 2 + 1.5e12 ** 2) / 2)
    assert found_period == pytest.approx(period, rel=1e-9)
    assert residual < 1e-18
    assert fitted.rms == pytest.approx(expected_rms, rel=1e-3)
    assert fitted.dc == pytest.approx(1e11, rel=1e-2)


def test_too_few_kicks_cannot_fit_the_harmonics():
    with pytest.raises(noise.NoiseError):
        noise.Sensitivity(np.linspace(0, 1, 10, endpoint=False), np.zeros(10))


def test_ring_noise_of_a_flat_sensitivity():
    # one device, white 1e-22 A^2/Hz and no flicker at every point, Gamma/qmax of 1e12 rad/C
    phases = np.arange(16) / 16
    flat = noise.Sensitivity(np.arange(20) / 20, 1e12 * np.ones(20))
    f = np.array([1e-2, 1e4, 1e11])
    spectra = [{"n.xcell.one": (f, 1e-22 * np.ones(3), np.zeros(3))} for _ in phases]
    found, white, flicker = noise.ring_phase_noise(flat, phases, spectra, np.array([1e6]))
    assert white == pytest.approx(8 * 1e24 * 1e-22)
    assert flicker == pytest.approx(0.0)
    assert found[0] == pytest.approx(8 * 1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2)
