# ==============================================================================
# coldstart.py: the model's cold start and its cycle log
# ==============================================================================
import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOCK_ERROR = 20e-12  # s
HELD_CYCLES = 200  # least cycles within LOCK_ERROR at the end of a run
SETTLED_CYCLES = 100
COLUMNS = ("t_ref_s", "err_s", "vd_v", "band", "icp", "state", "lock", "cal_fail")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ALARM = re.compile(r"(?im)^.*\b(assert\w*|error|fatal)\b.*$")

_cpu = [0.0]


class ModelError(ValueError):
    """A model run that failed, asserted, or left a log that cannot be read."""


@dataclass
class Start:
    nsel: int
    cycles: list
    lock_us: float
    locked: bool
    band: int
    icp: int
    vd: float
    figures: dict


def read_log(text):
    """(cycle rows, figures) of a cycle log; any other line, an alarm or an empty log is an error."""
    alarm = ALARM.search(text)
    if alarm:
        raise ModelError(f"the model reported: {alarm.group(0).strip()[:160]}")
    cycles, figures = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.lstrip().startswith("#"):
            continue
        named = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if named:
            figures[named[1]] = float(named[2])
            continue
        if len(words) != len(COLUMNS):
            raise ModelError(f"log line {number}: {len(words)} fields, {len(COLUMNS)} expected: {line.strip()[:80]}")
        try:
            row = (float(words[0]), float(words[1]), float(words[2]), int(words[3]), int(words[4]), words[5],
                   int(words[6]), int(words[7]))
        except ValueError as error:
            raise ModelError(f"log line {number}: {error}") from None
        if not all(math.isfinite(value) for value in row[:3]):
            raise ModelError(f"log line {number}: a value is not a number")
        if cycles and row[0] <= cycles[-1][0]:
            raise ModelError(f"log line {number}: time does not rise")
        cycles.append(row)
    if not cycles:
        raise ModelError("the log holds no cycle")
    return cycles, figures


def lock_time(cycles, error=LOCK_ERROR, held=HELD_CYCLES):
    """(time in s of the first cycle from which |err| stays within error to the end, locked).

    A run that does not end with at least held such cycles has not locked; its lock time is then
    the length of the run.
    """
    errors = np.abs([cycle[1] for cycle in cycles])
    times = [cycle[0] for cycle in cycles]
    outside = np.nonzero(errors > error)[0]
    first = 0 if not len(outside) else int(outside[-1]) + 1
    if len(cycles) - first < held:
        return times[-1], False
    return times[first], True


def settled(cycles, nsel):
    """Start of a run: lock time, and band, icp and mean vd over its last cycles."""
    lock, locked = lock_time(cycles)
    last = cycles[-SETTLED_CYCLES:]
    bands = {cycle[3] for cycle in last}
    codes = {cycle[4] for cycle in last}
    if len(bands) != 1 or len(codes) != 1:
        raise ModelError(f"band or icp still moves in the last {SETTLED_CYCLES} cycles")
    if cycles[-1][7]:
        raise ModelError(f"cal_fail is raised at the end of the run at nsel {nsel}")
    return Start(nsel, cycles, lock * 1e6, locked, bands.pop(), codes.pop(),
                 float(np.mean([cycle[2] for cycle in last])), {})


def cpu_seconds():
    return _cpu[0]


def run(folder, params_path, nsel, cycles):
    """Builds and runs tb/cold_start.sv from reset at one rate; returns its Start."""
    from . import icarus

    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = icarus.cold_start(folder, params_path, nsel, cycles)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    _cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"cold_start_nsel{nsel}.log").write_text(text)
    rows, figures = read_log(text)
    start = settled(rows, nsel)
    start.figures = figures
    return start
