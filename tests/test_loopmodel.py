# ==============================================================================
# test_loopmodel.py: loop equations on loops with known answers
# ==============================================================================
import math

import numpy as np
import pytest

from rouleau import netlist
from rouleau.loopmodel import Loop, figures

PERIOD = 2.5e-9
FILTER = netlist.filter_values()
R3, C2 = FILTER.r3, FILTER.c2


def second_order(zeta, wn, n=8, r3=10e3, icp=10e-6):
    """A series R C loop with the given damping and natural frequency (rad/s)."""
    # wn^2 = K / tau2 and 2 zeta wn = K, with K = 2 icp r3 kvco / n and tau2 = r3 c2
    gain = 2 * zeta * wn
    tau2 = gain / wn ** 2
    kvco = gain * n / (2 * icp * r3)
    return Loop(icp=icp, kvco=kvco, n=n, r3=r3, c2=tau2 / r3, period=PERIOD)


def closed_form_bandwidth(zeta, wn):
    b = 1 + 2 * zeta ** 2
    return wn * math.sqrt(b + math.sqrt(b ** 2 + 1)) / (2 * math.pi)


def closed_form_peaking(zeta):
    u = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    square = (1 + 4 * zeta ** 2 * u) / ((1 - u) ** 2 + 4 * zeta ** 2 * u)
    return 10 * math.log10(square)


# ------------------------------------------------------------------------------
# second-order type-II loop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_bandwidth_and_peaking_in_closed_form(zeta):
    wn = 2 * math.pi * 3e6
    loop = second_order(zeta, wn)
    assert loop.bandwidth() == pytest.approx(closed_form_bandwidth(zeta, wn), rel=1e-4)
    assert loop.peaking_db() == pytest.approx(closed_form_peaking(zeta), abs=2e-3)


def test_phase_margin_in_closed_form():
    zeta, wn = 0.707, 2 * math.pi * 3e6
    loop = second_order(zeta, wn)
    # |G(jw)| = 1 at w^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)), and the margin is atan(w tau2)
    crossover = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    assert loop.crossover() == pytest.approx(crossover / (2 * math.pi), rel=1e-5)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(crossover * loop.tau2)), abs=1e-3)


def test_factor_two_in_gain_shows():
    loop = second_order(0.707, 2 * math.pi * 3e6)
    doubled = Loop(loop.icp, 2 * loop.kvco, loop.n, loop.r3, loop.c2, period=PERIOD)
    assert doubled.gain == pytest.approx(2 * loop.gain)
    assert doubled.bandwidth() / loop.bandwidth() > 1.5
    assert doubled.crossover() / loop.crossover() > 1.8


def test_divide_ratio_divides_gain():
    low = second_order(0.707, 2 * math.pi * 3e6, n=7)
    high = Loop(low.icp, low.kvco, 9, low.r3, low.c2, period=PERIOD)
    assert high.gain / low.gain == pytest.approx(7 / 9)
    assert high.bandwidth() < low.bandwidth()


# ------------------------------------------------------------------------------
# stability bound
# ------------------------------------------------------------------------------
def test_gardner_bound_known_value():
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, period=PERIOD)
    tau2 = R3 * C2
    assert loop.gardner_bound() == pytest.approx(4 * tau2 ** 2 / (PERIOD * (PERIOD + 2 * tau2)))
    assert loop.gain == pytest.approx(10e-6 * 2 * R3 * 1.1e9 / 8)
    assert loop.gardner_ratio() == pytest.approx(loop.gain * tau2 / loop.gardner_bound())


def test_sampled_poles_reproduce_gardner_for_series_rc():
    # series R C: the sampled loop is stable while K T < 4 / (2 + T / tau2)
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, period=PERIOD)
    assert loop.sampled_ratio() == pytest.approx(loop.gardner_ratio(), rel=1e-6)
    limit = 4 / (2 + PERIOD / loop.tau2) / PERIOD
    assert loop.gain / limit == pytest.approx(loop.sampled_ratio(), rel=1e-6)


def transition(matrix, steps=12):
    """exp(matrix) by scaling, a Taylor series and squaring."""
    scaled = matrix / 2 ** steps
    total, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        total = total + term
    for _ in range(steps):
        total = total @ total
    return total


def stepped_error(loop, scale, cycles=4000):
    """Largest phase error over the last cycles, after an initial error, from the filter's own states."""
    # states: integrator, third-pole lag, op-amp lag, fb phase in rad
    rate = np.array([
        [0, 0, 0, 0],
        [1 / loop.tau_p, -1 / loop.tau_p, 0, 0],
        [0, 1 / loop.tau_o, -1 / loop.tau_o, 0],
        [0, 0, 2 * math.pi * loop.kvco / loop.n, 0],
    ])
    step = transition(rate * loop.period)
    state = np.zeros(4)
    phase = -1e-3
    errors = []
    for _ in range(cycles):
        charge = scale * loop.icp * loop.period * (-phase) / (2 * math.pi)
        state[0] += 2 * charge / loop.c2
        state[1] += 2 * loop.r3 * charge / loop.tau_p
        state = step @ state
        phase = state[3]
        errors.append(abs(phase))
    return max(errors[-200:]) / 1e-3


def test_sampled_poles_against_stepped_loop():
    # third pole and op-amp pole: the poles' verdict must match a cycle-by-cycle run
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, tau_p=FILTER.third_pole, tau_o=0.4e-9, period=PERIOD)
    critical = 1 / loop.sampled_ratio()
    assert stepped_error(loop, 0.9 * critical) < 1e-3
    assert stepped_error(loop, 1.1 * critical) > 1e3


def test_paper_bound_known_value():
    # tau2 = 250 ns, tau_p = 5 ns, T = 2.5 ns: b = 50, a = exp(-0.5), T / tau2 = 0.01, (b - 1) / b = 0.98
    # 4 (1.6065307) / (0.98 x 0.01 x (1.6065307 x 0.01 + 2 x 0.3934693 x 0.98)) = 832.917
    # K = 25e6 / s x 50 / 49 = 25.5102e6 / s, K tau2 = 6.37755
    loop = Loop(icp=10e-6, kvco=1e9, n=8, r3=10e3, c2=25e-12, tau_p=5e-9, period=PERIOD)
    assert loop.paper_shape() == pytest.approx((50.0, math.exp(-0.5)))
    assert loop.paper_gain() == pytest.approx(25.5102e6, rel=1e-5)
    assert loop.paper_bound() == pytest.approx(832.917, rel=1e-5)
    assert loop.paper_ratio() == pytest.approx(6.37755 / 832.917, rel=1e-5)


def test_paper_bound_is_the_sampled_loop_without_op_amp_pole():
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, tau_p=FILTER.third_pole, period=PERIOD)
    assert loop.paper_ratio() == pytest.approx(loop.sampled_ratio(), rel=1e-6)


def test_paper_bound_without_third_pole_is_gardner():
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, period=PERIOD)
    assert loop.paper_bound() == pytest.approx(loop.gardner_bound(), rel=1e-12)
    assert loop.paper_ratio() == pytest.approx(loop.gardner_ratio(), rel=1e-12)


def test_paper_bound_refuses_a_pole_below_the_zero():
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=10e3, c2=1e-12, tau_p=20e-9, period=PERIOD)
    with pytest.raises(ValueError):
        loop.paper_ratio()


def test_stability_ratio_takes_the_worst():
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, tau_p=FILTER.third_pole, tau_o=0.4e-9, period=PERIOD)
    ratios = (loop.gardner_ratio(), loop.paper_ratio(), loop.sampled_ratio())
    assert loop.stability_ratio() == max(ratios)
    assert figures(loop)["paper_ratio"] == ratios[1]


def test_nominal_loop_figures():
    # the plan's nominal loop: 5.5 MHz crossover, near 72 deg
    loop = Loop(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, tau_p=FILTER.third_pole, period=PERIOD)
    values = figures(loop)
    assert values["fu_mhz"] == pytest.approx(5.45, abs=0.05)
    assert values["pm_deg"] == pytest.approx(71.7, abs=0.5)
    assert 7.0 < values["bw_mhz"] < 8.0


@pytest.mark.parametrize("field, value", [("icp", 0.0), ("kvco", -1e9), ("r3", float("nan")), ("tau_p", -1e-9)])
def test_bad_loop_fails(field, value):
    arguments = dict(icp=10e-6, kvco=1.1e9, n=8, r3=R3, c2=C2, period=PERIOD)
    arguments[field] = value
    with pytest.raises(ValueError):
        Loop(**arguments)
