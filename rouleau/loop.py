# ==============================================================================
# loop.py: closed-loop figures from one transient
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

from . import deck, edges, ngspice, osc, phase, raw, tuning
from .raw import vector

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop.sp"
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
RATIO = 8
REFERENCE = 400e6  # Hz, as the deck's fref
TARGET = RATIO * REFERENCE  # Hz
DEFAULT_CODE = 16  # the pump's code before trim
SOURCE_MIDPOINT = 5e-12  # s, from a pulse source's delay to the middle of its 10 ps edge
FREE_DELAY = 1e-9  # s, the reference source's delay in the free runs
PHASE_START = 100e-12  # s, the reference leads the first settled feedback edge by this
SETTLED_CYCLE = 0.01  # a settled feedback cycle is within 1 % of the reference period
ENABLE = 20e-12  # s, the deck's PFD enable when no feedback edge comes ahead of the reference
EARLIEST = 100e-12  # s, the first reference edge comes no sooner, after the PFD enable at ENABLE
REFERENCE_CYCLES = 40
CALIBRATION = {"runs": 6, "stop": 6e-9, "window": 3.5e-9, "tolerance": 5e-5}
MAX_STEP = 2e-12  # s, with WIRE on every node; the ring's period is about 156 steps

# Every node of a loop run carries 50 aF to ground as a convergence aid, on top of the wire loads of
# the local nets. Without it, steps above 1 ps stopped the run with "Timestep too small" at the
# nearly bare stack nodes of the PFD and the divider, and inside the kit's reference inverters,
# which carry no wire load of their own. With it, the operating point fails at fast, so each run
# takes its start from a 1 ps run without the load.
WIRE = ".option cshunt=5e-17"

LOCK_CYCLES = 20
COUNT_CYCLES = 10
SIGN_RESOLUTION = 1e-12  # s; smaller errors are left to the pump's mismatch
# clk is the I spine, and ipump is the pump's differential current into the filter, positive for UP
VECTORS = ("time", "ref", "fb", "clk", "ipump", "isupply")


def analyse(data, ratio, vdd, hysteresis=0.05, lock_cycles=LOCK_CYCLES):
    """Figures of the run in data ({vector: array}), with feedback ratio N and supply vdd. With
    lock_cycles None, the lock error and power over the last cycles are left out (short runs)."""
    data = {name: vector(data, name) for name in VECTORS}
    time = data["time"]
    level, band = vdd / 2, hysteresis * vdd
    ref = edges.crossings(time, data["ref"], level, True, band)
    fb = edges.crossings(time, data["fb"], level, True, band)
    clock = edges.crossings(time, data["clk"], level, True, band)
    when, errors = phase.phase_errors(ref, fb)

    # cycles that start before the ring's first edge or end after its last are not counted
    counted = ref[(ref >= clock[0]) & (ref <= clock[-1])] if len(clock) else ref
    counts = phase.edge_counts(counted, clock)
    _, last_counts = phase.last_cycles(counted[:-1], counts, COUNT_CYCLES, "counted reference cycles")

    centres, charges = phase.cycle_charge(time, data["ipump"], when)
    paired = np.isin(when, centres)
    _, last_errors = phase.last_cycles(when[paired], errors[paired], COUNT_CYCLES, "cycles with charge")
    _, last_charges = phase.last_cycles(centres, charges, COUNT_CYCLES, "cycles with charge")
    wrong, judged = phase.sign_errors(last_errors, last_charges, SIGN_RESOLUTION)

    figures = {
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "count_error": int(np.max(np.abs(last_counts - ratio))),
        "sign_error": wrong if judged else float("nan"),
        "sign_judged": judged,
        "cycles": len(errors),
    }
    if lock_cycles:
        _, lock_errors = phase.last_cycles(when, errors, lock_cycles, "paired reference cycles")
        start, stop = when[-lock_cycles], when[-1]
        figures["lock_error_ps"] = abs(phase.worst(lock_errors)) * 1e12
        figures["power_mw"] = vdd * edges.average(time, data["isupply"], start, stop) * 1e3
    return figures


# ==============================================================================
# the transistor run
# ==============================================================================
SAVED = ("let ref = v(ref)\nlet fb = v(fb)\nlet clk = v(clki)\n"
         "let ipump = (@r.xpll.xfilt.r1p[i] - @r.xpll.xfilt.r1n[i]) / 2\n"
         "let isupply = -i(vsup)\n"
         "let vd = v(xpll.fst) - v(xpll.slw)\n"
         "write {file} ref fb clk ipump isupply vd")
SAVE_LINES = ".save v(ref) v(fb) v(clki) i(vsup) @r.xpll.xfilt.r1p[i] @r.xpll.xfilt.r1n[i] v(xpll.fst) v(xpll.slw)"


def transient(stop):
    """The transient line of a loop run: 1 ps output points, steps up to MAX_STEP."""
    return f"tran 1p {stop:g} 0 {MAX_STEP:g}\n"


def node_sets(state):
    """.nodeset lines for every circuit node of a run's first point; device-internal nodes and
    branch currents are left out."""
    lines = []
    for key, values in state.items():
        name = key[2:-1] if key.lower().startswith("v(") else key
        if key == "time" or key.lower().startswith("i(") or "#" in name:
            continue
        lines.append(f".nodeset v({name})={float(values[0]):.9g}")
    if not lines:
        raise edges.MeasureError("the start run holds no node voltage")
    return "\n".join(lines)


class LoopRuns:
    """Transients of the loop deck at one corner, with WIRE on every node.

    Each run starts with a 1 ps run of the same deck without WIRE, whose first point becomes the
    node sets of the loaded run. That start run in turn takes the node sets of the one before, since
    the unloaded operating point also fails now and then at fast from a cold guess.
    """

    def __init__(self, context):
        self.context, self.sets = context, None

    def run(self, name, params, stop, extra=()):
        """extra maps more vectors to write ({name: expression}); each expression is saved too."""
        start = f"{name}_start"
        body = deck.body(DECK, params, f"tran 1p 1p 0 1p\nwrite {start}.raw all")
        try:
            self.context.run(start, body + ("\n" + self.sets if self.sets else ""))
        except ngspice.SimulationError:
            if not self.sets:
                raise
            # The last start's node sets can also lead the operating point astray (typical, the
            # closed run after two free runs, at a kit reference inverter), so the start is run
            # once more from the cold guess.
            self.context.run(start, body)
        self.sets = node_sets(raw.read(self.context.folder / f"{start}.raw"))
        lets = "".join(f"let {each} = {expression}\n" for each, expression in dict(extra).items())
        written = "".join(f" {each}" for each in dict(extra))
        saved = "".join(f" {expression}" for expression in dict(extra).values())
        control = transient(stop) + lets + SAVED.format(file=f"{name}.raw") + written
        body = deck.body(DECK, params, control)
        self.context.run(name, "\n".join([body, WIRE, self.sets, SAVE_LINES + saved]))
        return raw.read(self.context.folder / f"{name}.raw")


def fit_oscillator(context):
    """Band, control and local gain for the target, from the ring bench at this corner: a binary
    search over the bands at Vd = 0, the two bracketing bands at every osc.CONTROLS, then runs
    within 50 mV of the control in the band whose control lies nearest 0 V."""
    table, low, high = {}, 0, 15
    target = TARGET / 1e9

    def run(band, controls):
        missing = [vd for vd in controls if (band, vd) not in table]
        table.update({(band, vd): value for vd, value in tuning.sweep(context, band, missing, osc.THREADS, "fit").items()})

    while high - low > 1:
        middle = (low + high) // 2
        run(middle, [0.0])
        if table[middle, 0.0] >= target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        run(band, osc.CONTROLS)
    point = osc.lock_point(context, table, target, "fit")
    if point is None:
        raise edges.MeasureError(f"neither band {low} nor {high} reaches {target:g} GHz within Vd of -0.3 to 0.3 V")
    band, vd, gain = point
    return band, vd, gain * 1e9


def free_run(runs, band, code, vd, name):
    """The whole loop with the PFD held off from control vd, the pump at code: (frequency, control,
    feedback edges, reference delay) as free_run_figures reads them."""
    stop = CALIBRATION["stop"]
    params = {"band": band, "code": code, "vd0": f"{vd:.6f}", "pfd_on": 0, "tref": f"{FREE_DELAY:g}"}
    data = runs.run(name, params, stop)
    return free_run_figures(data, runs.context.vdd, stop, name)


def free_run_figures(data, vdd, stop, name="free run"):
    """The ring's frequency over the last CALIBRATION window of a free run, the control Vd averaged
    over the same clock cycles, the feedback edges, and the delay from the reference source to the
    PFD's input.

    The control is read in the window rather than taken from the run's start, because the filter
    leaves its start state within the first nanosecond (3.7 mV lower in band 1 at slow).
    """
    time, level, hysteresis = vector(data, "time"), vdd / 2, 0.05 * vdd
    clock = edges.crossings(time, vector(data, "clk"), level, True, hysteresis)
    counted = clock[clock >= stop - CALIBRATION["window"]]
    frequency = edges.frequency(counted)
    control = edges.average(time, vector(data, "vd"), counted[0], counted[-1])
    fb = edges.crossings(time, vector(data, "fb"), level, True, hysteresis)
    ref = edges.crossings(time, vector(data, "ref"), level, True, hysteresis)
    if len(fb) < 2 or len(ref) == 0:
        raise edges.MeasureError(f"{name}: too few feedback or reference edges in the free run")
    return frequency, control, fb, ref[0] - (FREE_DELAY + SOURCE_MIDPOINT)


def first_reference(fb, period=1 / REFERENCE, lead=PHASE_START):
    """(first reference edge at the PFD, PFD enable time) of a closed run whose free run gave the
    feedback edges fb.

    The reference leads the first settled feedback edge by lead, less whole periods down to
    EARLIEST. A settled edge opens a run of feedback cycles, to the free run's end, each within
    SETTLED_CYCLE of the period, so the start follows the divider and ring as measured. Feedback
    edges ahead of the first reference edge reach a PFD still held by its enable, which rises
    midway between the last of them and that reference edge. A reference edge within half a period
    of such an edge moves a period later, so that the enable has room on both sides.
    """
    fb = np.sort(np.asarray(fb, dtype=float))
    if len(fb) < 2:
        raise edges.MeasureError("too few feedback edges in the free run to find its settled cycles")
    steady = np.abs(np.diff(fb) / period - 1) < SETTLED_CYCLE
    if not steady[-1]:
        raise edges.MeasureError(f"the free run's last feedback cycle ({(fb[-1] - fb[-2]) * 1e12:.0f} ps) "
                                 "is not within the settled tolerance of the reference period")
    unsettled = np.flatnonzero(~steady)
    settled = fb[unsettled[-1] + 1 if len(unsettled) else 0]

    aligned = settled - lead
    first = aligned - np.floor((aligned - EARLIEST) / period) * period
    ahead = fb[fb < first]
    if len(ahead) and first - ahead[-1] < period / 2:
        first += period
        ahead = fb[fb < first]
    enable = (ahead[-1] + first) / 2 if len(ahead) else ENABLE
    return first, max(enable, ENABLE)


def calibrate(runs, band, code, vd, gain):
    """Move the start control until the ring in the loop runs at the target, the pump at code:
    (start control, window control, relative error, feedback edges, reference delay, frequency) of
    the best free run.

    The first step uses the oscillator bench's gain; later steps use the gain seen between the
    window controls of the last two runs, since the ring inside the loop carries other loads and
    ripple on its control. A step moves the start control, the only one the deck sets.
    """
    points, best = [], None
    for attempt in range(CALIBRATION["runs"]):
        frequency, control, fb, ref_delay = free_run(runs, band, code, vd, f"free{attempt}")
        error = frequency / TARGET - 1
        print(f"free run {attempt}: vd {control * 1e3:.3f} mV, {frequency / 1e9:.6f} GHz, error {error * 1e6:.1f} ppm, "
              f"started at {vd * 1e3:.3f} mV")
        points.append((control, frequency))
        if best is None or abs(error) < abs(best[2]):
            best = (vd, control, error, fb, ref_delay, frequency)
        if abs(error) < CALIBRATION["tolerance"]:
            break
        if len(points) > 1 and points[-1][0] != points[-2][0]:
            seen = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            gain = seen if seen > 0 else gain
        vd += (TARGET - frequency) / gain
    return best


def transistor_run(context, band, code, vd, gain, cycles, name="loop"):
    """The whole transistor loop from calibrated frequency lock with a PHASE_START error, the pump
    at code: (figures, data, free-run frequency in Hz). Runs of under LOCK_CYCLES give no lock
    error or power."""
    runs = LoopRuns(context)
    vd, control, error, fb, ref_delay, frequency = calibrate(runs, band, code, vd, gain)
    first, enable = first_reference(fb)
    tref = first - ref_delay - SOURCE_MIDPOINT
    stop = first + (cycles + 0.6) / REFERENCE
    params = {"band": band, "code": code, "vd0": f"{vd:.6f}", "pfd_on": 1, "tref": f"{tref:.6e}",
              "ten": f"{enable:.6e}"}
    data = runs.run(name, params, stop)
    figures = analyse(data, RATIO, context.vdd, lock_cycles=LOCK_CYCLES if cycles >= LOCK_CYCLES else None)
    figures.update({"band": band, "icp": code, "vd0_mv": vd * 1e3, "vd_free_mv": control * 1e3,
                    "calibration_ppm": error * 1e6,
                    "steps": len(data["time"])})
    return figures, data, frequency


def whole(context, cycles=REFERENCE_CYCLES):
    from .model import commit

    print(f"run: bench loop_whole at corner {context.corner} on commit {commit()} (schematic)")
    band, vd, gain = fit_oscillator(context)
    print(f"oscillator fit: band {band}, vd {vd * 1e3:.2f} mV, kvco {gain / 1e9:.3f} GHz/V")

    # pump code of the model's cold start at N = 8 from the corner's committed case file
    from .coldstart import trimmed_code
    params_path = CASES / f"{context.corner}.params"
    trim = trimmed_code(context.folder, params_path, nsel=1)
    print(f"trim with {params_path.name}: code {trim.icp} in band {trim.band}, read at cycle {trim.cycle} "
          "of the model's cold start")
    figures, data, _ = transistor_run(context, band, trim.icp, vd, gain, cycles)
    figures.update({"fit_vd_mv": vd * 1e3, "kvco_fit_ghz_per_v": gain / 1e9, "loop_steps": figures.pop("steps"),
                    "bench_cpu_s": context.cpu_seconds})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["whole"]:
            ngspice.report(whole(ngspice.Context.from_environment()))
        elif len(argv) == 4 and argv[0] == "analyse":
            ngspice.report(analyse(raw.read(argv[1]), int(argv[2]), float(argv[3])))
        else:
            print("usage: python3 -m rouleau.loop whole | analyse RAW N VDD", file=sys.stderr)
            return 2
    except (ValueError, raw.RawError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
