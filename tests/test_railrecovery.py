# ==============================================================================
# test_railrecovery.py: rail recovery readings on known waveforms
# ==============================================================================
import numpy as np
import pytest

from rouleau import params, railrecovery
from rouleau.railrecovery import RecoveryError, TIMES


def clipped_ramp(delay):
    """Held at 0.3 V from tup to trel + delay, then falling 2 V/us."""
    time = np.linspace(0, TIMES["tend"], 6001)
    vd = np.where(time < TIMES["tup"], 0.0, 0.3)
    falling = time > TIMES["trel"] + delay
    vd[falling] = 0.3 - 2e6 * (time[falling] - TIMES["trel"] - delay)
    return time, vd


def test_recovery_of_a_known_ramp():
    time, vd = clipped_ramp(20e-9)
    found = railrecovery.recovery(time, vd, 0.25)
    assert found["peak_v"] == pytest.approx(0.3)
    assert found["release_v"] == pytest.approx(0.3)
    assert found["inside_ns"] == pytest.approx(45.0, abs=1e-6)
    assert found["zero_ns"] == pytest.approx(170.0, abs=1e-6)


def test_a_control_that_never_comes_back_fails():
    time, vd = clipped_ramp(400e-9)
    with pytest.raises(RecoveryError, match="never falls below 0"):
        railrecovery.recovery(time, vd, 0.25)


def test_falls_below_ignores_crossings_before_the_start():
    time = np.arange(0, 10.0)
    vd = np.array([1, -1, 1, 1, 1, 0.5, -0.5, -1, -1, -1])
    assert railrecovery.falls_below(time, vd, 2.0, 0.0) == pytest.approx(5.5)


@pytest.mark.parametrize("text, message", [
    ("", "too short"),
    ("0 1 2\n" * 20, "columns"),
    ("".join(f"{k} x\n" for k in range(20)), "not a number"),
    ("".join(f"{20 - k} 0.1\n" for k in range(20)), "does not rise"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(RecoveryError, match=message):
        railrecovery.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecoveryError, match="no table"):
        railrecovery.read_table(tmp_path / "none.txt", 2)


def test_model_log_figures_are_skipped(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f"{k}e-9 0.{k}\n" for k in range(12)) + "assertions = 0\n")
    time, values = railrecovery.read_table(path, 2)
    assert len(time) == 12 and values[3, 0] == pytest.approx(0.3)


def test_model_run_holds_the_rail_and_comes_back(tmp_path):
    case = railrecovery.ROOT / "tests" / "cases" / "provisional" / "slow.params"
    time, vd, _ = railrecovery.model_run(case, tmp_path)
    swing = params.read(case)[0]["filter.vd_max"]
    found = railrecovery.recovery(time, vd, swing)
    assert found["peak_v"] == pytest.approx(swing, abs=1e-12)
    assert 0 < found["inside_ns"] < found["zero_ns"] < 100
    assert vd[-1] == pytest.approx(-swing, abs=1e-12)
