"""Doubler and output buffer driven by the ring bench's deck: each write-clock cycle, the rise/fall skew and the duty trim."""

import math
import os
import resource
import sys

import numpy as np

from benches import ring
from sliq import measure, ngspice, tuning

PHASES = (0, 90, 180, 270)
CHANNELS = {10: 2.50e9, 13: 3.25e9}

# Lock band and vctrl (share of vdd) of channels 10 and 13, from the ring bench's lock points
# at each corner (schematic, 2026-12-22). Slow channel 13 is the point this bench's own lock
# search found on 2026-12-23, since the table's 0.398 ran the ring 2.7% slow and the search
# would repeat the trim sweep.
LOCK = {
    "typical": {10: (7, 0.549), 13: (3, 0.442)},
    "slow": {10: (2, 0.469), 13: (0, 0.4384)},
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

# Duty trim sweep at channel 13, appended to that channel's run: every code of k in turn, each
# held for 460 ps. A code is read on the first two rising and the first two falling edges that
# enter the out_buffer after the switch, so that both write-clock cycles of a ring period are in
# and both trim nodes switch after the bits have settled and before they move again. The two
# cycles come from different NAND2 paths and take the trim a little differently, and a code read
# on one cycle alone steps unevenly (0.092 to 0.210% near code -15 at typical, hand runs of
# 2026-12-23). At slow the bit inverters settle about 45 ps after the switch, and edges entering
# sooner read up to 0.14 ps off.
TRIM_CHANNEL = 13
TRIM_CODES = range(-16, 16)
TRIM_HOLD = 460e-12
TRIM_RISING_AFTER = 45e-12
TRIM_FALLING_AFTER = 55e-12
TRIM_CYCLES = 2
PICK = 1e-12  # half-width of the window that hands one found edge to trim_shift
TRIM_EDGE = 10e-12
TRIM_TAIL = 80e-12


def simulate(folder, vdd, channel, band, share):
    """One run of the ring bench's deck at a fixed vctrl.

    Returns its waveforms, the measuring window at the mid-code of k and, at the trim channel,
    the times at which each code of the sweep that follows is applied (otherwise empty).
    """
    name = f"doubler_n{channel}"
    length = ring.GRID * math.ceil((SETTLE + (RING_PERIODS + 1) / CHANNELS[channel]) / ring.GRID)
    sweep = channel == TRIM_CHANNEL
    extra = ("v(double)",) if sweep else ()
    total = length + (len(TRIM_CODES) * TRIM_HOLD + TRIM_TAIL if sweep else 0.0)
    text, windows = ring.deck(name, vdd, band, 0, [share], [total], max_step_ps=MAX_STEP_PS, extra=extra,
                              bank_start=ring.BANK_START_V)
    begin = windows[0][0]
    switches = [begin + length + index * TRIM_HOLD for index in range(len(TRIM_CODES))] if sweep else []
    if sweep:
        text = trim_sweep(text, vdd, switches)
    ngspice.run(text, folder, name)
    path = folder / f"{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    return waves, begin + SETTLE, begin + length, switches


def trim_sweep(text, vdd, switches):
    """The deck with the fixed sources of k replaced by pwl sources that step through TRIM_CODES."""
    fixed = [line for line in ring.trim_sources(vdd) if line.startswith("vk_")]
    lines = text.splitlines()
    missing = [line for line in fixed if line not in lines]
    if missing:
        raise measure.MeasureError(f"the ring deck has no source {missing[0]!r} to replace")
    width = ring.TRIM_WIDTHS["k"]
    middle = ring.trim_bits(0, width)
    words = [ring.trim_bits(code, width) for code in TRIM_CODES]
    for index, line in enumerate(fixed):
        net = line.split()[1]
        levels = [vdd * bits[index] for bits in words]
        corners = [(0.0, vdd * middle[index])]
        for time, level in zip(switches, levels):
            corners += [(time, corners[-1][1]), (time + TRIM_EDGE, level)]
        points = " ".join(f"{round(time * 1e12)}p {level:.6g}" for time, level in corners)
        lines[lines.index(line)] = f"v{net} {net} 0 pwl({points})"
    return "\n".join(lines) + "\n"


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


def trim_figures(waves, vdd, switches):
    """Steps, range, monotonicity and complement skew of the duty trim over the sweep.

    Each code is read as the high time that out_buffer adds to its input's cycle, so the small
    cycle-to-cycle pattern of the ring and doubler drops out of the steps. Percentages are of
    the write-clock cycle at the trim channel's nominal frequency, where the targets are set.
    """
    t = waves["time"]
    level = vdd / 2
    rises = measure.crossings(t, waves["v(double)"], level, True)
    falls = measure.crossings(t, waves["v(double)"], level, False)
    wck_falls = measure.crossings(t, waves["v(wck)"], level, False)
    shifts = []
    for switch in switches:
        end = switch + TRIM_HOLD
        rising = rises[(rises > switch + TRIM_RISING_AFTER) & (rises < end)][:TRIM_CYCLES]
        falling = falls[(falls > switch + TRIM_FALLING_AFTER) & (falls < end)][:TRIM_CYCLES]
        if rising.size < TRIM_CYCLES or falling.size < TRIM_CYCLES:
            raise measure.MeasureError(f"fewer than {TRIM_CYCLES} write-clock cycles inside the code held from {switch:.4g} s")
        leaving = wck_falls[wck_falls > falling[-1]][:1]
        if leaving.size == 0 or leaving[0] >= end:
            raise measure.MeasureError(f"the last edge read after {switch:.4g} s leaves out_buffer under the next code")
        shifts.append(np.mean([measure.trim_shift(t, waves["v(double)"], waves["v(wck)"], level,
                                                  (rise - PICK, rise + PICK), (fall - PICK, fall + PICK))
                               for rise, fall in zip(rising, falling)]))
    cycle = 1 / (2 * CHANNELS[TRIM_CHANNEL])
    duty = {code: 100 * shift / cycle for code, shift in zip(TRIM_CODES, shifts)}
    steps = [duty[code + 1] - duty[code] for code in TRIM_CODES[:-1]]
    skew = measure.complement_skew(t, waves["v(wck)"], waves["v(wckb)"], level,
                                   switches[0], switches[-1] + TRIM_HOLD)
    return {
        "wck_trim_step_min_pct": min(steps),
        "wck_trim_step_max_pct": max(steps),
        "wck_trim_range_low_pct": duty[TRIM_CODES[0]] - duty[0],
        "wck_trim_range_high_pct": duty[TRIM_CODES[-1]] - duty[0],
        "wck_trim_monotonic": int(all(step > 0 for step in steps)),
        "wck_trim_skew_ps": 1e12 * abs(skew),
    }


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.workdir()
    print("mismatch: none (nominal devices); the trim bench covers the single cycles under mismatch")

    runs, searched, trim = {}, {}, {}
    for channel, (band, share) in LOCK[corner].items():
        waves, start, stop, switches = simulate(folder, vdd, channel, band, share)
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
            waves, start, stop, switches = simulate(folder, vdd, channel, band, share)
            runs[channel] = figures(waves, vdd, start, stop)
            offset = runs[channel]["ring_ghz"] * 1e9 / CHANNELS[channel] - 1
        if abs(offset) > FREQUENCY_TOLERANCE:
            print(f"channel {channel}: the ring ran {100 * offset:+.1f}% off its frequency on band {band} at "
                  f"{share:g} vdd; the lock points of this bench need a new fit", file=sys.stderr)
            return 1
        if switches:
            # The trim rows are read on their own, so a write clock too broken for the sweep's
            # windows still gives its cycle figures; the trim rows then have no value and fail.
            try:
                trim = trim_figures(waves, vdd, switches)
            except measure.MeasureError as error:
                print(f"write-clock duty trim not measured: {error}", file=sys.stderr)

    printed = dict(searched)
    for channel, found in runs.items():
        printed |= {f"{name}_n{channel}": value for name, value in found.items()}
    printed |= {
        "cycle_duty_min_pct": min(found["cycle_duty_min_pct"] for found in runs.values()),
        "cycle_duty_max_pct": max(found["cycle_duty_max_pct"] for found in runs.values()),
        "skew_ps": max(abs(found["skew_ps"]) for found in runs.values()),
        "wck_wckb_skew_ps": max(abs(found["wck_wckb_skew_ps"]) for found in runs.values()),
    }
    printed |= trim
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
