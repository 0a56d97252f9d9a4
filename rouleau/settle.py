# ==============================================================================
# settle.py: settling runs around the fitted ring and divider
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np

from . import deck, edges, ngspice, phase, raw
from .raw import vector

DECK = Path(__file__).resolve().parent.parent / "benches" / "settle.sp"
CAP_DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_cap.sp"
REFERENCE = 400e6  # Hz
RATIO = 8
PHASE_START = 100e-12  # s, the reference leads the first feedback edge by this
FIRST_EDGE = 1  # feedback cycle whose edge the first reference edge leads
PHASE0 = 0.5  # cycles; the feedback is low when the PFD is enabled, and rises at 1.25 ns
TABLE_STEP = 0.005  # V, grid of the ring's table
EDGE_GAIN = 10  # tanh gain of the feedback edge; 10 % to 90 % spans 0.035 of a cycle
MAX_STEP = 25e-12  # s

# ==============================================================================
# fitted ring and divider
# ==============================================================================
RINGFIT = """\
.subckt ringfit fst slw fb vdd vss
* control ports, as measured on the ring at this corner
Cfst    fst    vss  {cfst:.6e}
Cslw    slw    vss  {cslw:.6e}

* feedback phase against the nominal reference, in cycles, on 1 nF
Bphase  vss    theta  I = 1n*(pwl(v(fst,slw), {table})/{ratio} - {reference:.6e})
Ctheta  theta  vss  1n

* divider output, rising where the phase passes a whole cycle
Bedge   fbi    vss  V = v(vdd,vss)/2*(1+tanh({gain}*sin(6.283185307179586*(v(theta)+{reference:.6e}*time))))
Xfb1    vss vdd fbi  fbb  INVx2_ASAP7_75t_R
Xfb2    vss vdd fbb  fb   INVx4_ASAP7_75t_R
.ends ringfit
"""


def ringfit(curve, low, high, cfst, cslw, ratio=RATIO, reference=REFERENCE):
    """The ringfit subcircuit: the band's curve sampled every TABLE_STEP from low to high volts,
    linear beyond both ends, and the ring's control-port capacitances in F."""
    if not high > low:
        raise ValueError(f"table span {low:g} to {high:g} V is empty")
    controls = np.arange(math.floor(low / TABLE_STEP), math.ceil(high / TABLE_STEP) + 1) * TABLE_STEP
    points = [f"{vd:.4f}, {curve.frequency(vd) * 1e9:.7e}" for vd in controls]
    table = ",\n+ ".join(", ".join(points[k:k + 4]) for k in range(0, len(points), 4))
    return RINGFIT.format(cfst=cfst, cslw=cslw, table=table, ratio=ratio, reference=reference, gain=EDGE_GAIN)


def control_capacitance(context, band):
    """(fst, slw) capacitance in F of the ring's control ports in the band, from ring_cap."""
    log = context.run("ring_cap", deck.body(CAP_DECK, {"band": band}))
    return deck.figure(log, "ring_fst_ff") * 1e-15, deck.figure(log, "ring_slw_ff") * 1e-15


# ==============================================================================
# one segment
# ==============================================================================
SAVED = ("let ref = v(ref)\nlet fb = v(fb)\nlet vd = v(fst) - v(slw)\n"
         "let ipump = (@r.xfilt.r1p[i] - @r.xfilt.r1n[i]) / 2\n"
         "write {file} ref fb vd ipump")
SAVE_LINES = ".save v(ref) v(fb) v(fst) v(slw) @r.xfilt.r1p[i] @r.xfilt.r1n[i]"


def segment_params(kind, vd, fstep=0.0, start=PHASE_START):
    """Deck parameters of a segment: 'preset' starts with C2 discharged at Vd = 0, 'lock' at vd."""
    tref = (FIRST_EDGE - PHASE0) / REFERENCE - start
    params = {"vd0": f"{vd:.6f}", "phase0": PHASE0, "fstep": f"{fstep:g}", "tref": f"{tref:.6e}"}
    params["pre"] = 1 if kind == "preset" else 0
    return params


def run_segment(context, name, params, cycles, ringfit_path):
    stop = (FIRST_EDGE + cycles + 0.5) / REFERENCE
    control = f"tran 1p {stop:.6e} 0 {MAX_STEP:g}\n" + SAVED.format(file=f"{name}.raw")
    body = deck.body(DECK, params, control) + "\n" + SAVE_LINES
    return name, body, (ringfit_path,)


def errors(data, vdd):
    """(reference edge times, errors t_fb - t_ref) of a segment."""
    time = vector(data, "time")
    level, band = vdd / 2, 0.05 * vdd
    ref = edges.crossings(time, vector(data, "ref"), level, True, band)
    fb = edges.crossings(time, vector(data, "fb"), level, True, band)
    return phase.phase_errors(ref, fb)


def trial(context):
    """A timing run: 20 cycles from lock at Vd = 0 on a made-up flat curve."""
    from .tuning import Curve
    curve = Curve({-0.3: 2.8, 0.0: 3.2, 0.3: 3.6})
    path = context.folder / "ringfit.sp"
    path.write_text(ringfit(curve, -0.3, 0.3, 250e-15, 260e-15))
    run = run_segment(context, "trial", segment_params("lock", 0.0), 20, path)
    context.run_many([run])
    found = errors(raw.read(context.folder / "trial.raw"), context.vdd)
    return {"cycles": len(found[1]), "first_error_ps": found[1][0] * 1e12, "last_error_ps": found[1][-1] * 1e12,
            "cpu_s": context.cpu_seconds}


if __name__ == "__main__":
    sys.exit(ngspice.command(trial))
