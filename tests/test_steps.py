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
# static phase by the pump charge
# ------------------------------------------------------------------------------
PUMP = 10 * 0.7e-6  # A, code 10 at slow
BALANCE = 1.3e-12  # s


def charge(phase, zero=BALANCE, gain=PUMP):
    return gain * (phase - zero)


@pytest.mark.parametrize("phases", [(-3e-12, 3e-12), (3e-12, -3e-12)])
def test_balance_known_answer_in_both_orders(phases):
    found, slope = steps.balance([(phase, charge(phase)) for phase in phases])
    assert found == pytest.approx(BALANCE, abs=0.01e-12)
    assert slope == pytest.approx(PUMP, rel=1e-9)


def test_balance_of_a_negative_zero():
    found, _ = steps.balance([(-3e-12, charge(-3e-12, -0.4e-12)), (3e-12, charge(3e-12, -0.4e-12))])
    assert found == pytest.approx(-0.4e-12, abs=0.01e-12)


def test_balance_takes_the_bracketing_pair_of_three():
    # a bend in the charge beyond the zero must not move it
    points = [(-3e-12, charge(-3e-12)), (3e-12, charge(3e-12)), (9e-12, 3 * charge(9e-12))]
    assert steps.balance(points)[0] == pytest.approx(BALANCE, abs=0.01e-12)


@pytest.mark.parametrize("zero", [5e-12, -5e-12])
def test_balance_beyond_the_starts_gives_the_estimate(zero):
    with pytest.raises(steps.OutsideStarts) as outside:
        steps.balance([(phase, charge(phase, zero)) for phase in (-3e-12, 3e-12)])
    assert outside.value.estimate == pytest.approx(zero, abs=0.01e-12)


def test_balance_catches_a_factor_of_two_and_a_sign():
    # a pump at twice the current reads the same zero, and its slope shows the factor
    doubled = steps.balance([(phase, charge(phase, gain=2 * PUMP)) for phase in (-3e-12, 3e-12)])
    assert doubled[1] == pytest.approx(2 * PUMP)
    # a charge read with its sign swapped falls with the phase error
    with pytest.raises(steps.StepError):
        steps.balance([(phase, -charge(phase)) for phase in (-3e-12, 3e-12)])


@pytest.mark.parametrize("case", ["one", "nan", "same", "shape", "empty"])
def test_garbled_balance_fails(case):
    points = {"one": [(1e-12, 0.0)],
              "nan": [(-3e-12, charge(-3e-12)), (3e-12, math.nan)],
              "same": [(3e-12, charge(3e-12)), (3e-12, charge(3e-12) + 1e-18)],
              "shape": [(-3e-12, charge(-3e-12), 0.0), (3e-12, charge(3e-12), 0.0)],
              "empty": []}[case]
    with pytest.raises(steps.StepError):
        steps.balance(points)


def start_cycles(phase, cycles=6, drift=-0.1e-12, noise=0.0):
    errors = phase + drift * np.arange(cycles)
    charges = charge(errors) + np.random.default_rng(5).normal(0, noise, cycles)
    charges[0] = 10 * charges[0]  # the first cycle after the enable
    return errors, charges


def test_start_point_leaves_out_the_first_cycle():
    errors, charges = start_cycles(3e-12)
    phase, found = steps.start_point(errors, charges)
    assert phase == pytest.approx(np.mean(errors[1:]))
    assert found == pytest.approx(charge(phase), rel=1e-9)


def test_two_noisy_starts_read_the_balance():
    points = [steps.start_point(*start_cycles(phase, noise=0.5e-18)) for phase in (-3e-12, 3e-12)]
    assert steps.balance(points)[0] == pytest.approx(BALANCE, abs=0.2e-12)


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "two_rows"])
def test_garbled_start_fails(case):
    errors, charges = start_cycles(3e-12)
    if case == "nan":
        charges[3] = math.nan
    elif case == "short":
        errors, charges = errors[:3], charges[:3]
    elif case == "lengths":
        charges = charges[:-1]
    elif case == "two_rows":
        errors = np.vstack([errors, errors])
    with pytest.raises(steps.StepError):
        steps.start_point(errors, charges)
