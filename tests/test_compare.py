# ==============================================================================
# test_compare.py: start state, alignment and summary of the comparison
# ==============================================================================
import numpy as np
import pytest

from rouleau import compare, model, params
from rouleau.compare import CompareError

LOG = """run: bench loop_whole at corner typical on commit 240fe75 (schematic)
oscillator fit: band 4, vd -48.32 mV, kvco 1.837 GHz/V
lock_error_ps = 4.99427
first_error_ps = 99.2085
band = 4
icp = 10
vd0_mv = -46.7857
vd_free_mv = -49.1021
"""


def test_start_state_known_answer():
    assert compare.start_state(LOG) == (4, 10, pytest.approx(-49.1021e-3), pytest.approx(99.2085e-12))


@pytest.mark.parametrize("text", ["", LOG.replace("band = 4", "band = 4.5"), LOG.replace("vd_free_mv", "vd_mv"),
                                  LOG.replace("band = 4", "band = 17"), LOG.replace("icp = 10", "icp = 32"),
                                  LOG.replace("icp = 10\n", "")])
def test_garbled_start_state_fails(text):
    with pytest.raises(CompareError):
        compare.start_state(text)


def test_run_name_is_read_once():
    assert compare.run_name(LOG) == "bench loop_whole at corner typical on commit 240fe75 (schematic)"
    with pytest.raises(CompareError):
        compare.run_name(LOG.replace("run: ", "ran: "))
    with pytest.raises(CompareError):
        compare.run_name(LOG + LOG)


def test_transistor_errors_from_known_edges():
    # reference at 400 MHz, feedback 30 ps late and then 10 ps early
    period, vdd = 2.5e-9, 0.7
    time = np.arange(0, 12e-9, 1e-12)
    ref = vdd * ((time % period) < period / 2)
    shifted = np.where(time < 6e-9, time - 30e-12, time + 10e-12)
    fb = vdd * ((shifted % period) < period / 2)
    data = {"time": time, "v(ref)": ref, "v(fb)": fb}
    when, errors = compare.transistor_errors(data, vdd)
    assert errors[1] == pytest.approx(30e-12, abs=1.5e-12)
    assert errors[-1] == pytest.approx(-10e-12, abs=1.5e-12)


def test_alignment_finds_the_offset():
    measured = np.array([100, 90, 75, 60, 48]) * 1e-12
    modelled = np.concatenate([[120e-12], measured + 1e-12])
    offset, pairs = compare.align(measured, modelled)
    assert offset == 1
    assert len(pairs) == 5
    assert compare.summary(pairs)["max_difference_ps"] == pytest.approx(1.0)


def test_alignment_without_a_match_fails():
    with pytest.raises(CompareError):
        compare.align(np.array([100e-12, 90e-12]), np.array([50e-12, 40e-12, 30e-12]))


def test_summary_known_answer_and_sign():
    pairs = [(0.0, 3e-12), (0.0, -4e-12)]
    found = compare.summary(pairs, tail=1)
    assert found["rms_difference_ps"] == pytest.approx(np.sqrt(12.5))
    assert found["max_difference_ps"] == pytest.approx(4.0)
    assert found["tail_max_difference_ps"] == pytest.approx(4.0)


def test_model_cycle_without_edge_fails():
    with pytest.raises(CompareError):
        compare.summary([(0.0, float("nan")), (0.0, 1e-12)])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(CompareError):
        compare.record(tmp_path, tmp_path / "x.params", tmp_path / "out.txt", tmp_path / "work", "typical")


def test_free_run_frequency_takes_the_last_run():
    text = "free run 0: vd 138.208 mV, 3.185982 GHz, error -4380.7 ppm\nfree run 1: vd 151.603 mV, 3.199991 GHz, error -2.8 ppm\n"
    assert compare.free_run_frequency(text) == pytest.approx(3.199991e9)


def test_free_run_frequency_reads_the_window_control_line():
    text = ("free run 0: vd 142.420 mV, 3.192101 GHz, error -2468.4 ppm, started at 146.110 mV\n"
            "free run 1: vd 148.391 mV, 3.200031 GHz, error 9.7 ppm, started at 152.081 mV\n")
    assert compare.free_run_frequency(text) == pytest.approx(3.200031e9)


def test_missing_free_run_fails():
    with pytest.raises(CompareError):
        compare.free_run_frequency(LOG)


# ------------------------------------------------------------------------------
# reference frequency step in the model run
# ------------------------------------------------------------------------------
TYPICAL = compare.icarus.ROOT / "tests" / "cases" / "typical.params"
LOCK_VD = model.control_for(params.read(TYPICAL)[1], 4, 3.2e9)  # 3.2 GHz in band 4 on the case file's rows
START = dict(nsel=1, band=4, icp=16, vd=f"{LOCK_VD:.6f}")


def test_no_step_keeps_the_plain_run(tmp_path):
    plain = compare.icarus.run("from_state", TYPICAL, tmp_path / "plain", 30, phase="99.2e-12", **START)
    stepped = compare.model_errors(TYPICAL, tmp_path / "zero", 30, 4, 16, float(START["vd"]), 99.2e-12, fstep=0.0)
    assert stepped == [cycle.err_s for cycle in plain.log.cycles]


@pytest.mark.parametrize("fstep", [0.0025, -0.0025])
def test_frequency_step_moves_the_reference(tmp_path, fstep):
    result = compare.icarus.run("from_state", TYPICAL, tmp_path, 60, phase="0", fstep=fstep, **START)
    times = np.array([cycle.t_ref_s for cycle in result.log.cycles])
    errors = np.array([cycle.err_s for cycle in result.log.cycles])
    assert times[0] == pytest.approx(1.25e-9, abs=1e-15)
    # the log prints seven digits, so the period is read over the whole run
    assert times[-1] - times[0] == pytest.approx(59 * 2.5e-9 / (1 + fstep), abs=2e-13)
    # a fast reference leaves the feedback late at first, a slow one early
    assert errors[0] == pytest.approx(0, abs=0.05e-12)
    assert np.sign(fstep) * errors[1] == pytest.approx(2.5e-9 * abs(fstep) / (1 + fstep), rel=0.05)
    assert 3e-12 < np.sign(fstep) * errors[20] < 60e-12


def test_frequency_step_out_of_range_fails(tmp_path):
    with pytest.raises(compare.icarus.IcarusError, match="fstep"):
        compare.model_errors(TYPICAL, tmp_path, 10, 4, 16, -0.047749, 0.0, fstep=0.5)
