# ==============================================================================
# test_divider.py: divider cycle counts and judging on known edges
# ==============================================================================
import numpy as np
import pytest

from rouleau import divider, ngspice
from rouleau.edges import MeasureError

PERIOD = 1 / 3.6e9
DELAY = 40e-12  # clock edge to feedback edge


def edges_of(counts, start=1e-9):
    """Clock edges on a fixed grid, and a feedback edge DELAY after every edge that opens a cycle."""
    total = sum(counts) + 3
    clock = start + PERIOD * np.arange(-2, total)
    opening = np.concatenate([[0], np.cumsum(counts)])
    return clock, start + PERIOD * opening + DELAY


def change_at(cycle, counts, start=1e-9):
    """A time midway between clock edges inside the given cycle."""
    return start + PERIOD * (sum(counts[:cycle]) + 2.5)


def test_steady_divide_by_eight():
    clock, fb = edges_of([8] * 5)
    cycles = divider.judge(fb, clock, 8)
    assert [cycle.count for cycle in cycles] == [8] * 5
    assert max(cycle.error for cycle in cycles) == 0
    assert not any(cycle.change for cycle in cycles)


def test_divide_by_nine_that_slips_one_edge():
    counts = [9, 9, 10, 9]
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 9)
    assert [cycle.count for cycle in cycles] == counts
    assert [cycle.error for cycle in cycles] == [0, 0, 1, 0]
    # the same edges read at the wrong ratio show the whole offset
    assert [cycle.error for cycle in divider.judge(fb, clock, 8)] == [1, 1, 2, 1]


def test_short_cycle_counts_as_error():
    clock, fb = edges_of([7, 6, 7])
    assert [cycle.error for cycle in divider.judge(fb, clock, 7)] == [0, 1, 0]


@pytest.mark.parametrize("held", [7, 8, 9])
def test_change_cycle_may_hold_either_ratio_or_between(held):
    counts = [7, 7, held, 9, 9, 9]
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 7, [(change_at(2, counts), 9)])
    assert [cycle.change for cycle in cycles] == [False, False, True, False, False, False]
    assert [cycle.segment for cycle in cycles] == [0, 0, 1, 1, 1, 1]
    assert (cycles[2].low, cycles[2].high) == (7, 9)
    assert max(cycle.error for cycle in cycles) == 0


def test_change_cycle_outside_both_ratios_fails():
    counts = [9, 9, 6, 7, 7]
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 9, [(change_at(2, counts), 7)])
    assert [cycle.error for cycle in cycles] == [0, 0, 1, 0, 0]


def test_second_cycle_after_change_holds_new_ratio():
    # the old ratio one cycle too long is an error of one
    counts = [8, 8, 8, 8, 7, 7]
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 8, [(change_at(2, counts), 7)])
    assert [cycle.error for cycle in cycles] == [0, 0, 0, 1, 0, 0]


def test_segments_group_counts():
    counts = [7, 7, 8, 8, 8, 8, 9, 9, 9]
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 7, [(change_at(2, counts), 8), (change_at(5, counts), 9)])
    found = divider.segment_counts(cycles, 3)
    assert found == {0: ([], [7, 7]), 1: ([8], [8, 8]), 2: ([8], [9, 9, 9])}
    with pytest.raises(MeasureError):
        divider.segment_counts(cycles, 2)


def test_too_few_cycles_fail():
    case = divider.Case("change", 7, 9, 3.6e9, "change", [8], [9, 9], 3)
    clock, fb = edges_of([9, 9])
    with pytest.raises(MeasureError):
        divider.figures(0.5, 3.4e9, 3.6e9, [case], divider.judge(fb, clock, 9))
    with pytest.raises(MeasureError):
        divider.figures(0.5, 3.4e9, 3.6e9, [], [])


@pytest.mark.parametrize("counts", [[9, 8, 9, 11], [11, 9, 8, 9]])
def test_figures_take_worst_error_in_either_order(counts):
    clock, fb = edges_of(counts)
    cycles = divider.judge(fb, clock, 9)
    case = divider.Case("rate", 9, 9, 3.6e9, "rate_n9", [], [cycle.count for cycle in cycles], 4)
    values = divider.figures(0.5, 3.2e9, 3.52e9, [case], cycles)
    assert values["count_error"] == 2 and values["judged_cycles"] == 4 and values["cases"] == 1
    assert values["ring_top_ghz"] == pytest.approx(3.2)
    assert values["reach_ghz"] == pytest.approx(3.6)


def test_reach_below_the_margin_fails():
    clock, fb = edges_of([9, 9, 9])
    cycles = divider.judge(fb, clock, 9)
    case = divider.Case("reach", 9, 9, 3.6e9, "change", [], [9, 9, 9], 2)
    with pytest.raises(MeasureError):
        divider.figures(0.5, 3.4e9, 3.74e9, [case], cycles)


@pytest.mark.parametrize("fb, clock", [
    ([2e-9, 1e-9, 3e-9], np.arange(0, 4e-9, PERIOD)),  # feedback out of order
    ([1e-9, 2e-9], np.arange(1.5e-9, 4e-9, PERIOD)),  # clock starts after the first cycle
    ([1e-9], np.arange(0, 4e-9, PERIOD)),  # no whole cycle
])
def test_garbled_edges_fail(fb, clock):
    with pytest.raises(MeasureError):
        divider.judge(fb, clock, 8)


def test_changes_out_of_order_fail():
    clock, fb = edges_of([8] * 4)
    with pytest.raises(MeasureError):
        divider.judge(fb, clock, 8, [(3e-9, 9), (2e-9, 7)])


def test_schedule_leaves_room_for_every_segment():
    marks, stop = divider.schedule(divider.SEQUENCE, 3.6e9, (2,) + (divider.CHANGE_CYCLES,) * 6)
    assert len(marks) == len(divider.SEQUENCE) - 1
    bounds = marks + [stop]
    for new, begin, end in zip(divider.SEQUENCE[1:], bounds, bounds[1:]):
        assert end - begin >= (divider.CHANGE_CYCLES + 1) * new + 1
    # edge 3 is the first after reset, fb rises at edge 4, and three cycles of 9 end at edge 31
    marks, alone = divider.schedule((9,), 3.6e9, (3,))
    assert marks == [] and alone == 31 + divider.TAIL


def waveforms(counts, vdd=0.7, release=divider.TRST, early=False):
    """clk and fb sampled every picosecond: fb rises DELAY after the edge that opens each cycle and
    stays high for three clocks; early makes fb pulse once under reset."""
    time = np.arange(0, release + PERIOD * (sum(counts) + 6), 1e-12)
    phase_of = (time - divider.TSTART) / PERIOD
    clk = np.where((time >= divider.TSTART) & (phase_of % 1 < 0.5), vdd, 0.0)
    fb = np.zeros_like(time)
    opening = release + PERIOD * np.concatenate([[0], np.cumsum(counts)]) + DELAY
    for start in opening:
        fb[(time >= start) & (time < start + 3 * PERIOD)] = vdd
    if early:
        fb[(time >= 0.5e-9) & (time < 0.6e-9)] = vdd
    return {"time": time, "v(clk)": clk, "v(fb)": fb}


def test_count_run_reads_waveforms():
    cycles = divider.count_run(waveforms([8, 8, 8]), 0.7, 8)
    assert [cycle.count for cycle in cycles] == [8, 8, 8]
    assert [cycle.error for cycle in divider.count_run(waveforms([8, 16, 8]), 0.7, 8)] == [0, 8, 0]


def test_count_run_fails_on_fb_under_reset():
    with pytest.raises(MeasureError):
        divider.count_run(waveforms([8, 8], early=True), 0.7, 8)


@pytest.mark.parametrize("broken", ["no fb", "flat fb", "nan clock"])
def test_count_run_fails_on_missing_or_garbled_vectors(broken):
    data = waveforms([8, 8])
    if broken == "no fb":
        del data["v(fb)"]
    elif broken == "flat fb":
        data["v(fb)"] = np.zeros_like(data["time"])
    else:
        data["v(clk)"][100] = np.nan
    with pytest.raises(MeasureError):
        divider.count_run(data, 0.7, 8)


def test_pooled_reach_cases_leave_out_change_cycles():
    sequence = [
        divider.Case("start", 7, 7, 3.8e9, "change", [], [7, 7], 2),
        divider.Case("change", 7, 8, 3.8e9, "change", [7], [8, 8, 8], 3),
        divider.Case("change", 8, 9, 3.8e9, "change", [9], [9, 9, 9], 3),
        divider.Case("change", 9, 7, 3.8e9, "change", [8], [7, 7, 7, 7], 3),
    ]
    found = {case.after: case for case in divider.pooled(sequence, 3.8e9)}
    assert found[7].counts == [7, 7, 7, 7, 7, 7]
    assert found[8].counts == [8, 8, 8] and found[9].counts == [9, 9, 9]
    assert all(case.kind == "reach" and case.change_counts == [] for case in found.values())


class FailingStart:
    """Stands in for ngspice: the ring's operating point fails for the kicks listed, with the
    failure in the log only and exit code 1, or in the error's own text."""

    def __init__(self, folder, failing, in_log=True, cause="Transient op failed, timestep too small"):
        self.folder, self.failing, self.in_log, self.cause, self.kicks = folder, failing, in_log, cause, []

    def run(self, name, body):
        kick = float(body.split(".param kick=")[1].split()[0])
        self.kicks.append(kick)
        if kick in self.failing:
            if self.in_log:
                (self.folder / f"{name}.log").write_text(f"Error: {self.cause}\n")
                raise ngspice.SimulationError(f"ngspice exited with 1; see {name}.log")
            raise ngspice.SimulationError(f"ngspice: Error: {self.cause}; see {name}.log")
        return "freq_ghz = 7.05\n"


@pytest.mark.parametrize("in_log", [True, False])
def test_top_frequency_tries_the_next_kick(tmp_path, in_log):
    context = FailingStart(tmp_path, {0.02}, in_log)
    assert divider.top_frequency(context, 0.53) == pytest.approx(7.05e9)
    assert context.kicks == [0.02, 0.01]


def test_top_frequency_fails_when_every_kick_fails(tmp_path):
    context = FailingStart(tmp_path, set(divider.KICKS))
    with pytest.raises(ngspice.SimulationError):
        divider.top_frequency(context, 0.53)
    assert context.kicks == list(divider.KICKS)


def test_top_frequency_does_not_retry_other_failures(tmp_path):
    context = FailingStart(tmp_path, {0.02}, cause="unknown subckt ring")
    with pytest.raises(ngspice.SimulationError):
        divider.top_frequency(context, 0.53)
    assert context.kicks == [0.02]
