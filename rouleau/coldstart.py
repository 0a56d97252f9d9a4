# ==============================================================================
# coldstart.py: the model's cold start and its cycle log
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import icarus

LOCK_ERROR = 20e-12  # s
HELD_CYCLES = 200  # least cycles within LOCK_ERROR at the end of a run
SETTLED_CYCLES = 100

_cpu = [0.0]


class ModelError(ValueError):
    """A model run whose end state cannot give the loop figures."""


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


def lock_time(cycles, error=LOCK_ERROR, held=HELD_CYCLES):
    """(time in s of the first cycle from which |err| stays within error to the end, locked).

    A run that does not end with at least held such cycles has not locked; its lock time is then
    the length of the run. A cycle with no feedback edge (err nan) counts as outside.
    """
    if not cycles:
        raise ModelError("the run holds no cycle")
    errors = np.array([cycle.err_s for cycle in cycles], dtype=float)
    times = [cycle.t_ref_s for cycle in cycles]
    outside = np.nonzero(~(np.abs(errors) <= error))[0]
    first = 0 if not len(outside) else int(outside[-1]) + 1
    if len(cycles) - first < held:
        return times[-1], False
    return times[first], True


def settled(cycles, nsel):
    """Start of a run: lock time, and band, icp and mean vd over its last cycles."""
    lock, locked = lock_time(cycles)
    last = cycles[-SETTLED_CYCLES:]
    bands = {cycle.band for cycle in last}
    codes = {cycle.icp for cycle in last}
    if len(bands) != 1 or len(codes) != 1:
        raise ModelError(f"band or icp still moves in the last {SETTLED_CYCLES} cycles at nsel {nsel}")
    if cycles[-1].cal_fail:
        raise ModelError(f"cal_fail is raised at the end of the run at nsel {nsel}")
    return Start(nsel, cycles, lock * 1e6, locked, bands.pop(), codes.pop(),
                 float(np.mean([cycle.vd_v for cycle in last])), {})


def cpu_seconds():
    return _cpu[0]


def run(folder, params_path, nsel, cycles):
    """The model's cold start from reset at one rate, through the real logic."""
    try:
        result = icarus.run("cold_start", params_path, Path(folder) / f"cold_start_nsel{nsel}", cycles, nsel=nsel)
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None
    _cpu[0] += result.cpu_seconds
    start = settled(result.log.cycles, nsel)
    start.figures = result.log.figures
    return start


# ------------------------------------------------------------------------------
# trimmed code
# ------------------------------------------------------------------------------
# The trim ends about 2000 reference cycles after reset at every rate: bias, five search windows
# and two trim windows, all counted in reference cycles.
TRIM_CYCLES = 2100
PAST_TRIM = (15, 16, 17)  # prepare, acquire, locked
FAILED = 18
HELD_CODE = 20  # least cycles that must show the code after the trim


@dataclass
class Trim:
    band: int
    icp: int
    cycle: int  # first cycle whose status shows the loop past its trim


def trimmed(cycles, held=HELD_CODE):
    """Band and pump code of a cold start's log at the first cycle past the trim. The code must
    hold to the end of the run, and no cycle may show a failed calibration."""
    if not cycles:
        raise ModelError("the run holds no cycle")
    if any(cycle.cal_fail or cycle.state == FAILED for cycle in cycles):
        raise ModelError("the cold start failed its calibration before the trim ended")
    past = [k for k, cycle in enumerate(cycles) if cycle.state in PAST_TRIM]
    if not past:
        raise ModelError(f"the trim has not ended within {len(cycles)} cycles")
    first = past[0]
    if len(cycles) - first < held:
        raise ModelError(f"the trim ended {len(cycles) - first} cycles before the run's end, "
                         f"{held} are needed to read the code")
    codes = {(cycle.band, cycle.icp) for cycle in cycles[first:]}
    if len(codes) != 1:
        raise ModelError(f"band or icp moves after the trim: {sorted(codes)}")
    band, icp = codes.pop()
    return Trim(band, icp, first)


def trimmed_code(folder, params_path, nsel=1, cycles=TRIM_CYCLES):
    """The model's cold start from reset through the real logic, run until the trim has chosen
    the pump code."""
    try:
        result = icarus.run("cold_start", params_path, Path(folder) / f"trim_nsel{nsel}", cycles, nsel=nsel)
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None
    return trimmed(result.log.cycles)


# ------------------------------------------------------------------------------
# cold start at each rate, as a table
# ------------------------------------------------------------------------------
RATES = {0: 7, 1: 8, 2: 9}
TABLE_CYCLES = 4800  # 12 us of reference cycles
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pll.limits.toml"
TABLE_ROWS = (("lock_time", "lock from reset", "us"), ("bandwidth", "bandwidth", "MHz"),
              ("peaking", "peaking", "dB"))


def limits(path=LIMITS):
    """{row: 'limit' text} of the table's rows, as the locked limits give them."""
    import tomllib

    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for name, _, unit in TABLE_ROWS:
        if name not in rows:
            raise ModelError(f"{path}: no row {name}")
        low, high = rows[name].get("min"), rows[name].get("max")
        if low is not None and high is not None:
            found[name] = f"{low:g} to {high:g} {unit}"
        elif high is not None:
            found[name] = f"at most {high:g} {unit}"
        elif low is not None:
            found[name] = f"at least {low:g} {unit}"
        else:
            raise ModelError(f"{path}: row {name} has no limit")
    return found


def header(params_path):
    """The first comment line of a parameter file, which names the run that wrote it."""
    for line in Path(params_path).read_text().splitlines():
        if line.startswith("#"):
            return line.lstrip("# ").strip()
    return "no header: the file does not name the run that wrote it"


def table(folder, params_path, cycles=TABLE_CYCLES):
    """Markdown table of the model's cold start from reset at N = 7, 8 and 9, each figure beside its
    limit, with the loop's bandwidth and peaking at the trimmed code and the settled control."""
    from . import model, params

    values, rows = params.read(params_path)
    bounds = limits()
    lines = ["| N | output | lock from reset | bandwidth | peaking | band | icp | Vd |",
             "|---|---|---|---|---|---|---|---|",
             f"| limit | | {bounds['lock_time']} | {bounds['bandwidth']} | {bounds['peaking']} | | | |"]
    for nsel, ratio in RATES.items():
        start = run(folder, params_path, nsel, cycles)
        if not start.locked:
            raise ModelError(f"no lock within {cycles} reference cycles at N = {ratio}")
        loop = model.rate_figures(values, rows, ratio, start)
        lines.append(f"| {ratio} | {0.4 * ratio:.1f} GHz | {start.lock_us:.2f} us | {loop['bw_mhz']:.2f} MHz "
                     f"| {loop['peaking_db']:.2f} dB | {start.band} | {start.icp} | {1e3 * start.vd:+.1f} mV |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        return "usage: python3 -m rouleau.coldstart PARAMS FOLDER"
    params_path, folder = argv
    try:
        print(f"Model cold start from reset through pll_ctrl, from {params_path}:")
        print(f"  {header(params_path)}\n")
        print(table(folder, params_path))
    except (ModelError, OSError, ValueError) as error:
        return f"error: {error}"
    print(f"\nEvery rate locked with no model assertion and no cal_fail. The cycle logs are "
          f"{Path(folder)}/cold_start_nsel0, 1 and 2/cold_start.log for N = 7, 8 and 9.")
    print("These are model figures from a committed parameter file at one corner. The sign-off, "
          "which fits the model afresh at every corner and judges every row, is make test "
          "(signoff run signoff/pll.toml).")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:]))
