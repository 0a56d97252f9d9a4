# ==============================================================================
# phase.py: per-reference-cycle phase error, edge counts and charge
# ==============================================================================
import numpy as np

from .edges import MeasureError


def _sorted(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{what} edges must be a 1-D list of finite times")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what} edges are not in increasing order")
    return times


def phase_errors(ref_edges, fb_edges):
    """(reference edge times, errors t_fb - t_ref) for every reference edge with a feedback edge within half a period."""
    ref, fb = _sorted(ref_edges, "reference"), _sorted(fb_edges, "feedback")
    if len(ref) < 2 or len(fb) < 1:
        raise MeasureError("too few edges to pair reference and feedback")
    half = np.median(np.diff(ref)) / 2
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    kept_times, kept_errors = [], []
    for time, index in zip(ref, nearest):
        candidates = [fb[index]] + ([fb[index - 1]] if len(fb) > 1 else [])
        best = min(candidates, key=lambda edge: abs(edge - time))
        if abs(best - time) < half:
            kept_times.append(time)
            kept_errors.append(best - time)
    return np.array(kept_times), np.array(kept_errors)


def last_cycles(times, values, count, what="cycles"):
    """The last count entries; fewer is an error, never a shorter window."""
    if len(values) < count:
        raise MeasureError(f"{len(values)} {what} measured, {count} needed")
    return np.asarray(times)[-count:], np.asarray(values)[-count:]


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def edge_counts(ref_edges, clock_edges):
    """Clock edges in each reference cycle [ref_k, ref_k+1)."""
    ref, clock = _sorted(ref_edges, "reference"), _sorted(clock_edges, "clock")
    if len(ref) < 2:
        raise MeasureError("two reference edges are needed to count one cycle")
    if len(clock) == 0 or clock[0] > ref[0] or clock[-1] < ref[-1]:
        raise MeasureError("the clock edges do not span the reference cycles")
    return np.diff(np.searchsorted(clock, ref))


def cycle_charge(time, current, ref_edges):
    """Charge of current in the window centred on each reference edge, one period wide.

    The PFD's pulses for a cycle straddle its reference edge, so each window holds one cycle's pulses.
    Reference edges whose window falls outside the run are left out; the result pairs with ref_edges[kept].
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("time and current must be equal arrays of finite values")
    ref = _sorted(ref_edges, "reference")
    if len(ref) < 2:
        raise MeasureError("two reference edges are needed for a window")
    half = np.median(np.diff(ref)) / 2
    accumulated = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)])
    kept = (ref - half >= time[0]) & (ref + half <= time[-1])
    centres = ref[kept]
    charge = np.interp(centres + half, time, accumulated) - np.interp(centres - half, time, accumulated)
    return centres, charge


def sign_errors(errors, charges, resolution):
    """(wrong, judged): cycles whose charge has the wrong sign for an error of at least resolution.

    A late feedback edge (positive error) must be met by positive charge. Cycles with a smaller
    error are not judged, since the pump's own mismatch sets the sign there.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or len(errors) == 0:
        raise MeasureError("errors and charges must pair one to one")
    judged = np.abs(errors) >= resolution
    wrong = judged & (np.sign(charges) != np.sign(errors))
    return int(np.sum(wrong)), int(np.sum(judged))

