# ==============================================================================
# power.py: supply power by block in lock at 3.2 GHz
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import coldstart, edges, loop, model, ngspice, params, phase, raw
from .raw import vector

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "pll.sp"
CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")
TARGET = loop.TARGET
REFERENCE = loop.REFERENCE

# block: its instances in the loop top
BLOCKS = (
    ("ring",    ("xring",)),
    ("spine",   ("xbufi", "xbufq")),
    ("dummies", ("xdum1", "xdum3", "xdum4", "xdum5", "xdum6", "xdum7")),
    ("divider", ("xdiv",)),
    ("pfd",     ("xpfd",)),
    ("pump",    ("xpump",)),
    ("filter",  ("xfilt",)),
    ("bias",    ("xbias",)),
)
LABELS = {
    "ring":    "ring",
    "spine":   "spine buffers (I and Q)",
    "dummies": "phase dummy buffers",
    "divider": "divider",
    "pfd":     "PFD",
    "pump":    "pump",
    "filter":  "filter (op-amp)",
    "bias":    "bias",
}

CALIBRATION_RUNS = 3
CALIBRATION_TOLERANCE = 3e-4  # relative frequency error of a free run
SETTLE_CYCLES = 2  # reference cycles in lock ahead of the window
MEASURE_CYCLES = 4  # reference cycles averaged
LOCK_ERROR = 20e-12  # s, largest phase error in the window
BENCH_CELLS = ["pfd", "pump", "opamp", "ring", "divider", "bias", "clkbuf", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


class PowerError(ValueError):
    """A top that cannot be split, or a run or log that gives no power."""


# ==============================================================================
# loop top with one supply branch per block
# ==============================================================================
def _ports(line):
    return line.split("$", 1)[0].split()


def split_top(text, blocks=BLOCKS):
    """(netlist, {instance: ammeter}) of the loop top in text with each instance's vdd on a node
    of its own, fed from vdd through a 0 V source. Every instance must belong to one of blocks and
    take vdd on exactly one port, and no other element of the top may touch vdd, so the ammeters
    carry the whole supply of the blocks."""
    wanted = {instance for _, instances in blocks for instance in instances}
    lines, found, inside, seen = [], {}, False, False
    for line in text.split("\n"):
        words = _ports(line)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "pll":
            inside = seen = True
        elif inside and keyword.startswith(".ends"):
            lines += [f"Vsupply_{instance}  vdd  vdd_{instance}  0" for instance in found]
            lines.append(line)
            inside = False
            continue
        elif inside and keyword and keyword[0] not in "*+.":
            nodes = [word.lower() for word in words[1:-1]]
            if keyword[0] == "x":
                if keyword not in wanted:
                    raise PowerError(f"instance {words[0]} of the loop top belongs to no block")
                if nodes.count("vdd") != 1:
                    raise PowerError(f"instance {words[0]} takes vdd on {nodes.count('vdd')} ports, not one")
                found[keyword] = f"vsupply_{keyword}"
                renamed = [f"vdd_{keyword}" if word.lower() == "vdd" else word for word in words[1:-1]]
                line = " ".join([words[0]] + renamed + [words[-1]])
            elif "vdd" in nodes:
                raise PowerError(f"{words[0]} of the loop top touches vdd outside a block")
        lines.append(line)
    if not seen:
        raise PowerError("no subcircuit pll in the loop top")
    missing = sorted(wanted - set(found))
    if missing:
        raise PowerError(f"the loop top has no instance {', '.join(missing)}")
    return "\n".join(lines), found


def currents(found):
    """{vector name: expression} of each ammeter's current, as the loop deck's runs write them."""
    return {f"isupply_{instance}": f"i(v.xpll.{ammeter})" for instance, ammeter in found.items()}


# ==============================================================================
# lock state
# ==============================================================================
def lock_state(folder, corner, band=None, code=None, vd=None):
    """(band, code, control, local gain in Hz/V, how it was chosen) for N = 8 at the corner, from
    its committed parameter file: the band the controller's search keeps, the control at which that
    band's ring rows give the target, and the pump code of the model's cold start after trim.
    band, code and vd given here take the place of the file's."""
    path = CASES / f"{corner}.params"
    _, rows = params.read(path)
    how = []
    if band is None:
        band = model.kept_band(rows, TARGET)
        how.append(f"band {band} kept by the search on {path.name}")
    else:
        how.append(f"band {band} given")
    if code is None:
        trim = coldstart.trimmed_code(folder, path, nsel=1)
        if trim.band != band:
            raise PowerError(f"the model's cold start with {path.name} kept band {trim.band}, not {band}; "
                             "give the code as well")
        code = trim.icp
        how.append(f"code {code} from the model's trim")
    else:
        how.append(f"code {code} given")
    if vd is None:
        vd = model.control_for(rows, band, TARGET)
        how.append(f"control {vd * 1e3:+.2f} mV from the ring rows")
    else:
        how.append(f"control {vd * 1e3:+.2f} mV given")
    return band, code, vd, model.local_gain(rows, band, vd), ", ".join(how)


def calibrate(runs, band, code, vd, gain):
    """Free runs from control vd until the ring in the loop runs within CALIBRATION_TOLERANCE of
    the target: (start control, window control, relative error, feedback edges, reference delay)."""
    best, last = None, None
    for attempt in range(CALIBRATION_RUNS):
        frequency, control, fb, ref_delay = loop.free_run(runs, band, code, vd, f"free{attempt}")
        error = frequency / TARGET - 1
        print(f"free run {attempt}: started at {vd * 1e3:+.3f} mV, vd {control * 1e3:+.3f} mV, "
              f"{frequency / 1e9:.6f} GHz, error {error * 1e6:+.1f} ppm")
        if best is None or abs(error) < abs(best[2]):
            best = (vd, control, error, fb, ref_delay)
        if abs(error) < CALIBRATION_TOLERANCE:
            break
        if last is not None and control != last[0]:
            seen = (frequency - last[1]) / (control - last[0])
            gain = seen if seen > 0 else gain
        last = (control, frequency)
        vd += (TARGET - frequency) / gain
    return best


# ==============================================================================
# measurement
# ==============================================================================
def analyse(data, vdd, instances, blocks=BLOCKS, cycles=MEASURE_CYCLES):
    """Figures of a locked run: each block's supply power averaged over the last cycles reference
    cycles, their sum, the loop supply's total and the rest of it, in uW, beside the phase errors,
    edge counts, ring frequency and control over the same window."""
    time = vector(data, "time")
    level, hysteresis = vdd / 2, 0.05 * vdd
    ref = edges.crossings(time, vector(data, "ref"), level, True, hysteresis)
    fb = edges.crossings(time, vector(data, "fb"), level, True, hysteresis)
    clock = edges.crossings(time, vector(data, "clk"), level, True, hysteresis)
    when, errors = phase.phase_errors(ref, fb)
    window, window_errors = phase.last_cycles(when, errors, cycles + 1, "paired reference cycles")
    if not np.all(np.isclose(np.diff(window), 1 / REFERENCE, rtol=0.01)):
        raise edges.MeasureError("the window's reference cycles are not consecutive")
    start, stop = window[0], window[-1]
    worst = phase.worst(window_errors)
    if abs(worst) > LOCK_ERROR:
        raise edges.MeasureError(f"phase error {worst * 1e12:+.1f} ps in the window; the loop is not in lock")
    counts = phase.edge_counts(window, clock)

    figures = {}
    for block, members in blocks:
        missing = [each for each in members if each not in instances]
        if missing:
            raise PowerError(f"block {block} has no ammeter on {', '.join(missing)}")
        amps = sum(edges.average(time, vector(data, f"isupply_{each}"), start, stop) for each in members)
        figures[f"power_{block}_uw"] = vdd * amps * 1e6
    blocks_sum = sum(figures.values())
    total = vdd * edges.average(time, vector(data, "isupply"), start, stop) * 1e6
    figures.update({"power_sum_uw": blocks_sum, "power_total_uw": total, "power_rest_uw": total - blocks_sum})
    for block, _ in blocks:
        if not figures[f"power_{block}_uw"] > 0:
            raise edges.MeasureError(f"block {block} draws {figures[f'power_{block}_uw']:.3g} uW from its supply")
    inside = clock[(clock >= start) & (clock <= stop)]
    figures.update({"freq_ghz": edges.frequency(inside) / 1e9,
                    "vd_mv": edges.average(time, vector(data, "vd"), start, stop) * 1e3,
                    "phase_worst_ps": worst * 1e12, "phase_mean_ps": float(np.mean(window_errors)) * 1e12,
                    "count_min": int(counts.min()), "count_max": int(counts.max()),
                    "window_ns": (stop - start) * 1e9})
    if counts.min() != loop.RATIO or counts.max() != loop.RATIO:
        raise edges.MeasureError(f"{counts.min()} to {counts.max()} clock edges a reference cycle, not {loop.RATIO}")
    return figures


def bench(context, band=None, code=None, vd=None):
    from .model import commit

    print(f"run: bench power at corner {context.corner} on commit {commit()} (schematic)")
    text, found = split_top(TOP.read_text())
    split = context.folder / "pll_split.sp"
    split.write_text(text)
    context.substitutes[TOP.resolve()] = split
    band, code, vd, gain, how = lock_state(context.folder, context.corner, band, code, vd)
    print(f"lock state: {how}; local gain {gain / 1e9:.3f} GHz/V")

    runs = loop.LoopRuns(context)
    start, control, error, fb, ref_delay = calibrate(runs, band, code, vd, gain)
    if abs(error) > CALIBRATION_TOLERANCE:
        print(f"the best free run is {error * 1e6:+.1f} ppm from the target; the loop takes up the rest")
    first, enable = loop.first_reference(fb, lead=0.0)
    tref = first - ref_delay - loop.SOURCE_MIDPOINT
    stop = first + (SETTLE_CYCLES + MEASURE_CYCLES + 0.6) / REFERENCE
    settings = {"band": band, "code": code, "vd0": f"{start:.6f}", "pfd_on": 1, "tref": f"{tref:.6e}",
                "ten": f"{enable:.6e}"}
    data = runs.run("lock", settings, stop, currents(found))

    figures = {"band": band, "icp": code, "vd0_mv": start * 1e3, "calibration_ppm": error * 1e6}
    figures.update(analyse(data, context.vdd, found))
    figures.update({"steps": len(vector(data, "time")), "power_cpu_s": context.cpu_seconds})
    for block, _ in BLOCKS:
        print(f"{LABELS[block]:<40} {figures[f'power_{block}_uw']:9.2f} uW")
    print(f"{'sum of blocks':<40} {figures['power_sum_uw']:9.2f} uW")
    print(f"{'loop supply':<40} {figures['power_total_uw']:9.2f} uW")
    return figures


# ==============================================================================
# record
# ==============================================================================
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan"
ROWS = [f"power_{block}_uw" for block, _ in BLOCKS] + ["power_sum_uw", "power_total_uw", "power_rest_uw"]
STATE = ("band", "icp", "vd_mv", "freq_ghz", "phase_worst_ps", "power_cpu_s")


def read_log(path):
    """(commit, {figure: value}) of a bench log: the commit of its run line and its 'name = number'
    lines. A missing log or run line, an error line, a figure line that does not parse, or a row
    or state figure left out is fatal."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} does not exist")
    found, commit = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if re.match(r"(?i)^\s*error\b", line):
            raise PowerError(f"{path}:{number}: {line.strip()[:160]}")
        run = re.match(r"^run: bench power at corner \w+ on commit (\S+)", line)
        if run:
            commit = run[1]
            continue
        match = re.match(r"^\s*([a-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise PowerError(f"{path}:{number}: figure {match[1]} is not a number: {match[2][:40]!r}")
        found[match[1]] = float(match[2])
    if commit is None:
        raise PowerError(f"{path}: no run line naming the commit")
    missing = [name for name in ROWS + list(STATE) if name not in found]
    if missing:
        raise PowerError(f"{path}: no figure {', '.join(missing)}")
    return commit, found


def table(results, commits):
    """The record's text from {corner: figures or an error text} and the runs' commits."""
    commit = ", ".join(sorted(set(commits))) or "none"
    lines = [f"# Generated by make power (rouleau/power.py) on commit {commit} (schematic): the whole transistor loop "
             "deck of bench loop, N = 8, 400 MHz reference, in lock at 3.2 GHz, with each block instance of the "
             "loop top on its own supply branch.",
             f"# Each figure is the supply power averaged over {MEASURE_CYCLES} reference cycles after "
             f"{SETTLE_CYCLES} in lock, in uW; 'rest' is the loop supply less the blocks (ties and wire loads).",
             "# Each spine carries the deck's 400 fF times cscale and the divider's clock input; the buffers' inputs "
             "load the ring. The reference's input inverters have a supply of their own, outside the loop supply.",
             ""]
    width = max(len(label) for label in LABELS.values())
    lines.append(f"{'block':<{width}}  " + "  ".join(f"{corner:>9}" for corner in CORNERS))

    def cell(corner, name, form="{:9.2f}"):
        value = results.get(corner)
        return f"{'failed':>9}" if not isinstance(value, dict) else form.format(value[name])

    names = [(LABELS[block], f"power_{block}_uw") for block, _ in BLOCKS]
    names += [("sum of blocks", "power_sum_uw"), ("loop supply", "power_total_uw"), ("rest", "power_rest_uw")]
    for label, name in names:
        lines.append(f"{label:<{width}}  " + "  ".join(cell(corner, name) for corner in CORNERS))
    lines.append("")
    lines.append(f"{'band':<{width}}  " + "  ".join(cell(corner, "band", "{:9.0f}") for corner in CORNERS))
    lines.append(f"{'pump code':<{width}}  " + "  ".join(cell(corner, "icp", "{:9.0f}") for corner in CORNERS))
    lines.append(f"{'control (mV)':<{width}}  " + "  ".join(cell(corner, "vd_mv", "{:+9.2f}") for corner in CORNERS))
    lines.append(f"{'ring (GHz)':<{width}}  " + "  ".join(cell(corner, "freq_ghz", "{:9.5f}") for corner in CORNERS))
    lines.append(f"{'worst phase error (ps)':<{width}}  "
                 + "  ".join(cell(corner, "phase_worst_ps", "{:+9.2f}") for corner in CORNERS))
    lines.append(f"{'bench CPU (s)':<{width}}  " + "  ".join(cell(corner, "power_cpu_s", "{:9.0f}") for corner in CORNERS))
    failed = [f"# {corner}: {value}" for corner, value in results.items() if not isinstance(value, dict)]
    return "\n".join(lines + ([""] + failed if failed else [])) + "\n"


def record(out, logs):
    """Writes the record from {corner: log path}; returns the number of corners that failed."""
    results, commits = {}, []
    for corner in CORNERS:
        try:
            if corner not in logs:
                raise PowerError("not run")
            commit, results[corner] = read_log(logs[corner])
            commits.append(commit)
        except PowerError as error:
            results[corner] = str(error)
    Path(out).write_text(table(results, commits))
    return sum(not isinstance(value, dict) for value in results.values())


# ==============================================================================
# make power: a configuration that adds the bench to the sign-off one
# ==============================================================================
def config_text(base="signoff/pll.toml"):
    return "\n".join([
        "# Generated by rouleau/power.py for make power; not a sign-off configuration.",
        f'include = "{base}"',
        "",
        "[[bench]]",
        'name = "power"',
        'command = "python3 -m rouleau.power bench"',
        f"cell = [{', '.join(repr(each).replace(chr(39), chr(34)) for each in BENCH_CELLS)}]",
        "minutes = 30",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rouleau.power")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="one corner under signoff sim")
    run.add_argument("--band", type=int)
    run.add_argument("--code", type=int)
    run.add_argument("--vd", type=float, help="start control in V")
    setup = commands.add_parser("config", help="write the configuration that make power runs")
    setup.add_argument("path")
    write = commands.add_parser("record", help="write the record from the corners' bench logs")
    write.add_argument("out")
    write.add_argument("logs", nargs="+", help="CORNER=LOG")
    args = parser.parse_args(argv)

    if args.command == "config":
        Path(args.path).write_text(config_text())
        return 0
    if args.command == "record":
        logs = dict(each.split("=", 1) for each in args.logs)
        failed = record(args.out, logs)
        print(Path(args.out).read_text(), end="")
        return 1 if failed else 0
    return ngspice.command(lambda context: bench(context, args.band, args.code, args.vd))


if __name__ == "__main__":
    sys.exit(main())
