"""Cases of the logic bench, in the order they run."""

from dataclasses import dataclass, field

CORNERS = ("typical", "slow", "fast")
CHANNELS = (10, 11, 12, 13)

# end bands that the plan's Sequence section expects at the corners' outer channels
END_BANDS = {("slow", 13): 0, ("fast", 10): 15}

BAND_STEP_POINTS = 9
BAND_STEP_CHANNEL = 12

STATES = ("off", "preset", "search", "acquire", "trim", "locked", "lost", "fail")

# nulls of the calibration words in codes, off every code so that no decision sits on a tie
NULLS = {"t180": 3.4, "c": -2.3, "t270": 5.6, "u180": -4.2, "k": 2.7}
# the restarts' nulls: the ring's as in the stale-average example, the rest well off code 0
RESTART_NULLS = {"t180": 12.3, "c": 5.2, "t270": -6.4, "u180": 3.6, "k": -4.3}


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


def _trims():
    # one loop saturating, by a null past its word's range or a sensor offset past it
    for name, word, null, end in (("delay180", "t180", 40.0, "high"), ("ring", "c", -19.4, "low"),
                                  ("delay270", "t270", -37.5, "low"), ("duty180", "u180", 36.2, "high"),
                                  ("wck", "k", -21.6, "low")):
        yield Case(f"trim_saturates_{name}_{end}", "trim_saturates",
                   options={"loop": name, "nulls": NULLS | {word: null}, "end": end})
    yield Case("trim_saturates_ring_by_sensor_offset", "trim_saturates",
               options={"loop": "ring", "nulls": NULLS, "end": "both",
                        "sensor_offsets_mv": {(1, 0): 40.0, (1, 1): 40.0}})

    # offsets that the two orders cancel
    yield Case("trim_sensor_offset_plus_ring", "trim_offset",
               options={"nulls": NULLS, "sensor_offsets_mv": {(1, 0): 9.0, (1, 1): 9.0}})
    yield Case("trim_sensor_offset_minus_delay270", "trim_offset",
               options={"nulls": NULLS, "sensor_offsets_mv": {(2, 0): -6.0, (2, 1): -6.0}})
    yield Case("trim_comparator_offset_plus_9mv", "trim_offset",
               options={"nulls": NULLS, "comparator_offset_mv": 9.0})
    yield Case("trim_comparator_offset_minus_9mv", "trim_offset",
               options={"nulls": NULLS, "comparator_offset_mv": -9.0})

    # restarts with the codes near the nulls and the averagers' lag
    for restart in ("channel", "relock"):
        yield Case(f"trim_restart_after_{restart}", "trim_restart",
                   options={"nulls": RESTART_NULLS, "comparator_offset_mv": 2.0, "restart": restart})

    yield Case("trim_rerun_duty180", "trim_rerun", options={"nulls": NULLS, "loop": 3, "drift": 4.6})
    yield Case("trim_rerun_wck", "trim_rerun", options={"nulls": NULLS, "loop": 4, "drift": -3.5})
    yield Case("trim_override_and_bypass", "trim_override", options={"nulls": NULLS})


def _cases():
    yield Case("reset_at_time_zero", "time_zero", channel=10)
    yield from _cold_starts()
    yield from _band_steps()
    yield Case("calibration_fail_slow_ring", "calibration_fail",
               options={"side": "slow", "restart": "channel"})
    yield Case("calibration_fail_fast_ring", "calibration_fail",
               options={"side": "fast", "restart": "enable"})
    yield from _trims()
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
