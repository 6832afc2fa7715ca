"""Analog side of SLIQ at one corner, one reference period a call, for the logic to close its loops around."""

from .model import BANDS, Engine, ModelError, Tuning, _number

TRIM_CODES = range(-15, 16)
NDIV_CODES = range(8)


class Plant:
    """The time-domain loop of sliq.model with the duty detector, and hooks for the logic's tests.

    frequency_scale multiplies every band's frequency. From cycle pinned_from on, a pinned_share
    other than None holds the ring at (1 + pinned_share) N f_ref whatever vctrl does. From cycle
    fb_offset_from on, an fb_offset_s other than None puts every fb edge that far after the
    reference edge (negative before it). The detector's averaged difference is zero at null_code,
    and the comparator adds comparator_offset_v.
    """

    def __init__(self, params, frequency_scale=1.0, pinned_share=None, pinned_from=0, fb_offset_s=None,
                 fb_offset_from=0, null_code=0.0, comparator_offset_v=0.0):
        params.check_bands()
        self.params = params
        self.frequency_scale = _number(frequency_scale, "frequency_scale")
        self.pinned_share = None if pinned_share is None else _number(pinned_share, "pinned_share", positive=False)
        self.pinned_from = _cycle(pinned_from, "pinned_from")
        self.fb_offset_s = None if fb_offset_s is None else _number(fb_offset_s, "fb_offset_s", positive=False)
        self.fb_offset_from = _cycle(fb_offset_from, "fb_offset_from")
        if self.pinned_share is not None and not self.pinned_share > -1:
            raise ModelError(f"pinned_share {self.pinned_share:g} stops the ring")
        self.null_code = _number(null_code, "null_code", positive=False)
        self.comparator_offset_v = _number(comparator_offset_v, "comparator_offset_v", positive=False)

        self.engine = Engine(params)
        self.set_frequency_scale(self.frequency_scale)
        self.cycles = 0
        self.dout = 0
        self.dclk = 0

    def set_frequency_scale(self, scale):
        """Every band's frequency times scale from the next period on."""
        self.frequency_scale = _number(scale, "frequency_scale")
        self.tunings = {band: self.params.tuning(band, self.frequency_scale) for band in range(BANDS)}

    @property
    def vctrl(self):
        return self.engine.vctrl

    @property
    def vc1(self):
        """Voltage on the filter's C1."""
        return self.engine.vc1

    def frequency_hz(self, band=None):
        """Ring frequency at the present vctrl on band (the last band set when None)."""
        tuning = self.engine.tuning if band is None else self.tunings[band]
        if tuning is None:
            raise ModelError("no band has been set yet")
        return tuning.value(self.vctrl)

    def decision(self, code, chop):
        """Comparator decision with the inputs straight (chop 0) or swapped."""
        slope = 2 * self.params.vdd * self.params.trim_step_deg / 180
        difference = slope * (code - self.null_code)
        if chop:
            difference = -difference
        return int(difference + self.comparator_offset_v > 0)

    def cycle(self, controls):
        """Advances one reference period under controls: (fb edge times in it, dout after it)."""
        _check(controls)
        period = self.params.t_ref
        n = 8 + controls.ndiv
        tuning = self.tunings[controls.band]
        if self.pinned_share is not None and self.cycles >= self.pinned_from:
            tuning = Tuning.constant((1 + self.pinned_share) * n * self.params.f_ref)
        forced = None
        if self.fb_offset_s is not None and self.cycles >= self.fb_offset_from:
            forced = self.fb_offset_s % period
        self.engine.set(controls.en, controls.pump_en, controls.preset, tuning, n, forced)
        fb_times = self.engine.run(period)

        if controls.dclk and not self.dclk:
            self.dout = self.decision(controls.code, controls.chop)
        self.dclk = controls.dclk
        self.cycles += 1
        return fb_times, self.dout


def _cycle(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ModelError(f"{where} {value!r} is not a cycle number")
    return value


def _check(controls):
    ranges = {"en": (0, 1), "pump_en": (0, 1), "preset": (0, 1), "band": (0, BANDS - 1),
              "ndiv": (NDIV_CODES[0], NDIV_CODES[-1]), "code": (TRIM_CODES[0], TRIM_CODES[-1]),
              "chop": (0, 1), "dclk": (0, 1)}
    for name, (low, high) in ranges.items():
        value = getattr(controls, name)
        if not isinstance(value, int) or not low <= value <= high:
            raise ModelError(f"control {name} is {value!r}, not a whole number from {low} to {high}")
