# ==============================================================================
# params.py: model parameter files
# ==============================================================================
import math
import re
from pathlib import Path

SCALARS = (
    "vdd",
    "pfd.reset_delay", "pfd.wide_early", "pfd.wide_late",
    "pump.iunit_up", "pump.iunit_dn", "pump.ton",
    "filter.r3", "filter.c2", "filter.tau_p", "filter.tau_o", "filter.vd_max", "filter.vd_min",
    "divider.delay",
    "bias.settle",
)
BANDS = range(16)

# values that no block can have stop a run before it starts
POSITIVE = ("vdd", "pfd.reset_delay", "pfd.wide_early", "pfd.wide_late", "pump.iunit_up", "pump.iunit_dn",
            "filter.r3", "filter.c2", "filter.vd_max")
NOT_NEGATIVE = ("pump.ton", "filter.tau_p", "filter.tau_o", "divider.delay", "bias.settle")
NEGATIVE = ("filter.vd_min",)


def check_ranges(values):
    """Raises on the first value that no block can have."""
    for key in POSITIVE:
        if not values[key] > 0:
            raise ParamsError(f"{key} is {values[key]:g}, and must be positive")
    for key in NOT_NEGATIVE:
        if not values[key] >= 0:
            raise ParamsError(f"{key} is {values[key]:g}, and must not be negative")
    for key in NEGATIVE:
        if not values[key] < 0:
            raise ParamsError(f"{key} is {values[key]:g}, and must be negative")


class ParamsError(ValueError):
    """A parameter file that breaks its format."""


def write(path, values, rows, header):
    """Writes values {key: number} and ring rows {(band, vd): Hz}; header lines become comments."""
    missing = [key for key in SCALARS if key not in values]
    extra = [key for key in values if key not in SCALARS]
    if missing or extra:
        raise ParamsError(f"missing keys {missing}, unknown keys {extra}")
    check_ranges(values)
    lines = [f"# {line}" for line in header]
    for key in SCALARS:
        value = float(values[key])
        if not math.isfinite(value):
            raise ParamsError(f"{key} is {value}")
        lines.append(f"{key:<18} {value:.6e}")
    lines.append("")
    lines.append("# ring band vd_v freq_hz")
    for (band, vd), frequency in sorted(rows.items()):
        if band not in BANDS or not math.isfinite(frequency) or frequency <= 0:
            raise ParamsError(f"bad ring row {band} {vd} {frequency}")
        lines.append(f"ring {band:4d} {vd:+8.4f} {frequency:.7e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """(values, rows) of a parameter file; unknown, repeated, missing or garbled keys are fatal."""
    values, rows = {}, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if words[0] == "ring":
                if len(words) != 4:
                    raise ParamsError("a ring row holds band, vd and frequency")
                band, vd, frequency = int(words[1]), float(words[2]), float(words[3])
                if band not in BANDS or (band, vd) in rows or not frequency > 0:
                    raise ParamsError(f"ring row {band} {vd} repeated or out of range")
                rows[band, vd] = frequency
                continue
            if len(words) != 2 or words[0] not in SCALARS:
                raise ParamsError(f"unknown line {raw.strip()!r}")
            if words[0] in values:
                raise ParamsError(f"{words[0]} repeated")
            if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[1]):
                raise ParamsError(f"{words[1]!r} is not a number")
            values[words[0]] = float(words[1])
        except (ParamsError, ValueError) as error:
            raise ParamsError(f"{path}:{number}: {error}") from error
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    if not rows:
        raise ParamsError(f"{path}: no ring rows")
    try:
        check_ranges(values)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    return values, rows
