# ==============================================================================
# steps.py: step responses of the loop and static phase
# ==============================================================================
import dataclasses
import math

import numpy as np

KINDS = ("phase", "frequency")
PARAMETERS = ("gain", "zero")
RESOLUTION = 0.1e-12  # s, edge-timing resolution, the floor of a fit's residual
MIN_CYCLES = {"gain": 8, "zero": 30, "offset": 30}  # cycles a parameter needs before it can be fitted
OFFSET_SHARE = 0.5  # largest fitted offset, of the largest error
MAX_CORRELATION_CONDITION = 1e6
START_TOLERANCE = 5e-12  # s, largest gap between two runs' first errors
SCALE_RANGE = (0.05, 20.0)  # bounds of a fitted scale
ITERATIONS = 60
DERIVATIVE_STEP = 1e-5  # in log scale
STATIC_SKIP = 1  # first cycles of a static-phase start left out
STATIC_CYCLES = 3  # least cycles of a static-phase start after those


class StepError(ValueError):
    """A trajectory or a fit that cannot give a step figure."""


@dataclasses.dataclass
class Fit:
    scales: dict
    errors: dict  # standard error of each scale
    rms: float  # s, residual
    cycles: int
    offset: float = 0.0  # s
    offset_error: float = 0.0  # s

    def relative_error(self, name):
        return self.errors[name] / self.scales[name]


# ==============================================================================
# reference loop
# ==============================================================================
def scaled(loop, gain=1.0, zero=1.0):
    """The loop with icp kvco times gain, and the zero's frequency times zero at the same r3."""
    return dataclasses.replace(loop, icp=loop.icp * gain, c2=loop.c2 / zero)


def _expm(matrix):
    """exp(matrix) by scaling, a Taylor series and squaring."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    reduced = matrix / 2 ** squarings
    total, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ reduced / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def _filter_states(loop):
    """(rate matrix, charge input) of the filter, its lags and the integral of Vd.

    States: integrator on C2, one lag a nonzero pole (tau_p, tau_o) and the integral of Vd over
    the cycle, last. The proportional path through r3 reaches the first lag as a jump, since the
    charge arrives as an impulse.
    """
    taus = [tau for tau in (loop.tau_p, loop.tau_o) if tau > 0]
    size = len(taus) + 2
    rate, charge = np.zeros((size, size)), np.zeros(size)
    charge[0] = 2 / loop.c2
    for index, tau in enumerate(taus, start=1):
        rate[index, index - 1] = 1 / tau
        rate[index, index] = -1 / tau
    rate[-1, -2] = 1.0
    charge[1] += 2 * loop.r3 / taus[0] if taus else 2 * loop.r3
    return rate, charge


def trajectory(loop, first, cycles, fstep=0.0):
    """Phase errors t_fb - t_ref in s of the linear sampled loop, one a reference cycle.

    The loop starts in lock at the first error. Each reference edge the pump delivers icp e[k] as
    an impulse (UP for e > 0), the ring moves kvco Vd, and from its first edge on the reference
    runs at (1 + fstep) times its nominal frequency:

        e[k+1] = e[k] - kvco / (n fref) * integral of Vd over the cycle + T fstep / (1 + fstep)

    with fref = 1 / T the nominal reference and the cycle T / (1 + fstep) long.
    """
    if cycles < 1:
        raise StepError(f"{cycles} cycles")
    rate, charge = _filter_states(loop)
    cycle = loop.period / (1 + fstep)
    transition = _expm(rate * cycle)
    drift = loop.period * fstep / (1 + fstep)
    phase_gain = loop.kvco * loop.period / loop.n

    state = np.zeros(len(charge))
    errors = np.empty(cycles)
    errors[0] = first
    for k in range(cycles - 1):
        state[-1] = 0.0
        state = state + charge * loop.icp * errors[k]
        state = transition @ state
        errors[k + 1] = errors[k] - phase_gain * state[-1] + drift
    return errors


# ==============================================================================
# identification
# ==============================================================================
def _checked(errors, name="errors"):
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1:
        raise StepError(f"{name} must be one trajectory, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise StepError(f"{name} holds a value that is not a number")
    return values


def _check_step(values, kind, fstep):
    if kind not in KINDS:
        raise StepError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if not math.isfinite(fstep) or abs(fstep) >= 0.1:
        raise StepError(f"reference step {fstep} is not a small relative step")
    if kind == "phase":
        if fstep != 0:
            raise StepError("a phase step runs with the reference at its nominal frequency")
        if abs(values[0]) < 100 * RESOLUTION:
            raise StepError(f"first error {values[0] * 1e12:+.3f} ps is no phase step")
        if abs(values[-1]) > 0.8 * abs(values[0]) or np.max(np.abs(values)) > 1.5 * abs(values[0]):
            raise StepError("the phase step never decays")
    else:
        if fstep == 0:
            raise StepError("a frequency step needs a nonzero reference step")
        peak = int(np.argmax(np.abs(values)))
        if abs(values[peak]) < 100 * RESOLUTION or np.sign(values[peak]) != np.sign(fstep):
            raise StepError("the errors do not follow the reference step")
        if peak == len(values) - 1 or abs(values[-1]) > 0.9 * abs(values[peak]):
            raise StepError("the frequency step never settles back")


def identify(errors, loop, kind, fstep=0.0, parameters=PARAMETERS):
    """Scale factors of the reference loop that best reproduce a step response, and their
    standard errors; Gauss-Newton on the log of each scale, damped when a step fails.

    "offset" among the parameters also fits a settled phase error, about which the loop responds.
    """
    values = _checked(errors)
    parameters = tuple(parameters)
    known = PARAMETERS + ("offset",)
    if (not parameters or any(name not in known for name in parameters) or len(set(parameters)) != len(parameters)
            or parameters == ("offset",)):
        raise StepError(f"parameters {parameters} are not drawn once each from {', '.join(known)}")
    needed = max(MIN_CYCLES[name] for name in parameters)
    if len(values) < needed:
        raise StepError(f"{len(values)} cycles, {', '.join(parameters)} need {needed} or more")
    _check_step(values, kind, fstep)
    names = [name for name in parameters if name != "offset"]
    with_offset = "offset" in parameters

    # The offset is carried in units of the resolution, so that every unknown moves the
    # residuals by a similar amount.
    def residuals(unknowns):
        scales = dict(zip(names, np.exp(unknowns[:len(names)])))
        offset = unknowns[-1] * RESOLUTION if with_offset else 0.0
        model = offset + trajectory(scaled(loop, **scales), values[0] - offset, len(values), fstep)
        return (model[1:] - values[1:]) / RESOLUTION

    def jacobian(unknowns):
        columns = []
        for step in np.eye(len(unknowns)) * DERIVATIVE_STEP:
            columns.append((residuals(unknowns + step) - residuals(unknowns - step)) / (2 * DERIVATIVE_STEP))
        return np.column_stack(columns)

    def allowed(unknowns):
        inside = np.all(np.abs(unknowns[:len(names)]) <= math.log(SCALE_RANGE[1]))
        return inside and (not with_offset or abs(unknowns[-1] * RESOLUTION) <= OFFSET_SHARE * abs(values).max())

    # damped Gauss-Newton
    unknowns = np.zeros(len(parameters))
    current = residuals(unknowns)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(ITERATIONS):
        matrix = jacobian(unknowns)
        normal = matrix.T @ matrix
        gradient = matrix.T @ current
        accepted = False
        while damping < 1e12:
            move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial = unknowns + move
            if allowed(trial):
                trial_residuals = residuals(trial)
                trial_cost = float(trial_residuals @ trial_residuals)
                if trial_cost <= cost:
                    accepted = True
                    break
            damping *= 10
        if not accepted:
            break
        unknowns, current, cost = trial, trial_residuals, trial_cost
        damping = max(damping / 10, 1e-9)
        if np.max(np.abs(move)) < 1e-9:
            break

    # A fit that ends on its bounds has found no loop response.
    scales = np.exp(unknowns[:len(names)])
    pinned = np.any(np.abs(unknowns[:len(names)]) > 0.99 * math.log(SCALE_RANGE[1]))
    if pinned or (with_offset and abs(unknowns[-1] * RESOLUTION) > 0.99 * OFFSET_SHARE * abs(values).max()):
        raise StepError(f"the fit ran to its bounds (scales {', '.join(f'{name} {value:.3g}' for name, value in zip(names, scales))}): "
                        "no loop response in the errors")

    # standard errors
    matrix = jacobian(unknowns)
    normal = matrix.T @ matrix
    norms = np.sqrt(np.diag(normal))
    if not np.all(norms > 0) or np.linalg.cond(normal / np.outer(norms, norms)) > MAX_CORRELATION_CONDITION:
        raise StepError(f"{', '.join(parameters)} cannot be told apart in {len(values)} cycles")
    freedom = len(values) - 1 - len(parameters)
    rms = math.sqrt(cost / freedom) * RESOLUTION if freedom > 0 else 0.0
    sigma = max(rms, RESOLUTION) / RESOLUTION
    spreads = np.sqrt(np.diag(np.linalg.inv(normal))) * sigma
    return Fit(scales=dict(zip(names, map(float, scales))),
               errors=dict(zip(names, map(float, scales * spreads[:len(names)]))),
               rms=rms, cycles=len(values),
               offset=float(unknowns[-1] * RESOLUTION) if with_offset else 0.0,
               offset_error=float(spreads[-1] * RESOLUTION) if with_offset else 0.0)


# ==============================================================================
# step figure
# ==============================================================================
def parameter_errors(measured, modelled, loop, kind, fstep=0.0, parameters=PARAMETERS):
    """{parameter: % figure} of the model's trajectory against the transistor's."""
    measured, modelled = _checked(measured, "measured"), _checked(modelled, "modelled")
    if len(measured) != len(modelled):
        raise StepError(f"{len(measured)} transistor cycles beside {len(modelled)} model cycles")
    if abs(measured[0] - modelled[0]) > START_TOLERANCE:
        raise StepError(f"the runs start apart: {measured[0] * 1e12:+.2f} ps and {modelled[0] * 1e12:+.2f} ps")
    transistor = identify(measured, loop, kind, fstep, parameters)
    model = identify(modelled, loop, kind, fstep, parameters)

    figures = {}
    for name in transistor.scales:
        ratio = model.scales[name] / transistor.scales[name]
        worst = max(ratio, 1 / ratio)
        spread = worst * math.hypot(model.relative_error(name), transistor.relative_error(name))
        figures[name] = 100 * (worst - 1 + 2 * spread)
    return figures


def step_error_pct(measured, modelled, loop, kind, fstep=0.0, parameters=PARAMETERS):
    """The worst over the parameters of the model's scale against the transistor's, as the larger
    of the two ratios less one, plus two standard errors of that ratio, in %."""
    return max(parameter_errors(measured, modelled, loop, kind, fstep, parameters).values())


# ==============================================================================
# static phase
# ==============================================================================
class OutsideStarts(StepError):
    """The charge's zero lies beyond every start; estimate is where the line through the two
    nearest starts crosses zero."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def start_point(errors, charges, skip=STATIC_SKIP):
    """(phase error in s, net pump charge in C) of one short start, each the mean over the cycles
    after the first skip; errors and charges pair cycle by cycle."""
    errors, charges = _checked(errors), _checked(charges, "charges")
    if len(errors) != len(charges):
        raise StepError(f"{len(errors)} errors beside {len(charges)} charges")
    if len(errors) < skip + STATIC_CYCLES:
        raise StepError(f"{len(errors)} cycles, a start needs {skip + STATIC_CYCLES} or more")
    return float(np.mean(errors[skip:])), float(np.mean(charges[skip:]))


def balance(points):
    """(phase error in s at which the net pump charge per cycle is zero, charge slope in C/s) from
    the (phase error, charge) of two starts or more, in any order: the zero of the line through
    the two starts that bracket it. A late feedback edge draws UP charge, so the charge must rise
    with the phase error at every step; a zero beyond every start raises OutsideStarts."""
    values = np.asarray(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or len(values) < 2:
        raise StepError(f"two or more (phase, charge) starts are needed, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise StepError("a start holds a value that is not a number")
    values = values[np.argsort(values[:, 0])]
    phases, charges = values[:, 0], values[:, 1]
    if np.any(np.diff(phases) <= 0):
        raise StepError("two starts share one phase error")
    slopes = np.diff(charges) / np.diff(phases)
    if np.any(slopes <= 0):
        raise StepError("the charge does not rise with the phase error: a sign is wrong")

    def zero(k):
        return phases[k] - charges[k] / slopes[k]

    inside = np.nonzero((charges[:-1] <= 0) & (charges[1:] >= 0))[0]
    if not len(inside):
        k = 0 if charges[0] > 0 else len(slopes) - 1
        raise OutsideStarts(f"the charge is {'positive' if charges[0] > 0 else 'negative'} at every start "
                            f"({phases[0] * 1e12:+.2f} to {phases[-1] * 1e12:+.2f} ps)", zero(k))
    k = int(inside[0])
    return float(zero(k)), float(slopes[k])
