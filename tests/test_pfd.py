# ==============================================================================
# test_pfd.py: wide-flag thresholds on synthetic sweeps
# ==============================================================================
import numpy as np
import pytest

from rouleau import pfd
from rouleau.edges import MeasureError

VDD = 0.7
PERIOD = 1e-9
EDGE = 20e-12
STEP = 0.5e-12


def offsets_of(span=100, step=5):
    return np.arange(-span, span + step / 2, step) * 1e-12


def pattern(offsets, early, late):
    """wide raised at or beyond early ps early and late ps late."""
    return ((offsets <= -early * 1e-12 + 1e-15) | (offsets >= late * 1e-12 - 1e-15)).astype(int)


def ramp(time, start):
    return np.clip((time - start) / EDGE, 0, 1)


def sweep(offsets, raised, level=None):
    """ref, fb and wide of a sweep: one cycle an offset, wide set 150 ps after each reference edge.

    Both inputs and wide also pulse together at start-up, before the PFD is enabled.
    """
    count = len(offsets)
    time = np.arange(0, (count + 2.5) * PERIOD, STEP)
    glitch = ramp(time, 0.1e-9) - ramp(time, 0.3e-9)
    ref, fb, wide = glitch.copy(), glitch.copy(), glitch.copy()
    for cycle, (offset, flag) in enumerate(zip(offsets, raised)):
        start = 1.5e-9 + cycle * PERIOD
        ref += ramp(time, start) - ramp(time, start + PERIOD / 2)
        fb += ramp(time, start + offset) - ramp(time, start + offset + PERIOD / 2)
        inside = (time >= start + 150e-12) & (time < start + PERIOD + 150e-12)
        wide[inside] = flag if level is None else level
    return {"time": time, "v(ref)": VDD * ref, "v(fb)": VDD * fb, "v(wide)": VDD * wide}


@pytest.mark.parametrize("early, late", [(30, 45), (45, 30)])
def test_known_thresholds_in_both_orders(early, late):
    offsets = offsets_of()
    found, raised = pfd.flags(sweep(offsets, pattern(offsets, early, late)), VDD)
    assert np.max(np.abs(found - offsets)) < 0.05e-12
    figures = pfd.figures(found, raised)
    assert figures["wide_early_threshold_ps"] == pytest.approx(early, abs=0.05)
    assert figures["wide_late_threshold_ps"] == pytest.approx(late, abs=0.05)
    assert (figures["wide_fb_early"], figures["wide"], figures["wide_fb_late"]) == (1, 0, 1)
    assert figures["sweep_cycles"] == 41


def test_threshold_on_plain_lists():
    offsets = offsets_of(step=2.5)
    raised = pattern(offsets, 20, 50)
    assert pfd.threshold(offsets, raised, -1) == pytest.approx(20e-12)
    assert pfd.threshold(offsets, raised, +1) == pytest.approx(50e-12)
    # raised in lock reads zero on both sides
    assert pfd.threshold(offsets, np.ones_like(raised), -1) == pytest.approx(0.0)


@pytest.mark.parametrize("broken", ["no wide", "mid-level wide", "nan ref"])
def test_missing_or_garbled_waveforms_fail(broken):
    offsets = offsets_of()
    data = sweep(offsets, pattern(offsets, 30, 30))
    if broken == "no wide":
        del data["v(wide)"]
    elif broken == "mid-level wide":
        data = sweep(offsets, pattern(offsets, 30, 30), level=0.5)
    else:
        data["v(ref)"][1000] = np.nan
    with pytest.raises(MeasureError):
        pfd.flags(data, VDD)


@pytest.mark.parametrize("offsets, raised", [
    (offsets_of(span=50), pattern(offsets_of(span=50), 30, 30)),     # short reach
    (offsets_of(step=10), pattern(offsets_of(step=10), 30, 30)),     # coarse steps
    (offsets_of(), np.zeros(41, dtype=int)),                          # never raised
    (offsets_of(), np.where(np.abs(offsets_of() + 70e-12) < 1e-15, 0, pattern(offsets_of(), 30, 30))),  # a gap
    (offsets_of(), np.full(41, 2)),                                   # not a flag
    (offsets_of()[:-1], pattern(offsets_of(), 30, 30)),               # lengths differ
])
def test_bad_sweeps_fail(offsets, raised):
    with pytest.raises(MeasureError):
        pfd.figures(offsets, raised)


def test_missing_reference_points_fail():
    offsets = offsets_of() + 2e-12
    with pytest.raises(MeasureError):
        pfd.flag_at(offsets, pattern(offsets, 30, 30), 0.0)


def outward(span=100, step=5):
    return np.arange(0, span + step / 2, step) * 1e-12


def test_late_then_early_sweep_from_lock():
    offsets = np.concatenate([outward(), -outward()])
    found, raised = pfd.flags(sweep(offsets, pattern(offsets, 30, 45)), VDD)
    assert np.max(np.abs(found - offsets)) < 0.05e-12
    figures = pfd.figures(found, raised)
    assert figures["wide_early_threshold_ps"] == pytest.approx(30, abs=0.05)
    assert figures["wide_late_threshold_ps"] == pytest.approx(45, abs=0.05)
    assert (figures["wide_fb_early"], figures["wide"], figures["wide_fb_late"]) == (1, 0, 1)
    assert figures["sweep_cycles"] == 42


def test_aligned_cycle_raised_in_either_sweep_reads_wide():
    offsets = np.concatenate([outward(), -outward()])
    raised = pattern(offsets, 30, 30)
    raised[21] = 1  # the early sweep's aligned cycle
    assert pfd.flag_at(offsets, raised, 0.0) == 1
