# ==============================================================================
# test_power.py: supply split, lock window and log reading of make power
# ==============================================================================
import numpy as np
import pytest

from rouleau import power
from rouleau.edges import MeasureError

PERIOD, VDD, STEP = 2.5e-9, 0.7, 1e-12

TOP = """* top
.subckt pll ref fb vdd vss
Xone   ref mid vdd vss  one   $ note
Xtwo   mid fb  vdd vss  two
Cwmid  mid 0  {cwire}
.ends pll
"""
BLOCKS = (("first", ("xone",)), ("second", ("xtwo",)))


# ------------------------------------------------------------------------------
# supply split
# ------------------------------------------------------------------------------
def test_split_puts_each_instance_on_its_own_branch():
    text, found = power.split_top(TOP, BLOCKS)
    assert found == {"xone": "vsupply_xone", "xtwo": "vsupply_xtwo"}
    assert "Xone ref mid vdd_xone vss one" in text
    assert "Vsupply_xtwo  vdd  vdd_xtwo  0" in text
    assert text.index("Vsupply_xone") < text.index(".ends pll")


def test_split_of_the_loop_top_covers_every_block():
    text, found = power.split_top(power.TOP.read_text())
    members = {each for _, instances in power.BLOCKS for each in instances}
    assert set(found) == members
    for line in text.splitlines():
        if line.lower().startswith("x"):
            assert " vdd " not in f" {line.lower()} "


@pytest.mark.parametrize("text, message", [
    (TOP.replace("Xtwo ", "Xthree "), "belongs to no block"),
    (TOP.replace("Cwmid  mid 0", "Cwmid  mid vdd"), "outside a block"),
    (TOP.replace("mid fb  vdd vss", "vdd fb  vdd vss"), "2 ports"),
    (TOP.replace("Xtwo   mid fb  vdd vss  two\n", ""), "no instance xtwo"),
    (TOP.replace("pll", "top"), "no subcircuit pll"),
])
def test_split_refuses_a_top_it_cannot_split(text, message):
    with pytest.raises(power.PowerError, match=message):
        power.split_top(text, BLOCKS)


# ------------------------------------------------------------------------------
# lock window
# ------------------------------------------------------------------------------
def square(time, edges, width):
    volts = np.zeros_like(time)
    for edge in edges:
        volts += np.clip((time - edge) / 4e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 4e-12 + 0.5, 0, 1)
    return VDD * volts


def locked(cycles=8, error=2e-12, ratio=8):
    time = np.arange(0, (cycles + 1) * PERIOD, STEP)
    ref = 1e-9 + PERIOD * np.arange(cycles)
    ring = np.arange(-ratio, (cycles + 1) * ratio) * PERIOD / ratio + 1e-9 + 0.3 * PERIOD / ratio
    currents = {"xone": 1e-3, "xtwo": 2e-4}
    data = {"time": time, "ref": square(time, ref, PERIOD / 2), "fb": square(time, ref + error, PERIOD / 2),
            "clk": square(time, ring, PERIOD / ratio / 2), "vd": np.full_like(time, -0.04),
            "isupply": np.full_like(time, sum(currents.values()) + 1e-6)}
    data.update({f"isupply_{name}": np.full_like(time, amps) for name, amps in currents.items()})
    return data


def test_window_gives_each_block_and_the_rest():
    figures = power.analyse(locked(), VDD, {"xone": "", "xtwo": ""}, BLOCKS)
    assert figures["power_first_uw"] == pytest.approx(700.0)
    assert figures["power_second_uw"] == pytest.approx(140.0)
    assert figures["power_sum_uw"] == pytest.approx(840.0)
    assert figures["power_rest_uw"] == pytest.approx(0.7)
    assert figures["phase_worst_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["count_min"] == figures["count_max"] == 8
    assert figures["window_ns"] == pytest.approx(power.MEASURE_CYCLES * PERIOD * 1e9)


def test_window_out_of_lock_is_refused():
    with pytest.raises(MeasureError, match="not in lock"):
        power.analyse(locked(error=50e-12), VDD, {"xone": "", "xtwo": ""}, BLOCKS)


def test_window_without_an_ammeter_is_refused():
    with pytest.raises(power.PowerError, match="no ammeter on xtwo"):
        power.analyse(locked(), VDD, {"xone": ""}, BLOCKS)


def test_short_run_is_refused():
    with pytest.raises(MeasureError):
        power.analyse(locked(cycles=3), VDD, {"xone": "", "xtwo": ""}, BLOCKS)


# ------------------------------------------------------------------------------
# bench logs and the record
# ------------------------------------------------------------------------------
def log_text(**changes):
    figures = {name: 1.5 for name in power.ROWS + list(power.STATE)}
    figures.update(changes)
    lines = ["run: bench power at corner typical on commit abc1234 (schematic)", "free run 0: error +12.0 ppm"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in figures.items()]) + "\n"


def test_log_is_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text(power_ring_uw=2936.21))
    commit, figures = power.read_log(path)
    assert commit == "abc1234"
    assert figures["power_ring_uw"] == 2936.21


@pytest.mark.parametrize("text, message", [
    (log_text().replace("power_pump_uw = 1.5\n", ""), "no figure power_pump_uw"),
    (log_text(power_bias_uw="1.2.3"), "not a number"),
    (log_text() + "error: ngspice: timestep too small\n", "timestep too small"),
    (log_text().replace("run: bench power", "bench"), "no run line"),
])
def test_bad_log_is_refused(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(power.PowerError, match=message):
        power.read_log(path)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(power.PowerError, match="does not exist"):
        power.read_log(tmp_path / "none.log")


def test_record_marks_a_failed_corner(tmp_path):
    good = tmp_path / "typical.log"
    good.write_text(log_text())
    out = tmp_path / "power.txt"
    failed = power.record(out, {"typical": good, "slow": tmp_path / "slow.log"})
    text = out.read_text()
    assert failed == 2
    assert text.startswith("# Generated by make power (rouleau/power.py) on commit abc1234")
    assert "failed" in text and "# fast: not run" in text and "# slow: " in text


def test_config_adds_the_bench_to_the_sign_off_configuration():
    text = power.config_text()
    assert 'include = "signoff/pll.toml"' in text
    assert 'command = "python3 -m rouleau.power bench"' in text
