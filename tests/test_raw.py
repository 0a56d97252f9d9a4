# ==============================================================================
# test_raw.py: raw file reader on files written here
# ==============================================================================
import numpy as np
import pytest

from rouleau import raw
from rouleau.edges import MeasureError


def write_binary(path, columns, names, points=None):
    points = len(columns[0]) if points is None else points
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_binary(tmp_path / "a.raw", [time, 2 * time], ["time", "V(Out)"])
    data = raw.read(tmp_path / "a.raw")
    assert np.array_equal(data["time"], time)
    assert np.array_equal(data["v(out)"], 2 * time)


def test_ascii_values(tmp_path):
    text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t1.5\n1\t1e-9\n\t-2.5\n")
    (tmp_path / "b.raw").write_text(text)
    data = raw.read(tmp_path / "b.raw")
    assert list(data["v(a)"]) == [1.5, -2.5]


def test_cut_short_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_binary(tmp_path / "c.raw", [time, time], ["time", "v(a)"], points=20)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "c.raw")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "d.raw").write_text("this is not a raw file\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "d.raw")


def test_vector_by_plain_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_binary(tmp_path / "e.raw", [time, 2 * time, 3 * time], ["time", "V(Clk)", "i(vsup)"])
    data = raw.read(tmp_path / "e.raw")
    assert np.array_equal(raw.vector(data, "time"), time)
    assert np.array_equal(raw.vector(data, "clk"), 2 * time)
    assert np.array_equal(raw.vector(data, "vsup"), 3 * time)
    with pytest.raises(MeasureError):
        raw.vector(data, "fb")
