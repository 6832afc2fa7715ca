"""Doubler and output buffer driven by the ring bench's deck: each write-clock cycle and the rise/fall skew."""

import math
import os
import resource
import sys

from benches import ring
from sliq import measure, ngspice, tuning

PHASES = (0, 90, 180, 270)
CHANNELS = {10: 2.50e9, 13: 3.25e9}

# Lock band and vctrl (share of vdd) of channels 10 and 13, from the ring bench's lock points
# at each corner (schematic, 2026-12-22)
LOCK = {
    "typical": {10: (7, 0.549), 13: (3, 0.442)},
    "slow": {10: (2, 0.469), 13: (0, 0.398)},
    "fast": {10: (15, 0.425), 13: (10, 0.493)},
}
# Further off than this, the lock points above are stale and the run is refused.
FREQUENCY_TOLERANCE = 0.02

# A 2 ps step moved the cycle duties by 0.04% and the skew by 0.015 ps against 0.5 ps (typical,
# band 4, hand run), and by at most 0.03% and 0.04 ps against 1 ps at every corner (signoff sim
# against the .ci/run, 2026-12-22), well inside the rows' margins, at half the CPU time of 1 ps.
MAX_STEP_PS = 2
SETTLE = 0.3e-9
RING_PERIODS = 4


def simulate(folder, vdd, channel, band, share):
    """One run of the ring bench's deck at a fixed vctrl; returns its waveforms and measuring window."""
    name = f"doubler_n{channel}"
    length = SETTLE + (RING_PERIODS + 1) / CHANNELS[channel]
    text, windows = ring.deck(name, vdd, band, 0, [share], [length], max_step_ps=MAX_STEP_PS)
    ngspice.run(text, folder, name)
    path = folder / f"{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    begin, end = windows[0]
    return waves, begin + SETTLE, end


def figures(waves, vdd, start, stop):
    """Write-clock figures of one run, beside those that the doubler's inputs alone would give.

    The skew is the averaged duty error of wck and wckb less that of a zero-delay doubler on
    the same input edges, so the ring's 0-to-90 spacing error is taken out.
    """
    t = waves["time"]
    level = vdd / 2
    window = dict(start=start, stop=stop)
    phases = {phase: waves[f"v(ph{phase})"] for phase in PHASES}
    ideal_t, ideal = measure.ideal_doubler(t, phases[0], phases[90], level, bbar=phases[180], dbar=phases[270])
    clocks = {"wck": (t, waves["v(wck)"], ideal_t, ideal),
              "wckb": (t, waves["v(wckb)"], ideal_t, 2 * level - ideal)}

    found = {"ring_ghz": measure.frequency(t, phases[0], level, **window) / 1e9}
    duties = [100 * measure.duty(t, wave, level, **window) for wave in phases.values()]
    found |= {"tap_duty_min_pct": min(duties), "tap_duty_max_pct": max(duties)}
    cycles, made, skews, input_skews = [], [], [], []
    for clock_t, clock, reference_t, reference in clocks.values():
        cycles += list(100 * measure.cycle_duties(clock_t, clock, level, **window))
        made += list(100 * measure.cycle_duties(reference_t, reference, level, **window))
        input_skew = measure.duty_skew(reference_t, reference, level, group=2, **window)
        skews.append(measure.duty_skew(clock_t, clock, level, group=2, **window) - input_skew)
        input_skews.append(input_skew)
    found |= {
        "cycle_duty_min_pct": min(cycles),
        "cycle_duty_max_pct": max(cycles),
        "input_cycle_duty_min_pct": min(made),
        "input_cycle_duty_max_pct": max(made),
        "skew_ps": 1e12 * max(skews, key=abs),
        "input_skew_ps": 1e12 * input_skews[0],
        "wck_wckb_skew_ps": 1e12 * measure.complement_skew(t, waves["v(wck)"], waves["v(wckb)"], level, **window),
    }

    # A duty trim moves the 0-to-90 spacing until wck's averaged duty is 50%, which leaves
    # this much error on the rising-edge spacing of ph0 and ph90.
    period = 1e-9 / found["ring_ghz"]
    spacing = tuning.spacing_deg(t, phases[0], phases[90], level, start, stop) / 360 * period
    trimmed = spacing - period / 4 + measure.duty_skew(t, waves["v(wck)"], level, group=2, **window)
    found["quadrature_after_trim_ps"] = 1e12 * trimmed
    return found


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.workdir()
    print("mismatch: none (nominal devices); the trim bench covers the single cycles under mismatch")

    runs, searched = {}, {}
    for channel, (band, share) in LOCK[corner].items():
        waves, start, stop = simulate(folder, vdd, channel, band, share)
        runs[channel] = figures(waves, vdd, start, stop)
        offset = runs[channel]["ring_ghz"] * 1e9 / CHANNELS[channel] - 1

        # Away from the corner's own supply, temperature or passives (a crossing of the ranges)
        # the table's point is stale, so the lock point is searched for on the ring bench's curves.
        if abs(offset) > FREQUENCY_TOLERANCE:
            print(f"channel {channel}: the ring ran {100 * offset:+.1f}% off its frequency on band {band} at "
                  f"{share:g} vdd; searching for the lock point")
            band, vctrl, _ = ring.lock_search(folder, vdd, CHANNELS[channel], band, runs[channel]["ring_ghz"] * 1e9,
                                              name=f"search_n{channel}")
            share = vctrl / vdd
            searched |= {f"band_n{channel}": band, f"share_n{channel}": share}
            waves, start, stop = simulate(folder, vdd, channel, band, share)
            runs[channel] = figures(waves, vdd, start, stop)
            offset = runs[channel]["ring_ghz"] * 1e9 / CHANNELS[channel] - 1
        if abs(offset) > FREQUENCY_TOLERANCE:
            print(f"channel {channel}: the ring ran {100 * offset:+.1f}% off its frequency on band {band} at "
                  f"{share:g} vdd; the lock points of this bench need a new fit", file=sys.stderr)
            return 1

    printed = dict(searched)
    for channel, found in runs.items():
        printed |= {f"{name}_n{channel}": value for name, value in found.items()}
    printed |= {
        "cycle_duty_min_pct": min(found["cycle_duty_min_pct"] for found in runs.values()),
        "cycle_duty_max_pct": max(found["cycle_duty_max_pct"] for found in runs.values()),
        "skew_ps": max(abs(found["skew_ps"]) for found in runs.values()),
        "wck_wckb_skew_ps": max(abs(found["wck_wckb_skew_ps"]) for found in runs.values()),
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"{name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"doubler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
