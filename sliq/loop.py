"""Continuous-time charge-pump loop with a half-period sampling delay, for sizing the filter."""

import dataclasses
import math

import numpy as np

F_REF = 250e6


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float          # pump current, A
    r: float            # filter series resistor, ohm
    c1: float           # filter series capacitor, F
    c2: float           # filter shunt capacitor, F
    kvco: float         # ring gain, Hz/V
    n: int              # divide ratio
    f_ref: float = F_REF

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.c1 * self.c2 / (self.c1 + self.c2)))

    def open_loop(self, f):
        """Loop gain at frequency f (Hz), with the PFD's delay of half a reference period."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        delay = np.exp(-s / (2 * self.f_ref))
        return self.icp / (2 * math.pi) * self.impedance(s) * 2 * math.pi * self.kvco / s / self.n * delay

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)


def _grid():
    return np.logspace(4, math.log10(F_REF / 2), 20000)


def crossover(loop):
    f = _grid()
    magnitude = np.abs(loop.open_loop(f))
    index = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if index.size == 0:
        raise ValueError("loop gain never crosses unity below half the reference")
    return float(f[index[0]])


def phase_margin(loop):
    """Phase margin in degrees at the unity-gain crossover."""
    f_c = crossover(loop)
    return float(180.0 + np.degrees(np.angle(loop.open_loop(f_c))))


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth in Hz (the first fall below 1/sqrt(2) after any peak)."""
    f = _grid()
    magnitude = np.abs(loop.closed_loop(f))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("closed loop stays above -3 dB up to half the reference")
    return float(f[below[0]])
