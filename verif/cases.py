"""Cases of the logic bench, in the order they run."""

from dataclasses import dataclass, field

CORNERS = ("typical", "slow", "fast")
CHANNELS = (10, 11, 12, 13)

# end bands that the plan's Sequence section expects at the corners' outer channels
END_BANDS = {("slow", 13): 0, ("fast", 10): 15}

BAND_STEP_POINTS = 9
BAND_STEP_CHANNEL = 12

STATES = ("off", "preset", "search", "acquire", "trim", "locked", "lost", "fail")


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    corner: str = "typical"
    channel: int = 12
    options: dict = field(default_factory=dict)


def _cold_starts():
    for corner in CORNERS:
        for channel in CHANNELS:
            name = f"cold_start_{corner}_{channel}"
            end_band = END_BANDS.get((corner, channel))
            if end_band is not None:
                name += "_end_band"
            yield Case(name, "cold_start", corner, channel, {"end_band": end_band})


def _band_steps():
    for point in range(BAND_STEP_POINTS):
        yield Case(f"band_step_{point}", "band_step", "typical", BAND_STEP_CHANNEL,
                   {"point": point, "points": BAND_STEP_POINTS})


def _pins():
    # pin share, sign, and whether AUTO_RELOCK is set
    for share, label, auto in (
        (0.005, "plus_0p5pct", True),
        (0.005, "plus_0p5pct", False),
        (0.018, "plus_1p8pct", True),
        (-0.018, "minus_1p8pct", False),
        (-0.018, "minus_1p8pct", True),
        (0.018, "plus_1p8pct", False),
        (0.03, "plus_3pct", True),
        (-0.03, "minus_3pct", False),
    ):
        mode = "relock" if auto else "lost"
        yield Case(f"ring_pinned_{label}_{mode}", "pinned", options={"share": share, "auto": auto})


def _slips():
    # band 0 short of the channel by this share with vctrl at the rail
    for short, label in ((0.001, "0p1pct"), (0.003, "0p3pct")):
        for auto in (False, True):
            mode = "relock" if auto else "lost"
            yield Case(f"rail_short_{label}_{mode}", "rail_short", options={"short": short, "auto": auto})
    for cycles in (30, 40):
        yield Case(f"ring_pinned_plus_3pct_for_{cycles}", "pinned_for", options={"share": 0.03, "cycles": cycles})
    for auto in (False, True):
        mode = "relock" if auto else "lost"
        yield Case(f"three_slips_{mode}", "three_slips", options={"auto": auto})


def _cases():
    yield Case("reset_at_time_zero", "time_zero", channel=10)
    yield from _cold_starts()
    yield from _band_steps()
    yield Case("calibration_fail_slow_ring", "calibration_fail",
               options={"side": "slow", "restart": "channel"})
    yield Case("calibration_fail_fast_ring", "calibration_fail",
               options={"side": "fast", "restart": "enable"})
    yield Case("trim_saturates_high", "trim_saturates", options={"null_code": 18})
    yield Case("trim_saturates_low", "trim_saturates", options={"null_code": -18})
    yield Case("trim_offset_plus_14mv", "trim_offset", options={"offset_v": 0.014, "null_code": 5})
    yield Case("trim_offset_minus_14mv", "trim_offset", options={"offset_v": -0.014, "null_code": -4})
    yield from _pins()
    yield from _slips()
    yield Case("fb_ref_plus_50ps", "fb_near_ref", options={"offset_s": 50e-12})
    yield Case("fb_ref_minus_50ps", "fb_near_ref", options={"offset_s": -50e-12})
    yield Case("channel_change_10_to_13", "channel_change", channel=10, options={"to": 13})
    yield Case("channel_change_13_to_10", "channel_change", channel=13, options={"to": 10})
    yield Case("channel_change_12_to_12", "channel_change", channel=12, options={"to": 12})
    for state in STATES:
        yield Case(f"reset_in_{state}", "reset_in_state", options={"state": state})
    yield Case("mixed_against_model", "mixed", channel=11)


CASES = tuple(_cases())
