# ==============================================================================
# railrecovery.py: recovery from the control rail, transistors against model
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

from . import deck, icarus, ngspice, params

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rail_recovery.sp"
CASES = ROOT / "tests" / "cases"

# drive, in s, shared by both runs
CODE = 16
TIMES = {"tpre": 2e-9, "tup": 4e-9, "trel": 300e-9, "tend": 600e-9}
MODEL_STEP = 0.5e-9


class RecoveryError(ValueError):
    """A run that cannot be read as a recovery from the rail."""


def read_table(path, columns):
    """(time, first value column) of a two- or more-column table of numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecoveryError(f"{path}: no table written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or "=" in fields:
            continue
        if len(fields) != columns:
            raise RecoveryError(f"{path} line {number}: {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecoveryError(f"{path} line {number}: not a number: {line!r}") from None
    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecoveryError(f"{path}: too short, not finite, or time does not rise")
    return data[:, 0], data[:, 1:]


def falls_below(time, vd, start, level):
    """s, the first time after start at which vd falls through level, interpolated."""
    after = np.nonzero((time[1:] > start) & (vd[:-1] >= level) & (vd[1:] < level))[0]
    if len(after) == 0:
        raise RecoveryError(f"the control never falls below {level:g} V after {start * 1e9:g} ns")
    k = after[0]
    return float(time[k] + (level - vd[k]) * (time[k + 1] - time[k]) / (vd[k + 1] - vd[k]))


def recovery(time, vd, swing_high):
    """Figures of one run: the highest control, its value at release, and the times after release at
    which it falls back inside the model's swing and through zero."""
    release = TIMES["trel"]
    held = (time >= TIMES["tup"]) & (time <= release)
    return {
        "peak_v": float(np.max(vd[held])),
        "release_v": float(np.interp(release, time, vd)),
        "inside_ns": 1e9 * (falls_below(time, vd, release, swing_high) - release),
        "zero_ns": 1e9 * (falls_below(time, vd, release, 0.0) - release),
    }


def model_run(params_path, folder):
    """(time, vd) of the model's pump and filter under the same drive."""
    files = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "tb" / "rail_recovery.sv"]
    vvp = icarus.build(files, "rail_recovery", Path(folder) / "rail_recovery.vvp")
    log = Path(folder) / "rail_recovery_model.txt"
    arguments = {"params": Path(params_path).resolve(), "log": log.resolve(), "code": CODE,
                 "tstep": MODEL_STEP, **TIMES}
    _, cpu = icarus.simulate(vvp, arguments, cwd=folder)
    text = log.read_text() if log.is_file() else ""
    if "assertions = 0" not in text:
        raise RecoveryError(f"{log}: the model run did not end cleanly")
    time, values = read_table(log, 2)
    return time, values[:, 0], cpu


def bench(context):
    params_path = CASES / f"{context.corner}.params"
    values, _ = params.read(params_path)
    swing_high = values["filter.vd_max"]

    log = context.run("rail_recovery", deck.body(DECK, {"code": CODE, **TIMES}))
    steps = deck.figure(log, "steps")
    time, columns = read_table(context.folder / "rail_recovery.txt", 3)
    transistor = recovery(time, columns[:, 0], swing_high)
    summing_mv = float(np.max(np.abs(columns[:, 1])))

    model_time, model_vd, model_cpu = model_run(params_path, context.folder)
    model = recovery(model_time, model_vd, swing_high)

    figures = {"model_swing_high_v": swing_high, "transistor_steps": steps}
    figures.update({f"transistor_{key}": value for key, value in transistor.items()})
    figures["transistor_summing_peak_mv"] = summing_mv
    figures.update({f"model_{key}": value for key, value in model.items()})
    figures["inside_error_ns"] = model["inside_ns"] - transistor["inside_ns"]
    figures["zero_error_ns"] = model["zero_ns"] - transistor["zero_ns"]
    figures["recovery_cpu_s"] = context.cpu_seconds + model_cpu
    return figures


if __name__ == "__main__":
    sys.exit(ngspice.command(bench))
