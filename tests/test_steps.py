# ==============================================================================
# test_steps.py: step figures and static phase on known answers
# ==============================================================================
import math

import numpy as np
import pytest

from rouleau import steps
from rouleau.loopmodel import Loop
from rouleau.steps import StepError

# typical fit at band 4, -47.7 mV (tests/cases/typical.params)
LOOP = Loop(icp=16 * 6.390689e-7, kvco=1.834e9, n=8, r3=12.50576e3, c2=18.45209e-12, tau_p=5.644898e-9,
            tau_o=0.2932464e-9)
PERIOD = 2.5e-9
FIRST = 99.2e-12
FSTEP = 0.0025
RUNS = {  # kind: (first error, cycles, reference step)
    "phase":     (FIRST, 41, 0.0),
    "frequency": (0.0,   120, FSTEP),
}


def response(kind, cycles=None, **scales):
    first, count, fstep = RUNS[kind]
    return steps.trajectory(steps.scaled(LOOP, **scales), first, cycles or count, fstep)


def figure(measured, modelled, kind, parameters=steps.PARAMETERS):
    return steps.step_error_pct(measured, modelled, LOOP, kind, RUNS[kind][2], parameters)


# ------------------------------------------------------------------------------
# reference loop
# ------------------------------------------------------------------------------
def test_phase_step_decays_without_a_reference_step():
    errors = response("phase")
    assert errors[0] == FIRST
    assert 0 < errors[1] < FIRST
    assert abs(errors[-1]) < 0.1 * FIRST


def test_first_cycle_follows_the_pump_charge():
    # no lag: the proportional kick 2 r3 icp e over the cycle moves the next edge by kvco T / n of it
    plain = Loop(icp=10e-6, kvco=1e9, n=8, r3=10e3, c2=20e-12)
    errors = steps.trajectory(plain, 100e-12, 2)
    integral = 2 * 10e3 * 10e-6 * 100e-12 + 2 * 10e-6 * 100e-12 / 20e-12 * PERIOD
    assert errors[1] == pytest.approx(100e-12 - 1e9 / (8 * 400e6) * integral, rel=1e-9)


def test_frequency_step_settles_to_the_reference():
    first, _, fstep = RUNS["frequency"]
    errors = steps.trajectory(LOOP, first, 2000, fstep)
    assert errors[1] == pytest.approx(PERIOD * fstep / (1 + fstep), rel=1e-9)  # a fast reference leaves fb late
    assert 20e-12 < np.max(errors) < 80e-12
    assert abs(errors[-1]) < 0.05e-12


def test_scales_move_the_right_parts():
    loop = steps.scaled(LOOP, gain=2.0, zero=0.5)
    assert loop.icp * loop.kvco == pytest.approx(2 * LOOP.icp * LOOP.kvco)
    assert loop.r3 == LOOP.r3
    assert 1 / loop.tau2 == pytest.approx(0.5 / LOOP.tau2)


# ------------------------------------------------------------------------------
# 20 % errors in gain and in the zero
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["phase", "frequency"])
@pytest.mark.parametrize("name", ["gain", "zero"])
@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_twenty_percent_error_fails(kind, name, scale):
    value = figure(response(kind, **{name: scale}), response(kind), kind)
    assert value > 20
    assert value < 30


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_identical_runs_read_under_two_percent(kind):
    assert figure(response(kind), response(kind), kind) < 2


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_timing_noise_stays_under_five_percent(kind):
    clean = response(kind)
    noisy = clean + np.random.default_rng(7).normal(0, 0.1e-12, len(clean))
    noisy[0] = clean[0]
    assert figure(noisy, clean, kind) < 5


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_order_of_the_runs_does_not_matter(kind):
    low, high = response(kind, gain=0.9, zero=1.15), response(kind)
    assert figure(low, high, kind) == pytest.approx(figure(high, low, kind), rel=1e-6)


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_ten_cycles_identify_gain(scale):
    short = response("phase", cycles=10, gain=scale)
    value = figure(short, response("phase", cycles=10), "phase", ("gain",))
    assert 20 < value < 30
    assert figure(short, short, "phase", ("gain",)) < 2


def test_factor_of_two_is_caught():
    assert figure(response("phase", gain=2.0), response("phase"), "phase") > 90
    assert figure(response("frequency", zero=0.5), response("frequency"), "frequency") > 90


def test_identified_scales_known_answer():
    fit = steps.identify(response("frequency", gain=1.1, zero=0.85), LOOP, "frequency", FSTEP)
    assert fit.scales["gain"] == pytest.approx(1.1, rel=1e-5)
    assert fit.scales["zero"] == pytest.approx(0.85, rel=1e-5)
    assert fit.rms < 0.01e-12


def test_offset_parameter_takes_out_a_static_error():
    # about a settled error of 3 ps the loop answers a step from its first error as before
    clean = steps.trajectory(LOOP, FIRST, 100)
    shifted = 3e-12 + steps.trajectory(LOOP, FIRST - 3e-12, 100)
    fit = steps.identify(shifted, LOOP, "phase", parameters=("gain", "zero", "offset"))
    assert fit.offset == pytest.approx(3e-12, abs=0.01e-12)
    assert steps.step_error_pct(shifted, clean, LOOP, "phase", parameters=("gain", "zero", "offset")) < 2
    assert steps.step_error_pct(shifted, clean, LOOP, "phase") > 20


# ------------------------------------------------------------------------------
# garbled runs
# ------------------------------------------------------------------------------
def test_swapped_reference_step_fails():
    errors = response("frequency")
    with pytest.raises(StepError):
        steps.identify(-errors, LOOP, "frequency", FSTEP)


def test_swapped_pump_sign_fails():
    # with UP and DN swapped the error runs away from its start
    growing = FIRST * 1.08 ** np.arange(41)
    with pytest.raises(StepError):
        steps.step_error_pct(growing, response("phase"), LOOP, "phase")


@pytest.mark.parametrize("case", ["nan", "short", "flat", "drift", "lengths", "start", "kind", "no_step", "phase_fstep",
                                  "parameter", "zero_in_ten", "two_rows"])
def test_garbled_input_fails(case):
    kind, measured, modelled, fstep, parameters = "phase", response("phase"), response("phase"), 0.0, ("gain", "zero")
    if case == "nan":
        measured = measured.copy()
        measured[5] = math.nan
    elif case == "short":
        measured, modelled, parameters = measured[:5], modelled[:5], ("gain",)
    elif case == "flat":
        measured = np.full(41, FIRST)
    elif case == "drift":
        measured = FIRST * np.linspace(1, 0.7, 41)
    elif case == "lengths":
        modelled = modelled[:40]
    elif case == "start":
        modelled = modelled + 10e-12
    elif case == "kind":
        kind = "ramp"
    elif case == "no_step":
        kind = "frequency"
    elif case == "phase_fstep":
        fstep = FSTEP
    elif case == "parameter":
        parameters = ("gain", "bandwidth")
    elif case == "zero_in_ten":
        measured, modelled = measured[:10], modelled[:10]
    elif case == "two_rows":
        measured = np.vstack([measured, measured])
    with pytest.raises(StepError):
        steps.step_error_pct(measured, modelled, LOOP, kind, fstep, parameters)


# ------------------------------------------------------------------------------
# static phase
# ------------------------------------------------------------------------------
TIMES = np.arange(100) * PERIOD


def tail(offset, amplitude=-15e-12, tau=300e-9):
    return offset + amplitude * np.exp(-TIMES / tau)


@pytest.mark.parametrize("tau", [300e-9, None])
def test_static_phase_known_answer(tau):
    assert steps.static_phase(TIMES, tail(10e-12), tau) == pytest.approx(10e-12, abs=0.5e-12)
    assert steps.static_phase(TIMES, tail(-6e-12, amplitude=20e-12), tau) == pytest.approx(-6e-12, abs=0.5e-12)


def test_static_phase_later_start_and_fast_tail():
    times = 40e-9 + TIMES
    errors = 4e-12 + 30e-12 * np.exp(-TIMES / 40e-9)
    assert steps.static_phase(times, errors) == pytest.approx(4e-12, abs=0.05e-12)


@pytest.mark.parametrize("tau", [300e-9, None])
def test_static_phase_with_timing_noise(tau):
    noisy = tail(10e-12) + np.random.default_rng(3).normal(0, 0.1e-12, len(TIMES))
    assert steps.static_phase(TIMES, noisy, tau) == pytest.approx(10e-12, abs=0.5e-12)


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "order", "tau"])
def test_garbled_static_phase_fails(case):
    times, errors, tau = TIMES.copy(), tail(10e-12), None
    if case == "nan":
        errors[50] = math.nan
    elif case == "short":
        times, errors = times[:5], errors[:5]
    elif case == "lengths":
        errors = errors[:-1]
    elif case == "order":
        times[10], times[11] = times[11], times[10]
    elif case == "tau":
        tau = -300e-9
    with pytest.raises(StepError):
        steps.static_phase(times, errors, tau)
