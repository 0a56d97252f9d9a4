# ==============================================================================
# test_pushing.py: supply noise allowance and the pushing bench's lock point
# ==============================================================================
import math
from pathlib import Path

import pytest

from rouleau import osc, pushing
from rouleau.loopmodel import Loop
from test_osc import FakeRing, lines_of, s_curve


def critically_damped(wn, n=8, r3=10e3, icp=10e-6):
    """Series R C loop with zeta = 1: 1 - H(s) = s^2 / (s + wn)^2."""
    gain = 2 * wn
    tau2 = gain / wn ** 2
    kvco = gain * n / (2 * icp * r3)
    return Loop(icp=icp, kvco=kvco, n=n, r3=r3, c2=tau2 / r3)


def closed_form_integral(wn, low, high):
    # |1 - H|^2 / f^2 df = 2 pi w^2 / (w^2 + wn^2)^2 dw
    def antiderivative(w):
        return math.atan(w / wn) / (2 * wn) - w / (2 * (w ** 2 + wn ** 2))

    return 2 * math.pi * (antiderivative(2 * math.pi * high) - antiderivative(2 * math.pi * low))


# ------------------------------------------------------------------------------
# supply noise allowed by a jitter figure
# ------------------------------------------------------------------------------
def test_shaped_integral_in_closed_form():
    wn = 2 * math.pi * 3e6
    loop = critically_damped(wn)
    assert pushing.shaped_integral(loop) == pytest.approx(closed_form_integral(wn, 100e3, 200e6), rel=1e-5)


def test_supply_density_known_value():
    # wn = 2 pi 3 MHz: over all f the integral is pi^2 / (2 wn) = pi / 12e6, and above 200 MHz
    # it is 1 / 200e6 to 1e-4, so 2.6180e-7 - 5e-9 = 2.5680e-7 / Hz. 1 ps rms at 3.2 GHz is
    # 20.106 mrad, so 1 GHz/V takes 20.106e-3 / (1e9 x 5.0675e-4) = 39.68 nV/rtHz.
    wn = 2 * math.pi * 3e6
    loop = critically_damped(wn)
    assert closed_form_integral(wn, 100e3, 200e6) == pytest.approx(2.5680e-7, rel=1e-4)
    density = pushing.supply_density(1e9, loop, 1e-12)
    assert density == pytest.approx(39.68e-9, rel=1e-3)
    assert pushing.supply_jitter(1e9, loop, density) == pytest.approx(1e-12, rel=1e-9)


def test_wider_loop_allows_more_supply_noise():
    narrow, wide = critically_damped(2 * math.pi * 1e6), critically_damped(2 * math.pi * 8e6)
    assert pushing.supply_density(1e9, wide, 1e-12) > 2 * pushing.supply_density(1e9, narrow, 1e-12)


def test_density_scales_with_jitter_and_pushing():
    loop = critically_damped(2 * math.pi * 3e6)
    base = pushing.supply_density(1e9, loop, 1e-12)
    assert pushing.supply_density(1e9, loop, 2e-12) == pytest.approx(2 * base)
    assert pushing.supply_density(-2e9, loop, 1e-12) == pytest.approx(base / 2)


def test_jitter_left_for_the_supply():
    assert pushing.jitter_left(5e-12, 3e-12) == pytest.approx(4e-12)
    with pytest.raises(ValueError):
        pushing.jitter_left(5e-12, 6e-12)


@pytest.mark.parametrize("value", [0.0, math.nan])
def test_no_pushing_fails(value):
    with pytest.raises(ValueError):
        pushing.supply_density(value, critically_damped(2 * math.pi * 3e6), 1e-12)


# ------------------------------------------------------------------------------
# lock point and record
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("function", [lines_of(), s_curve(), lines_of(base=5.2, step=0.08)])
def test_lock_point_is_the_oscillator_benchs(tmp_path, function):
    for name in ("osc", "push"):
        (tmp_path / name).mkdir()
    whole = osc.tuning_bench(FakeRing(function, tmp_path / "osc"))[0]
    ring = FakeRing(function, tmp_path / "push")
    band, vd, gain = pushing.lock_point(ring, osc.CommonMode([-0.5, 0.5], [0.0, 0.0]))
    assert (band, vd, gain) == (whole["target_band"], pytest.approx(whole["target_vd"], abs=1e-9),
                                pytest.approx(whole["kvco_ghz_per_v"], rel=1e-9))
    assert len(ring.runs) < 20


def write_result(folder, corner, commit="abc1234", value=-2.5):
    path = folder / f"pushing-{corner}" / "spec" / "pushing" / corner
    path.mkdir(parents=True)
    fields = dict(corner=corner, commit=commit, vdd=0.7, band=4, vd=-0.05, f_low=3.18, f_nominal=3.2, f_high=3.22,
                  pushing=value, f_low_abs=3.17, f_high_abs=3.23, pushing_abs=3.0, cm_shift=0.0)
    (path / pushing.RESULT).write_text(" ".join(f"{key}={fields[key]}" for key in pushing.FIELDS) + "\n")


def test_record_of_three_corners(tmp_path):
    for corner in pushing.CORNERS:
        write_result(tmp_path, corner)
    lines = pushing.record(tmp_path)
    assert "commit abc1234" in lines[0]
    assert [line.split()[0] for line in lines[-3:]] == list(pushing.CORNERS)
    assert lines[-1].split()[7] == "-2.500"


def test_record_with_a_corner_missing_fails(tmp_path):
    write_result(tmp_path, "typical")
    write_result(tmp_path, "slow")
    with pytest.raises(ValueError):
        pushing.record(tmp_path)


def test_record_across_commits_fails(tmp_path):
    write_result(tmp_path, "typical")
    write_result(tmp_path, "slow")
    write_result(tmp_path, "fast", commit="def5678")
    with pytest.raises(ValueError):
        pushing.record(tmp_path)


def test_read_record_of_the_committed_table():
    found, source = pushing.read_record(Path(__file__).parent.parent / "doc" / "records" / "supply_pushing.txt")
    assert set(found) == set(pushing.CORNERS) and len(source) >= 7
    assert all(5e9 < value < 10e9 for value in found.values())


def test_read_record_with_a_corner_missing_fails(tmp_path):
    path = tmp_path / "supply_pushing.txt"
    path.write_text("# on commit abc1234\ncorner vdd_v\ntypical 0.700 4 -39.97 3.1 3.2 3.3 7.768 7768 8.012\n")
    with pytest.raises(ValueError):
        pushing.read_record(path)
