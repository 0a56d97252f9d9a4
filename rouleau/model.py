# ==============================================================================
# model.py: block fits, the model's cold starts and loop figures
# ==============================================================================
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import coldstart, deck, fits, loopmodel, ngspice, params

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
THREADS = 3
REFERENCE_HZ = loopmodel.REFERENCE_HZ
RATES = {0: 7, 1: 8, 2: 9}  # nsel: N
CYCLES = 4400  # reference cycles of a cold start, 11 us

# ring rows
COARSE_CONTROLS = (-0.3, -0.15, 0.15, 0.3)
POINT_OFFSET = 0.04  # V either side of a predicted lock point
GAIN_SPAN = 0.05  # V, rows used for a local gain
RISES = 7

# filter fit
FIT_BAND = (20e3, 50e6)  # Hz
C1, R2 = 0.48e-12, 6e3  # nominal, for the pole hint only

# pfd sweep
PFD_OFFSETS = tuple(range(5, 101, 5))  # ps
PFD_REFINE = 3

PUMP_CODES = (4, 10, 16, 22, 28, 31)


# ==============================================================================
# ring rows
# ==============================================================================
RING_CONTROL = """
tran 1p {stop:.4e} 0 1p
set wr_singlescale
wrdata {name}.txt v(spine_i)
"""


def _ring_runs(context, points, periods, threads):
    """{(band, vd): Hz} for every point, each run long enough for RISES spine edges."""
    found, todo = {}, list(points)
    for attempt in range(3):
        if not todo:
            break
        runs = []
        for band, vd in todo:
            name = f"ring_b{band}_v{vd:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
            stop = (0.35e-9 + (RISES - 0.5) * periods[band, vd]) * 1.5 ** attempt
            control = RING_CONTROL.format(stop=stop, name=name)
            runs.append((name, deck.body(BENCHES / "ring_tran.sp", {"band": band, "vd": f"{vd:.4f}"}, control)))
        context.run_many(runs, threads)
        short = []
        for (band, vd), (name, _) in zip(todo, runs):
            rises = _spine_rises(context.folder / f"{name}.txt", context.vdd)
            if len(rises) < RISES:
                short.append((band, vd))
                continue
            found[band, vd] = 5 / (rises[6] - rises[1])
        todo = short
    if todo:
        raise fits.FitError(f"ring runs too short after three tries: {todo}")
    return found


def _spine_rises(path, vdd):
    from . import edges
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise fits.FitError(f"{path}: no waveform")
    return edges.crossings(data[:, 0], data[:, 1], vdd / 2, True, 0.05 * vdd)


def band_rows(context, threads):
    """Every band at Vd = 0. Bands 0, 5, 10 and 15 run first, and set the length of the others."""
    first = {(band, 0.0): 0.55e-9 for band in (0, 5, 10, 15)}
    rows = _ring_runs(context, first, first, threads)
    known = sorted((band, 1 / rows[band, 0.0]) for band, _ in rows)
    guess = {}
    for band in range(16):
        if (band, 0.0) not in rows:
            period = float(np.interp(band, [b for b, _ in known], [p for _, p in known]))
            guess[band, 0.0] = 1.1 * period
    rows.update(_ring_runs(context, guess, guess, threads))
    return rows


def kept_band(rows, target):
    """The band whose Vd = 0 frequency lies nearest the target, as the search keeps it."""
    bands = sorted({band for band, vd in rows if vd == 0.0})
    return min(bands, key=lambda band: abs(rows[band, 0.0] - target))


def curve(rows, band):
    points = sorted((vd, frequency) for (b, vd), frequency in rows.items() if b == band)
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def control_for(rows, band, target):
    """Vd for the target along the band's rows, linear between them; outside them is an error."""
    controls, values = curve(rows, band)
    if np.any(np.diff(values) <= 0):
        raise fits.FitError(f"band {band} does not rise with Vd")
    if not values[0] <= target <= values[-1]:
        raise fits.FitError(f"band {band} does not reach {target / 1e9:.3f} GHz within its rows")
    return float(np.interp(target, values, controls))


def local_gain(rows, band, vd, span=GAIN_SPAN):
    """Hz/V: least-squares slope of the band's rows within +-span of vd."""
    controls, values = curve(rows, band)
    near = np.abs(controls - vd) <= span + 1e-9
    if np.count_nonzero(near) < 2 or np.ptp(controls[near]) < 0.02:
        raise fits.FitError(f"band {band}: fewer than two rows within {1e3 * span:.0f} mV of {1e3 * vd:.1f} mV")
    slope, _ = np.polyfit(controls[near], values[near], 1)
    return float(slope)


def tuning_rows(context, threads):
    """Rows for the model: every band at Vd = 0, and the kept band of each rate across the locked
    range with runs either side of its predicted lock point."""
    rows = band_rows(context, threads)
    kept = {n: kept_band(rows, n * REFERENCE_HZ) for n in RATES.values()}

    coarse = {}
    for band in sorted(set(kept.values())):
        period = 1 / rows[band, 0.0]
        for vd in COARSE_CONTROLS:
            coarse[band, vd] = period * (1.25 if vd < 0 else 1.05)
    rows.update(_ring_runs(context, coarse, coarse, threads))

    near = {}
    for n, band in kept.items():
        point = control_for(rows, band, n * REFERENCE_HZ)
        for vd in (round(point - POINT_OFFSET, 4), round(point + POINT_OFFSET, 4)):
            if (band, vd) not in rows:
                near[band, vd] = 1.1 / (n * REFERENCE_HZ)
    rows.update(_ring_runs(context, near, near, threads))
    return rows, kept


# ==============================================================================
# block fits
# ==============================================================================
PUMP_CONTROL = """
alterparam upon=1
reset
op
let iup = (i(vxp) - i(vxn))/2
echo "i_up = $&iup"
alterparam upon=0
alterparam dnon=1
reset
op
let idn = (i(vxn) - i(vxp))/2
echo "i_dn = $&idn"
"""


def block_runs(context):
    """(name, body, includes) of every block deck but the ring's."""
    runs = [("model_filter", deck.body(BENCHES / "model_filter.sp"), ())]
    for code in PUMP_CODES:
        runs.append((f"pump_c{code}", deck.body(BENCHES / "pump_dc.sp", {"code": code}, PUMP_CONTROL), ()))
    for offset in PFD_OFFSETS:
        runs.append((f"pfd_d{offset}", deck.body(BENCHES / "pfd_tran.sp", {"dtw": offset}), ()))
    runs.append(("divider", deck.body(BENCHES / "divider_tran.sp", {"fclk": "3.2g", "n": 8}), ()))
    runs.append(("bias", deck.body(BENCHES / "bias_op.sp"), ()))
    runs.append(("pump_tran", deck.body(BENCHES / "pump_tran.sp"), ()))
    return runs


def fit_filter(context, log):
    data = np.loadtxt(context.folder / "model_filter_ac.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise fits.FitError("model_filter_ac.txt is not a table of frequency, real and imaginary parts")
    band = (data[:, 0] >= FIT_BAND[0] * 0.999) & (data[:, 0] <= FIT_BAND[1] * 1.001)
    scale = float(os.environ.get("SIGNOFF_RSCALE", 1)) * float(os.environ.get("SIGNOFF_CSCALE", 1))
    fit = fits.filter_response(data[band, 0], data[band, 1] + 1j * data[band, 2], 2 * C1 * R2 * scale)
    high, low = deck.figure(log, "vd_high_v"), deck.figure(log, "vd_low_v")
    if not low < 0 < high:
        raise fits.FitError(f"swing {low:g} to {high:g} V does not straddle 0")
    return fit, high, low


def fit_pump(logs):
    ups = [deck.figure(log, "i_up") for log in logs]
    downs = [deck.figure(log, "i_dn") for log in logs]
    up, up_offset = fits.line(PUMP_CODES, ups, tolerance=0.03)
    down, down_offset = fits.line(PUMP_CODES, downs, tolerance=0.03)
    if not (up > 0 and down > 0):
        raise fits.FitError(f"pump currents per code {up:g} and {down:g} A: a sign is wrong")
    return up, down, up_offset, down_offset


def fit_pfd(context, logs, threads):
    """(reset delay, early threshold, late threshold) in s."""
    half = context.vdd / 2
    early = {offset: deck.figure(log, "early_v") for offset, log in zip(PFD_OFFSETS, logs)}
    late = {offset: deck.figure(log, "late_v") for offset, log in zip(PFD_OFFSETS, logs)}
    reset_delay = deck.figure(logs[-1], "reset_delay_ps")

    # bisect between the bracketing offsets, both thresholds side by side
    brackets = {}
    for kind, table in (("early", early), ("late", late)):
        offsets = sorted(table)
        raised = [offset for offset in offsets if table[offset] > half]
        if not raised or raised[0] == offsets[0] or raised[-1] != offsets[-1]:
            raise fits.FitError(f"the {kind} wide flag is not raised by large offsets alone: {table}")
        high = raised[0]
        brackets[kind] = [offsets[offsets.index(high) - 1], high]
    for step in range(PFD_REFINE):
        middles = {kind: sum(bracket) / 2 for kind, bracket in brackets.items()}
        runs = [(f"pfd_{kind}_r{step}", deck.body(BENCHES / "pfd_tran.sp", {"dtw": f"{middle:.4f}"}))
                for kind, middle in middles.items()]
        results = context.run_many(runs, threads)
        for (kind, middle), log in zip(middles.items(), results):
            value = deck.figure(log, f"{kind}_v")
            (early if kind == "early" else late)[middle] = value
            brackets[kind][1 if value > half else 0] = middle
    thresholds = {}
    for kind, table in (("early", early), ("late", late)):
        low, high = brackets[kind]
        offsets = [offset for offset in sorted(table) if low <= offset <= high]
        thresholds[kind] = fits.threshold(offsets, [table[offset] for offset in offsets], half)
    return reset_delay * 1e-12, thresholds["early"] * 1e-12, thresholds["late"] * 1e-12


def block_fits(context, threads):
    runs = block_runs(context)
    logs = dict(zip((run[0] for run in runs), context.run_many(runs, threads)))
    fit, high, low = fit_filter(context, logs["model_filter"])
    up, down, up_offset, down_offset = fit_pump([logs[f"pump_c{code}"] for code in PUMP_CODES])
    reset_delay, wide_early, wide_late = fit_pfd(context, [logs[f"pfd_d{offset}"] for offset in PFD_OFFSETS],
                                                 threads)
    values = {
        "vdd": context.vdd,
        "pfd.reset_delay": reset_delay,
        "pfd.wide_early": wide_early,
        "pfd.wide_late": wide_late,
        "pump.iunit_up": up,
        "pump.iunit_dn": down,
        "pump.ton": deck.figure(logs["pump_tran"], "t_on_ps") * 1e-12,
        "filter.r3": fit.r3,
        "filter.c2": fit.c2,
        "filter.tau_p": fit.tau_p,
        "filter.tau_o": fit.tau_o,
        "filter.vd_max": high,
        "filter.vd_min": low,
        "divider.delay": deck.figure(logs["divider"], "clk_fb_ps") * 1e-12,
        "bias.settle": deck.figure(logs["bias"], "settle_ns") * 1e-9,
    }
    extra = {
        "fit_mag_error_pct": fit.magnitude_error_pct,
        "fit_phase_error_deg": fit.phase_error_deg,
        "pump_offset_up_ua": up_offset * 1e6,
        "pump_offset_dn_ua": down_offset * 1e6,
    }
    return values, extra


# ==============================================================================
# cold starts and loop figures
# ==============================================================================
def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown"
    head = done.stdout.strip() or "unknown"
    return head + ("+modified" if state.stdout.strip() else "")


def rate_figures(values, rows, n, start):
    """Loop figures of one rate at the trimmed code and the local gain at the settled control."""
    band, vd, icp = start.band, start.vd, start.icp
    gain = local_gain(rows, band, vd)
    iunit = (values["pump.iunit_up"] + values["pump.iunit_dn"]) / 2
    loop = loopmodel.Loop(icp=icp * iunit, kvco=gain, n=n, r3=values["filter.r3"], c2=values["filter.c2"],
                          tau_p=values["filter.tau_p"], tau_o=values["filter.tau_o"])
    found = loopmodel.figures(loop)
    found.update({"kvco_ghz_per_v": gain / 1e9, "icp": icp, "band": band, "vd_mv": 1e3 * vd})
    return found


def nearest_limit(values, low, high):
    """The value nearest to a limit or furthest beyond one."""
    return min(values, key=lambda value: min(value - low, high - value))


def bench(context):
    started = time.monotonic()
    values, extra = block_fits(context, THREADS)
    rows, kept = tuning_rows(context, THREADS)

    header = [f"written by bench model at corner {context.corner} on commit {commit()} (schematic)",
              "fits of the block benches through the corner's header; ring rows from ring_tran runs"]
    path = context.folder / f"{context.corner}.params"
    params.write(path, values, rows, header)

    figures = {}
    per_rate = {}
    for nsel, n in RATES.items():
        start = coldstart.run(context.folder, path, nsel, CYCLES)
        per_rate[n] = (start, rate_figures(values, rows, n, start))

    for n, (start, found) in per_rate.items():
        figures[f"lock_us_n{n}"] = start.lock_us
        for key in ("bw_mhz", "peaking_db", "ktau2_ratio", "gardner_ratio", "sampled_ratio", "pm_deg", "fu_mhz",
                    "kvco_ghz_per_v", "icp", "band", "vd_mv"):
            figures[f"{key}_n{n}"] = found[key]
        if kept[n] != start.band:
            figures[f"band_predicted_n{n}"] = kept[n]
    figures["lock_us"] = max(start.lock_us for start, _ in per_rate.values())
    figures["bw_mhz"] = nearest_limit([found["bw_mhz"] for _, found in per_rate.values()], 6, 10)
    figures["peaking_db"] = max(found["peaking_db"] for _, found in per_rate.values())
    figures["ktau2_ratio"] = max(found["ktau2_ratio"] for _, found in per_rate.values())
    gains = [found["kvco_ghz_per_v"] for _, found in per_rate.values()]
    figures["kvco_min_ghz_per_v"], figures["kvco_max_ghz_per_v"] = min(gains), max(gains)

    figures.update({f"fit_{key.replace('.', '_')}": value for key, value in values.items()})
    figures.update(extra)
    figures["model_cpu_s"] = context.cpu_seconds + coldstart.cpu_seconds()
    figures["model_wall_s"] = time.monotonic() - started
    return figures


if __name__ == "__main__":
    sys.exit(ngspice.command(bench))
