# ==============================================================================
# test_osc.py: band figures and printed-figure parsing on known tables
# ==============================================================================
import math

import pytest

from rouleau import deck, osc


def table_of(base=4.6, step=0.06, gain=0.4):
    """f = base / (1 + step band) * (1 + gain vd): every band rises with vd."""
    return {(band, vd): base / (1 + step * band) * (1 + gain * vd) for band in range(16) for vd in osc.CONTROLS}


def test_band_figures_of_known_table():
    table = table_of()
    figures = osc.band_figures(table)
    assert figures["band_low_ghz"] == pytest.approx(4.6 / 1.9 * 0.88)
    assert figures["band_high_ghz"] == pytest.approx(4.6 * 1.12)
    # overlap of bands b and b+1: high(b+1) / low(b) - 1, smallest where it is measured
    # over the pairs whose meeting point lies in 2.8 to 3.6 GHz
    overlaps = []
    for b in range(15):
        low, high = 4.6 / (1 + 0.06 * b) * 0.88, 4.6 / (1 + 0.06 * (b + 1)) * 1.12
        if max(low, high) >= 2.8 and min(low, high) <= 3.6:
            overlaps.append(high / low - 1)
    assert len(overlaps) >= 4
    assert figures["band_overlap_pct"] == pytest.approx(100 * min(overlaps))
    assert figures["step_max_pct"] == pytest.approx(100 * 0.06)


def test_gain_at_target():
    figures = osc.band_figures(table_of())
    band, vd = figures["target_band"], figures["target_vd"]
    assert 4.6 / (1 + 0.06 * band) * (1 + 0.4 * vd) == pytest.approx(3.2)
    assert figures["kvco_ghz_per_v"] == pytest.approx(4.6 / (1 + 0.06 * band) * 0.4)
    # the band chosen holds 3.2 GHz nearest Vd = 0
    for other in range(16):
        control = (3.2 * (1 + 0.06 * other) / 4.6 - 1) / 0.4
        if abs(control) <= 0.3:
            assert abs(vd) <= abs(control) + 1e-12


def test_target_out_of_reach_gives_nan():
    # 3.2 GHz falls in the gap between bands 0 and 1
    figures = osc.band_figures(table_of(base=4.0, step=0.3, gain=0.1))
    assert figures["band_overlap_pct"] < 0
    assert math.isnan(figures["kvco_ghz_per_v"])
    with pytest.raises(ValueError):
        osc.band_figures(table_of(base=9.0))


def test_falling_band_fails():
    table = table_of()
    table[3, 0.3], table[3, -0.3] = table[3, -0.3], table[3, 0.3]
    with pytest.raises(ValueError):
        osc.band_figures(table)


def test_gap_outside_window_is_not_counted():
    # bands far below 2.8 GHz with a gap between them do not set the overlap
    table = table_of()
    for vd in osc.CONTROLS:
        table[15, vd] = 1.0 * (1 + 0.4 * vd)
    assert osc.band_figures(table)["band_overlap_pct"] > 0


def test_missing_entry_fails():
    table = table_of()
    del table[7, 0.0]
    with pytest.raises(KeyError):
        osc.band_figures(table)


def test_printed_figures():
    log = "noise\nfreq_ghz = 3.21\nfreq_ghz = 3.25\nother=  -1e-3\n"
    assert deck.figure(log, "freq_ghz") == 3.25
    assert deck.figures(log)["other"] == -1e-3
    with pytest.raises(ValueError):
        deck.figure(log, "power_mw")
    with pytest.raises(ValueError):
        deck.figure("freq_ghz = failed\n", "freq_ghz")


def test_body_drops_title_and_end(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("title line\n.include ../spice/x.sp\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = deck.body(path, {"band": 3}, control="tran 1p 1n")
    assert "title line" not in text and ".end\n" not in text + "\n" and "\nop\n" not in text
    assert str((tmp_path / "../spice/x.sp").resolve()) in text
    assert text.strip().endswith(".endc") and ".param band=3" in text
