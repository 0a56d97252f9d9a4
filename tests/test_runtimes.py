# ==============================================================================
# test_runtimes.py: bench run times of a sign-off run
# ==============================================================================
import json
import os

import pytest

from rouleau import runtimes


def run_folder(tmp_path, bench, corner, start, stop, log):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    first, last = folder / "first.sp", folder / "command.log"
    first.write_text("")
    last.write_text(log)
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def report(tmp_path, checks):
    (tmp_path / "report.json").write_text(json.dumps({"checks": checks}))


def test_known_times(tmp_path):
    report(tmp_path, {"spec": {"seconds": 1940.0}, "faults": {"seconds": 445.0}})
    run_folder(tmp_path, "osc", "slow", 1000, 1992, "band_low_ghz = 1\nosc_cpu_s = 791.7\n")
    run_folder(tmp_path, "opamp_ac", "fast", 1000, 1001, "phase_margin_deg = 71\n")
    lines = runtimes.table(tmp_path)
    assert lines[1].split() == ["opamp_ac", "fast", "1", "-"]
    assert lines[2].split() == ["osc", "slow", "992", "792"]
    assert "1940" in lines[-2] and "445" in lines[-1]


def test_missing_check_time_fails(tmp_path):
    report(tmp_path, {"spec": {"seconds": 10.0}})
    run_folder(tmp_path, "osc", "slow", 0, 1, "")
    with pytest.raises(ValueError):
        runtimes.table(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(OSError):
        runtimes.table(tmp_path)


def test_no_run_folder_fails(tmp_path):
    report(tmp_path, {"spec": {"seconds": 1.0}, "faults": {"seconds": 1.0}})
    with pytest.raises(ValueError):
        runtimes.table(tmp_path)
