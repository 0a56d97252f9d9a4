# ==============================================================================
# test_tuning.py: tuning curves and local gain on known rings
# ==============================================================================
import numpy as np
import pytest

from rouleau import tuning
from rouleau.tuning import Curve, TuningError


def line(vd):
    return 3.0 + 1.5 * vd


def s_curve(vd):
    """Steepest at Vd = 0 and flat towards the ends, as the ring is: f' = 1.8 - 18 vd^2."""
    return 3.2 + 1.8 * vd - 6.0 * vd**3


def s_gain(vd, offsets=tuning.OFFSETS):
    """Least-squares slope of s_curve over runs at vd + offsets: f' + f''' / 6 * sum(o^4) / sum(o^2)."""
    offsets = np.asarray(offsets)
    return 1.8 - 18 * vd**2 - 6.0 * np.sum(offsets**4) / np.sum(offsets**2)


def runs_of(function, controls):
    return {float(vd): function(vd) for vd in controls}


class FakeRing:
    """Stands in for ngspice: prints the frequency of a known ring for each deck."""

    def __init__(self, function):
        self.function, self.runs, self.threads = function, [], []

    def run_many(self, runs, threads=1):
        self.threads.append(threads)
        logs = []
        for name, body in runs:
            lines = body.split("\n")
            band = int([line for line in lines if line.startswith(".param band=")][-1][12:])
            vd = float([line for line in lines if line.startswith(".param vd=")][-1][10:])
            self.runs.append((band, vd))
            logs.append(f"freq_ghz = {self.function(band, vd):.9f}\n")
        return logs


# ==============================================================================
# curve
# ==============================================================================
def test_line_gives_its_slope_and_offset():
    curve = Curve(runs_of(line, np.linspace(-0.3, 0.3, 13)))
    assert curve.local_gain(0.1) == pytest.approx(1.5, rel=1e-9)
    assert curve.local_gain(-0.3) == pytest.approx(1.5, rel=1e-9)
    assert curve.frequency(0.0) == pytest.approx(3.0, rel=1e-12)
    assert curve.frequency(0.137) == pytest.approx(line(0.137), rel=1e-12)
    assert curve.control_for(3.3) == pytest.approx(0.2, abs=1e-9)
    assert curve.control_for(2.7) == pytest.approx(-0.2, abs=1e-9)


def test_s_curve_gain_is_local():
    curve = Curve(runs_of(s_curve, np.arange(-12, 13) * 0.025))
    for vd in (-0.2, 0.0, 0.1, 0.2):
        assert curve.local_gain(vd) == pytest.approx(s_gain(vd), rel=1e-9)
    # the chord from -0.3 to +0.3 V reads 1.26 GHz/V, 30 % under the slope at 0
    chord = (s_curve(0.3) - s_curve(-0.3)) / 0.6
    assert chord == pytest.approx(1.26) and curve.local_gain(0.0) / chord > 1.4


def test_s_curve_interpolates_between_runs():
    curve = Curve(runs_of(s_curve, np.arange(-12, 13) * 0.025))
    for vd in (-0.2371, -0.0413, 0.0, 0.0625, 0.2222):
        assert curve.frequency(vd) == pytest.approx(s_curve(vd), abs=2e-4)
        assert curve.control_for(s_curve(vd)) == pytest.approx(vd, abs=5e-4)


def test_gain_reads_only_runs_within_the_span():
    points = runs_of(s_curve, [-0.05, -0.025, 0.0, 0.025, 0.05])
    reference = Curve(points).local_gain(0.0)
    # runs 51 mV and more away, far off the curve, change nothing
    points.update({-0.051: 2.0, 0.051: 4.5, 0.3: 9.0, -0.3: 0.5})
    assert Curve(points).local_gain(0.0) == pytest.approx(reference, rel=1e-12)
    # one run inside the span does
    points[0.04] = s_curve(0.04) + 0.005
    assert Curve(points).local_gain(0.0) != pytest.approx(reference, rel=1e-3)
    with pytest.raises(TuningError):
        Curve(points).local_gain(0.2)


def test_factor_of_two_and_sign_are_caught():
    controls = np.linspace(-0.3, 0.3, 25)
    doubled = Curve(runs_of(lambda vd: 3.0 + 3.0 * vd, controls))
    assert doubled.local_gain(0.0) == pytest.approx(3.0, rel=1e-9)
    assert doubled.control_for(3.3) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(TuningError):
        Curve(runs_of(lambda vd: 3.0 - 1.5 * vd, controls))


def test_no_overshoot_between_runs():
    curve = Curve({-0.2: 3.0, -0.1: 3.01, 0.0: 3.5, 0.1: 3.51, 0.2: 3.52})
    values = [curve.frequency(vd) for vd in np.linspace(-0.2, 0.2, 401)]
    assert np.all(np.diff(values) >= 0)
    assert min(values) >= 3.0 and max(values) <= 3.52


def test_reading_outside_the_runs_fails():
    curve = Curve(runs_of(line, [-0.1, 0.0, 0.1]))
    with pytest.raises(TuningError):
        curve.frequency(0.11)
    with pytest.raises(TuningError):
        curve.control_for(3.2)
    with pytest.raises(TuningError):
        Curve({0.0: 3.0})
    with pytest.raises(TuningError):
        Curve({0.0: 3.0, 0.1: float("nan")})
    with pytest.raises(TuningError):
        Curve({0.0: 3.0, 0.1: 3.0})


# ==============================================================================
# runs
# ==============================================================================
def test_sweep_runs_each_control_once_side_by_side():
    ring = FakeRing(lambda band, vd: line(vd) - 0.1 * band)
    points = tuning.sweep(ring, 3, [-0.05, 0.0, 0.05], threads=3)
    assert points == pytest.approx({-0.05: 2.625, 0.0: 2.7, 0.05: 2.775})
    assert ring.runs == [(3, -0.05), (3, 0.0), (3, 0.05)] and ring.threads == [3]


def test_operating_point_on_s_curve():
    ring = FakeRing(lambda band, vd: s_curve(vd))
    target = s_curve(0.13)
    vd, gain, runs = tuning.operating_point(ring, 4, target, threads=2)
    assert vd == pytest.approx(0.13, abs=5e-4)
    assert gain == pytest.approx(s_gain(0.13), abs=0.06)
    assert all(threads == 2 for threads in ring.threads)
    near = {control: value for control, value in runs.items() if abs(control - vd) <= 0.05 + 1e-9}
    assert min(near.values()) < target < max(near.values())
    assert len(ring.runs) <= 10


def test_operating_point_from_a_far_guess():
    ring = FakeRing(lambda band, vd: s_curve(vd))
    vd, gain, _ = tuning.operating_point(ring, 0, s_curve(-0.25), start=0.1)
    assert vd == pytest.approx(-0.25, abs=5e-4)
    assert gain == pytest.approx(s_gain(-0.25), abs=0.06)


def test_recentre_reuses_the_runs_it_has():
    # a first guess 14 mV out: one new run completes the span around the control
    ring = FakeRing(lambda band, vd: line(vd))
    vd, gain, runs = tuning.operating_point(ring, 1, 3.0, start=0.014)
    assert vd == pytest.approx(0.0, abs=1e-9) and gain == pytest.approx(1.5, rel=1e-9)
    assert len(ring.runs) == 6
    assert min(runs) == pytest.approx(-0.05) and max(runs) == pytest.approx(0.064)


def test_operating_point_keeps_earlier_runs():
    ring = FakeRing(lambda band, vd: line(vd))
    earlier = runs_of(line, [-0.3, 0.0, 0.3])
    vd, gain, runs = tuning.operating_point(ring, 2, 3.0, runs=earlier)
    assert vd == pytest.approx(0.0, abs=1e-9) and gain == pytest.approx(1.5, rel=1e-9)
    assert (2, 0.0) not in ring.runs and set(earlier) <= set(runs)


def test_operating_point_out_of_reach_fails():
    with pytest.raises(TuningError):
        tuning.operating_point(FakeRing(lambda band, vd: s_curve(vd)), 0, 4.5)
    with pytest.raises(TuningError):
        tuning.operating_point(FakeRing(lambda band, vd: 3.2 - 1.5 * vd), 0, 3.2)


def test_failed_measure_fails():
    class Failed(FakeRing):
        def run_many(self, runs, threads=1):
            return ["meas tran last failed\nfreq_ghz = failed\n" for _ in runs]

    with pytest.raises(ValueError):
        tuning.sweep(Failed(None), 0, [0.0])


# ==============================================================================
# table
# ==============================================================================
def test_table_round_trip(tmp_path):
    table = {(band, vd): s_curve(vd) / (1 + 0.06 * band) for band in (0, 7, 15) for vd in (-0.3, -0.0125, 0.0, 0.3)}
    tuning.write_table(tmp_path / "tuning.txt", table)
    read = tuning.read_table(tmp_path / "tuning.txt")
    assert set(read) == set(table)
    assert all(read[key] == pytest.approx(table[key], abs=1e-6) for key in table)
    bands = tuning.curves(read)
    assert sorted(bands) == [0, 7, 15]
    assert bands[7].frequency(0.0) == pytest.approx(3.2 / 1.42, abs=1e-6)


def test_table_in_the_earlier_layout(tmp_path):
    path = tmp_path / "tuning.txt"
    path.write_text("band     vd   f_ghz\n   0  -0.30   4.10000\n   0  +0.00   4.50000\n   0  +0.30   4.70000\n")
    assert tuning.curves(tuning.read_table(path))[0].local_gain(0.0, span=0.3) == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "",
    "band vd freq\n0 0.0 3.2\n",
    "band vd f_ghz\n",
    "band vd f_ghz\n0 0.0\n",
    "band vd f_ghz\n0 0.0 3.2 1\n",
    "band vd f_ghz\n0 zero 3.2\n",
    "band vd f_ghz\n0.5 0.0 3.2\n",
    "band vd f_ghz\n16 0.0 3.2\n",
    "band vd f_ghz\n0 0.0 nan\n",
    "band vd f_ghz\n0 0.0 -3.2\n",
    "band vd f_ghz\n0 0.0 3.2\n0 0.00 3.3\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text)
    with pytest.raises(TuningError):
        tuning.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TuningError):
        tuning.read_table(tmp_path / "tuning.txt")
