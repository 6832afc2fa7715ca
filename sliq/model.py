"""Sampled loop model of SLIQ: the linear z-domain loop and a time-domain engine of the same blocks.

Linear loop, the PFD an impulse sampler at f_ref = 1 / t_ref:

    Z(s)  = (1 + s r c1) / (s (c1 + c2) (1 + s tau)),  tau = r c1 c2 / (c1 + c2)
    Lc(s) = icp Z(s) kvco / (n s) exp(-s delay)
    L(z)  = sum over m of Lc(s + j m 2 pi / t_ref)
          = icp kvco t_ref / (n (c1 + c2)) sum over k >= 1 of g(k t_ref - delay) z^-k
    g(t)  = t + (r c1 - tau) (1 - exp(-t / tau))

Time domain, between events with a pump current i held:

    q = c1 v1 + c2 vctrl grows as i t
    x = vctrl - v1 relaxes to i r c1 / (c1 + c2) with tau
    ring cycles = integral of f(band, vctrl(t)) dt, fb rising delay after every n-th cycle
"""

import bisect
import json
import math
from dataclasses import dataclass

import numpy as np

BANDS = 16
CHANNELS = range(10, 14)
CURVE_POINTS = 5
FLOOR_HZ = 10e6

# Pump current is taken at vctrl at the start of each step, so a pulse longer than this is cut
# into steps; over 100 ps vctrl moves a few mV and the current a part in a thousand.
PUMP_STEP_S = 100e-12


class ModelError(ValueError):
    pass


# Parameter file

def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{where} is {value:g}, not positive")
    return value


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a table")
    if key not in table:
        raise ModelError(f"{where}.{key} is missing")
    return table[key]


def _list(table, key, where, length=None):
    values = _field(table, key, where)
    if not isinstance(values, list):
        raise ModelError(f"{where}.{key} is not a list")
    if length is not None and len(values) != length:
        raise ModelError(f"{where}.{key} has {len(values)} values, {length} needed")
    if len(values) < 2:
        raise ModelError(f"{where}.{key} has fewer than two values")
    return tuple(_number(value, f"{where}.{key}[{index}]") for index, value in enumerate(values))


def _rising(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{where} does not rise")


def _bands(table, where):
    if not isinstance(table, dict) or not table:
        raise ModelError(f"{where} is empty or not a table")
    found = {}
    for key, value in table.items():
        if not (isinstance(key, str) and key.isdigit() and int(key) < BANDS):
            raise ModelError(f"{where} has the key {key!r}, not a band 0 to {BANDS - 1}")
        found[int(key)] = value
    return found


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    f_ref: float
    vmid: float
    band_vmid: dict          # band -> ring frequency at vmid (Hz)
    curves: dict             # band -> (vctrl points, frequencies)
    trim_step_deg: float
    pump_vctrl: tuple
    pump_up: tuple
    pump_dn: tuple
    r: float
    c1: float
    c2: float
    divider_delay: float
    overlap: float
    preset_vmid: float
    preset_tau: float

    @classmethod
    def load(cls, path):
        with open(path) as stream:
            try:
                found = json.load(stream)
            except json.JSONDecodeError as error:
                raise ModelError(f"{path}: {error}") from None
        return cls.from_dict(found)

    @classmethod
    def from_dict(cls, found):
        ring = _field(found, "ring", "params")
        corner = _field(found, "corner", "params")
        if not isinstance(corner, str) or not corner:
            raise ModelError("params.corner is not a name")

        band_vmid = {band: _number(value, f"ring.band_vmid_hz.{band}")
                     for band, value in _bands(_field(ring, "band_vmid_hz", "ring"), "ring.band_vmid_hz").items()}
        curves = {}
        for band, curve in _bands(_field(ring, "curves", "ring"), "ring.curves").items():
            where = f"ring.curves.{band}"
            vctrl = _list(curve, "vctrl_v", where, CURVE_POINTS)
            frequency = _list(curve, "frequency_hz", where, CURVE_POINTS)
            _rising(vctrl, f"{where}.vctrl_v")
            _rising(frequency, f"{where}.frequency_hz")
            curves[band] = (vctrl, frequency)

        pump = _field(found, "pump", "params")
        pump_vctrl = _list(pump, "vctrl_v", "pump")
        _rising(pump_vctrl, "pump.vctrl_v")
        pump_up = _list(pump, "up_a", "pump", len(pump_vctrl))
        pump_dn = _list(pump, "dn_a", "pump", len(pump_vctrl))

        filter_ = _field(found, "filter", "params")
        divider = _field(found, "divider", "params")
        pfd = _field(found, "pfd", "params")
        preset = _field(found, "preset", "params")
        params = cls(
            corner=corner,
            vdd=_number(_field(found, "vdd", "params"), "params.vdd"),
            f_ref=_number(_field(found, "f_ref_hz", "params"), "params.f_ref_hz"),
            vmid=_number(_field(ring, "vmid_v", "ring"), "ring.vmid_v"),
            band_vmid=band_vmid,
            curves=curves,
            trim_step_deg=_number(_field(ring, "trim_step_deg", "ring"), "ring.trim_step_deg"),
            pump_vctrl=pump_vctrl,
            pump_up=pump_up,
            pump_dn=pump_dn,
            r=_number(_field(filter_, "r_ohm", "filter"), "filter.r_ohm"),
            c1=_number(_field(filter_, "c1_f", "filter"), "filter.c1_f"),
            c2=_number(_field(filter_, "c2_f", "filter"), "filter.c2_f"),
            divider_delay=_number(_field(divider, "delay_s", "divider"), "divider.delay_s"),
            overlap=_number(_field(pfd, "overlap_s", "pfd"), "pfd.overlap_s"),
            preset_vmid=_number(_field(preset, "vmid_v", "preset"), "preset.vmid_v"),
            preset_tau=_number(_field(preset, "tau_s", "preset"), "preset.tau_s"),
        )
        if not params.divider_delay < params.t_ref / 2:
            raise ModelError(f"divider.delay_s {params.divider_delay:g} is not under half a reference period")
        return params

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    def check_bands(self):
        missing = [band for band in range(BANDS) if band not in self.band_vmid]
        if missing:
            raise ModelError(f"ring.band_vmid_hz has no band {', '.join(map(str, missing))}; all {BANDS} are needed")

    def tuning(self, band, scale=1.0):
        """Ring frequency of a band against vctrl.

        A band with a measured curve uses it. Any other band takes its own vmid frequency times the
        shape (f over f at vmid) of the nearest measured band, the lower band on a tie.
        """
        if band in self.curves:
            vctrl, frequency = self.curves[band]
            return Tuning(vctrl, [scale * f for f in frequency])
        if band not in self.band_vmid:
            raise ModelError(f"band {band} has neither a curve nor a vmid frequency")
        if not self.curves:
            raise ModelError("no measured curve to shape the band from")
        nearest = min(self.curves, key=lambda measured: (abs(measured - band), measured))
        vctrl, frequency = self.curves[nearest]
        middle = Tuning(vctrl, frequency).value(self.vmid)
        return Tuning(vctrl, [scale * self.band_vmid[band] * f / middle for f in frequency])

    def frequency(self, band, vctrl):
        return self.tuning(band).value(vctrl)

    def pump(self, vctrl):
        """UP and DN currents at vctrl, linear between the measured points and held at the ends.

        Past the end points each current falls linearly to zero at its rail (UP at vdd, DN at 0),
        so that vctrl cannot be pumped beyond the supply.
        """
        up = _held(self.pump_vctrl, self.pump_up, vctrl)
        dn = _held(self.pump_vctrl, self.pump_dn, vctrl)
        top, bottom = self.pump_vctrl[-1], self.pump_vctrl[0]
        if vctrl > top:
            up *= max(0.0, (self.vdd - vctrl) / (self.vdd - top)) if self.vdd > top else 0.0
        if vctrl < bottom:
            dn *= max(0.0, vctrl / bottom)
        return up, dn


def _held(points, values, at):
    if at <= points[0]:
        return values[0]
    if at >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, at)
    share = (at - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


class Tuning:
    """Piecewise-linear f(vctrl): linear between points, on at the end slopes, never below FLOOR_HZ.

    Region j lies between knots[j - 1] and knots[j] and has f = intercept[j] + slope[j] * vctrl.
    """

    def __init__(self, vctrl, frequency, floor=FLOOR_HZ):
        vctrl, frequency = list(vctrl), list(frequency)
        self.span = (vctrl[0], vctrl[-1])
        slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(vctrl, vctrl[1:], frequency, frequency[1:])]
        slopes = [slopes[0], *slopes, slopes[-1]]
        knots = list(vctrl)
        intercepts = [frequency[0] - slopes[0] * vctrl[0]]
        intercepts += [f - s * v for v, f, s in zip(vctrl, frequency, slopes[1:])]

        # floor below the curve's left end
        if slopes[0] > 0 and frequency[0] > floor:
            knots.insert(0, vctrl[0] - (frequency[0] - floor) / slopes[0])
            slopes.insert(0, 0.0)
            intercepts.insert(0, floor)
        elif frequency[0] <= floor:
            raise ModelError(f"ring frequency {frequency[0]:g} Hz is at or below the floor")
        self.knots, self.slopes, self.intercepts = knots, slopes, intercepts

    @classmethod
    def constant(cls, frequency):
        tuning = cls.__new__(cls)
        tuning.span = (-math.inf, math.inf)
        tuning.knots, tuning.slopes, tuning.intercepts = [], [0.0], [float(frequency)]
        return tuning

    def region(self, vctrl):
        return bisect.bisect_right(self.knots, vctrl)

    def value(self, vctrl):
        j = self.region(vctrl)
        return self.intercepts[j] + self.slopes[j] * vctrl

    def slope(self, vctrl):
        """df/dvctrl (Hz/V); at a knot, the mean of the slopes either side."""
        j = self.region(vctrl)
        if j > 0 and vctrl == self.knots[j - 1]:
            return (self.slopes[j - 1] + self.slopes[j]) / 2
        return self.slopes[j]

    def vctrl_at(self, frequency):
        """vctrl where f reaches frequency, inside the measured span only."""
        low, high = self.span
        if not self.value(low) <= frequency <= self.value(high):
            raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside the measured curve "
                             f"({self.value(low) / 1e9:.4f} to {self.value(high) / 1e9:.4f} GHz)")
        for j, slope in enumerate(self.slopes):
            if slope <= 0:
                continue
            vctrl = (frequency - self.intercepts[j]) / slope
            left = self.knots[j - 1] if j > 0 else -math.inf
            right = self.knots[j] if j < len(self.knots) else math.inf
            if left <= vctrl <= right:
                return vctrl
        raise ModelError(f"no vctrl gives {frequency:g} Hz")


def _modulus(channel):
    if isinstance(channel, bool) or not isinstance(channel, int) or channel not in CHANNELS:
        raise ModelError(f"channel {channel!r} is not 10 to 13")
    return channel


# Linear sampled loop

@dataclass(frozen=True)
class LinearLoop:
    icp: float      # A
    r: float        # ohm
    c1: float       # F
    c2: float       # F
    kvco: float     # Hz/V
    n: int
    delay: float    # s, ring edge to fb edge
    t_ref: float    # s

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def _terms(self):
        if not 0 <= self.delay < self.t_ref:
            raise ModelError(f"delay {self.delay:g} s is not within one reference period")
        gain = self.icp * self.kvco * self.t_ref / (self.n * (self.c1 + self.c2))
        pole = math.exp(-self.t_ref / self.tau)
        tail = math.exp(-(self.t_ref - self.delay) / self.tau)
        return gain, pole, tail

    def open_loop(self, f):
        """L(z) on the unit circle at frequency f (Hz), the closed form of the alias sum."""
        gain, pole, tail = self._terms()
        u = np.exp(-2j * np.pi * np.asarray(f, dtype=float) * self.t_ref)
        step = u / (1 - u)
        return gain * (self.t_ref * u / (1 - u) ** 2 - self.delay * step
                       + (self.r * self.c1 - self.tau) * (step - tail * u / (1 - pole * u)))

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def _first(self, function, level, what):
        """First frequency below half the reference where function falls through level."""
        grid = np.logspace(3, math.log10(0.5 / self.t_ref), 4000)
        above = function(grid) >= level
        index = np.flatnonzero(above[:-1] & ~above[1:])
        if not above[0] or index.size == 0:
            raise ModelError(f"the {what} never falls through {level:.4g} below half the reference")
        low, high = grid[index[0]], grid[index[0] + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if function(middle) >= level:
                low = middle
            else:
                high = middle
        return float(math.sqrt(low * high))

    def crossover_hz(self):
        return self._first(lambda f: np.abs(self.open_loop(f)), 1.0, "loop gain")

    def bandwidth_hz(self):
        return self._first(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2), "closed-loop gain")

    def phase_margin_deg(self):
        crossover = self.crossover_hz()
        f = np.logspace(3, math.log10(crossover), 2000)
        phase = np.unwrap(np.angle(self.open_loop(f)))
        return float(180.0 + np.degrees(phase[-1]))

    def _polynomials(self):
        """Numerator and denominator of the phase-step response E(u) / step in u = 1/z, lowest power first."""
        gain, pole, tail = self._terms()
        zero = self.r * self.c1 - self.tau
        one_minus_u = np.array([1.0, -1.0])
        one_minus_pu = np.array([1.0, -pole])
        shift = np.array([0.0, 1.0])
        bracket = (_pad(self.t_ref * one_minus_pu, 3)
                   - self.delay * np.convolve(one_minus_u, one_minus_pu)
                   + zero * (np.convolve(one_minus_u, one_minus_pu) - tail * np.convolve(one_minus_u, one_minus_u)))
        loop_numerator = gain * np.convolve(shift, bracket)
        loop_denominator = np.convolve(np.convolve(one_minus_u, one_minus_u), one_minus_pu)
        characteristic = _pad(loop_denominator, 4) + _pad(loop_numerator, 4)
        return np.convolve(one_minus_u, one_minus_pu), characteristic

    def poles(self):
        """Closed-loop poles in the z plane."""
        _, characteristic = self._polynomials()
        return np.sort_complex(np.roots(characteristic))

    def phase_step(self, step_s, cycles):
        """Phase error at cycles + 1 reference edges after the feedback steps step_s late."""
        numerator, denominator = self._polynomials()
        numerator, denominator = numerator / denominator[0], denominator / denominator[0]
        errors, inputs = np.zeros(cycles + 1), np.zeros(cycles + 1)
        inputs[0] = step_s
        for k in range(cycles + 1):
            value = sum(numerator[i] * inputs[k - i] for i in range(len(numerator)) if k >= i)
            value -= sum(denominator[i] * errors[k - i] for i in range(1, len(denominator)) if k >= i)
            errors[k] = value
        return errors


def _pad(values, length):
    return np.concatenate([values, np.zeros(length - len(values))])


def lock_point(params, channel, band):
    """vctrl where the band's ring runs at N times the reference, inside the measured curve."""
    return params.tuning(band).vctrl_at(_modulus(channel) * params.f_ref)


def linear_loop(params, channel, band, vctrl):
    up, dn = params.pump(vctrl)
    return LinearLoop(icp=(up + dn) / 2, r=params.r, c1=params.c1, c2=params.c2,
                      kvco=params.tuning(band).slope(vctrl), n=_modulus(channel),
                      delay=params.divider_delay, t_ref=params.t_ref)


# Time-domain engine

def _solve(function, derivative, low, high, start):
    """Root of a rising function inside [low, high], Newton kept inside a shrinking bracket."""
    t = min(max(start, low), high)
    for _ in range(100):
        value = function(t)
        if value == 0:
            return t
        if value > 0:
            high = t
        else:
            low = t
        slope = derivative(t)
        following = t - value / slope if slope > 0 else math.nan
        if not low < following < high:
            following = (low + high) / 2
        if abs(following - t) < 1e-21 or high - low < 1e-21:
            return following
        t = following
    return t


class Path:
    """vctrl(t) = a + b t + c exp(-t / tau) over one step, and its integral from 0."""

    __slots__ = ("a", "b", "c", "tau")

    def __init__(self, a, b=0.0, c=0.0, tau=math.inf):
        self.a, self.b, self.c, self.tau = a, b, c, tau

    def value(self, t):
        if self.c == 0:
            return self.a + self.b * t
        return self.a + self.b * t + self.c * math.exp(-t / self.tau)

    def rate(self, t):
        if self.c == 0:
            return self.b
        return self.b - self.c / self.tau * math.exp(-t / self.tau)

    def integral(self, t):
        area = self.a * t + 0.5 * self.b * t * t
        if self.c != 0:
            area -= self.c * self.tau * math.expm1(-t / self.tau)
        return area

    def turning(self, length):
        """Time of vctrl's one extremum inside (0, length), or None."""
        if self.c == 0 or self.b == 0:
            return None
        ratio = self.b * self.tau / self.c
        if not 0 < ratio < 1:
            return None
        t = -self.tau * math.log(ratio)
        return t if 0 < t < length else None


class Engine:
    """Filter, tristate PFD, ring and divider of one loop, run a stretch of time at a call."""

    def __init__(self, params):
        self.params = params
        self.total = params.c1 + params.c2
        self.tau = params.r * params.c1 * params.c2 / self.total
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.up = self.dn = False
        self.reset_at = None
        self.count = 0.0        # ring cycles since the divider's last output
        self.pending = None     # fb edge on its way through the divider delay
        self.en = self.pump_en = self.preset = False
        self.tuning = None
        self.modulus = 10
        self.forced = None

    def set(self, en, pump_en, preset, tuning, modulus, forced=None):
        """Controls from now on; a new band or modulus takes effect at once."""
        self.en, self.pump_en, self.preset = bool(en), bool(pump_en), bool(preset)
        self.tuning, self.forced = tuning, forced
        if not self.en:
            self.count, self.pending = 0.0, None
        if modulus != self.modulus:
            self.modulus = modulus
            if self.en and self.count >= modulus:
                self.pending = self.params.divider_delay
                self.count = 0.0

    # PFD
    def _edge(self, t, ref):
        if self.reset_at is not None:
            return
        if ref:
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self.reset_at = t + self.params.overlap

    def _current(self):
        if not (self.en and self.pump_en and not self.preset and (self.up or self.dn)):
            return 0.0
        up, dn = self.params.pump(self.vctrl)
        return (up if self.up else 0.0) - (dn if self.dn else 0.0)

    # filter
    def _path(self, current):
        params = self.params
        if not self.en:
            return Path(0.0)
        if self.preset:
            return Path(params.preset_vmid, c=self.vctrl - params.preset_vmid, tau=params.preset_tau)
        difference = self.vctrl - self.vc1
        charge = params.c1 * self.vc1 + params.c2 * self.vctrl
        settled = current * params.r * params.c1 / self.total
        return Path((charge + params.c1 * settled) / self.total, current / self.total,
                    params.c1 * (difference - settled) / self.total, self.tau)

    def _filter(self, current, length):
        params = self.params
        if not self.en:
            self.vctrl = 0.0
            self.vc1 *= math.exp(-length / (params.r * params.c1))
        elif self.preset:
            decay = math.exp(-length / params.preset_tau)
            self.vctrl = params.preset_vmid + (self.vctrl - params.preset_vmid) * decay
            self.vc1 = params.preset_vmid + (self.vc1 - params.preset_vmid) * decay
        else:
            charge = params.c1 * self.vc1 + params.c2 * self.vctrl + current * length
            settled = current * params.r * params.c1 / self.total
            difference = settled + (self.vctrl - self.vc1 - settled) * math.exp(-length / self.tau)
            self.vctrl = (charge + params.c1 * difference) / self.total
            self.vc1 = (charge - params.c2 * difference) / self.total

    # ring
    def _pieces(self, path, length):
        """Times that cut [0, length] where vctrl crosses a knot of the tuning."""
        cuts = [0.0]
        turn = path.turning(length)
        ends = [0.0, turn, length] if turn is not None else [0.0, length]
        knots = self.tuning.knots
        for begin, end in zip(ends, ends[1:]):
            low, high = path.value(begin), path.value(end)
            sign = 1.0 if high > low else -1.0
            inside = [k for k in knots if min(low, high) < k < max(low, high)]
            for knot in (inside if sign > 0 else reversed(inside)):
                cuts.append(_solve(lambda t: sign * (path.value(t) - knot), lambda t: sign * path.rate(t),
                                   cuts[-1], end, cuts[-1]))
            if end != length:
                cuts.append(end)
        cuts.append(length)
        return cuts

    def _ring(self, path, length, needed):
        """Ring cycles over [0, length] on path, or the time at which they reach needed."""
        tuning = self.tuning
        if not tuning.knots:
            rate = tuning.intercepts[0]
            cycles = rate * length
            return (None, cycles) if cycles < needed else (needed / rate, needed)
        done = 0.0
        cuts = self._pieces(path, length)
        for begin, end in zip(cuts, cuts[1:]):
            if end <= begin:
                continue
            j = tuning.region(path.value((begin + end) / 2))
            intercept, slope = tuning.intercepts[j], tuning.slopes[j]
            base = path.integral(begin)
            cycles = intercept * (end - begin) + slope * (path.integral(end) - base)
            if done + cycles >= needed:
                want = needed - done

                def reached(t):
                    return intercept * (t - begin) + slope * (path.integral(t) - base) - want

                def frequency(t):
                    return intercept + slope * path.value(t)

                return _solve(reached, frequency, begin, end, begin + want / frequency(begin)), needed
            done += cycles
        return None, done

    def run(self, length, ref_edge=True):
        """Runs [0, length) with a reference edge at 0; returns the fb edge times in it."""
        if self.reset_at is not None and self.reset_at <= 0:
            self.up = self.dn = False
            self.reset_at = None
        if ref_edge:
            self._edge(0.0, ref=True)
        forced = self.forced
        if forced is not None and self.en:
            self.pending = forced

        edges = []
        t = 0.0
        while t < length:
            # A reset that ends as fb rises clears first, so the edge is not lost.
            if self.reset_at is not None and self.reset_at <= t:
                self.up = self.dn = False
                self.reset_at = None
            if self.pending is not None and self.pending <= t:
                edges.append(t)
                self.pending = None
                self._edge(t, ref=False)

            current = self._current()
            end = length
            for event in (self.reset_at, self.pending):
                if event is not None and event < end:
                    end = event
            if current != 0 and end - t > PUMP_STEP_S:
                end = t + PUMP_STEP_S

            if self.en and forced is None:
                path = self._path(current)
                crossing, cycles = self._ring(path, end - t, self.modulus - self.count)
                if crossing is not None:
                    end = t + crossing
                    self.count = 0.0
                    self.pending = end + self.params.divider_delay
                else:
                    self.count += cycles
            self._filter(current, end - t)
            t = end

        # carry what lies past the end into the next stretch
        if self.reset_at is not None:
            self.reset_at -= length
        if self.pending is not None:
            self.pending = None if forced is not None else self.pending - length
        return edges


def _stepped(params, n, tuning, vctrl, lead, cycles):
    """Phase errors at cycles + 1 reference edges, from lock at vctrl with the divider placed so
    that, left alone, fb would rise lead after the first reference edge."""
    period = params.t_ref
    engine = Engine(params)
    engine.vctrl = engine.vc1 = vctrl
    engine.set(en=True, pump_en=True, preset=False, tuning=tuning, modulus=n)

    # start half a period before the first reference edge
    engine.count = n - tuning.value(vctrl) * (period / 2 + lead - params.divider_delay)
    if not 0 <= engine.count < n:
        raise ModelError(f"vctrl {vctrl:g} V puts the ring too far from N times the reference")
    fb = [t - period / 2 for t in engine.run(period / 2, ref_edge=False)]
    for k in range(cycles + 1):
        fb += [k * period + t for t in engine.run(period)]
    fb += [(cycles + 1) * period + t for t in engine.run(period / 2, ref_edge=False)]

    fb = np.array(fb)
    if fb.size == 0:
        raise ModelError("the ring gave no feedback edge")
    errors = []
    for k in range(cycles + 1):
        nearest = fb[np.argmin(np.abs(fb - k * period))] - k * period
        if not abs(nearest) < period / 2:
            raise ModelError(f"no feedback edge within half a period of reference edge {k}")
        errors.append(nearest)
    return np.array(errors)


def phase_step(params, channel, band, vctrl, step_s, cycles):
    """Phase error (fb minus ref) at cycles + 1 reference edges, from lock at vctrl with the
    feedback step_s late at the first edge."""
    n = _modulus(channel)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ModelError(f"cycles {cycles!r} is not a positive whole number")
    step_s = _number(step_s, "step_s", positive=False)
    vctrl = _number(vctrl, "vctrl")
    if not abs(step_s) < params.t_ref / 2 - params.divider_delay:
        raise ModelError(f"a step of {step_s:g} s is not within half a reference period")
    tuning = params.tuning(band)

    # A late fb is itself pulled in by the UP pulse that it ends, so the divider is placed a
    # little later until the first edge lands at step_s.
    lead = step_s
    for _ in range(20):
        miss = step_s - _stepped(params, n, tuning, vctrl, lead, 0)[0]
        if abs(miss) < 1e-17:
            return _stepped(params, n, tuning, vctrl, lead, cycles)
        lead += miss
    raise ModelError(f"the first feedback edge does not settle at {step_s:g} s")


def model_error_pct(model_errors, measured_errors, step_s):
    """Largest |model - measured| over the edges after the step, in percent of the step."""
    model = np.asarray(model_errors, dtype=float)
    measured = np.asarray(measured_errors, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size < 2:
        raise ModelError(f"{model.size} model and {measured.size} measured edges: two or more, as many of each, needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("a phase error is not finite")
    step_s = _number(step_s, "step_s", positive=False)
    if step_s == 0:
        raise ModelError("the step is zero")
    return float(100 * np.max(np.abs(model[1:] - measured[1:])) / abs(step_s))
