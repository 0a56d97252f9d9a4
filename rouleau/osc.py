# ==============================================================================
# osc.py: oscillator bench over every band and control voltage
# ==============================================================================
"""Runs the ring bench deck at every band and at Vd of -0.3, 0 and +0.3 V, and prints the
band figures: band_low_ghz, band_high_ghz, band_overlap_pct, step_max_pct and kvco_ghz_per_v."""

import sys
from pathlib import Path

import numpy as np

from . import deck, ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_tran.sp"
BANDS = range(16)
CONTROLS = (-0.3, 0.0, 0.3)
WINDOW = (2.8, 3.6)  # GHz
TARGET = 3.2  # GHz


def band_figures(table):
    """Figures of a table {(band, vd): GHz}; band 0 is the fastest."""
    bands = sorted({band for band, _ in table})
    low = {band: min(table[band, vd] for vd in CONTROLS) for band in bands}
    high = {band: max(table[band, vd] for vd in CONTROLS) for band in bands}
    for band in bands:
        if not table[band, CONTROLS[-1]] > table[band, CONTROLS[0]]:
            raise ValueError(f"band {band} does not rise with Vd")
    overlaps, steps = [], []
    for faster, slower in zip(bands, bands[1:]):
        steps.append(100 * (table[faster, 0.0] / table[slower, 0.0] - 1))
        edge_low, edge_high = sorted((low[faster], high[slower]))
        if edge_high >= WINDOW[0] and edge_low <= WINDOW[1]:
            overlaps.append(100 * (high[slower] - low[faster]) / low[faster])
    if not overlaps:
        raise ValueError("no pair of adjacent bands meets inside 2.8 to 3.6 GHz")
    figures = {
        "band_low_ghz": low[bands[-1]],
        "band_high_ghz": high[bands[0]],
        "band_overlap_pct": min(overlaps),
        "step_max_pct": max(steps),
    }
    figures.update(gain_at(table, bands, TARGET))
    return figures


def gain_at(table, bands, target):
    """The band whose control for the target lies nearest 0 V, that control, and the gain there."""
    best = None
    for band in bands:
        controls = np.array(CONTROLS)
        values = np.array([table[band, vd] for vd in CONTROLS])
        if not values[0] <= target <= values[-1]:
            continue
        fit = np.polyfit(controls, values, 2)
        roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
                 if abs(root.imag) < 1e-12 and CONTROLS[0] - 1e-9 <= root.real <= CONTROLS[-1] + 1e-9]
        if roots and (best is None or abs(roots[0]) < abs(best[1])):
            best = (band, roots[0], np.polyval(np.polyder(fit), roots[0]))
    if best is None:
        return {"kvco_ghz_per_v": float("nan"), "target_band": float("nan"), "target_vd": float("nan")}
    return {"kvco_ghz_per_v": float(best[2]), "target_band": best[0], "target_vd": float(best[1])}


def frequency(context, name, band, vd):
    """The ring's frequency in GHz at one band and Vd, from one run of the ring bench."""
    log = context.run(name, deck.body(DECK, {"band": band, "vd": vd}))
    return deck.figure(log, "freq_ghz")


def sweep(context, bands=BANDS, controls=CONTROLS):
    return {(band, vd): frequency(context, f"ring_b{band}_v{vd:+.2f}", band, vd)
            for band in bands for vd in controls}


def bench(context):
    table = sweep(context)
    lines = [f"{band:4d} {vd:+6.2f} {value:9.5f}" for (band, vd), value in sorted(table.items())]
    (context.folder / "tuning.txt").write_text("band     vd   f_ghz\n" + "\n".join(lines) + "\n")
    print("band vd f_ghz\n" + "\n".join(lines))
    figures = band_figures(table)
    figures["osc_cpu_s"] = context.cpu_seconds
    return figures


if __name__ == "__main__":
    sys.exit(ngspice.command(bench))
