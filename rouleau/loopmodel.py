# ==============================================================================
# loopmodel.py: loop equations of the fitted charge-pump loop
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

REFERENCE_HZ = 400e6
ICP_STEP = 0.625e-6  # A a code step, nominal


@dataclass
class Loop:
    """The fitted loop at one operating point, in SI units (Kvco in Hz/V of Vd)."""
    icp: float
    kvco: float
    n: int
    r3: float
    c2: float
    tau_p: float = 0.0
    tau_o: float = 0.0
    period: float = 1 / REFERENCE_HZ

    def __post_init__(self):
        for name in ("icp", "kvco", "r3", "c2", "period"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"loop {name} must be positive, not {value}")
        for name in ("tau_p", "tau_o"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"loop {name} must be zero or positive, not {value}")
        if self.n <= 0:
            raise ValueError(f"divide ratio {self.n}")

    # --------------------------------------------------------------------------
    # continuous loop
    # --------------------------------------------------------------------------
    @property
    def tau2(self):
        return self.r3 * self.c2

    @property
    def gain(self):
        """Gardner's K = Icp R Kvco / N in 1/s, R the proportional transimpedance 2 R3."""
        return self.icp * 2 * self.r3 * self.kvco / self.n

    def impedance(self, s):
        s = np.asarray(s, dtype=complex)
        return 2 * (1 + s * self.tau2) / (s * self.c2 * (1 + s * self.tau_p) * (1 + s * self.tau_o))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.impedance(s) * self.kvco / (self.n * s)

    def closed_loop(self, frequency):
        g = self.open_loop(frequency)
        return g / (1 + g)

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz: the last fall through 1/sqrt(2) of the DC gain."""
        grid = np.logspace(3, 10, 7001)
        level = np.abs(self.closed_loop(grid)) * math.sqrt(2) - 1
        below = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
        if not len(below):
            raise ValueError("the closed loop never falls 3 dB below its DC gain")
        low, high = grid[below[-1]], grid[below[-1] + 1]
        return _bisect(lambda f: abs(self.closed_loop(f)) * math.sqrt(2) - 1, low, high)

    def peaking_db(self):
        grid = np.logspace(3, 10, 7001)
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        fine = np.linspace(low, high, 2001)
        return max(0.0, 20 * math.log10(float(np.max(np.abs(self.closed_loop(fine))))))

    def crossover(self):
        grid = np.logspace(3, 10, 7001)
        level = np.abs(self.open_loop(grid)) - 1
        cross = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
        if not len(cross):
            raise ValueError("the open loop never crosses unity gain")
        return _bisect(lambda f: abs(self.open_loop(f)) - 1, grid[cross[0]], grid[cross[0] + 1])

    def phase_margin(self):
        return 180 + math.degrees(float(np.angle(self.open_loop(self.crossover()))))

    # --------------------------------------------------------------------------
    # sampled loop
    # --------------------------------------------------------------------------
    def gardner_bound(self):
        """Largest K tau2 of the sampled loop with a series R C filter."""
        t, tau2 = self.period, self.tau2
        return 4 * tau2 ** 2 / (t * (t + 2 * tau2))

    def gardner_ratio(self):
        return self.gain * self.tau2 / self.gardner_bound()

    # --------------------------------------------------------------------------
    # loop filter paper's bound
    # --------------------------------------------------------------------------
    # The bound of "Design of loop-filter for GHz-range charge-pump PLL", section II.2, eqs. (5) to
    # (11), with b = tau2 / tau_p. The paper prints a = exp(-b / (f_i R2)), whose exponent carries
    # ohm-seconds. Gardner's sampled analysis, which the paper follows, has a as the decay of the
    # third pole (s = -b / tau2) over one reference period, so a = exp(-b / (f_i tau2)) =
    # exp(-T / tau_p) is taken here. With it, eq. (10) is exactly the z = -1 root of the sampled loop
    # without the op-amp pole, and as b grows it falls back to Gardner's series R C bound.
    #
    # K is the K of eqs. (8) and (10), whose K (b - 1) / b is the mid-band gain. Eq. (9) as printed
    # (Kv times the step of eq. 3) is smaller by ((b - 1) / b)^2 and would understate the ratio.
    def paper_shape(self):
        """(b, a) of the paper's bound; b is infinite and a zero with no third pole."""
        if self.tau_p == 0:
            return math.inf, 0.0
        b = self.tau2 / self.tau_p
        if not b > 1:
            raise ValueError(f"third pole {self.tau_p:g} s lies below the zero {self.tau2:g} s")
        return b, math.exp(-self.period / self.tau_p)

    def paper_gain(self):
        b, _ = self.paper_shape()
        return self.gain if math.isinf(b) else self.gain * b / (b - 1)

    def paper_bound(self):
        """Largest K tau2 by the paper's eq. (10)."""
        b, a = self.paper_shape()
        share = 1.0 if math.isinf(b) else (b - 1) / b
        x = self.period / self.tau2
        return 4 * (1 + a) / (share * x * ((1 + a) * x + 2 * (1 - a) * share))

    def paper_ratio(self):
        return self.paper_gain() * self.tau2 / self.paper_bound()

    def sampled_poles(self, scale=1.0):
        """Closed-loop poles of the pump-sampled loop, the open loop gain multiplied by scale.

        Each reference cycle the pump delivers Icp times the phase error as a charge, taken as an
        impulse, and the fb phase is sampled one period on: the open loop is T times the sampled
        impulse response of G(s), third pole and op-amp pole included.
        """
        numerator, denominator = self._sampled_open_loop()
        return np.roots(np.polyadd(denominator, scale * numerator))

    def sampled_ratio(self):
        """K over the largest K at which every sampled pole stays inside the unit circle."""
        def stable(scale):
            return float(np.max(np.abs(self.sampled_poles(scale)))) < 1

        low, high = 1.0, 1.0
        while not stable(low):
            low /= 2
            if low < 1e-9:
                raise ValueError("the sampled loop is unstable at any gain")
        while stable(high):
            high *= 2
            if high > 1e9:
                raise ValueError("the sampled loop stays stable at any gain")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if stable(middle) else (low, middle)
        return 1 / low

    def stability_ratio(self):
        """The figure judged against 1: the worst of Gardner's bound, the paper's and the sampled poles."""
        return max(self.gardner_ratio(), self.paper_ratio(), self.sampled_ratio())

    def _sampled_open_loop(self):
        # G(s) = k (1 + s tau2) / (s^2 (1 + s tau_p)(1 + s tau_o)), split into A/s^2 + B/s + sum C/(s + p)
        k = self.icp * self.kvco * 2 / (self.n * self.c2)
        poles = [1 / tau for tau in (self.tau_p, self.tau_o) if tau > 0]
        if len(poles) == 2 and abs(poles[0] - poles[1]) < 1e-6 * poles[0]:
            poles[1] *= 1 + 1e-6
        taus = [1 / p for p in poles]

        a = k
        b = k * (self.tau2 - sum(taus))
        residues = []
        for index, p in enumerate(poles):
            value = k * (1 - p * self.tau2) / p ** 2
            for other_index, tau in enumerate(taus):
                value = value / (tau if other_index == index else (1 - p * tau))
            residues.append(value)

        # common denominator (z - 1)^2 prod (z - r), so no pole is counted twice
        t = self.period
        one = np.array([1.0, -1.0])
        ratios = [math.exp(-p * t) for p in poles]
        factors = [np.array([1.0, -r]) for r in ratios]

        def product(polynomials):
            value = np.array([1.0])
            for polynomial in polynomials:
                value = np.polymul(value, polynomial)
            return value

        double = np.polymul(one, one)
        denominator = np.polymul(double, product(factors))
        numerator = np.polymul(np.array([a * t, 0.0]), product(factors))
        numerator = np.polyadd(numerator, b * np.polymul(one, product(factors)))
        for index, (residue, r) in enumerate(zip(residues, ratios)):
            others = product(factor for other, factor in enumerate(factors) if other != index)
            numerator = np.polyadd(numerator, residue * r * np.polymul(double, others))
        return t * np.real(numerator), np.real(denominator)


def _bisect(function, low, high, steps=80):
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle >= 0) == (f_low >= 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(loop):
    """Printed figures of one loop: bandwidth, peaking, margins and the stability ratios."""
    return {
        "bw_mhz": loop.bandwidth() / 1e6,
        "peaking_db": loop.peaking_db(),
        "fu_mhz": loop.crossover() / 1e6,
        "pm_deg": loop.phase_margin(),
        "gardner_ratio": loop.gardner_ratio(),
        "paper_ratio": loop.paper_ratio(),
        "sampled_ratio": loop.sampled_ratio(),
        "ktau2_ratio": loop.stability_ratio(),
    }
