# ==============================================================================
# icarus.py: build and run the loop model in Icarus
# ==============================================================================
import argparse
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = "iverilog"
VVP = "vvp"
RUNNERS = ("cold_start", "from_state")
BENCH_SOURCES = ("tb/ref_clock.sv", "tb/cycle_log.sv")
COLUMNS = ("t_ref_s", "err_s", "vd_v", "band", "icp", "state", "lock", "cal_fail")
FIGURES = {
    "cold_start": ("lock_us", "locked_us", "err_last_ps", "band", "icp", "difference", "vd_v", "locked",
                   "cal_fail", "clipped_us", "assertions", "cycles"),
    "from_state": ("lock_us", "err_last_ps", "vd_v", "clipped_us", "assertions", "cycles"),
}

# Icarus prints these for $error and $fatal, which every model assertion uses.
FAILURE = re.compile(r"(?m)^(ERROR|FATAL)\b.*$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class IcarusError(RuntimeError):
    """A build or run of the model that must not be read as a result."""


@dataclass
class Cycle:
    t_ref_s: float
    err_s: float
    vd_v: float
    band: int
    icp: int
    state: int
    lock: int
    cal_fail: int


@dataclass
class Log:
    cycles: list
    figures: dict = field(default_factory=dict)


@dataclass
class Result:
    log: Log
    stdout: str
    cpu_seconds: float


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------
def logic_sources(folder):
    """The controller's sources in compile order: packages first, then by name."""
    return sorted(sorted(Path(folder).glob("*.sv")), key=lambda path: not path.name.endswith("_pkg.sv"))


def sources(runner, rtl=None):
    """Model, logic and bench sources for one runner, in a fixed order."""
    if runner not in RUNNERS:
        raise IcarusError(f"unknown runner {runner!r}, expected one of {', '.join(RUNNERS)}")
    rtl = Path(rtl) if rtl else ROOT / "rtl"
    logic = logic_sources(rtl)
    if not (rtl / "pll_ctrl.sv").is_file():
        raise IcarusError(f"{rtl / 'pll_ctrl.sv'} does not exist; the model closes around the real logic")
    model = sorted((ROOT / "model").glob("*.sv"))
    if not model:
        raise IcarusError(f"no model sources in {ROOT / 'model'}")
    bench = [ROOT / name for name in BENCH_SOURCES] + [ROOT / "tb" / f"{runner}.sv"]
    return logic + model + bench


def build(files, top, out, includes=(), defines=()):
    """Compile with iverilog -g2012; return the vvp file. Raises on any compile error."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = [IVERILOG, "-g2012", "-s", top, "-o", str(out)]
    command += [f"-I{path}" for path in [ROOT / "tb", *includes]]
    command += [f"-D{define}" for define in defines]
    command += [str(path) for path in files]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise IcarusError(f"{IVERILOG} not found: {error}") from error
    if done.returncode != 0 or not out.is_file():
        raise IcarusError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return out


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def simulate(vvp, plusargs, cwd=None):
    """Run vvp with +key=value plusargs; return (stdout, cpu seconds). Raises on a failure line."""
    command = [VVP, "-n", str(Path(vvp).resolve())] + [f"+{key}={value}" for key, value in plusargs.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    except FileNotFoundError as error:
        raise IcarusError(f"{VVP} not found: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = done.stdout + done.stderr
    failures = [match.group(0) for match in FAILURE.finditer(text)]
    if failures:
        shown = "\n".join(failures[:10])
        raise IcarusError(f"{len(failures)} assertion or error lines from {Path(vvp).name}:\n{shown}")
    if done.returncode != 0:
        raise IcarusError(f"vvp exited with {done.returncode}:\n{text[-2000:]}")
    return text, cpu


def read_log(path, runner="cold_start", cycles=None):
    """Cycle lines and end figures of a runner's log. Raises on a missing, garbled or short log."""
    path = Path(path)
    if not path.is_file():
        raise IcarusError(f"{path}: no log written")
    rows, figures = [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise IcarusError(f"{path} line {number}: figure {name} repeated")
            figures[name] = _number(value, path, number)
            continue
        if figures:
            raise IcarusError(f"{path} line {number}: cycle line after the figures: {line!r}")
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise IcarusError(f"{path} line {number}: {len(fields)} columns, {len(COLUMNS)} expected: {line!r}")
        values = [_number(text, path, number) for text in fields]
        if any(math.isnan(value) for index, value in enumerate(values) if index != 1):
            raise IcarusError(f"{path} line {number}: not a number outside err_s: {line!r}")
        rows.append(Cycle(values[0], values[1], values[2], *[_integer(value, path, number) for value in values[3:]]))

    missing = [name for name in FIGURES[runner] if name not in figures]
    if missing:
        raise IcarusError(f"{path}: run ended early, figures {', '.join(missing)} missing")
    if figures["cycles"] != len(rows):
        raise IcarusError(f"{path}: {len(rows)} cycle lines, the run reports {figures['cycles']:g}")
    if cycles is not None and len(rows) != cycles:
        raise IcarusError(f"{path}: run ended early, {len(rows)} of {cycles} cycles")
    if figures["assertions"] != 0:
        raise IcarusError(f"{path}: {figures['assertions']:g} model assertions")
    times = [row.t_ref_s for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise IcarusError(f"{path}: reference times do not rise")
    return Log(rows, figures)


def _number(text, path, number):
    try:
        return float(text)
    except ValueError:
        raise IcarusError(f"{path} line {number}: {text!r} is not a number") from None


def _integer(value, path, number):
    if value != int(value):
        raise IcarusError(f"{path} line {number}: {value} is not an integer")
    return int(value)


def run(runner, params, folder, cycles, rtl=None, **plusargs):
    """Build one runner and run it; return its Result. plusargs are the runner's own (nsel, band ...)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build(sources(runner, rtl), runner, folder / f"{runner}.vvp")
    log = folder / f"{runner}.log"
    if log.exists():
        log.unlink()
    arguments = {"params": Path(params).resolve(), "cycles": int(cycles), "log": log.resolve(), **plusargs}
    stdout, cpu = simulate(vvp, arguments, cwd=folder)
    return Result(read_log(log, runner, int(cycles)), stdout, cpu)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def _nsel(text):
    if text not in ("0", "1", "2"):
        raise argparse.ArgumentTypeError(f"{text!r}: nsel 0, 1 and 2 select N = 7, 8 and 9")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rouleau.icarus")
    parser.add_argument("runner", choices=[name.replace("_", "-") for name in RUNNERS])
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles to run")
    parser.add_argument("--nsel", type=_nsel, default=1, help="0, 1 or 2 for N = 7, 8 or 9")
    parser.add_argument("--out", default="build/model", help="run folder")
    parser.add_argument("--rtl", default=None, help="folder holding pll_ctrl.sv (default rtl/)")
    parser.add_argument("--band", type=int)
    parser.add_argument("--icp", type=int)
    parser.add_argument("--vd", type=float)
    parser.add_argument("--phase", type=float, help="fb edge minus ref edge at the start, s")
    parser.add_argument("--fstep", type=float, default=0.0, help="reference frequency step from the first edge, relative")
    args = parser.parse_args(argv)

    runner = args.runner.replace("-", "_")
    plusargs = {"nsel": args.nsel}
    if runner == "from_state":
        for name in ("band", "icp", "vd", "phase"):
            if getattr(args, name) is None:
                parser.error(f"from-state needs --{name}")
            plusargs[name] = getattr(args, name)
        plusargs["fstep"] = args.fstep
    try:
        result = run(runner, args.params, args.out, args.cycles, args.rtl, **plusargs)
    except IcarusError as error:
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    for name, value in result.log.figures.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {result.cpu_seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
