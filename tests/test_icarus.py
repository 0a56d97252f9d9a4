# ==============================================================================
# test_icarus.py: model build, run and log reading
# ==============================================================================
import math

import pytest

from rouleau import icarus

FIGURES = """lock_us = 2.5
locked_us = 3.1
err_last_ps = 0.8
band = 4
icp = 16
difference = 35
vd_v = -0.048
locked = 1
cal_fail = 0
clipped_us = 0
assertions = 0
cycles = {cycles}
"""
CYCLES = """# t_ref_s err_s vd_v band icp state lock cal_fail
1.250000e-09 nan 0.000000 8 16 0 0 0
3.750000e-09 -3.2198e-11 -0.047887 4 16 3 0 0
6.250000e-09 1.5000e-12 -0.047891 4 16 3 1 0
"""


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_cycles_and_figures(tmp_path):
    log = icarus.read_log(write(tmp_path, CYCLES + FIGURES.format(cycles=3)), cycles=3)
    assert len(log.cycles) == 3
    assert math.isnan(log.cycles[0].err_s)
    assert log.cycles[1].err_s == -3.2198e-11  # fb early is negative
    assert (log.cycles[2].band, log.cycles[2].state, log.cycles[2].lock) == (4, 3, 1)
    assert log.figures["lock_us"] == 2.5


def test_missing_log_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="no log"):
        icarus.read_log(tmp_path / "none.log")


@pytest.mark.parametrize("bad", [
    "6.250000e-09 1.5e-12 -0.047891 4 16 3 1\n",          # a column short
    "6.250000e-09 1.5e-12 -0.047891 4 16 3 one 0\n",      # not a number
    "6.250000e-09 1.5e-12 nan 4 16 3 1 0\n",              # nan outside err_s
    "6.250000e-09 1.5e-12 -0.047891 4.5 16 3 1 0\n",      # band not an integer
])
def test_garbled_cycle_line_fails(tmp_path, bad):
    text = CYCLES.replace("6.250000e-09 1.5000e-12 -0.047891 4 16 3 1 0\n", bad)
    with pytest.raises(icarus.IcarusError):
        icarus.read_log(write(tmp_path, text + FIGURES.format(cycles=3)))


def test_run_ending_early_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="ended early"):
        icarus.read_log(write(tmp_path, CYCLES))
    with pytest.raises(icarus.IcarusError, match="ended early"):
        icarus.read_log(write(tmp_path, CYCLES + FIGURES.format(cycles=3)), cycles=4)


def test_cycle_count_must_agree(tmp_path):
    with pytest.raises(icarus.IcarusError, match="3 cycle lines"):
        icarus.read_log(write(tmp_path, CYCLES + FIGURES.format(cycles=4)))


def test_assertion_count_fails(tmp_path):
    text = CYCLES + FIGURES.format(cycles=3).replace("assertions = 0", "assertions = 2")
    with pytest.raises(icarus.IcarusError, match="2 model assertions"):
        icarus.read_log(write(tmp_path, text))


def test_compile_error_fails(tmp_path):
    source = write(tmp_path, "module broken; initial begin x = ; end endmodule\n", "broken.sv")
    with pytest.raises(icarus.IcarusError, match="iverilog failed"):
        icarus.build([source], "broken", tmp_path / "broken.vvp")


def test_assertion_line_fails_the_run(tmp_path):
    source = write(tmp_path, 'module talk; initial begin $display("fine"); $error("model ring: out"); end endmodule\n',
                   "talk.sv")
    vvp = icarus.build([source], "talk", tmp_path / "talk.vvp")
    with pytest.raises(icarus.IcarusError, match="model ring: out"):
        icarus.simulate(vvp, {})


def test_fatal_fails_the_run(tmp_path):
    source = write(tmp_path, 'module stop; initial $fatal(1, "no +params"); endmodule\n', "stop.sv")
    vvp = icarus.build([source], "stop", tmp_path / "stop.vvp")
    with pytest.raises(icarus.IcarusError, match="no \\+params"):
        icarus.simulate(vvp, {})


def test_plusargs_reach_the_run(tmp_path):
    source = write(tmp_path, 'module echo; int n; initial begin void\'($value$plusargs("cycles=%d", n)); '
                   '$display("n %0d", n); end endmodule\n', "echo.sv")
    vvp = icarus.build([source], "echo", tmp_path / "echo.vvp")
    out, cpu = icarus.simulate(vvp, {"cycles": 42})
    assert "n 42" in out and cpu >= 0


def test_runner_needs_the_real_logic(tmp_path):
    with pytest.raises(icarus.IcarusError, match="pll_ctrl.sv does not exist"):
        icarus.sources("cold_start", rtl=tmp_path)


def test_packages_compile_first(tmp_path):
    for name in ("ctrl_a.sv", "pll_ctrl.sv", "pll_ctrl_pkg.sv", "zeta_pkg.sv"):
        write(tmp_path, "", name)
    names = [path.name for path in icarus.logic_sources(tmp_path)]
    assert names == ["pll_ctrl_pkg.sv", "zeta_pkg.sv", "ctrl_a.sv", "pll_ctrl.sv"]
    assert icarus.sources("cold_start", rtl=tmp_path)[0].name == "pll_ctrl_pkg.sv"
