# ==============================================================================
# raw.py: ngspice raw file reader
# ==============================================================================
from pathlib import Path

import numpy as np

from .edges import MeasureError


class RawError(ValueError):
    """The file is missing, cut short or not a raw file."""


def read(path):
    """Return {vector name in lower case: numpy array} of the file's last plot."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots[-1]


def vector(data, name):
    """A vector of a read plot by its plain name; ngspice writes copied vectors as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"the run holds no vector {name}")


def _plot(data, offset, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")
    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if key == "binary":
        size = count * points * 8
        if offset + size > len(data):
            raise RawError(f"{path}: binary data cut short")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        offset += size
    else:
        words = data[offset:].decode("latin-1").split()
        table = np.empty((points, count))
        cursor = 0
        try:
            for point in range(points):
                cursor += 1  # the point's index
                for column in range(count):
                    table[point, column] = float(words[cursor].split(",")[0])
                    cursor += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ASCII values garbled or cut short") from error
        offset = len(data)
    return {name: table[:, column].copy() for column, name in enumerate(names)}, offset


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
