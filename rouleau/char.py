# ==============================================================================
# char.py: loop filter figures of merit under current pulses
# ==============================================================================
import concurrent.futures
import math
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import deck, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "char.sp"
TABLE = "char.txt"
COLUMNS = 4  # time, fst, slw, vcm

# Pump code 8, which the trim forces, lies under the largest current at every corner, so the
# pulse figures are read in the op-amp's linear range.
CURRENT = 5e-6  # A
EDGE = 20e-12  # s
START = 5e-9  # s, first pulse
# The common-mode error is the outputs' common mode moved from its level before the pulses, in %
# of vcm, the common mode that eq. (1) holds constant. The standing offset from vcm is printed
# apart (cm_offset_mv).
CM_LIMIT = 0.5  # %

# The paper reads follow and settle off a plot. Its own 1 ns pulse, which it counts as followed,
# reaches 92 % of its jump through its 0.4 ns C1 time constant, so a band of 5 % of the full step
# (Delta Vj + Delta Vc) serves for both.
BAND = 0.05

# largest current: C2 shorted by preset, a staircase of pulses in each run
STAIR_START = 30e-9  # preset closes at 1 ns
STAIR_HIGH = 60e-9
STAIR_PERIOD = 100e-9
STAIR_PULSES = 12
COARSE = (3e-6, 3e-6)  # first current, step
FINE_STEP = 0.25e-6
READ = 2e-9  # s, window read at the end of a level

# pulse and period: one long pulse, then one pulse of the shortest width
LONG_PULSE = 80e-9
SETTLE_SPAN = 150e-9

# symmetry, as the paper's own run
TRAIN_PULSES = 120
TRAIN_WIDTH = 2e-9
TRAIN_PERIOD = 4e-9
TRAIN_TAIL = 100e-9

# hold, as the paper's own run
HOLD_WIDTH = 10e-9
HOLD_SETTLE = 100e-9  # after the pulse, where the initial value is read
HOLD_AT = 50e-6  # after the pulse starts

Network = namedtuple("Network", "r2 r3 c1 c2")


class CharError(ValueError):
    """A waveform or a set of runs that gives no figure."""


# ==============================================================================
# waveforms
# ==============================================================================
def read_table(path, columns=COLUMNS):
    """(time, fst, slw, vcm) arrays from the table char.sp writes; a missing, short or garbled
    table is fatal."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise CharError(f"{path}:{number}: {len(words)} columns, {columns} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
    if len(rows) < 10:
        raise CharError(f"{path} holds {len(rows)} points, too few")
    data = np.array(rows)
    check_waveform(data[:, 0], *data[:, 1:].T)
    return tuple(data.T)


def check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 10:
        raise CharError("a waveform needs ten points or more")
    for value in values:
        if np.shape(value) != time.shape:
            raise CharError("a waveform needs a value at every time")
        if not np.all(np.isfinite(value)):
            raise CharError("a waveform holds nan or inf")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise CharError("time does not rise through the waveform")


def window_mean(time, values, begin, end):
    """Time average of values from begin to end, which the waveform must cover."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not (time[0] <= begin < end <= time[-1] * (1 + 1e-12)):
        raise CharError(f"the waveform ({time[0]:g} to {time[-1]:g} s) does not cover {begin:g} to {end:g} s")
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (end - begin))


# ==============================================================================
# the paper's figures
# ==============================================================================
def time_constant(network):
    """s, the C1 pole's time constant 2 C1 R2 under a current drive, where R1 stands in series with
    the source and drops out."""
    return 2 * network.c1 * network.r2


def jump(current, network):
    """V at one output, the proportional step Delta Vj of eq. (3) with the drive a current."""
    return current * (network.r3 - time_constant(network) / network.c2)


def ramp(current, network, width):
    """V at one output, the integrated step Delta Vc of eq. (4) for a pulse of that width."""
    return current * width / network.c2


def full_step(current, network, width):
    """V at one output, where a pulse of that width ends: Delta Vj + Delta Vc."""
    return jump(current, network) + ramp(current, network, width)


def last_outside(time, error, allowed, begin, end):
    """The time from which |error| stays within allowed through end, the crossing read linearly
    between samples; error and allowed are arrays on time."""
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise CharError(f"fewer than five points from {begin:g} to {end:g} s")
    margin = np.abs(np.asarray(error, dtype=float)[inside]) - np.asarray(allowed, dtype=float)[inside]
    times = time[inside]
    if margin[-1] > 0:
        raise CharError(f"the output is still outside its band at {times[-1]:g} s")
    outside = np.nonzero(margin > 0)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    share = margin[last] / (margin[last] - margin[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def follow_width(time, excursion, start, stop, current, network, band=BAND):
    """s, the shortest pulse whose output reaches its full step, within band of it, before the
    pulse ends. excursion is one output's move from its level before a pulse that runs from start
    to stop; since the output cannot see a pulse's end ahead of it, the long pulse's waveform at t
    is that of a pulse ending at t."""
    time = np.asarray(time, dtype=float)
    width = np.clip(time - start, 0, None)
    full = full_step(current, network, width)
    error = np.asarray(excursion, dtype=float) - full
    return last_outside(time, error, band * full, start, stop) - start


def settle_period(time, excursion, start, width, current, network, band=BAND):
    """s, from the pulse's start, after which the output stays within band of the pulse's full step
    about its settled move Delta Vc, through the waveform's end."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(excursion, dtype=float) - ramp(current, network, width)
    allowed = np.full(time.shape, band * full_step(current, network, width))
    return last_outside(time, error, allowed, start + width, time[-1]) - start


def stair_errors(time, fst, slw, vcm, start, high, period, count, read=READ):
    """% of vcm, the output common mode's move at the end of each pulse from its level at the end
    of the low time before it."""
    common = (np.asarray(fst, dtype=float) + np.asarray(slw, dtype=float)) / 2
    errors = []
    for number in range(count):
        rise = start + number * period
        before = window_mean(time, common, rise - read, rise)
        during = window_mean(time, common, rise + high - read, rise + high)
        reference = window_mean(time, vcm, rise + high - read, rise + high)
        errors.append(100 * (during - before) / reference)
    return errors


def largest_within(points, limit=CM_LIMIT):
    """The largest current such that every tested current up to it keeps |error| within limit,
    from [(current, error %)] in any order."""
    points = sorted(points)
    if not points:
        raise CharError("no current was tested")
    if abs(points[0][1]) > limit:
        raise CharError(f"the smallest current, {points[0][0]:g} A, already moves the common mode "
                        f"{points[0][1]:+.3f} %")
    for (current, _), (_, error) in zip(points, points[1:]):
        if abs(error) > limit:
            return current
    raise CharError(f"no current up to {points[-1][0]:g} A moves the common mode past {limit:g} %")


def relative_move(before, after):
    """% of the level before."""
    if not (math.isfinite(before) and math.isfinite(after)) or before == 0:
        raise CharError(f"no relative move from {before!r} to {after!r}")
    return 100 * (after - before) / before


# ==============================================================================
# runs
# ==============================================================================
def simulate(context, name, params):
    """(time, fst, slw, vcm) and the instance's network of one run of char.sp."""
    place = context.child(name)
    log = place.run("char", deck.body(DECK, params))
    network = Network(*(deck.figure(log, key) for key in ("r2_ohm", "r3_ohm", "c1_f", "c2_f")))
    if min(network) <= 0:
        raise CharError(f"{name}: the filter's values read {network}")
    return read_table(place.folder / TABLE), network


def pulses(first, width, period=None, count=1, current=CURRENT, step=0.0, tstop=None, tmax=0.5e-9, **more):
    params = {"iamp": f"{current:.6g}", "istep": f"{step:.6g}", "edge": f"{EDGE:.6g}", "tup": f"{first:.6g}",
              "wup": f"{width:.6g}", "pup": f"{(period or 2 * width):.6g}", "nup": count,
              "tstop": f"{tstop:.6g}", "tmax": f"{tmax:.6g}"}
    params.update(more)
    return params


def stair(context, name, first_current, step):
    stop = STAIR_START + STAIR_PULSES * STAIR_PERIOD
    (time, fst, slw, vcm), _ = simulate(context, name, pulses(
        STAIR_START, STAIR_HIGH, STAIR_PERIOD, STAIR_PULSES, first_current, step, stop, preset=1))
    errors = stair_errors(time, fst, slw, vcm, STAIR_START, STAIR_HIGH, STAIR_PERIOD, STAIR_PULSES)
    return [(first_current + number * step, error) for number, error in enumerate(errors)]


def largest_current(context):
    coarse = stair(context, "current_coarse", *COARSE)
    low = largest_within(coarse)
    fine = stair(context, "current_fine", low + FINE_STEP, FINE_STEP)
    points = coarse + fine
    for current, error in sorted(points):
        print(f"current {current * 1e6:6.2f} uA  common mode {error:+.4f} %")
    return {"max_pump_ua": largest_within(points) * 1e6}


def excursions(time, fst, slw, start):
    """The moves of fst and slw from their levels at start, each signed to rise with UP."""
    fst0, slw0 = np.interp(start, time, fst), np.interp(start, time, slw)
    return {"fst": np.asarray(fst) - fst0, "slw": slw0 - np.asarray(slw)}


def pulse_and_period(context):
    # The long pulse outlasts the run, so its falling edge stays out of the reading.
    rise = START + EDGE / 2
    (time, fst, slw, vcm), network = simulate(context, "pulse_long", pulses(
        START, LONG_PULSE + 1e-9, 4 * LONG_PULSE, 1, tstop=START + LONG_PULSE))
    moves = excursions(time, fst, slw, START)
    widths = {side: follow_width(time, move, rise, START + LONG_PULSE, CURRENT, network)
              for side, move in moves.items()}
    width = max(widths.values())

    (time, fst, slw, vcm), network = simulate(context, "pulse_settle", pulses(
        START, width, 4 * (width + SETTLE_SPAN), 1, tstop=START + width + SETTLE_SPAN))
    moves = excursions(time, fst, slw, START)
    periods = {side: settle_period(time, move, rise, width, CURRENT, network) for side, move in moves.items()}
    return {"min_pulse_ps": width * 1e12, "min_period_ps": max(periods.values()) * 1e12,
            "tau1_ns": time_constant(network) * 1e9,
            "jump_mv": jump(CURRENT, network) * 1e3,
            "min_pulse_fst_ps": widths["fst"] * 1e12, "min_pulse_slw_ps": widths["slw"] * 1e12,
            "min_period_fst_ps": periods["fst"] * 1e12, "min_period_slw_ps": periods["slw"] * 1e12}


def train_figures(time, fst, slw, vcm, start, down, stop, gap):
    """Symmetry and common-mode figures of a run of UP pulses from start and as many DN pulses from
    down, read before start, in the gap before down, and over the last READ before stop."""
    time, fst, slw, vcm = (np.asarray(values, dtype=float) for values in (time, fst, slw, vcm))
    common = (fst + slw) / 2
    fst0, slw0 = window_mean(time, fst, start - READ, start), window_mean(time, slw, start - READ, start)
    cm0 = window_mean(time, common, start - READ, start)
    cm_up = window_mean(time, common, down - gap, down)
    vcm_up = window_mean(time, vcm, down - gap, down)
    fst_end, slw_end = window_mean(time, fst, stop - READ, stop), window_mean(time, slw, stop - READ, stop)
    moves = {"fst": relative_move(fst0, fst_end), "slw": relative_move(slw0, slw_end)}
    return {"symmetry_pct": max(abs(move) for move in moves.values()),
            "symmetry_fst_pct": moves["fst"], "symmetry_slw_pct": moves["slw"],
            "symmetry_vd_mv": ((fst_end - slw_end) - (fst0 - slw0)) * 1e3,
            "cm_error_pct": abs(100 * (cm_up - cm0) / vcm_up),
            "cm_offset_mv": (cm0 - window_mean(time, vcm, start - READ, start)) * 1e3,
            "train_vd_mv": (window_mean(time, fst - slw, down - gap, down) - (fst0 - slw0)) * 1e3}


def symmetry(context):
    down = START + TRAIN_PULSES * TRAIN_PERIOD
    stop = down + TRAIN_PULSES * TRAIN_PERIOD + TRAIN_TAIL
    params = pulses(START, TRAIN_WIDTH, TRAIN_PERIOD, TRAIN_PULSES, tstop=stop, tmax=0.25e-9,
                    tdn=f"{down:.6g}", wdn=f"{TRAIN_WIDTH:.6g}", pdn=f"{TRAIN_PERIOD:.6g}", ndn=TRAIN_PULSES)
    (time, fst, slw, vcm), _ = simulate(context, "symmetry", params)
    return train_figures(time, fst, slw, vcm, START, down, stop, (TRAIN_PERIOD - TRAIN_WIDTH) / 2)


def hold_figures(time, fst, slw, begin, end):
    """% of each output's level at begin, its move by end, and the worse of the two."""
    check_waveform(time, fst, slw)
    if not time[0] <= begin < end <= time[-1]:
        raise CharError(f"the waveform ({time[0]:g} to {time[-1]:g} s) does not cover {begin:g} to {end:g} s")
    figures = {}
    for side, values in (("fst", fst), ("slw", slw)):
        first, last = np.interp(begin, time, values), np.interp(end, time, values)
        figures[f"hold_{side}_pct"] = relative_move(first, last)
        figures[f"hold_{side}_mv"] = (last - first) * 1e3
    figures["hold_50us_pct"] = max(abs(figures["hold_fst_pct"]), abs(figures["hold_slw_pct"]))
    return figures


def hold(context):
    stop = START + HOLD_AT
    (time, fst, slw, vcm), _ = simulate(context, "hold", pulses(
        START, HOLD_WIDTH, 2 * HOLD_AT, 1, tstop=stop, tmax=20e-9))
    return hold_figures(time, fst, slw, START + HOLD_WIDTH + HOLD_SETTLE, stop)


def bench(context):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parts = (largest_current, pulse_and_period, symmetry, hold)
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        futures = [pool.submit(part, context) for part in parts]
        concurrent.futures.wait(futures)
    figures = {}
    for future in futures:
        figures.update(future.result())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures


if __name__ == "__main__":
    sys.exit(ngspice.command(bench))
