# ==============================================================================
# test_fits.py: block fits on signals of known gain and sign
# ==============================================================================
import math

import numpy as np
import pytest

from rouleau import fits, params
from rouleau.fits import FitError

# ------------------------------------------------------------------------------
# straight line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("slope, offset", [(0.625e-6, 0.04e-6), (-0.61e-6, -0.02e-6)])
def test_line_known_slope_and_offset(slope, offset):
    codes = np.array([4, 12, 20, 28, 31])
    found = fits.line(codes, slope * codes + offset)
    assert found[0] == pytest.approx(slope, rel=1e-9)
    assert found[1] == pytest.approx(offset, rel=1e-6)


def test_line_catches_a_bent_table():
    codes = np.array([4, 12, 20, 28])
    currents = 0.625e-6 * codes
    currents[-1] *= 1.2
    with pytest.raises(FitError):
        fits.line(codes, currents)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1, 2, 3], [1.0, float("nan"), 3.0]), ([2, 2], [1.0, 3.0]),
                                  ([1, 2, 3], [1.0, 2.0])])
def test_line_garbled_table_fails(x, y):
    with pytest.raises(FitError):
        fits.line(x, y)


# ------------------------------------------------------------------------------
# threshold of an S-curve
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("centre, sign", [(42.5e-12, 1), (17.5e-12, -1)])
def test_threshold_of_known_s_curve(centre, sign):
    offsets = np.arange(0, 101e-12, 5e-12)
    flag = 0.7 / (1 + np.exp(-sign * (offsets - centre) / 1e-12))
    assert fits.threshold(offsets, flag, 0.35) == pytest.approx(centre, abs=0.05e-12)
    # the centre lies midway between two points, so the interpolation is exact; reversed points agree
    assert fits.threshold(offsets[::-1], flag[::-1], 0.35) == pytest.approx(centre, abs=0.05e-12)


def test_threshold_interpolates_a_step():
    assert fits.threshold([0, 10, 20, 30], [0, 0, 1, 1], 0.5) == pytest.approx(15)


@pytest.mark.parametrize("y", [[0, 0, 0, 0], [0, 1, 0, 1], [1, 1, 1, 1]])
def test_threshold_without_one_crossing_fails(y):
    with pytest.raises(FitError):
        fits.threshold([0, 10, 20, 30], y, 0.5)


# ------------------------------------------------------------------------------
# filter transimpedance
# ------------------------------------------------------------------------------
R3, C2, TAU_P, TAU_O = 12.6e3, 18.4e-12, 5.76e-9, 0.35e-9
FREQUENCY = np.logspace(np.log10(20e3), np.log10(100e6), 120)


def test_filter_fitted_back_from_its_response():
    response = fits.impedance(FREQUENCY, R3, C2, TAU_P, TAU_O)
    found = fits.filter_response(FREQUENCY, response, pole_hint=5.76e-9)
    assert found.r3 == pytest.approx(R3, rel=1e-5)
    assert found.c2 == pytest.approx(C2, rel=1e-5)
    assert found.tau_p == pytest.approx(TAU_P, rel=1e-4)
    assert found.tau_o == pytest.approx(TAU_O, rel=1e-4)
    assert found.magnitude_error_pct < 1e-3


def test_filter_fit_tells_a_factor_two_in_r3():
    response = fits.impedance(FREQUENCY, 2 * R3, C2, TAU_P, TAU_O)
    found = fits.filter_response(FREQUENCY, response, pole_hint=5.76e-9)
    assert found.r3 == pytest.approx(2 * R3, rel=1e-4)


def test_filter_fit_with_a_far_pole_stays_close():
    s = 2j * np.pi * FREQUENCY
    response = fits.impedance(FREQUENCY, R3, C2, TAU_P, TAU_O) / (1 + s * 40e-12)
    found = fits.filter_response(FREQUENCY, response, pole_hint=5.76e-9)
    assert found.r3 == pytest.approx(R3, rel=0.01)
    assert found.c2 == pytest.approx(C2, rel=0.01)
    assert found.tau_p == pytest.approx(TAU_P, rel=0.03)


def test_filter_fit_assigns_poles_by_hint():
    response = fits.impedance(FREQUENCY, R3, C2, 0.35e-9, 5.76e-9)
    found = fits.filter_response(FREQUENCY, response, pole_hint=6e-9)
    assert found.tau_p == pytest.approx(5.76e-9, rel=1e-4)


def test_filter_of_wrong_sign_fails():
    response = -fits.impedance(FREQUENCY, R3, C2, TAU_P, TAU_O)
    with pytest.raises(FitError):
        fits.filter_response(FREQUENCY, response, pole_hint=5.76e-9)


@pytest.mark.parametrize("damage", ["nan", "short", "order"])
def test_garbled_filter_response_fails(damage):
    frequency = FREQUENCY.copy()
    response = fits.impedance(frequency, R3, C2, TAU_P, TAU_O)
    if damage == "nan":
        response[10] = complex(float("nan"), 0)
    elif damage == "short":
        frequency, response = frequency[:5], response[:5]
    else:
        frequency[[3, 4]] = frequency[[4, 3]]
    with pytest.raises(FitError):
        fits.filter_response(frequency, response, pole_hint=5.76e-9)


# ------------------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------------------
VALUES = {key: 1e-9 for key in params.SCALARS} | {"filter.vd_min": -1e-9}
ROWS = {(4, 0.0): 3.2e9, (4, 0.05): 3.28e9}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "corner.params"
    params.write(path, VALUES, ROWS, ["written by a test"])
    values, rows = params.read(path)
    assert values == pytest.approx(VALUES)
    assert rows == pytest.approx(ROWS)
    assert path.read_text().startswith("# written by a test\n")


@pytest.mark.parametrize("line", ["pump.iunit 1e-6", "vdd 0.7", "vdd x", "ring 16 0 3e9", "ring 4 0.0 3e9",
                                  "ring 4 0.1"])
def test_parameter_file_bad_line_fails(tmp_path, line):
    path = tmp_path / "corner.params"
    params.write(path, VALUES, ROWS, [])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(params.ParamsError):
        params.read(path)


@pytest.mark.parametrize("key, value", [("filter.c2", -1e-9), ("filter.r3", 0.0), ("pump.ton", -1e-12),
                                        ("filter.vd_min", 1e-9)])
def test_parameter_file_value_no_block_can_have_fails(tmp_path, key, value):
    path = tmp_path / "corner.params"
    params.write(path, VALUES, ROWS, [])
    path.write_text(path.read_text().replace(f"{key:<18} {VALUES[key]:.6e}", f"{key:<18} {value:.6e}"))
    with pytest.raises(params.ParamsError, match=key):
        params.read(path)
    with pytest.raises(params.ParamsError, match=key):
        params.write(path, VALUES | {key: value}, ROWS, [])


def test_parameter_file_missing_key_fails(tmp_path):
    path = tmp_path / "corner.params"
    params.write(path, VALUES, ROWS, [])
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("bias.")))
    with pytest.raises(params.ParamsError):
        params.read(path)
