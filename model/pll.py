"""Linear phase model of the charge-pump loop"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23

import numpy as np


class ModelError(ValueError):
    """A loop that the model cannot read a bandwidth or margin from."""


@dataclass
class Loop:
    """The loop's parameters at one corner and rate, in SI units.

    kvco is the slope of output frequency against vctrl at the lock point (Hz/V), so the
    regulator's DC gain is inside it and reg_pole only shapes its frequency response. delay
    is the loop's pure delay: half a reference period for the sampling, plus the detector's
    and the divider's own delays.
    """

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int
    fref: float
    reg_pole: float
    delay: float

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref", "reg_pole"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise ModelError(f"delay must be zero or positive, not {self.delay!r}")

    def filter_impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))

    def open_loop(self, f):
        """L(f) = Icp/2π · Z · 1/(1 + s/ωreg) · 2π Kvco/s · 1/N · exp(−s τ)"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        detector = self.icp / (2 * np.pi)
        regulator = 1 / (1 + s / (2 * np.pi * self.reg_pole))
        oscillator = 2 * np.pi * self.kvco / s
        return (detector * self.filter_impedance(s) * regulator * oscillator / self.n
                * np.exp(-s * self.delay))

    def closed_loop(self, f):
        """Phase transfer from reference to output over N: L/(1 + L)"""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def resistor_noise(self, f, temperature):
        """Output phase noise from the filter resistor's 4kTR, rad^2/Hz, through the closed loop.

        The resistor's noise voltage e sits in series with R; against the pump's high impedance it
        reaches vctrl as e·C1/(C1 + C2 + s R C1 C2), then the regulator and the oscillator, and the
        loop leaves 1/(1 + L) of it.
        """
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        to_vctrl = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        regulator = 1 / (1 + s / (2 * np.pi * self.reg_pole))
        oscillator = 2 * np.pi * self.kvco / s
        gain = to_vctrl * regulator * oscillator / (1 + self.open_loop(f))
        return 4 * BOLTZMANN * temperature * self.r * np.abs(gain) ** 2

    def resistor_jitter(self, f_out, temperature, low=1e6, high=150e6):
        """Rms jitter of the output from the filter resistor, integrated from low to high."""
        grid = np.logspace(np.log10(low), np.log10(high), 2000)
        density = self.resistor_noise(grid, temperature)
        variance = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
        return float(np.sqrt(variance) / (2 * np.pi * f_out))

    def crossover(self):
        """Unity-gain frequency fc of the open loop and the phase margin there, in degrees."""
        fc = _falling_root(lambda f: np.abs(self.open_loop(f)) - 1.0, self.fref)
        margin = 180.0 + np.degrees(np.angle(self.open_loop(fc)))
        return fc, float(margin)

    def bandwidth(self):
        """Closed-loop -3 dB frequency: the last fall of |L/(1 + L)| through 1/√2."""
        return _falling_root(lambda f: np.abs(self.closed_loop(f)) - 1 / np.sqrt(2), self.fref)


def _falling_root(function, fref):
    """Highest frequency below fref/2 where function falls through zero, found by bisection."""
    grid = np.logspace(np.log10(fref) - 5, np.log10(fref / 2), 4000)
    values = function(grid)
    if not np.all(np.isfinite(values)):
        raise ModelError("the loop's response is not finite on the frequency grid")
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise ModelError("the response never falls through the level below fref/2")
    low, high = grid[falls[-1]], grid[falls[-1] + 1]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))
