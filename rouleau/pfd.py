# ==============================================================================
# pfd.py: wide-flag thresholds from the PFD offset sweep
# ==============================================================================
import sys

import numpy as np

from . import edges, ngspice, phase, raw

SPAN = 100e-12  # s, the sweep must reach this offset early and late
STEP = 5e-12  # s, the widest gap allowed between swept offsets
TOLERANCE = 0.5e-12  # s, the measured offsets sit this close to the deck's
HYSTERESIS = 0.05  # of vdd
ENABLE = 0.82e-9  # s, the deck's en edge; the inputs' start-up edges come before it


def flags(data, vdd):
    """(offsets t_fb - t_ref in s, wide as 0 or 1) of every paired reference cycle after ENABLE.

    wide is read half a reference period after the reference edge, when both phase-test flops
    have sampled that cycle. A level inside the hysteresis band around vdd/2 is an error.
    """
    time = raw.vector(data, "time")
    level, band = vdd / 2, HYSTERESIS * vdd
    ref = edges.crossings(time, raw.vector(data, "ref"), level, True, band)
    fb = edges.crossings(time, raw.vector(data, "fb"), level, True, band)
    when, offsets = phase.phase_errors(ref[ref > ENABLE], fb[fb > ENABLE])
    if len(when) < 2:
        raise edges.MeasureError(f"{len(when)} paired reference cycles")
    reads = when + np.median(np.diff(ref)) / 2
    kept = reads <= time[-1]
    wide = np.interp(reads[kept], time, raw.vector(data, "wide"))
    if not np.all(np.isfinite(wide)):
        raise edges.MeasureError("wide holds nan or inf")
    undecided = np.abs(wide - level) < band
    if np.any(undecided):
        offset = offsets[kept][undecided][0]
        raise edges.MeasureError(f"wide reads {wide[undecided][0]:.3f} V at an offset of {offset * 1e12:+.1f} ps")
    return offsets[kept], (wide > level).astype(int)


def threshold(offsets, raised, sign):
    """The smallest offset magnitude on one side (sign -1 early, +1 late) at which wide is raised.

    The side holds the offsets of that sign and zero. It must reach SPAN in steps of at most STEP,
    and wide must stay raised at every larger offset once it has risen.
    """
    offsets, raised = np.asarray(offsets, dtype=float), np.asarray(raised)
    if offsets.shape != raised.shape or offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise edges.MeasureError("offsets and flags must be equal 1-D lists of finite values")
    if not np.all(np.isin(raised, (0, 1))):
        raise edges.MeasureError("flags must be 0 or 1")
    side = "early" if sign < 0 else "late"
    magnitude = sign * offsets
    chosen = magnitude > -TOLERANCE
    order = np.argsort(magnitude[chosen])
    magnitude, raised = magnitude[chosen][order], raised[chosen][order]
    if len(magnitude) < 2:
        raise edges.MeasureError(f"too few {side} offsets")
    if magnitude[0] > TOLERANCE or magnitude[-1] < SPAN - TOLERANCE:
        raise edges.MeasureError(f"the {side} offsets run from {magnitude[0] * 1e12:.1f} to "
                                 f"{magnitude[-1] * 1e12:.1f} ps, not 0 to {SPAN * 1e12:.0f} ps")
    gap = np.max(np.diff(magnitude))
    if gap > STEP + TOLERANCE:
        raise edges.MeasureError(f"the {side} offsets step by up to {gap * 1e12:.1f} ps")
    if not np.any(raised):
        raise edges.MeasureError(f"wide never rises up to {magnitude[-1] * 1e12:.1f} ps {side}")
    first = int(np.argmax(raised))
    if not np.all(raised[first:]):
        dropped = magnitude[first:][raised[first:] == 0][0]
        raise edges.MeasureError(f"wide rises at {magnitude[first] * 1e12:.1f} ps {side} and drops "
                                 f"again at {dropped * 1e12:.1f} ps")
    return float(magnitude[first])


def flag_at(offsets, raised, target):
    """wide at the swept offsets within TOLERANCE of target: 1 if any of them raised it."""
    offsets, raised = np.asarray(offsets, dtype=float), np.asarray(raised)
    near = np.abs(offsets - target) <= TOLERANCE
    if not np.any(near):
        raise edges.MeasureError(f"no swept offset within {TOLERANCE * 1e12:.1f} ps of {target * 1e12:+.0f} ps")
    return int(np.max(raised[near]))


def figures(offsets, raised):
    return {
        "wide_early_threshold_ps": threshold(offsets, raised, -1) * 1e12,
        "wide_late_threshold_ps": threshold(offsets, raised, +1) * 1e12,
        "wide_fb_early": flag_at(offsets, raised, -SPAN),
        "wide_fb_late": flag_at(offsets, raised, SPAN),
        "wide": flag_at(offsets, raised, 0.0),
        "sweep_cycles": len(offsets),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rouleau.pfd RAW VDD", file=sys.stderr)
        return 2
    try:
        offsets, raised = flags(raw.read(argv[0]), float(argv[1]))
        order = np.argsort(offsets, kind="stable")
        table = "\n".join(f"{offsets[index] * 1e12:+8.2f} {raised[index]}" for index in order)
        print("offset_ps wide\n" + table)
        ngspice.report(figures(offsets, raised))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
