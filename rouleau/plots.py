# ==============================================================================
# plots.py: datasheet plots from bench run folders
# ==============================================================================
"""usage: python3 -m rouleau.plots tuning OUT.png RUN CORNER=FOLDER...
       python3 -m rouleau.plots lock OUT.png RUN FOLDER
       python3 -m rouleau.plots phase_noise OUT.png RUN TABLE
       python3 -m rouleau.plots routed OUT.png RUN PICTURE.png

RUN names the run that made the folders, and goes in the plot's title.
"""
import sys
from pathlib import Path

import numpy as np

from . import edges, phase, raw


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def tuning(out, run, folders):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, len(folders), figsize=(4 * len(folders), 3.6), sharey=True)
    for axis, (corner, folder) in zip(np.atleast_1d(axes), folders.items()):
        table = np.loadtxt(Path(folder) / "tuning.txt", skiprows=1)
        for band in np.unique(table[:, 0]):
            rows = table[table[:, 0] == band]
            axis.plot(rows[:, 1], rows[:, 2], marker=".", linewidth=0.8, color=pyplot.cm.viridis(band / 15))
        axis.axhspan(2.8, 3.6, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("Vd (V)")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Ring tuning by band (band 0 top), schematic, oscillator bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def lock(out, run, folder):
    pyplot = _pyplot()
    data = raw.read(Path(folder) / "loop.raw")
    time = data["time"]
    vdd = float(np.max(raw.vector(data, "ref")))
    ref = edges.crossings(time, raw.vector(data, "ref"), vdd / 2, True, 0.05 * vdd)
    fb = edges.crossings(time, raw.vector(data, "fb"), vdd / 2, True, 0.05 * vdd)
    when, errors = phase.phase_errors(ref, fb)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(when * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, raw.vector(data, "vd") * 1e3, linewidth=0.6)
    bottom.set_ylabel("Vd (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock from a 100 ps phase error at typical, schematic, loop bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(out, run, table):
    pyplot = _pyplot()
    lines = Path(table).read_text().splitlines()
    header = next(line.split() for line in lines if line.startswith("f_hz"))
    data = np.loadtxt(table, comments="#", skiprows=[k for k, line in enumerate(lines) if line.startswith("f_hz")][0] + 1)
    total = np.sum(data[:, 1:], axis=1)
    figure, axis = pyplot.subplots(figsize=(6.4, 4.0))
    for index, name in enumerate(header[1:], 1):
        if np.max(data[:, index]) > 1e-6 * np.max(total):
            axis.semilogx(data[:, 0], 10 * np.log10(data[:, index] / 2), linewidth=0.9, label=name)
    axis.semilogx(data[:, 0], 10 * np.log10(total / 2), color="k", linewidth=1.4, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    corner = next((line.split(" at corner ")[1].split()[0] for line in lines if " at corner " in line), None)
    if corner is None:
        raise ValueError(f"{table}: no corner in its header")
    figure.suptitle(f"Phase noise at 3.2 GHz by source, {corner}, estimate from device noise and sensitivities,\n"
                    f"schematic, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def routed(out, run, picture):
    pyplot = _pyplot()
    image = pyplot.imread(picture)
    width_um, height_um = (float(value) for value in Path(f"{picture}.size").read_text().split())
    figure, axis = pyplot.subplots(figsize=(5.0, 5.4))
    axis.imshow(image, extent=(0, width_um, 0, height_um), interpolation="antialiased")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"pll_ctrl routed on ASAP7, M1 grey, M2 blue, M3 red, M4 green, M5 orange\n{run}",
                   fontsize=8)
    figure.tight_layout()

    # A palette of 64 colours keeps the picture of thousands of wires small.
    from io import BytesIO
    from PIL import Image
    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 4 and argv[0] == "tuning":
        tuning(argv[1], argv[2], dict(item.split("=", 1) for item in argv[3:]))
    elif len(argv) == 4 and argv[0] == "lock":
        lock(argv[1], argv[2], argv[3])
    elif len(argv) == 4 and argv[0] == "phase_noise":
        phase_noise(argv[1], argv[2], argv[3])
    elif len(argv) == 4 and argv[0] == "routed":
        routed(*argv[1:])
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
