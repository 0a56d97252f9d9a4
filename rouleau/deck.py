# ==============================================================================
# deck.py: bench decks reused as bodies of driven runs
# ==============================================================================
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def body(path, params=None, control=None):
    """The deck's lines less its title and .end, with .include paths made absolute.

    params are appended as .param lines, which win over the deck's own defaults. A control block
    given here takes the place of the deck's own.
    """
    path = Path(path)
    lines = path.read_text().split("\n")[1:]
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if control is not None and word.startswith(".control"):
            inside = True
        if not inside and word != ".end":
            match = re.match(r"(?i)(\.inc\w*\s+)['\"]?([^'\"\s]+)['\"]?", line.strip())
            if match and not Path(match[2]).is_absolute():
                line = f"{match[1]}{(path.parent / match[2]).resolve()}"
            kept.append(line)
        if inside and word.startswith(".endc"):
            inside = False
    kept += [f".param {name}={value}" for name, value in (params or {}).items()]
    if control is not None:
        kept += [".control", control.strip(), ".endc"]
    return "\n".join(kept)


def figures(log):
    """{name: value} of the lines 'name = number' that a run printed; the last value of a name wins."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", log):
        found[name.lower()] = float(value)
    return found


def figure(log, name):
    """One printed figure; a measure that failed or was never printed is an error."""
    if re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed", log) or re.search(rf"(?im)meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", log):
        raise ValueError(f"the measure {name} failed")
    values = figures(log)
    if name.lower() not in values:
        raise ValueError(f"the run printed no figure {name}")
    return values[name.lower()]
