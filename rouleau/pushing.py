# ==============================================================================
# pushing.py: ring supply pushing and the supply noise it allows
# ==============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import deck, ngspice, osc, tuning

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.01  # V either side of the corner's supply
TARGET = osc.TARGET  # GHz
CARRIER = TARGET * 1e9  # Hz
JITTER_BAND = (100e3, 200e6)  # Hz
CORNERS = ("typical", "slow", "fast")
RESULT = "pushing.txt"
FIELDS = ("corner", "commit", "vdd", "band", "vd", "f_low", "f_nominal", "f_high", "pushing", "f_low_abs",
          "f_high_abs", "pushing_abs", "cm_shift")


# ==============================================================================
# supply noise allowed by a jitter figure
# ==============================================================================
def shaped_integral(loop, band=JITTER_BAND, points=4001):
    """Integral of |1 - H(f)|^2 / f^2 over band, in 1/Hz. Supply noise enters the ring as its own
    noise does, so the loop high-passes it."""
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    shaped = np.abs(1 - loop.closed_loop(frequency)) ** 2 / frequency
    steps = np.diff(np.log(frequency))
    return float(np.sum((shaped[1:] + shaped[:-1]) / 2 * steps))


def supply_jitter(pushing, loop, density, carrier=CARRIER, band=JITTER_BAND):
    """rms jitter in s over band from flat supply noise of density V/rtHz (one-sided), the ring's
    frequency moving pushing Hz/V."""
    phase = abs(pushing) * density * math.sqrt(shaped_integral(loop, band))
    return phase / (2 * math.pi * carrier)


def supply_density(pushing, loop, jitter, carrier=CARRIER, band=JITTER_BAND):
    """The flat supply noise in V/rtHz that adds jitter s rms over band at carrier."""
    if not (math.isfinite(pushing) and pushing != 0):
        raise ValueError(f"pushing {pushing} Hz/V gives no supply noise figure")
    if not (math.isfinite(jitter) and jitter >= 0):
        raise ValueError(f"jitter {jitter} s must be zero or positive")
    return jitter * 2 * math.pi * carrier / (abs(pushing) * math.sqrt(shaped_integral(loop, band)))


def jitter_left(limit, device):
    """rms jitter left for the supply once the device noise takes its share of the limit."""
    if not limit >= device >= 0:
        raise ValueError(f"device jitter {device:g} s leaves nothing of the limit {limit:g} s")
    return math.sqrt(limit ** 2 - device ** 2)


# ==============================================================================
# ring runs at the shifted supply
# ==============================================================================
# The deck's own measure, with the supply printed so that a run whose vdd did not move is caught.
RING_CONTROL = """
run
let supply = @vring[dc]
let half = supply/2
meas tran first when v(spine_i)=$&half rise=2
meas tran last  when v(spine_i)=$&half rise=7
let freq_ghz = 5/(last-first)/1e9
echo "freq_ghz = $&freq_ghz"
echo "supply_v = $&supply"
"""


def ring_run(context, name, band, vd, vdd, cm):
    """f in GHz of the ring bench at one band and Vd, the supply at vdd and the controls at
    vdd/2 + cm +- vd/2."""
    params = {"band": band, "vd": f"{vd:.6f}", "cm": f"{cm:.6f}", "vdd": f"{vdd:.6f}"}
    log = tuning.ring_logs(context, [(name, deck.body(tuning.DECK, params, RING_CONTROL))])[0]
    supply = deck.figure(log, "supply_v")
    if abs(supply - vdd) > 1e-6:
        raise ValueError(f"{name}: the ring ran at {supply:g} V, not {vdd:g} V")
    return deck.figure(log, "freq_ghz")


def common_at(context, vdd):
    """The filter's common mode above vdd/2 against Vd with the supply at vdd."""
    child = context.child(f"cm_{1e3 * vdd:.0f}mv")
    child.run("ring_cm", deck.body(osc.COMMON_DECK, {"vdd": f"{vdd:.6f}"}))
    return osc.CommonMode.read(child.folder / osc.COMMON_TABLE)


def lock_point(context, common):
    """(band, vd, gain) at 3.2 GHz as the oscillator bench finds it. Bands at Vd = 0 are bisected
    to the pair about the target, and only that pair is swept, because the oscillator bench keeps
    the band whose control lies nearest 0 V and band frequencies fall with the band number."""
    table = {}
    below, above = -1, 16
    while above - below > 1:
        middle = (below + above) // 2
        table.update(osc.sweep(context, [middle], (0.0,), common))
        if table[middle, 0.0] >= TARGET:
            below = middle
        else:
            above = middle
    pair = [band for band in (below, above) if 0 <= band <= 15]
    table.update(osc.sweep(context, pair, [vd for vd in osc.CONTROLS if vd != 0.0], common))
    point = osc.lock_point(context, table, TARGET, "n8", common)
    if point is None:
        raise ValueError(f"bands {pair} do not reach {TARGET:g} GHz within the oscillator bench's controls")
    return point


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown"
    return (head.stdout.strip() or "unknown") + ("+modified" if state.stdout.strip() else "")


def bench(context):
    source = commit()
    common = osc.common_mode(context)
    band, vd, gain = lock_point(context, common)
    cm = common(vd)
    nominal = ring_run(context, "push_nominal", band, vd, context.vdd, cm)

    # The controls follow the supply, as the filter's output sits on its vcm of vdd/2. The common
    # mode above vdd/2 is read again at each supply. The pair with the controls fixed absolute is
    # printed beside it.
    found = {}
    for side, sign in (("low", -1), ("high", 1)):
        vdd = context.vdd + sign * STEP
        shifted = common_at(context, vdd)(vd)
        found[side] = ring_run(context, f"push_{side}", band, vd, vdd, shifted)
        found[f"{side}_abs"] = ring_run(context, f"push_{side}_abs", band, vd, vdd, cm - sign * STEP / 2)
        found[f"cm_{side}"] = shifted
    pushing = (found["high"] - found["low"]) * 1e3 / (2 * STEP * 1e3)  # MHz/mV
    fixed = (found["high_abs"] - found["low_abs"]) * 1e3 / (2 * STEP * 1e3)
    cm_shift = (found["cm_high"] - found["cm_low"]) * 1e3 / (2 * STEP * 1e3)  # mV/mV

    result = dict(corner=context.corner, commit=source, vdd=context.vdd, band=band, vd=vd, f_low=found["low"],
                  f_nominal=nominal, f_high=found["high"], pushing=pushing, f_low_abs=found["low_abs"],
                  f_high_abs=found["high_abs"], pushing_abs=fixed, cm_shift=cm_shift)
    (context.folder / RESULT).write_text(" ".join(f"{key}={result[key]}" for key in FIELDS) + "\n")
    return {
        "pushing_band": band,
        "pushing_vd_mv": vd * 1e3,
        "pushing_kvco_ghz_per_v": gain,
        "f_nominal_ghz": nominal,
        "f_low_ghz": found["low"],
        "f_high_ghz": found["high"],
        "pushing_mhz_per_mv": pushing,
        "pushing_abs_mhz_per_mv": fixed,
        "cm_shift_mv_per_mv": cm_shift,
        "pushing_cpu_s": context.cpu_seconds,
    }


# ==============================================================================
# record of the three corners
# ==============================================================================
def read_result(path):
    """The fields of one corner's pushing.txt; a missing file or field is fatal."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    words = dict(word.split("=", 1) for word in path.read_text().split() if "=" in word)
    missing = [key for key in FIELDS if key not in words]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    found = {key: words[key] for key in ("corner", "commit")}
    found.update({key: float(words[key]) for key in FIELDS if key not in found})
    return found


def record(out, corners=CORNERS):
    """Lines of doc/records/supply_pushing.txt from the run folders under out."""
    results = [read_result(Path(out) / f"pushing-{corner}" / "spec" / "pushing" / corner / RESULT) for corner in corners]
    commits = {result["commit"] for result in results}
    if len(commits) != 1:
        raise ValueError(f"the corners ran on different commits: {sorted(commits)}")
    lines = [f"# Generated by 'make pushing' from bench pushing (rouleau/pushing.py), schematic, on commit "
             f"{commits.pop()}; do not edit.",
             f"# The ring bench at the 3.2 GHz lock point that the oscillator bench finds, with the supply "
             f"{1e3 * STEP:.0f} mV either side of the corner's.",
             "# Controls follow the supply (vdd/2 plus the filter's common mode read at each supply); the last "
             "column holds them fixed.",
             f"{'corner':<8} {'vdd_v':>6} {'band':>4} {'vd_mv':>8} {'f_low_ghz':>10} {'f_nom_ghz':>10} "
             f"{'f_high_ghz':>10} {'mhz_per_mv':>10} {'mhz_per_v':>9} {'fixed_mhz_per_mv':>16}"]
    for result in results:
        lines.append(f"{result['corner']:<8} {result['vdd']:6.3f} {int(result['band']):4d} {1e3 * result['vd']:+8.2f} "
                     f"{result['f_low']:10.5f} {result['f_nominal']:10.5f} {result['f_high']:10.5f} "
                     f"{result['pushing']:10.3f} {1e3 * result['pushing']:9.0f} {result['pushing_abs']:16.3f}")
    return lines


# ==============================================================================
# supply noise against the noise budget of a sign-off run
# ==============================================================================
JITTER_LIMIT = 5e-12  # s rms, the specification's integrated jitter limit


def read_record(path):
    """{corner: pushing in Hz/V} of doc/records/supply_pushing.txt, and its commit."""
    text = Path(path).read_text()
    match = re.search(r"on commit (\w+)", text)
    if not match:
        raise ValueError(f"{path}: no commit in its header")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in CORNERS:
            found[words[0]] = float(words[7]) * 1e9  # MHz/mV to Hz/V
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(missing)}")
    return found, match[1]


def supply_record(record_path, spec, run, corners=CORNERS):
    """Lines of doc/records/supply_noise.txt: at each corner the flat supply noise density that adds as
    much jitter as the device noise of the model bench's budget, and the density that fills the
    specification's limit with the device noise."""
    from . import loopmodel, model, params
    pushing, source = read_record(record_path)
    lines = [f"# Generated by 'python3 -m rouleau.pushing supply' from doc/records/supply_pushing.txt (commit "
             f"{source}, schematic) and the noise budget of bench model in the {run} (model fitted to "
             "schematic runs); do not edit.",
             "# Flat supply noise density, one-sided, from 100 kHz to 200 MHz, high-passed by the fitted loop at "
             "N = 8. equal_nv: adds the device jitter again; limit_nv: with the device jitter fills 5 ps rms.",
             f"{'corner':<8} {'mhz_per_mv':>10} {'device_ps':>9} {'equal_nv':>9} {'limit_nv':>9}"]
    for corner in corners:
        folder = Path(spec) / "model" / corner
        values, _ = params.read(folder / f"{corner}.params")
        log = (folder / "command.log").read_text()
        device = deck.figure(log, "jitter_ps") * 1e-12
        loop = loopmodel.Loop(icp=model.pump_current(values, round(deck.figure(log, "icp_n8"))),
                              kvco=deck.figure(log, "noise_kvco_ghz_per_v") * 1e9, n=8, r3=values["filter.r3"],
                              c2=values["filter.c2"], tau_p=values["filter.tau_p"], tau_o=values["filter.tau_o"])
        equal = supply_density(pushing[corner], loop, device)
        limit = supply_density(pushing[corner], loop, jitter_left(JITTER_LIMIT, device))
        lines.append(f"{corner:<8} {pushing[corner] * 1e-9:10.3f} {device * 1e12:9.3f} {equal * 1e9:9.2f} "
                     f"{limit * 1e9:9.2f}")
    return lines


def main(argv):
    if argv[:1] == ["supply"] and len(argv) == 4:
        try:
            print("\n".join(supply_record(*argv[1:])))
        except (OSError, ValueError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if argv[:1] == ["record"] and len(argv) == 2:
        try:
            print("\n".join(record(argv[1])))
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python3 -m rouleau.pushing [record OUT | supply RECORD SPEC RUN]", file=sys.stderr)
        return 2
    return ngspice.command(bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
