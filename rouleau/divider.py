# ==============================================================================
# divider.py: divider edge counts at every ratio and change
# ==============================================================================
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import deck, edges, ngspice, osc, phase, raw

DECK = Path(__file__).resolve().parent.parent / "benches" / "divider_count.sp"
FILTER_DECK = DECK.parent / "model_filter.sp"
RATES = {7: 2.8e9, 8: 3.2e9, 9: 3.6e9}  # Hz
REACH_MARGIN = 1.1  # above band 0 with the filter at its top rail
KICKS = (0.02, 0.01, 0.03)  # V, the ring bench's start-up kick, in the order tried
SEQUENCE = (7, 8, 9, 7, 9, 8, 7)  # every change between two ratios once
STEADY_CYCLES = 2
START_CYCLES = 1
CHANGE_CYCLES = 2
CHANGES = 6  # the deck's change slots
# The first change comes five clocks into a cycle. With the spacing of schedule(), the 9 to 7 and
# the 7 to 9 changes then land where their change cycles hold 8 edges, a count that neither ratio
# gives, so the run also shows the widest count allowed.
LEAD = 5
TAIL = 2  # clocks after the last feedback edge of a run at one ratio
TSTART = 0.3e-9  # s, the deck's first clock edge
TRST = 1e-9  # s, the deck's reset release
HYSTERESIS = 0.05  # of vdd


@dataclass
class Cycle:
    """One output cycle: clock edges counted in it and the counts allowed."""
    start: float
    count: int
    low: int
    high: int
    segment: int
    change: bool

    @property
    def error(self):
        return max(self.low - self.count, self.count - self.high, 0)


def judge(fb_edges, clock_edges, ratio, changes=()):
    """Cycles between consecutive feedback edges, with the ratio each must hold.

    changes lists (time, new ratio) in order. A cycle that holds a change may count anything from
    the lower to the higher of the ratios around it; later cycles are held to the new ratio.
    """
    fb = [float(time) for time in fb_edges]
    counts = phase.edge_counts(fb, clock_edges)
    times = [time for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise edges.MeasureError("changes are not in increasing order")
    cycles = []
    for start, stop, count in zip(fb, fb[1:], counts):
        before = [new for time, new in changes if time < start]
        held = before[-1] if before else ratio
        inside = [new for time, new in changes if start <= time < stop]
        allowed = [held] + inside
        segment = len(before) + len(inside)
        cycles.append(Cycle(start, int(count), min(allowed), max(allowed), segment, bool(inside)))
    return cycles


def segment_counts(cycles, segments):
    """{segment: (counts of its change cycle, counts of its other cycles)} for segments 0 to segments - 1."""
    found = {segment: ([], []) for segment in range(segments)}
    for cycle in cycles:
        if cycle.segment not in found:
            raise edges.MeasureError(f"a cycle at {cycle.start * 1e9:.3f} ns lies after the last change")
        found[cycle.segment][0 if cycle.change else 1].append(cycle.count)
    return found


def schedule(ratios, fclk, cycles):
    """Clock edges of the changes and of the stop, so that each segment holds cycles[k] whole
    cycles after its change cycle (the first segment from reset has no change cycle)."""
    first = math.ceil((TRST - TSTART) * fclk)
    clock = first + 1 + cycles[0] * ratios[0] + (LEAD if len(ratios) > 1 else TAIL)
    marks = [clock]
    for new, count in zip(ratios[1:], cycles[1:]):
        # the change cycle ends within new edges of the change
        clock += (count + 1) * new + 2
        marks.append(clock)
    return marks[:-1], marks[-1]


# ==============================================================================
# runs
# ==============================================================================
@dataclass
class Case:
    """A stretch of a run: the ratios around it, its clock, and the counts seen."""
    kind: str
    before: int
    after: int
    fclk: float
    run: str
    change_counts: list
    counts: list
    least: int

    def row(self):
        shown = [f"[{count}]" for count in self.change_counts] + [str(count) for count in self.counts]
        return f"{self.kind:<7} {self.before:6d} {self.after:5d} {self.fclk / 1e9:9.4f}  {self.run:<8} {' '.join(shown)}"


TITLE = "case    before after clock_ghz  run      counts ([change cycle])"


def run_sequence(context, name, fclk, ratios, cycles, kinds):
    """One transient through the ratios: a Case for each segment, and every cycle of the run."""
    marks, stop = schedule(ratios, fclk, cycles)
    params = {"fclk": f"{fclk:.6e}", "n": ratios[0]}
    for slot in range(1, CHANGES + 1):
        if slot < len(ratios):
            params[f"n{slot}"], params[f"c{slot}"] = ratios[slot], marks[slot - 1]
        else:
            params[f"n{slot}"], params[f"c{slot}"] = ratios[-1], stop + 10 * slot
    control = f"tran 1p {TSTART + (stop + 0.5) / fclk:.6e} 0 1p uic\nwrite {name}.raw v(clk) v(fb)"
    context.run(name, deck.body(DECK, params, control))

    changes = [(TSTART + (mark + 0.5) / fclk, new) for mark, new in zip(marks, ratios[1:])]
    try:
        judged = count_run(raw.read(context.folder / f"{name}.raw"), context.vdd, ratios[0], changes)
        found = segment_counts(judged, len(ratios))
    except ValueError as error:
        raise edges.MeasureError(f"{name}: {error}") from error
    cases = []
    for segment, (changed, steady) in found.items():
        before = ratios[max(segment - 1, 0)]
        cases.append(Case(kinds[segment], before, ratios[segment], fclk, name, changed, steady, cycles[segment]))
    return cases, judged


def count_run(data, vdd, ratio, changes=()):
    """Judged cycles of a run's clk and fb vectors; fb must stay low under reset."""
    time = raw.vector(data, "time")
    level, band = vdd / 2, HYSTERESIS * vdd
    clock = edges.crossings(time, raw.vector(data, "clk"), level, True, band)
    fb = edges.crossings(time, raw.vector(data, "fb"), level, True, band)
    if len(fb) and fb[0] < TRST:
        raise edges.MeasureError(f"fb rose at {fb[0] * 1e9:.3f} ns, under reset")
    if len(fb) < 2:
        raise edges.MeasureError(f"{len(fb)} feedback edges after reset")
    return judge(fb, clock, ratio, changes)


def top_swing(context):
    """Vd with the filter driven into its top rail by a held pump current, the ring on fst and slw."""
    control = 'op\nlet vd_high_v = v(sfst)-v(sslw)\necho "vd_high_v = $&vd_high_v"'
    log = context.run("filter_swing", deck.body(FILTER_DECK, control=control))
    high = deck.figure(log, "vd_high_v")
    if not 0 < high < context.vdd:
        raise edges.MeasureError(f"the filter's top swing of {high:.3f} V lies outside 0 to vdd")
    return high


def top_frequency(context, vd):
    """The ring's frequency in band 0 at control vd, in Hz."""
    # At fast, Vd = +0.534 V, the ring's operating point fails with the bench's 20 mV kick and
    # converges with 10 or 30 mV, whose frequencies agree within 0.01 %. Where the operating
    # point fails, the next kick is tried; every kick failing is an error.
    for attempt, kick in enumerate(KICKS):
        name = f"ring_b0_top{attempt}"
        try:
            log = context.run(name, deck.body(osc.DECK, {"band": 0, "vd": vd, "kick": kick}))
        except ngspice.SimulationError as error:
            # ngspice can exit 1 on this failure, so its log is searched as well
            path = Path(context.folder) / f"{name}.log"
            text = str(error) + (path.read_text(errors="replace") if path.is_file() else "")
            if "timestep too small" not in text.lower() or attempt == len(KICKS) - 1:
                raise
            continue
        return deck.figure(log, "freq_ghz") * 1e9


def pooled(cases, fclk):
    """Reach cases drawn from the change run: the whole cycles at each ratio, change cycles left out."""
    found = []
    for ratio in RATES:
        counts = [count for case in cases if case.after == ratio for count in case.counts]
        found.append(Case("reach", ratio, ratio, fclk, cases[0].run, [], counts, STEADY_CYCLES))
    return found


def run(context):
    """Every case at the context's corner: (swing Vd, top frequency, reach in Hz, cases, judged cycles)."""
    vd = top_swing(context)
    top = top_frequency(context, vd)
    reach = REACH_MARGIN * top
    hardest = max(reach, max(RATES.values()))
    cases, judged = [], []
    for ratio, rate in RATES.items():
        found, seen = run_sequence(context, f"rate_n{ratio}", rate, (ratio,), (STEADY_CYCLES,), ("rate",))
        cases += found
        judged += seen
    sequence, seen = run_sequence(context, "change", hardest, SEQUENCE,
                                  (START_CYCLES,) + (CHANGE_CYCLES,) * (len(SEQUENCE) - 1),
                                  ("start",) + ("change",) * (len(SEQUENCE) - 1))
    judged += seen

    # Where the change run is itself at the reach clock, its segments at each ratio are the reach
    # cases; a second run at the same clock would add no edge that is not judged there.
    if hardest == reach:
        cases += pooled(sequence, reach)
    else:
        for ratio in RATES:
            found, seen = run_sequence(context, f"reach_n{ratio}", reach, (ratio,), (STEADY_CYCLES,), ("reach",))
            cases += found
            judged += seen
    return vd, top, reach, cases + sequence, judged


def figures(vd, top, reach, cases, judged):
    """The printed figures; a case with fewer whole cycles than it needs is an error."""
    short = [case for case in cases if len(case.counts) < case.least]
    if short:
        raise edges.MeasureError("too few judged cycles: " + "; ".join(
            f"{case.kind} {case.before}->{case.after} at {case.fclk / 1e9:.3f} GHz held {len(case.counts)} of {case.least}"
            for case in short))
    if not judged:
        raise edges.MeasureError("no cycle judged")
    fastest = max(case.fclk for case in cases if case.counts)
    if fastest < reach:
        raise edges.MeasureError(f"the fastest judged clock, {fastest / 1e9:.3f} GHz, is below the reach of {reach / 1e9:.3f} GHz")
    return {
        "count_error": max(cycle.error for cycle in judged),
        "cases": sum(1 for case in cases if case.kind != "start"),
        "judged_cycles": len(judged),
        "swing_vd_v": vd,
        "ring_top_ghz": top / 1e9,
        "reach_ghz": fastest / 1e9,
    }


def bench(context):
    vd, top, reach, cases, judged = run(context)
    table = TITLE + "\n" + "\n".join(case.row() for case in cases) + "\n"
    (context.folder / "divider_counts.txt").write_text(table)
    print(table, end="")
    values = figures(vd, top, reach, cases, judged)
    values["divider_cpu_s"] = context.cpu_seconds
    return values


if __name__ == "__main__":
    sys.exit(ngspice.command(bench))
