# ==============================================================================
# compare.py: model against the transistor loop, cycle by cycle
# ==============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import deck, edges, icarus, model, ngspice, params, phase, raw, tuning

N_SEL = 1  # the loop bench runs at N = 8
ALIGN_CYCLES = 3  # model cycles searched for the one that matches the first transistor cycle
ALIGN_TOLERANCE = 5e-12  # s
TAIL = 20  # last cycles summarised apart


class CompareError(ValueError):
    """A run folder or a model run that cannot be set side by side."""


# ==============================================================================
# the transistor run
# ==============================================================================
def start_state(log_text):
    """(band, pump code, vd in V, first phase error in s) from the whole run's printed figures. vd is
    the kept free run's control over its window, which the ring runs at once the filter has left the
    start control of the deck."""
    values = deck.figures(log_text)
    missing = [name for name in ("band", "icp", "vd_free_mv", "first_error_ps") if name not in values]
    if missing:
        raise CompareError(f"the loop log prints no {', '.join(missing)}")
    band, code = values["band"], values["icp"]
    if band != int(band) or not 0 <= band <= 15:
        raise CompareError(f"band {band:g} is not 0 to 15")
    if code != int(code) or not 1 <= code <= 31:
        raise CompareError(f"pump code {code:g} is not 1 to 31")
    vd, error = values["vd_free_mv"] * 1e-3, values["first_error_ps"] * 1e-12
    if not (math.isfinite(vd) and math.isfinite(error)):
        raise CompareError("the start state holds a value that is not a number")
    return int(band), int(code), vd, error


def run_name(log_text):
    """The 'run:' line of the loop log, which names the bench, corner and commit."""
    found = re.findall(r"(?m)^run: (.+?)\s*$", log_text)
    if len(found) != 1:
        raise CompareError(f"the loop log names its run {len(found)} times, once is needed")
    return found[0]


def free_run_frequency(log_text):
    """Hz of the loop bench's last free run, the one whose control starts the closed-loop run."""
    runs = re.findall(rf"(?m)^free run \d+: vd ({deck.NUMBER}) mV, ({deck.NUMBER}) GHz", log_text)
    if not runs:
        raise CompareError("the loop log holds no free run")
    return float(runs[-1][1]) * 1e9


def transistor_errors(data, vdd):
    """(reference edge times, phase errors) of the loop run's ref and fb vectors."""
    time = raw.vector(data, "time")
    level, band = vdd / 2, 0.05 * vdd
    ref = edges.crossings(time, raw.vector(data, "ref"), level, True, band)
    fb = edges.crossings(time, raw.vector(data, "fb"), level, True, band)
    return phase.phase_errors(ref, fb)


# ==============================================================================
# alignment
# ==============================================================================
def align(measured, modelled, tolerance=ALIGN_TOLERANCE):
    """(offset, pairs) where model cycle k + offset sits beside transistor cycle k.

    The offset is the one among the first ALIGN_CYCLES model cycles whose error lies nearest the
    first transistor error; it must lie within tolerance of it.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if len(measured) < 2 or len(modelled) < 2:
        raise CompareError("too few cycles to align")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled[:ALIGN_CYCLES]))):
        raise CompareError("an error that is not a number at the start")
    candidates = range(min(ALIGN_CYCLES, len(modelled)))
    offset = min(candidates, key=lambda k: abs(modelled[k] - measured[0]))
    if abs(modelled[offset] - measured[0]) > tolerance:
        raise CompareError(f"no model cycle within {tolerance * 1e12:g} ps of the first transistor error "
                           f"({measured[0] * 1e12:+.2f} ps; model {modelled[:ALIGN_CYCLES] * 1e12})")
    count = min(len(measured), len(modelled) - offset)
    return offset, list(zip(measured[:count], modelled[offset:offset + count]))


def summary(pairs, tail=TAIL):
    differences = np.array([model_error - measured for measured, model_error in pairs])
    if not np.all(np.isfinite(differences)):
        raise CompareError("a model cycle has no feedback edge")
    last = differences[-tail:]
    return {
        "cycles": len(pairs),
        "rms_difference_ps": float(np.sqrt(np.mean(differences ** 2)) * 1e12),
        "max_difference_ps": float(np.max(np.abs(differences)) * 1e12),
        "tail_rms_difference_ps": float(np.sqrt(np.mean(last ** 2)) * 1e12),
        "tail_max_difference_ps": float(np.max(np.abs(last)) * 1e12),
    }


# ==============================================================================
# record
# ==============================================================================
def model_errors(params_path, work, cycles, band, code, vd, first, fstep=0.0):
    result = icarus.run("from_state", params_path, work, cycles, nsel=N_SEL, band=band, icp=code,
                        vd=f"{vd:.6f}", phase=f"{first:.6e}", fstep=f"{fstep:.6e}")
    return [cycle.err_s for cycle in result.log.cycles]


def record(folder, params_path, out, work, corner):
    """Writes the record and returns its figures: the model from the transistor run's control, and
    from the control at which the model's ring runs at the transistor ring's free-run frequency."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise CompareError(f"{log} does not exist")
    text = log.read_text()
    band, code, vd, first = start_state(text)
    transistor_run = run_name(text)
    frequency = free_run_frequency(text)
    values, rows = params.read(params_path)
    times, measured = transistor_errors(raw.read(folder / "loop.raw"), values["vdd"])

    curve = tuning.Curve({control: hertz / 1e9 for (each, control), hertz in rows.items() if each == band})
    matched = curve.control_for(frequency / 1e9)
    cycles = len(measured) + ALIGN_CYCLES
    runs = {}
    for name, control in (("same_vd", vd), ("same_f", matched)):
        modelled = model_errors(params_path, Path(work) / name, cycles, band, code, control, first)
        runs[name] = align(measured, modelled)
    count = min(len(pairs) for _, pairs in runs.values())

    figures = {}
    for name, (_, pairs) in runs.items():
        figures.update({f"{key}_{name}": value for key, value in summary(pairs[:count]).items()})
    figures["vd_offset_mv"] = (matched - vd) * 1e3

    lines = [f"# Generated by 'make compare CORNER={corner}' (rouleau/compare.py) on commit {model.commit()} from "
             f"the whole transistor run of {transistor_run}, and the model (tb/from_state.sv) with {params_path}.",
             f"# Start: corner {corner}, N = 8, band {band}, icp {code}, first error {first * 1e12:+.2f} ps. "
             f"same_vd starts the model at the free run's window control ({vd * 1e3:+.3f} mV), same_f at "
             f"{matched * 1e3:+.3f} mV, where the model's ring runs at the transistor ring's free-run "
             f"{frequency / 1e9:.6f} GHz.",
             "# Model cycle k + " + ", ".join(f"{offset} ({name})" for name, (offset, _) in runs.items())
             + " sits beside transistor cycle k.",
             "",
             "cycle   t_ref_ns   transistor_ps   same_vd_ps   same_f_ps   diff_vd_ps   diff_f_ps"]
    for k in range(count):
        measured_error = runs["same_vd"][1][k][0]
        at_vd, at_f = runs["same_vd"][1][k][1], runs["same_f"][1][k][1]
        lines.append(f"{k:5d} {(times[k] - times[0]) * 1e9:10.3f} {measured_error * 1e12:15.3f} "
                     f"{at_vd * 1e12:12.3f} {at_f * 1e12:11.3f} {(at_vd - measured_error) * 1e12:12.3f} "
                     f"{(at_f - measured_error) * 1e12:11.3f}")
    lines.append("")
    lines += [ngspice.figure_line(name, value, 4) for name, value in figures.items()]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rouleau.compare")
    parser.add_argument("run", help="loop bench run folder, holding command.log and loop.raw")
    parser.add_argument("params", help="fitted model parameters of the same corner")
    parser.add_argument("out", help="record to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", default="build/compare")
    args = parser.parse_args(argv)
    try:
        figures = record(args.run, args.params, args.out, Path(args.work) / args.corner, args.corner)
    except (ValueError, raw.RawError, icarus.IcarusError, params.ParamsError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(ngspice.figure_line(name, value, 4))
    return 0


if __name__ == "__main__":
    sys.exit(main())
