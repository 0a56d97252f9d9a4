# ==============================================================================
# fits.py: block fits from bench tables and AC responses
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """A table or response that cannot give a trustworthy fit."""


def _clean(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise FitError(f"table shapes {x.shape} and {y.shape} differ")
    if len(x) < least:
        raise FitError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the table holds a value that is not a number")
    return x, y


# ==============================================================================
# straight line
# ==============================================================================
def line(x, y, tolerance=0.02):
    """(slope, offset) of a least-squares line; a point off it by more than tolerance of the span fails."""
    x, y = _clean(x, y, 2)
    y = y.astype(float)
    if np.ptp(x) == 0:
        raise FitError("every point has the same abscissa")
    slope, offset = np.polyfit(x, y, 1)
    span = max(abs(slope) * np.ptp(x), 1e-300)
    worst = float(np.max(np.abs(y - (slope * x + offset))))
    if worst > tolerance * span:
        raise FitError(f"a point lies {100 * worst / span:.1f} % of the span off the line")
    return float(slope), float(offset)


# ==============================================================================
# threshold of an S-curve
# ==============================================================================
def threshold(x, y, level):
    """Where a monotone step through level is crossed, interpolated between the bracketing points.

    The curve must cross exactly once, in either direction.
    """
    x, y = _clean(x, y, 2)
    order = np.argsort(x)
    x, y = x[order], y[order].astype(float)
    if np.any(np.diff(x) == 0):
        raise FitError("two points share one abscissa")
    above = y > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise FitError(f"the curve never crosses {level:g}")
    if len(changes) > 1:
        raise FitError(f"the curve crosses {level:g} {len(changes)} times")
    i = int(changes[0])
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# ==============================================================================
# control swing from the op-amp's gain
# ==============================================================================
def gain_swing(vds, gains_db, drop_db=6.0):
    """(low, high, gain at Vd = 0 in dB): the control on each side where the gain has fallen drop_db.

    The levels must hold one within 10 mV of Vd = 0 and run past the drop on both sides. The drop is
    interpolated linearly between the two levels that bracket it, the first met going outward.
    """
    vds, gains = _clean(vds, gains_db, 3)
    gains = gains.astype(float)
    centre = int(np.argmin(np.abs(vds)))
    if abs(vds[centre]) > 0.01:
        raise FitError(f"no level within 10 mV of Vd = 0 (nearest {vds[centre]:g} V)")
    reference = float(gains[centre])
    target = reference - drop_db
    ends = []
    for sign in (-1, 1):
        side = [(abs(vd), gain) for k, (vd, gain) in enumerate(zip(vds, gains)) if k != centre and vd * sign > 0]
        points = [(0.0, reference)] + sorted(side)
        for (inner, inner_gain), (outer, outer_gain) in zip(points, points[1:]):
            if outer_gain < target:
                ends.append(sign * (inner + (outer - inner) * (inner_gain - target) / (inner_gain - outer_gain)))
                break
        else:
            raise FitError(f"the gain never falls {drop_db:g} dB on the {'high' if sign > 0 else 'low'} side")
    return ends[0], ends[1], reference


# ==============================================================================
# filter transimpedance
# ==============================================================================
@dataclass
class FilterFit:
    r3: float
    c2: float
    tau_p: float
    tau_o: float
    magnitude_error_pct: float
    phase_error_deg: float

    def impedance(self, frequency):
        return impedance(frequency, self.r3, self.c2, self.tau_p, self.tau_o)


def impedance(frequency, r3, c2, tau_p, tau_o):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 2 * (1 + s * r3 * c2) / (s * c2 * (1 + s * tau_p) * (1 + s * tau_o))


def filter_response(frequency, response, pole_hint):
    """Fits Vd / Ipump = 2 (1 + s r3 c2) / (s c2 (1 + s tau_p)(1 + s tau_o)) to a measured response.

    pole_hint is the expected third pole (2 C1 Rx); of the two fitted poles the nearer to it is tau_p.
    """
    f, z = _clean(frequency, response, 8)
    z = z.astype(complex)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("frequencies must be positive and rising")
    if np.any(np.abs(z) == 0):
        raise FitError("the response holds a zero")
    s = 2j * np.pi * f

    # linear start: s Z (1 + a1 s + a2 s^2) = b0 + b1 s, rows weighted to relative error
    weight = 1 / np.abs(s * z)
    columns = np.stack([np.ones_like(s), s, -s ** 2 * z, -s ** 3 * z], axis=1) * weight[:, None]
    target = s * z * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(matrix, axis=0)
    b0, b1, a1, a2 = np.linalg.lstsq(matrix / norms, vector, rcond=None)[0] / norms
    if not (b0 > 0 and b1 > 0):
        raise FitError("the response has the wrong sign for a pump current into xp")
    discriminant = a1 ** 2 - 4 * a2
    if a1 <= 0 or a2 <= 0 or discriminant < 0:
        raise FitError("the fitted filter poles are not two real poles in the left half plane")
    taus = sorted([(a1 + math.sqrt(discriminant)) / 2, (a1 - math.sqrt(discriminant)) / 2])
    start = np.log([b1 / 2, 2 / b0, max(taus[1], 1e-15), max(taus[0], 1e-15)])

    # Gauss-Newton on the log of the ratio, magnitude and phase together
    def residual(p):
        model = impedance(f, *np.exp(p))
        ratio = np.log(model / z)
        return np.concatenate([ratio.real, ratio.imag])

    p = start
    for _ in range(40):
        r = residual(p)
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = np.zeros(len(p))
            step[k] = 1e-6
            jacobian[:, k] = (residual(p + step) - r) / 1e-6
        delta = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        trial = p + delta
        scale = 1.0
        while np.sum(residual(trial) ** 2) > np.sum(r ** 2) and scale > 1e-4:
            scale /= 2
            trial = p + scale * delta
        if np.max(np.abs(trial - p)) < 1e-10:
            p = trial
            break
        p = trial
    r3, c2, first, second = (float(value) for value in np.exp(p))
    if not all(math.isfinite(value) for value in (r3, c2, first, second)):
        raise FitError("the filter fit did not converge")
    tau_p, tau_o = (first, second) if abs(math.log(first / pole_hint)) <= abs(math.log(second / pole_hint)) \
        else (second, first)
    ratio = impedance(f, r3, c2, tau_p, tau_o) / z
    return FilterFit(r3, c2, tau_p, tau_o, float(100 * np.max(np.abs(np.abs(ratio) - 1))),
                     float(np.max(np.abs(np.degrees(np.angle(ratio))))))
