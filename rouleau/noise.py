# ==============================================================================
# noise.py: jitter budget from device noise and sensitivities
# ==============================================================================
import concurrent.futures
import math
import re
import resource
from pathlib import Path

import numpy as np

from . import deck, edges, loopmodel, raw, tuning

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

RATE = 8  # N of the 3.2 GHz output
BAND = (100e3, 200e6)  # Hz, integration band of the rms jitter
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 601)
NOTE = ("estimate from simulated sensitivities and device noise (.noise at bias points, kicked ring "
        "transient), shaped by the fitted loop; not the jitter of a transient")

# ring impulse sensitivity
KICKS = 30
KICK_SPACING = 2  # ring periods from one kick to the next
KICK_CHARGE = 3e-15  # C
KICK_WIDTH = 4e-12  # s, base of the triangular current pulse
KICK_FIRST = 1.2e-9  # s
SETTLE = 1.0  # ring periods after a kick whose edges are left out
HARMONICS = 7
STEP = "2p"  # largest time step, as in the ring bench
RING_CELLS = 8

# frozen points of the ring cell's cycle
POINTS = 16
NOISE_SWEEP = "dec 5 1e4 1e10"
WHITE_HZ = 3.2e9  # the white density is read at the carrier, where it is up-converted from
FLICKER_HZ = 1e6

# sources and their groups, by device name in the .noise runs
FILTER_GROUPS = (("r3", r"^r\.xfilt\.r3[pn]$"), ("r2", r"^r\.xfilt\.r[12b][pn]$"),
                 ("opamp", r"^[nr]\.xfilt\.xamp\."), ("preset", r"^n\.xfilt\.nsw|^n\.xfilt\.np[np]$"),
                 ("bias", r"^n\.xbias\.|^r\.xbias\."))
PUMP_GROUPS = (("pump", r"^n\.xpump\.|^r\.xpump\."), ("bias", r"^n\.xbias\.|^r\.xbias\."))
SHARES = ("ring", "r3", "r2", "opamp", "preset", "pump", "pfd", "divider", "bias")


class NoiseError(ValueError):
    """A run or a fit that cannot give the budget."""


# ==============================================================================
# phase noise and jitter
# ==============================================================================
def jitter(frequency, phase_noise, carrier=RATE * loopmodel.REFERENCE_HZ, band=BAND):
    """rms jitter in s of a single-sided phase noise S_phi (rad^2/Hz) over the band, by the
    trapezoid rule in log frequency."""
    frequency, phase_noise = np.asarray(frequency, dtype=float), np.asarray(phase_noise, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise NoiseError("fewer than two points inside the band")
    if np.any(phase_noise[inside] < 0) or not np.all(np.isfinite(phase_noise[inside])):
        raise NoiseError("phase noise negative or not finite")
    f, s = frequency[inside], phase_noise[inside]
    area = float(np.sum(0.5 * (s[1:] * f[1:] + s[:-1] * f[:-1]) * np.diff(np.log(f))))
    return math.sqrt(area) / (2 * math.pi * carrier)


def reference_side(loop, frequency, input_noise):
    """Output phase noise of a source referred to the PFD input (rad^2/Hz): N^2 |H|^2, low-pass."""
    return loop.n ** 2 * np.abs(loop.closed_loop(frequency)) ** 2 * input_noise


def oscillator_side(loop, frequency, free_running):
    """Output phase noise of a source at the oscillator: |1 / (1 + G)|^2, high-pass."""
    return np.abs(1 / (1 + loop.open_loop(frequency))) ** 2 * free_running


def control_noise(kvco, frequency, voltage_density):
    """Free-running phase noise (rad^2/Hz) of a control voltage noise (V^2/Hz), Kvco in Hz/V."""
    return kvco ** 2 * voltage_density / np.asarray(frequency, dtype=float) ** 2


def pump_noise(icp, current_density):
    """PFD-input phase noise (rad^2/Hz) of a pump current noise (A^2/Hz) at the pump output."""
    return (2 * math.pi / icp) ** 2 * current_density


def edge_noise(sigma, reference=loopmodel.REFERENCE_HZ):
    """PFD-input phase noise (rad^2/Hz, white up to fref/2) of an edge jitter sigma in s, one edge a
    reference cycle."""
    return 2 * (2 * math.pi * reference * sigma) ** 2 / reference


# ==============================================================================
# impulse sensitivity of the ring
# ==============================================================================
def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, first=KICK_FIRST):
    """Centres of the kicks, each a fraction 1/kicks of a period later in the cycle than the last."""
    return np.array([first + (k * spacing + k / kicks) * period for k in range(kicks)])


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    points = ["0 0"]
    peak = 2 * charge / width
    for centre in times:
        start = centre - width / 2
        points.append(f"{start:.6e} 0 {centre:.6e} {peak:.6e} {start + width:.6e} 0")
    return "ikick  0  ph0  pwl(" + "\n+ ".join(points) + ")"


def kick_shifts(series, kicks, settle=SETTLE, start=0.0):
    """(period, shifts) from edge series of a kicked ring by least squares: edge k of a series lies
    at its own offset plus k periods, less the shift of every kick before it. Edges within settle
    periods after a kick, and before start, are left out; a shift is positive where the edges come
    earlier."""
    kicks = np.asarray(kicks, dtype=float)
    spans = [np.diff(np.asarray(each, dtype=float)) for each in series if len(each) > 1]
    if not spans:
        raise NoiseError("no edges")
    rough = float(np.median(np.concatenate(spans)))
    rows, times = [], []
    for index, each in enumerate(series):
        each = np.asarray(each, dtype=float)
        each = each[each >= start]
        for count, time in enumerate(each):
            since = time - kicks
            if np.any((since > 0) & (since < settle * rough)):
                continue
            row = np.zeros(len(series) + 1 + len(kicks))
            row[index] = 1.0
            row[len(series)] = count
            row[len(series) + 1:] = -(since > 0).astype(float)
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    if len(rows) < matrix.shape[1] + 4 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError(f"{len(rows)} edges cannot resolve {len(kicks)} kicks")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = float(np.std(np.array(times) - matrix @ solution))
    return float(solution[len(series)]), solution[len(series) + 1:], residual


def kick_phases(rises, kicks, period):
    """Phase of each kick in cycles after the last rising edge of the kicked node before it."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for time in kicks:
        before = rises[rises <= time]
        if not len(before):
            raise NoiseError(f"no rising edge before the kick at {time:g} s")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


class Sensitivity:
    """Phase shift per injected charge (rad/C) against phase in cycles, a Fourier series fitted by
    least squares to the kicks."""

    def __init__(self, phases, values, harmonics=HARMONICS):
        phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
        if len(phases) < 2 * harmonics + 3:
            raise NoiseError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
        self.harmonics = harmonics
        self.coefficients, *_ = np.linalg.lstsq(self._basis(phases), values, rcond=None)
        self.phases, self.values = phases, values

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for k in range(1, self.harmonics + 1):
            columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
        return np.stack(columns, axis=1)

    def __call__(self, phases):
        return self._basis(np.atleast_1d(np.asarray(phases, dtype=float))) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return math.sqrt(float(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def sensitivity(time, volts, kicks, vdd, charge=KICK_CHARGE):
    """(Sensitivity, period, residual) of a kicked ring's node waveform."""
    level, hysteresis = vdd / 2, 0.05 * vdd
    rises = edges.crossings(time, volts, level, True, hysteresis)
    falls = edges.crossings(time, volts, level, False, hysteresis)
    period, shifts, residual = kick_shifts([rises, falls], kicks, start=KICK_FIRST / 2)
    phases = kick_phases(rises, kicks, period)
    return Sensitivity(phases, 2 * math.pi * shifts / period / charge), period, residual


# ==============================================================================
# ring noise at frozen points of the cycle
# ==============================================================================
def frozen_points(time, volts, start, period, points=POINTS):
    """{name: node voltages} at points evenly spread over one cycle from start, and their phases."""
    phases = np.arange(points) / points
    when = start + phases * period
    return phases, {name: np.interp(when, time, values) for name, values in volts.items()}


def cell_control(levels, folder_prefix):
    lines = []
    for k in range(len(levels["in"])):
        lines += [f"alter vin dc = {levels['in'][k]:.6f}", f"alter vlatch dc = {levels['latch'][k]:.6f}",
                  f"alter vout dc = {levels['out'][k]:.6f}", f"noise v(sense) vin {NOISE_SWEEP} 1",
                  "setplot noise1", f"write {folder_prefix}_{k}.raw", "destroy all"]
    return "\n".join(lines)


def device_spectra(data, pattern=None):
    """{device: (total, flicker)} of the per-device output densities in a noise plot, in units^2/Hz;
    flicker is None for a device with no 1/f part."""
    found = {}
    for name, values in data.items():
        match = re.match(r"onoise_(.*\.[^._]+|[^._]+)(?:_(\w+))?$", name)
        if not match or name == "onoise_spectrum" or match[2] not in (None, "1overf"):
            continue
        device = match[1]
        if pattern and not re.search(pattern, device):
            continue
        total, flicker = found.get(device, (None, None))
        if match[2]:
            flicker = np.asarray(values) ** 2
        else:
            total = np.asarray(values) ** 2
        found[device] = (total, flicker)
    return {device: pair for device, pair in found.items() if pair[0] is not None}


def _at(frequency, values, where):
    return float(np.interp(math.log(where), np.log(frequency), values))


def ring_phase_noise(shape, phases, spectra, frequency, cells=RING_CELLS):
    """Free-running phase noise (rad^2/Hz) of the ring from per-device short-circuit current
    densities at the frozen points: spectra[k] = {device: (frequency, total, flicker)}. The white
    part is each device's density at WHITE_HZ less its flicker, weighted by Gamma^2 over the cycle;
    the flicker is each device's flicker coefficient, weighted by Gamma through its own cyclic
    amplitude, so that it up-converts through Gamma_dc."""
    h = shape(phases)
    devices = sorted(set().union(*(set(each) for each in spectra)))
    white, flicker = 0.0, 0.0
    for device in devices:
        densities, coefficients = np.zeros(len(spectra)), np.zeros(len(spectra))
        for k, each in enumerate(spectra):
            if device not in each:
                continue
            f, total, flick = each[device]
            flick = np.zeros_like(total) if flick is None else flick
            densities[k] = max(_at(f, total - flick, WHITE_HZ), 0.0)
            coefficients[k] = max(_at(f, flick, FLICKER_HZ), 0.0) * FLICKER_HZ
        white += float(np.mean(h ** 2 * densities))
        flicker += float(np.mean(h * np.sqrt(coefficients))) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return cells * (white + flicker / frequency) / (2 * math.pi * frequency) ** 2, cells * white, cells * flicker


# ==============================================================================
# runs
# ==============================================================================
def _spectra(path, pattern=None):
    data = raw.read(path)
    if "frequency" not in data:
        raise NoiseError(f"{path}: no frequency vector")
    frequency = np.real(np.asarray(data["frequency"]))
    return frequency, device_spectra({name: np.real(np.asarray(v)) for name, v in data.items()}, pattern)


def _grouped(frequency, spectra, groups):
    """{group: density on GRID} of the named device groups; a device in no group is an error."""
    found = {name: np.zeros_like(GRID) for name, _ in groups}
    for device, (total, _) in spectra.items():
        name = next((name for name, pattern in groups if re.search(pattern, device)), None)
        if name is None:
            raise NoiseError(f"noise source {device} belongs to no group")
        found[name] += np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(np.maximum(total, 1e-300))))
    return found


def isf_run(context, band, vd, common):
    period = 1 / (RATE * loopmodel.REFERENCE_HZ)
    kicks = kick_times(period)
    stop = kicks[-1] + 2.5 * period
    control = f"tran 1p {stop:.5e} 0 {STEP}\nset wr_singlescale\nwrdata noise_isf.txt v(ph0) v(ph3) v(ph4)"
    body = deck.body(BENCHES / "ring_tran.sp", tuning.ring_params(band, vd, common), control)
    tuning.ring_logs(context, [("noise_isf", body + "\n" + kick_source(kicks))], 1, printed=None)
    data = np.loadtxt(context.folder / "noise_isf.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise NoiseError("noise_isf.txt is not a table of time and three waveforms")
    time = data[:, 0]
    shape, measured, residual = sensitivity(time, data[:, 1], kicks, context.vdd)
    rises = edges.crossings(time, data[:, 1], context.vdd / 2, True, 0.05 * context.vdd)
    start = rises[(rises > KICK_FIRST / 2) & (rises < kicks[0] - period)]
    if not len(start):
        raise NoiseError("no settled cycle before the first kick")
    phases, levels = frozen_points(time, {"out": data[:, 1], "in": data[:, 2], "latch": data[:, 3]},
                                   start[-1], measured)
    return shape, measured, residual, phases, levels


def ring_cell_run(context, band, vd, common, levels):
    params = {"band": band, "vd": f"{vd:.6f}", "cm": f"{common(vd):.6f}"}
    context.run("noise_ring_cell", deck.body(BENCHES / "noise_ring_cell.sp", params, cell_control(levels, "noise_cell")))
    spectra = []
    for k in range(len(levels["in"])):
        frequency, found = _spectra(context.folder / f"noise_cell_{k}.raw", r"^n\.xcell\.")
        if not found:
            raise NoiseError(f"noise_cell_{k}.raw holds no device of the cell")
        spectra.append({device: (frequency, total, flick) for device, (total, flick) in found.items()})
    return spectra


def filter_run(context, band):
    control = f"op\nnoise v(fst,slw) iinp {NOISE_SWEEP} 1\nsetplot noise1\nwrite noise_filter.raw"
    context.run("noise_filter", deck.body(BENCHES / "noise_filter.sp", {"band": band}, control))
    frequency, spectra = _spectra(context.folder / "noise_filter.raw")
    return _grouped(frequency, spectra, FILTER_GROUPS + (("ring_load", r"^n\.xring\."), ("load", r"^nload$")))


PUMP_SENSE = """
hsp    hsp   0    vxp  0.5
hsn    hsn   hsp  vxn  -0.5
vprobe probe 0    dc 0 ac 1
Cwhsp  hsp   0  {cwire}
Cwhsn  hsn   0  {cwire}
Cwprobe probe 0  {cwire}
"""


def pump_run(context, code):
    """Density (A^2/Hz) of the pump's differential output current, (i(xp) - i(xn))/2, with UP and
    DN both on as in the reset overlap, by group."""
    control = f"op\nnoise v(hsn) vprobe {NOISE_SWEEP} 1\nsetplot noise1\nwrite noise_pump.raw"
    body = deck.body(BENCHES / "pump_dc.sp", {"code": code, "upon": 1, "dnon": 1}, control)
    context.run("noise_pump", body + PUMP_SENSE)
    frequency, spectra = _spectra(context.folder / "noise_pump.raw")
    return _grouped(frequency, spectra, PUMP_GROUPS + (("probe", r"^[rv]probe"),))


def _slope_lines(names, vdd, after):
    """Control lines that print the 40 % and 60 % crossings of each named rising edge."""
    lines = []
    for name in names:
        for level in (40, 60):
            lines += [f"meas tran {name}_t{level} when v({name})={vdd * level / 100:.6f} rise=1 from={after}",
                      f'echo "{name}_t{level} = ${name}_t{level}"'.replace("$", "$&")]
    return "\n".join(lines)


def _trip_and_noise(names, vdd, start, stop, read):
    """Control lines that sweep each held source (name, source) from start to stop, hold it where
    its output crosses vdd/2, and write the noise of output read at that point. ngspice numbers
    plots of every kind in one sequence, so the sweeps' plots are destroyed before the noise
    analysis, which then makes plot noise1."""
    lines = []
    for name, source in names:
        lines += [f"dc {source} {start:.4f} {stop:.4f} {0.002 if stop > start else -0.002}",
                  f"meas dc {name}_trip when v({name})={vdd / 2:.6f}", f"alter {source} dc = $&{name}_trip",
                  f'echo "{name}_trip_v = $&{name}_trip"']
    source = dict(names)[read]
    lines += ["destroy all", f"noise v({read}) {source} dec 20 1e5 1e12", "setplot noise1", f"write noise_edge_{read}.raw"]
    return "\n".join(lines)


def edges_runs(context):
    """{edge: sigma in s} of the UP, DN and feedback edges: each output stage's noise at its
    switching point, integrated over frequency, over the slope of its edge in a transient."""
    vdd = context.vdd
    pfd = deck.body(BENCHES / "pfd_tran.sp", {"span": 0, "step": 5, "maxstep": "2p"},
                    "run\n" + _slope_lines(("up", "dn"), vdd, "2.2n"))
    divider = deck.body(BENCHES / "divider_tran.sp", {"fclk": "3.2g", "n": RATE, "cycles": 1, "tskip": "{trst}"},
                        "run\n" + _slope_lines(("fb",), vdd, "2n"))
    held = (("up", "vhup"), ("dn", "vhdn"))
    frozen = [(f"noise_edges_{name}", deck.body(BENCHES / "noise_edges.sp", None,
                                                 _trip_and_noise(held, vdd, vdd / 2, 0.25 * vdd, name))) for name, _ in held]
    # The divider's driver inverts, so its input is swept across the middle for the output's crossing.
    frozen.append(("noise_divider", deck.body(BENCHES / "noise_divider.sp", None,
                                              _trip_and_noise((("fb", "vhfb"),), vdd, 0.25 * vdd, 0.75 * vdd, "fb"))))
    logs = context.run_many([("noise_slope_pfd", pfd), ("noise_slope_divider", divider)] + frozen, 5)
    slopes = {name: 0.2 * vdd / (deck.figure(log, f"{name}_t60") - deck.figure(log, f"{name}_t40"))
              for log, names in ((logs[0], ("up", "dn")), (logs[1], ("fb",))) for name in names}
    trips = {}
    for log, name, low, high in ((logs[2], "up", 0.25, 0.5), (logs[3], "dn", 0.25, 0.5), (logs[4], "fb", 0.25, 0.75)):
        trips[name] = deck.figure(log, f"{name}_trip_v")
        if not low * vdd < trips[name] < high * vdd:
            raise NoiseError(f"the {name} stage's switching point {trips[name]:g} V lies outside its sweep")

    sigmas = {}
    for name in ("up", "dn", "fb"):
        data = raw.read(context.folder / f"noise_edge_{name}.raw")
        frequency = np.real(np.asarray(data["frequency"]))
        density = np.real(np.asarray(data["onoise_spectrum"])) ** 2
        area = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))
        if not slopes[name] > 0:
            raise NoiseError(f"the {name} edge's slope {slopes[name]:g} V/s is not rising")
        sigmas[name] = math.sqrt(area) / slopes[name]
    return sigmas, trips


# ==============================================================================
# budget
# ==============================================================================
def budget(context, values, start, icp, kvco, common, threads=3):
    """Figures of the noise budget at RATE, from the fitted loop at the cold start's lock point
    (band, control and trimmed code of start, pump current icp in A, local gain kvco in Hz/V)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop = loopmodel.Loop(icp=icp, kvco=kvco, n=RATE, r3=values["filter.r3"], c2=values["filter.c2"],
                          tau_p=values["filter.tau_p"], tau_o=values["filter.tau_o"])
    folder = context.child("noise")
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        ring = pool.submit(isf_run, folder, start.band, start.vd, common)
        filtered = pool.submit(filter_run, folder, start.band)
        pumped = pool.submit(pump_run, folder, start.icp)
        edged = pool.submit(edges_runs, folder)
        shape, period, residual, phases, levels = ring.result()
        cells = pool.submit(ring_cell_run, folder, start.band, start.vd, common, levels)
        filter_groups, pump_groups, (sigmas, trips), spectra = (filtered.result(), pumped.result(),
                                                                 edged.result(), cells.result())

    shares = {}
    ring_noise, ring_white, ring_flicker = ring_phase_noise(shape, phases, spectra, GRID)
    shares["ring"] = oscillator_side(loop, GRID, ring_noise)
    for name in ("r3", "r2", "opamp", "preset"):
        shares[name] = oscillator_side(loop, GRID, control_noise(kvco, GRID, filter_groups[name]))
    duty = values["pfd.reset_delay"] * loopmodel.REFERENCE_HZ
    shares["pump"] = reference_side(loop, GRID, pump_noise(icp, duty * pump_groups["pump"]))
    shares["pfd"] = reference_side(loop, GRID, edge_noise(math.hypot(sigmas["up"], sigmas["dn"])) * np.ones_like(GRID))
    shares["divider"] = reference_side(loop, GRID, edge_noise(sigmas["fb"]) * np.ones_like(GRID))
    shares["bias"] = (oscillator_side(loop, GRID, control_noise(kvco, GRID, filter_groups["bias"]))
                      + reference_side(loop, GRID, pump_noise(icp, duty * pump_groups["bias"])))

    figures = {f"jitter_{name}_ps": jitter(GRID, shares[name]) * 1e12 for name in SHARES}
    total = sum(shares.values())
    figures["jitter_ps"] = jitter(GRID, total) * 1e12
    figures.update({
        "noise_ring_ghz": 1e-9 / period,
        "noise_isf_rms": shape.rms,
        "noise_isf_dc": shape.dc,
        "noise_isf_residual_fs": residual * 1e15,
        "noise_pump_duty": duty,
        "noise_edge_up_fs": sigmas["up"] * 1e15,
        "noise_edge_dn_fs": sigmas["dn"] * 1e15,
        "noise_edge_fb_fs": sigmas["fb"] * 1e15,
        "noise_edge_up_trip_v": trips["up"],
        "noise_edge_fb_trip_v": trips["fb"],
        "noise_band": start.band,
        "noise_vd_mv": start.vd * 1e3,
        "noise_kvco_ghz_per_v": kvco / 1e9,
    })
    write_table(context.folder / "phase_noise.txt", context.corner, GRID, shares, figures)
    print(f"# noise budget at N = {RATE}, {context.corner}: {NOTE}")
    for name in SHARES:
        print(f"#   {name:8s} {figures[f'jitter_{name}_ps']:8.4f} ps")
    print(f"#   {'total':8s} {figures['jitter_ps']:8.4f} ps, rms sum of the sources")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["noise_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures


def write_table(path, corner, frequency, shares, figures):
    from .model import commit
    lines = [f"# Generated by bench model (rouleau/noise.py) at corner {corner} on commit {commit()} (schematic); "
             "do not edit.",
             f"# Phase noise at 3.2 GHz by source, rad^2/Hz single-sided: {NOTE}.",
             f"# jitter_ps {figures['jitter_ps']:.4f} " + " ".join(f"{name} {figures[f'jitter_{name}_ps']:.4f}"
                                                                  for name in SHARES),
             "f_hz " + " ".join(SHARES)]
    for k in range(0, len(frequency), 10):
        lines.append(f"{frequency[k]:.4e} " + " ".join(f"{shares[name][k]:.4e}" for name in SHARES))
    Path(path).write_text("\n".join(lines) + "\n")
