# ==============================================================================
# model.py: block fits, the model's cold starts and loop figures
# ==============================================================================
import concurrent.futures
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import coldstart, deck, edges, fits, loopmodel, netlist, ngspice, noise, osc, params, tuning

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
THREADS = int(os.environ.get("ROULEAU_THREADS", 3))
REFERENCE_HZ = loopmodel.REFERENCE_HZ
RATES = {0: 7, 1: 8, 2: 9}  # nsel: N
CYCLES = 4400  # reference cycles of a cold start, 11 us

# ring rows
COARSE_CONTROLS = (-0.3, -0.15, 0.15, 0.3)
POINT_OFFSET = 0.04  # V either side of a predicted lock point
POINT_ROUNDS = 2  # ring runs added about the settled controls, then the cold starts again
GAIN_SPAN = 0.05  # V, rows used for a local gain
RISES = 7

# filter fit
FIT_BAND = (20e3, 50e6)  # Hz
GAIN_DROP = 6.0  # dB, the op-amp's gain at the ends of the model's swing against Vd = 0

# one feedback cycle after two from reset, enough for the edge-to-edge delay
DIVIDER_SHORT = {"fclk": "3.2g", "n": 8, "cycles": 1, "tskip": "{trst+2*n*tclk}"}

PUMP_CODES = (4, 10, 16, 22, 28, 31)


# ==============================================================================
# ring rows
# ==============================================================================
# steps of up to 2 ps, as in the ring bench's own transient and the loop deck
RING_CONTROL = """
tran 1p {stop:.4e} 0 2p
set wr_singlescale
wrdata {name}.txt v(spine_i)
"""


def _ring_runs(context, periods, threads, common=None):
    """{(band, vd): Hz} for every point of periods {(band, vd): expected period in s}, each run long
    enough for RISES spine edges, with the controls about common(vd) as the oscillator bench has them."""
    found, todo = {}, list(periods)
    for attempt in range(3):
        if not todo:
            break
        runs = []
        for band, vd in todo:
            name = f"ring_b{band}_v{vd:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
            stop = (0.35e-9 + (RISES - 0.5) * periods[band, vd]) * 1.5 ** attempt
            control = RING_CONTROL.format(stop=stop, name=name)
            runs.append((name, deck.body(BENCHES / "ring_tran.sp", tuning.ring_params(band, vd, common), control)))
        tuning.ring_logs(context, runs, threads, printed=None)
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
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise fits.FitError(f"{path}: no waveform")
    return edges.crossings(data[:, 0], data[:, 1], vdd / 2, True, 0.05 * vdd)


def band_rows(context, threads, common=None):
    """Every band at Vd = 0. Bands 0, 5, 10 and 15 run first, and set the length of the others."""
    first = {(band, 0.0): 0.55e-9 for band in (0, 5, 10, 15)}
    rows = _ring_runs(context, first, threads, common)
    known = sorted((band, 1 / rows[band, 0.0]) for band, _ in rows)
    guess = {}
    for band in range(16):
        if (band, 0.0) not in rows:
            period = float(np.interp(band, [b for b, _ in known], [p for _, p in known]))
            guess[band, 0.0] = 1.1 * period
    rows.update(_ring_runs(context, guess, threads, common))
    return rows


SEARCH_WINDOW = 128  # reference cycles of a search window, as pll_ctrl counts them


def kept_band(rows, target):
    """The band that the controller's search keeps, from the Vd = 0 rows: the feedback edges a
    search window counts are floor(f / target x 128), the band whose count lies nearest 128 is
    kept, and of two equally near the faster. Near a tie this can differ from the band whose
    frequency lies nearest the target, because the count is rounded down."""
    bands = sorted({band for band, vd in rows if vd == 0.0})

    def rank(band):
        count = math.floor(rows[band, 0.0] / target * SEARCH_WINDOW)
        return abs(count - SEARCH_WINDOW), count < SEARCH_WINDOW

    return min(bands, key=rank)


def band_curve(rows, band):
    return tuning.Curve({vd: frequency / 1e9 for (each, vd), frequency in rows.items() if each == band})


def control_for(rows, band, target):
    return band_curve(rows, band).control_for(target / 1e9)


def local_gain(rows, band, vd, span=GAIN_SPAN):
    """Hz/V from the band's runs within +-span of vd."""
    return band_curve(rows, band).local_gain(vd, span) * 1e9


def tuning_rows(context, threads, swing, common=None):
    """Rows for the model: every band at Vd = 0, where the search runs, and at both ends of the
    op-amp's swing, so that no control the filter can reach lies outside a band's rows; and the
    kept band of each rate across the locked range with runs either side of its lock point."""
    rows = band_rows(context, threads, common)
    kept = {n: kept_band(rows, n * REFERENCE_HZ) for n in RATES.values()}

    ends = {}
    for band in range(16):
        period = 1 / rows[band, 0.0]
        for vd in swing:
            ends[band, round(vd, 4)] = period * (1.6 if vd < 0 else 1.0)
    for band in sorted(set(kept.values())):
        period = 1 / rows[band, 0.0]
        for vd in COARSE_CONTROLS:
            ends[band, vd] = period * (1.3 if vd < 0 else 1.05)
    rows.update(_ring_runs(context, ends, threads, common))

    near = {}
    for n, band in kept.items():
        point = control_for(rows, band, n * REFERENCE_HZ)
        for vd in (round(point - POINT_OFFSET, 4), round(point + POINT_OFFSET, 4)):
            if (band, vd) not in rows:
                near[band, vd] = 1.1 / (n * REFERENCE_HZ)
    rows.update(_ring_runs(context, near, threads, common))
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


PFD_DECK = """
* ------------------------------------------------------------------
* supplies, enable, reference and feedback through kit inverters
* ------------------------------------------------------------------
vsup   vdd   0  {{vdd}}
vpfd   vddp  0  {{vdd}}
ven    en    0  pwl(0 0  0.8n 0  0.82n {{vdd}})
vref   refs  0  pwl({ref})
vfb    fbs   0  pwl({fb})
xref1  0 vdd  refs  refm  INVx1_ASAP7_75t_R
xref2  0 vdd  refm  ref   INVx2_ASAP7_75t_R
xfb1   0 vdd  fbs   fbm   INVx1_ASAP7_75t_R
xfb2   0 vdd  fbm   fb    INVx2_ASAP7_75t_R

* ------------------------------------------------------------------
* detector and its pump
* ------------------------------------------------------------------
* The pump runs at code 16 with hold and force off, as in the loop, and
* its outputs return to vcm through R1 of the filter.
xdut   ref fb en up upb dn dnb wide vddp 0  pfd
cwide  wide  0  {{1f*cscale}}
vpump  vddq  0  {{vdd}}
xbias  vddq iref vbn vbp vcm vddq 0  bias
xpump  up upb dn dnb 0 0 0 vddq 0 0 0 0 iref vcm xp xn vddq 0  pump
rxp    xp    vcm  {{{r1:g}*rscale}}
rxn    xn    vcm  {{{r1:g}*rscale}}

* The operating point does not converge at the fast corner, so the run
* starts from uic with en low, which resets the latches.
.tran 0.5p {stop:.4e} uic {step}
{measures}
"""
PFD_PERIOD = 0.5e-9
PFD_FIRST = 1.5e-9
PFD_STEP = "0 1p"
PFD_RANGE = (10, 100)  # ps, bracket of both thresholds
PFD_POINTS = 3  # offsets a side in each run
PFD_ROUNDS = 3


def pfd_deck(offsets):
    """A run that tests one feedback offset in ps every other reference cycle; test k's wide level
    is w_k. Cycle 0 and every cycle between tests have no offset, so each test starts from the
    locked state: the flag's flops otherwise carry the last test into the next by a few ps."""
    edge, half = 20e-12, PFD_PERIOD / 2
    ref, fb, measures = ["0 0"], ["0 0"], []
    cycles = [0]
    for offset in offsets:
        cycles += [offset, 0]
    for k, offset in enumerate(cycles):
        t = PFD_FIRST + k * PFD_PERIOD
        f = t + offset * 1e-12
        ref.append(f"{t:.5e} 0 {t + edge:.5e} {{vdd}} {t + half:.5e} {{vdd}} {t + half + edge:.5e} 0")
        fb.append(f"{f:.5e} 0 {f + edge:.5e} {{vdd}} {f + half:.5e} {{vdd}} {f + half + edge:.5e} 0")
        if k % 2:
            measures.append(f".meas tran w_{k // 2} find v(wide) at={t + half:.5e}")
    t = PFD_FIRST
    measures += [f".meas tran up_rise when v(up)={{vdd/2}} rise=1 from={t - 0.2e-9:.4e}",
                 f".meas tran up_fall when v(up)={{vdd/2}} fall=1 from={t - 0.2e-9:.4e}",
                 f".meas tran dn_rise when v(dn)={{vdd/2}} rise=1 from={t - 0.2e-9:.4e}",
                 f".meas tran dn_fall when v(dn)={{vdd/2}} fall=1 from={t - 0.2e-9:.4e}",
                 ".meas tran reset_delay_ps param='min(up_fall-up_rise, dn_fall-dn_rise)*1e12'"]
    stop = PFD_FIRST + len(cycles) * PFD_PERIOD
    return PFD_DECK.format(ref="\n+ ".join(ref), fb="\n+ ".join(fb), stop=stop, step=PFD_STEP,
                           measures="\n".join(measures), r1=netlist.filter_values().r1)


def pfd_levels(log, offsets):
    """{offset: wide level} of a pfd_deck run, and its reset delay in ps."""
    return ({offset: deck.figure(log, f"w_{k}") for k, offset in enumerate(offsets)},
            deck.figure(log, "reset_delay_ps"))


def pfd_tests(brackets):
    """Whole-ps offsets that split each side's bracket into PFD_POINTS + 1 parts, early ones negative.

    Fractional offsets put pwl corners so close to the reference edges that the run aborts on a
    time step too small."""
    tests = []
    for sign, (low, high) in zip((-1, 1), brackets):
        points = {round(low + (high - low) * k / (PFD_POINTS + 1)) for k in range(1, PFD_POINTS + 1)}
        tests += [sign * point for point in sorted(points) if low < point < high]
    return tests


def fit_pfd(context, threads):
    """(reset delay, early threshold, late threshold) in s; each round narrows both brackets."""
    half = context.vdd / 2
    brackets = [list(PFD_RANGE), list(PFD_RANGE)]
    levels = {}
    reset_delay = None
    for round_ in range(PFD_ROUNDS):
        tests = pfd_tests(brackets)
        if not tests:
            break
        # each side in a deck of its own, the two side by side
        sides = [(kind, [test for test in tests if test * sign > 0]) for kind, sign in (("early", -1), ("late", 1))]
        sides = [(kind, side) for kind, side in sides if side]
        logs = context.run_many([(f"pfd_r{round_}_{kind}", pfd_deck(side)) for kind, side in sides], threads)
        found = {}
        for (_, side), log in zip(sides, logs):
            side_levels, delay = pfd_levels(log, side)
            found.update(side_levels)
            reset_delay = delay if reset_delay is None else reset_delay
        levels.update(found)
        for side, sign in enumerate((-1, 1)):
            for offset in sorted(abs(test) for test in tests if test * sign > 0):
                if found[sign * offset] > half:
                    brackets[side][1] = min(brackets[side][1], offset)
                else:
                    brackets[side][0] = max(brackets[side][0], offset)
    thresholds = []
    for side, sign in enumerate((-1, 1)):
        side_levels = {abs(offset): value for offset, value in levels.items() if offset * sign > 0}
        offsets = sorted(side_levels)
        try:
            thresholds.append(fits.threshold(offsets, [side_levels[offset] for offset in offsets], half))
        except fits.FitError as error:
            kind = "early" if sign < 0 else "late"
            raise fits.FitError(f"the {kind} wide flag: {error} over {side_levels}") from None
    return reset_delay * 1e-12, thresholds[0] * 1e-12, thresholds[1] * 1e-12


def block_runs(context):
    """(name, body, includes) of every block deck but the ring's."""
    runs = [("model_filter", deck.body(BENCHES / "model_filter.sp"), ()),
            ("filter_swing", deck.body(BENCHES / "filter_swing.sp"), ())]
    for code in PUMP_CODES:
        runs.append((f"pump_c{code}", deck.body(BENCHES / "pump_dc.sp", {"code": code}, PUMP_CONTROL), ()))
    runs.append(("divider", deck.body(BENCHES / "divider_tran.sp", DIVIDER_SHORT), ()))
    runs.append(("bias", deck.body(BENCHES / "bias_op.sp"), ()))
    runs.append(("pump_tran", deck.body(BENCHES / "pump_tran.sp", control=PULSE_CONTROL), ()))
    return runs


def fit_filter(context, log, swing_log):
    """The transimpedance fit, the model's swing where the op-amp's gain has fallen GAIN_DROP from
    Vd = 0, and figures of the swing's source: the gain at Vd = 0 and the op-amp's hard rail."""
    data = np.loadtxt(context.folder / "model_filter_ac.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise fits.FitError("model_filter_ac.txt is not a table of frequency, real and imaginary parts")
    band = (data[:, 0] >= FIT_BAND[0] * 0.999) & (data[:, 0] <= FIT_BAND[1] * 1.001)
    scale = float(os.environ.get("SIGNOFF_RSCALE", 1)) * float(os.environ.get("SIGNOFF_CSCALE", 1))
    fit = fits.filter_response(data[band, 0], data[band, 1] + 1j * data[band, 2],
                               netlist.filter_values().third_pole * scale)

    rail_high, rail_low = deck.figure(log, "vd_high_v"), deck.figure(log, "vd_low_v")
    count = int(deck.figure(swing_log, "levels"))
    vds = [deck.figure(swing_log, f"level_vd_{k}") for k in range(count)]
    gains = [deck.figure(swing_log, f"level_db_{k}") for k in range(count)]
    low, high, gain_db = fits.gain_swing(vds, gains, GAIN_DROP)
    if not rail_low < low < 0 < high < rail_high:
        raise fits.FitError(f"swing {low:g} to {high:g} V does not lie within the rails {rail_low:g} to {rail_high:g} V")

    # The swing is cut to the 0.1 mV grid of the ring rows, inward, so that the clipped control
    # lies exactly on the end rows and never beyond them.
    swing = {"high": math.floor(high * 1e4) / 1e4, "low": math.ceil(low * 1e4) / 1e4, "gain_db": gain_db,
             "rail_high": rail_high, "rail_low": rail_low}
    return fit, swing


def fit_pump(logs):
    ups = [deck.figure(log, "i_up") for log in logs]
    downs = [deck.figure(log, "i_dn") for log in logs]
    up, up_offset = fits.line(PUMP_CODES, ups, tolerance=0.03)
    down, down_offset = fits.line(PUMP_CODES, downs, tolerance=0.03)
    if not (up > 0 and down > 0):
        raise fits.FitError(f"pump currents per code {up:g} and {down:g} A: a sign is wrong")
    return up, down, up_offset, down_offset


PULSE_CONTROL = """
tran 1p 17.8n 0 1p
let idiff = (i(vqp) - i(vqn))/2
let half = v(dvdd)[0]/2
meas tran q40 integ idiff from=1.7n to=5.7n
meas tran q100 integ idiff from=13.7n to=17.7n
meas tran ur40 when v(up)=$&half rise=1 from=1.5n
meas tran uf40 when v(up)=$&half fall=1 from=1.5n
meas tran ur100 when v(up)=$&half rise=1 from=13.5n
meas tran uf100 when v(up)=$&half fall=1 from=13.5n
let w40 = uf40 - ur40
let w100 = uf100 - ur100
echo "w40 = $&w40"
echo "w100 = $&w100"
echo "q40 = $&q40"
echo "q100 = $&q100"
"""


def fit_turn_on(log):
    """Switch turn-on in s: where the charge of the 40 and 100 ps UP pulses extrapolates to zero."""
    widths = [deck.figure(log, "w40"), deck.figure(log, "w100")]
    charges = [deck.figure(log, "q40"), deck.figure(log, "q100")]
    slope, offset = fits.line(widths, charges)
    if not slope > 0:
        raise fits.FitError(f"UP pulse charge falls with width ({charges})")
    return -offset / slope


def block_values(context, logs):
    """Fitted values of every block but the PFD, and the fits' own figures, from the logs of
    block_runs by run name."""
    fit, swing = fit_filter(context, logs["model_filter"], logs["filter_swing"])
    up, down, up_offset, down_offset = fit_pump([logs[f"pump_c{code}"] for code in PUMP_CODES])
    values = {
        "vdd": context.vdd,
        "pump.iunit_up": up,
        "pump.iunit_dn": down,
        "pump.offset_up": up_offset,
        "pump.offset_dn": down_offset,
        "pump.ton": fit_turn_on(logs["pump_tran"]),
        "filter.r3": fit.r3,
        "filter.c2": fit.c2,
        "filter.tau_p": fit.tau_p,
        "filter.tau_o": fit.tau_o,
        "filter.vd_max": swing["high"],
        "filter.vd_min": swing["low"],
        "divider.delay": deck.figure(logs["divider"], "clk_fb_ps") * 1e-12,
        "bias.settle": deck.figure(logs["bias"], "settle_ns") * 1e-9,
    }
    extra = {
        "fit_mag_error_pct": fit.magnitude_error_pct,
        "fit_phase_error_deg": fit.phase_error_deg,
        "filter_gain_db": swing["gain_db"],
        "filter_rail_high_v": swing["rail_high"],
        "filter_rail_low_v": swing["rail_low"],
    }
    return values, extra


def pfd_values(context, threads):
    reset_delay, wide_early, wide_late = fit_pfd(context, threads)
    return {"pfd.reset_delay": reset_delay, "pfd.wide_early": wide_early, "pfd.wide_late": wide_late}


def block_fits(context, threads):
    """(values, extra) of every block. The PFD's rounds, one after another, run beside the other
    block runs."""
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        pfd = pool.submit(pfd_values, context, threads)
        runs = block_runs(context)
        logs = dict(zip((run[0] for run in runs), context.run_many(runs, threads)))
        values, extra = block_values(context, logs)
        values.update(pfd.result())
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


def pump_current(values, code):
    """A, the mean of the source and sink currents at one code, each the fitted line through the codes."""
    up = code * values["pump.iunit_up"] + values["pump.offset_up"]
    down = code * values["pump.iunit_dn"] + values["pump.offset_dn"]
    return (up + down) / 2


def rate_figures(values, rows, n, start):
    """Loop figures of one rate at the trimmed code and the local gain at the settled control."""
    band, vd, icp = start.band, start.vd, start.icp
    gain = local_gain(rows, band, vd)
    loop = loopmodel.Loop(icp=pump_current(values, icp), kvco=gain, n=n, r3=values["filter.r3"], c2=values["filter.c2"],
                          tau_p=values["filter.tau_p"], tau_o=values["filter.tau_o"])
    found = loopmodel.figures(loop)
    found.update({"kvco_ghz_per_v": gain / 1e9, "icp": icp, "band": band, "vd_mv": 1e3 * vd})
    return found


def nearest_limit(values, low, high):
    """The value nearest to a limit or furthest beyond one."""
    return min(values, key=lambda value: min(value - low, high - value))


def cold_starts(folder, path):
    return {n: coldstart.run(folder, path, nsel, CYCLES) for nsel, n in RATES.items()}


def point_runs(rows, starts):
    """{(band, vd): expected period} of the ring runs either side of each settled control that has
    fewer than two runs within GAIN_SPAN in its band."""
    near = {}
    for n, start in starts.items():
        close = [vd for band, vd in rows if band == start.band and abs(vd - start.vd) <= GAIN_SPAN + 1e-9]
        if len(close) < 2:
            for vd in (round(start.vd - POINT_OFFSET, 4), round(start.vd + POINT_OFFSET, 4)):
                if (start.band, vd) not in rows:
                    near[start.band, vd] = 1.1 / (n * REFERENCE_HZ)
    return near


def loop_figures(folder, path, values, rows, starts=None):
    """Cold start and loop figures at each rate from one parameter file; gives (figures, per rate)."""
    figures = {}
    per_rate = {}
    starts = cold_starts(folder, path) if starts is None else starts
    for n, start in starts.items():
        per_rate[n] = (start, rate_figures(values, rows, n, start))

    for n, (start, found) in per_rate.items():
        figures[f"lock_us_n{n}"] = start.lock_us
        figures[f"trim_difference_n{n}"] = start.figures["difference"]
        for key in ("bw_mhz", "peaking_db", "ktau2_ratio", "gardner_ratio", "paper_ratio", "sampled_ratio", "pm_deg",
                    "fu_mhz", "kvco_ghz_per_v", "icp", "band", "vd_mv"):
            figures[f"{key}_n{n}"] = found[key]
    figures["lock_us"] = max(start.lock_us for start, _ in per_rate.values())
    figures["bw_mhz"] = nearest_limit([found["bw_mhz"] for _, found in per_rate.values()], 6, 10)
    figures["peaking_db"] = max(found["peaking_db"] for _, found in per_rate.values())
    figures["ktau2_ratio"] = max(found["ktau2_ratio"] for _, found in per_rate.values())
    figures["paper_ratio"] = max(found["paper_ratio"] for _, found in per_rate.values())
    gains = [found["kvco_ghz_per_v"] for _, found in per_rate.values()]
    figures["kvco_min_ghz_per_v"], figures["kvco_max_ghz_per_v"] = min(gains), max(gains)
    return figures, per_rate


def case_file(argv):
    """Loop figures from a committed parameter file, with no fits."""
    if len(argv) < 2:
        print("usage: python3 -m rouleau.model case PARAMS OUT [--iunit-up-scale=X] [--iunit-dn-scale=X]",
              file=sys.stderr)
        return 2
    source, folder = Path(argv[0]), Path(argv[1])
    scales = {"pump.iunit_up": 1.0, "pump.iunit_dn": 1.0}
    for option in argv[2:]:
        name, _, value = option.partition("=")
        key = {"--iunit-up-scale": "pump.iunit_up", "--iunit-dn-scale": "pump.iunit_dn"}.get(name)
        if key is None:
            print(f"error: unknown option {option}", file=sys.stderr)
            return 2
        scales[key] = float(value)

    # A pump mismatch runs on a scaled copy in the run folder, never on the case file.
    folder.mkdir(parents=True, exist_ok=True)
    values, rows = params.read(source)
    path = source
    if any(scale != 1.0 for scale in scales.values()):
        values.update({key: values[key] * scale for key, scale in scales.items()})
        path = folder / source.name
        params.write(path, values, rows, [f"Copy of {source.name} with the pump's unit currents scaled "
                                          f"(up {scales['pump.iunit_up']}, dn {scales['pump.iunit_dn']}), "
                                          f"written by rouleau/model.py on commit {commit()}; do not edit."])
    try:
        figures, _ = loop_figures(folder, path, values, rows)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["cold_start_cpu_s"] = coldstart.cpu_seconds()
    ngspice.report(figures, sys.stdout)
    return 0


def bench(context):
    started, source = time.monotonic(), commit()
    values, extra = block_fits(context, THREADS)
    common = osc.common_mode(context)
    rows, kept = tuning_rows(context, THREADS, (values["filter.vd_min"], values["filter.vd_max"]), common)

    header = [f"Generated by bench model (rouleau/model.py), written at corner {context.corner} on commit {source} "
              "(schematic); do not edit.",
              "Block fits through the corner's header, ring rows from short ring_tran runs."]
    path = context.folder / f"{context.corner}.params"
    params.write(path, values, rows, header)

    # The search can settle in a band beside the predicted one, whose rows then lie far from its
    # control. Runs either side of that control are added and the cold starts repeated with them.
    starts = cold_starts(context.folder, path)
    for _ in range(POINT_ROUNDS):
        near = point_runs(rows, starts)
        if not near:
            break
        rows.update(_ring_runs(context, near, THREADS, common))
        params.write(path, values, rows, header)
        starts = cold_starts(context.folder, path)
    figures, per_rate = loop_figures(context.folder, path, values, rows, starts)
    for n, (start, _) in per_rate.items():
        if kept[n] != start.band:
            figures[f"band_predicted_n{n}"] = kept[n]

    start = per_rate[noise.RATE][0]
    figures.update(noise.budget(context, values, start, pump_current(values, start.icp),
                                local_gain(rows, start.band, start.vd), common, THREADS))

    figures.update({f"fit_{key.replace('.', '_')}": value for key, value in values.items()})
    figures.update(extra)
    # The block runs and the PFD's rounds overlap, so CPU is read over every child at once.
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["model_wall_s"] = time.monotonic() - started
    return figures


if __name__ == "__main__":
    if sys.argv[1:2] == ["case"]:
        sys.exit(case_file(sys.argv[2:]))
    sys.exit(ngspice.command(bench))
