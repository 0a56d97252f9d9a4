# ==============================================================================
# tuning.py: ring tuning curves and their local gain
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np

from . import deck, ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_tran.sp"
SPAN = 0.05  # V, half-width of the runs that give a local gain
OFFSETS = (-0.05, -0.025, 0.0, 0.025, 0.05)  # V, runs around an operating point
RECENTRE = 0.0125  # V
COVERED = 0.0125  # V, an earlier run this near a wanted control stands for it
MAX_STEP = 0.15  # V, largest move of the centre when the runs miss the target
REACH = 0.45  # V, no band is searched for beyond this control
ROUNDS = 5
RETRY_KICK = 0.03  # V, for a run whose operating point fails at the deck's own kick
HEADER = ("band", "vd", "f_ghz")


class TuningError(ValueError):
    """Runs or a table that cannot give the curve asked for."""


# ==============================================================================
# one band's curve
# ==============================================================================
class Curve:
    """Frequency against Vd through the runs of one band, by shape-preserving cubic (Fritsch and
    Carlson), so it never overshoots between runs and never reads outside them."""

    def __init__(self, points):
        if len(points) < 2:
            raise TuningError(f"a curve needs two runs or more, got {len(points)}")
        controls = np.array(sorted(points), dtype=float)
        values = np.array([points[vd] for vd in sorted(points)], dtype=float)
        if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(values))):
            raise TuningError("a run holds nan or inf")
        if np.any(np.diff(values) <= 0):
            low = int(np.argmax(np.diff(values) <= 0))
            raise TuningError(f"frequency does not rise with Vd between {controls[low]:+.4f} and {controls[low + 1]:+.4f} V")
        self.controls, self.values = controls, values
        self.slopes = _slopes(controls, values)

    def frequency(self, vd):
        k = self._interval(vd)
        x0, x1 = self.controls[k], self.controls[k + 1]
        h, t = x1 - x0, (vd - x0) / (x1 - x0)
        y0, y1, d0, d1 = self.values[k], self.values[k + 1], self.slopes[k], self.slopes[k + 1]
        return float((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * d0
                     + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * h * d1)

    def control_for(self, f_ghz):
        if not self.values[0] <= f_ghz <= self.values[-1]:
            raise TuningError(f"{f_ghz:g} GHz lies outside the runs ({self.values[0]:g} to {self.values[-1]:g} GHz)")
        k = min(int(np.searchsorted(self.values, f_ghz, side="right")) - 1, len(self.values) - 2)
        low, high = self.controls[k], self.controls[k + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(middle) < f_ghz:
                low = middle
            else:
                high = middle
        return float((low + high) / 2)

    def local_gain(self, vd, span=SPAN):
        """Least-squares slope in GHz/V of the runs within +-span of vd, never of the interpolation."""
        near = np.abs(self.controls - vd) <= span + 1e-9
        if np.count_nonzero(near) < 2:
            raise TuningError(f"fewer than two runs within {span * 1e3:g} mV of {vd:+.4f} V")
        return float(np.polyfit(self.controls[near], self.values[near], 1)[0])

    def within(self, vd):
        return self.controls[0] <= vd <= self.controls[-1]

    def _interval(self, vd):
        if not self.within(vd):
            raise TuningError(f"Vd {vd:+.4f} V lies outside the runs ({self.controls[0]:+.4f} to {self.controls[-1]:+.4f} V)")
        return min(int(np.searchsorted(self.controls, vd, side="right")) - 1, len(self.controls) - 2)


def _slopes(x, y):
    h, delta = np.diff(x), np.diff(y) / np.diff(x)
    if len(x) == 2:
        return np.full(2, delta[0])
    slopes = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slopes[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


def _end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(slope) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
        return 3 * d0
    return slope


# ==============================================================================
# ring bench runs
# ==============================================================================
def run_name(prefix, band, vd):
    return f"{prefix}_b{band}_v{vd:+.4f}"


def ring_params(band, vd, common=None):
    """The ring bench's parameters; common gives the controls' common mode in V at a Vd, and
    without it the controls sit about vdd/2."""
    params = {"band": band, "vd": f"{vd:.6f}"}
    if common is not None:
        params["cm"] = f"{common(vd):.6f}"
    return params


def ring_logs(context, runs, threads=1, printed="freq_ghz"):
    """Logs of ring bench runs (name, body), side by side.

    At fast the transient's first point fails now and then at one control and converges a few
    microvolts away ("Timestep too small" at the initial timepoint). Such a run is run once more
    with the kick at RETRY_KICK, which leaves the frequency unchanged to 1 ppm. Every other failure
    stands: a run that prints no figure named printed, or, where printed is None, whose log holds
    an error.
    """
    try:
        return context.run_many(runs, threads)
    except ngspice.SimulationError as error:
        failed = error
    logs, again = [], []
    for name, body in runs:
        path = Path(context.folder) / f"{name}.log"
        text = path.read_text(errors="replace") if path.is_file() else ""
        if re.search(r"(?i)timestep too small; initial timepoint", text):
            again.append(len(logs))
        elif printed and not re.search(rf"(?m)^\s*{printed}\s*=\s*\S", text):
            raise failed
        else:
            ngspice.check(text, 0, path)
        logs.append(text)
    retried = context.run_many([(f"{runs[k][0]}_kick", runs[k][1] + f"\n.param kick={RETRY_KICK:g}") for k in again], threads)
    for k, text in zip(again, retried):
        logs[k] = text
    return logs


def sweep(context, band, controls, threads=1, prefix="ring", common=None):
    """{vd: f_ghz} of one band, one ring bench run a control, run side by side."""
    controls = [round(float(vd), 6) for vd in controls]
    runs = [(run_name(prefix, band, vd), deck.body(DECK, ring_params(band, vd, common))) for vd in controls]
    logs = ring_logs(context, runs, threads)
    return {vd: deck.figure(log, "freq_ghz") for vd, log in zip(controls, logs)}


def operating_point(context, band, target_ghz, threads=1, start=0.0, prefix="op", runs=None, common=None):
    """(vd, gain_ghz_per_v, runs) of one band at the target: runs at OFFSETS around the best guess
    until a run below the target and one above it both lie within SPAN of its control, and the
    control lies within RECENTRE of the runs' centre. runs may hold earlier runs of the band."""
    runs = dict(runs or {})
    centre = float(start)
    for _ in range(ROUNDS):
        if abs(centre) > REACH:
            raise TuningError(f"band {band} does not reach {target_ghz:g} GHz within Vd of +-{REACH:g} V")
        wanted = [centre + offset for offset in OFFSETS]
        new = [vd for vd in wanted if not any(abs(vd - old) < COVERED for old in runs)]
        runs.update(sweep(context, band, new, threads, prefix, common))
        curve = Curve(runs)
        if not curve.values[0] <= target_ghz <= curve.values[-1]:
            centre = _step_outside(curve, target_ghz, centre)
            continue
        control = curve.control_for(target_ghz)
        if abs(control - centre) <= RECENTRE and _bracketed(runs, target_ghz, control):
            return control, curve.local_gain(control), runs
        centre = control
    raise TuningError(f"band {band}: no two runs bracket {target_ghz:g} GHz within {SPAN * 1e3:g} mV after {ROUNDS} rounds")


def _step_outside(curve, target_ghz, centre):
    end = 0 if target_ghz < curve.values[0] else -1
    gain = curve.local_gain(curve.controls[end])
    if not gain > 0:
        raise TuningError("the runs give no rising gain to step along")
    step = (target_ghz - curve.values[end]) / gain
    return float(curve.controls[end] + math.copysign(min(abs(step), MAX_STEP), step))


def _bracketed(runs, target_ghz, control):
    near = [(vd, f) for vd, f in runs.items() if abs(vd - control) <= SPAN + 1e-9]
    return any(f <= target_ghz for _, f in near) and any(f >= target_ghz for _, f in near)


# ==============================================================================
# the oscillator bench's tuning table
# ==============================================================================
def write_table(path, table):
    lines = ["band       vd      f_ghz"]
    lines += [f"{band:4d} {vd:+8.4f} {value:10.6f}" for (band, vd), value in sorted(table.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """{(band, vd): f_ghz} from a tuning table; a missing file or any line that does not parse is fatal."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path} does not exist")
    lines = [line.split("#", 1)[0].split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not lines or tuple(word.lower() for word in lines[0][1]) != HEADER:
        raise TuningError(f"{path}: the first line must read 'band vd f_ghz'")
    table = {}
    for number, words in lines[1:]:
        try:
            if len(words) != 3:
                raise ValueError
            band, vd, value = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise TuningError(f"{path}:{number}: not 'band vd f_ghz': {' '.join(words)[:80]}") from None
        if not 0 <= band <= 15 or not (math.isfinite(vd) and math.isfinite(value) and value > 0):
            raise TuningError(f"{path}:{number}: band or value out of range: {' '.join(words)}")
        if (band, vd) in table:
            raise TuningError(f"{path}:{number}: band {band} at {vd:+.4f} V given twice")
        table[band, vd] = value
    if not table:
        raise TuningError(f"{path} holds no runs")
    return table


def curves(table):
    """{band: Curve} of a table {(band, vd): f_ghz}."""
    bands = sorted({band for band, _ in table})
    return {band: Curve({vd: value for (each, vd), value in table.items() if each == band}) for band in bands}
