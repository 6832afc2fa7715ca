"""Ring oscillator bench: tuning curves of the 16 bands, quadrature trim at -15, 0 and +15, start-up mode."""

import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from sliq import measure, ngspice, tuning

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ring_vco", "divider"]
TAPS = [0, 45, 90, 135, 180, 225, 270, 315]
PHASES = [0, 90, 180, 270]
BANDS = range(16)
STAIRCASE = [0.30, 0.50, 0.70]
MIDDLE = 1
TRIM_CODES = (-15, 15)
CHANNELS = {10: 2.50e9, 11: 2.75e9, 12: 3.00e9, 13: 3.25e9}
DIVIDE_BY = 12
WORKERS = 2
# Largest time step. The ring frequency read at 5 ps is 0.1% below the 1 ps figure
# (band 4, typical; doc/design.rst), at 30% of the CPU time. It divides the 10 ps grid
# of the step times: a 4 ps step ended a run with "timestep too small" at its stop time.
MAX_STEP_PS = 5
# Bands that stay below 2 GHz over the whole window carry no channel and only give the tuning
# curve, so they run at 10 ps, which also divides the grid. At slow band 15 then costs half the
# CPU time (31 against 62 s), and those bands' frequencies move by less than 0.12%.
COARSE_STEP_PS = 10
COARSE_BELOW = 2.0e9

# The band bank's capacitors hang on floating nodes behind their off switches. From 0 V these
# come down by leakage alone, still after 40 ns at typical, and the ring runs up to 0.5% fast
# meanwhile (band 0). Decks that must read the ring as it runs in the whole core start them where
# they settle, which moves with leakage and so with temperature, and a little with the supply.
# From these values band 0 at vctrl 0.5 vdd held its frequency within 0.02% over 30 ns (hand runs
# of the ring deck, 2026-12-23 at the three corners and 2026-12-24 at the two crossings that move
# the temperature). A run at any other temperature or supply has no value here and stops.
BANK_SETTLE_V = {
    ("typical", 25.0, 0.7): -0.10,
    ("slow", 125.0, 0.665): -0.12,
    ("fast", -40.0, 0.735): -0.08,
    ("slow", -40.0, 0.665): -0.07,
    ("fast", 125.0, 0.665): -0.12,
}


# The whole core's decks start from initial conditions (uic) rather than from an operating point.
# From the same start the floating nodes then sit 10 to 20 mV higher once the ring runs, and the
# ring runs up to 0.03% fast (typical, band 4). Those decks start the banks lower by that much:
# each value below matched the ring's frequency over 8 ns to the operating-point start above, at
# the lock point's vctrl (hand runs of the loop bench's fit deck, 2026-12-24). At fast the loop's
# band 15 has every switch on, so the fast value was read on band 4.
BANK_SETTLE_UIC_V = {
    ("typical", 25.0, 0.7): -0.114,
    ("slow", 125.0, 0.665): -0.130,
    ("fast", -40.0, 0.735): -0.100,
    ("slow", -40.0, 0.665): -0.087,
    ("fast", 125.0, 0.665): -0.135,
}


def bank_start(corner, temp, vdd, uic=False):
    key = (corner, float(temp), round(float(vdd), 4))
    table = BANK_SETTLE_UIC_V if uic else BANK_SETTLE_V
    if key not in table:
        raise ValueError(f"no band bank start is known for corner {corner!r} at {temp} C and {vdd} V")
    return table[key]


# benches run under signoff, which names the corner, its temperature and its supply
SIGNOFF_POINT = ((os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"])
                 if "SIGNOFF_CORNER" in os.environ else None)
BANK_START_V = bank_start(*SIGNOFF_POINT) if SIGNOFF_POINT else None
BANK_START_UIC_V = bank_start(*SIGNOFF_POINT, uic=True) if SIGNOFF_POINT else None

RAMP = 100e-12
EDGE = 30e-12
GRID = 10e-12
START = 0.8e-9
ENABLE_LATE = 0.3e-9
SETTLE = 100e-12
# Three counted periods a level, for CPU time: every band's frequency read within 0.01% of the
# four-period figures (typical, ring bench runs of 2026-12-22).
COUNT_PERIODS = 3
# A step read for frequency alone counts one period after a skipped one. The first period after
# a step of band or vctrl ran up to 0.13% off and the second within 0.03% of the settled period,
# as close as three counted periods with the first, at three quarters of the length (bands 4 to 7
# at typical, hand runs of this deck, 2026-12-24).
SKIP_PERIODS = 1
FREQUENCY_PERIODS = 1
MARGIN = 0.96
RETRY_STRETCH = 1.5
PROBE_PERIODS = 2
PROBE_GUESS = {15: 0.7e9, 0: 2.2e9}

# Outside loads, and the dummies that give the four quadrature outputs equal loads:
#   ph0    doubler b and dummy doubler bbar inputs, divider, phase load
#   ph90   doubler d and dummy doubler dbar inputs, dummy first divider cell, phase load
#   ph180  doubler bbar and dummy doubler b inputs, dummy first divider cell, phase load
#   ph270  doubler dbar and dummy doubler d inputs, dummy first divider cell, phase load
# The odd taps' buffers drive nothing, since their first stage alone sets what the ring
# node sees.
FIXTURE = """
.subckt inverter_load in vdd fins=4 route=5f
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*ajunc} adej={fins*ajunc} psej={fins*pjunc} pdej={fins*pjunc}
Nn out in 0 0 nmos_lvt l=20n nfin={fins} asej={fins*ajunc} adej={fins*ajunc} psej={fins*pjunc} pdej={fins*pjunc}
Cw_out out 0 {cwire}
Croute in 0 {route}
.ends inverter_load
"""


# Calibration words as signed codes: ph180's and ph270's delay trims, ph180's duty trim and the
# write clock's duty trim. Every other buffer's trims are tied at mid-code.
TRIM_WIDTHS = {"t180": 6, "u180": 6, "t270": 6, "k": 5}
# the quad_sensor's controls, all low (sensor off) unless a bench sets them
SENSOR_NETS = ("qs_en", "qs_m0", "qs_m1", "qs_swap")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def trim_bits(code, width):
    """Offset-binary bits of a signed trim code, LSB first: code 0 is the word 2^(width-1)."""
    half = 1 << (width - 1)
    if isinstance(code, bool) or not isinstance(code, int) or not -half <= code < half:
        raise ValueError(f"trim code {code!r} does not fit {width} signed bits")
    return bits(code + half, width)


def trim_nets(name):
    return [f"{name}_{index}" for index in range(TRIM_WIDTHS[name])]


def mid_code(width, high="vdd"):
    return " ".join(["0"] * (width - 1) + [high])


def tap_lines(supply, high="vdd"):
    """The eight tap buffers. ph180 and ph270 take their trims from the calibration words, the rest
    sit at mid-code."""
    lines = []
    for tap in TAPS:
        delay = " ".join(trim_nets(f"t{tap}")) if f"t{tap}" in TRIM_WIDTHS else mid_code(6, high)
        duty = " ".join(trim_nets(f"u{tap}")) if f"u{tap}" in TRIM_WIDTHS else mid_code(6, high)
        lines.append(f"Xtap{tap} p{tap} p{(tap + 180) % 360} {delay} {duty} ph{tap} {supply} 0 tap_buffer")
    return lines


def trim_sources(vdd, codes=None):
    """Fixed sources for the calibration words (mid-code unless codes gives one) and the sensor's
    controls (low)."""
    codes = codes or {}
    lines = []
    for name, width in TRIM_WIDTHS.items():
        for net, bit in zip(trim_nets(name), trim_bits(codes.get(name, 0), width)):
            lines.append(f"v{net} {net} 0 {vdd * bit}")
    lines += [f"v{net} {net} 0 0" for net in SENSOR_NETS]
    return lines


def controls_for(band, code):
    qa, qb = 15 + code, 15 - code
    controls = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    controls |= {f"qa{index}": bit for index, bit in enumerate(bits(qa, 5))}
    controls |= {f"qb{index}": bit for index, bit in enumerate(bits(qb, 5))}
    controls |= {f"n{index}": bit for index, bit in enumerate(bits(DIVIDE_BY - 8, 3))}
    return controls


def bank_nets(ring="xring"):
    """The band banks' inner nets under a ring_vco instance."""
    children = ngspice.subckt_nets(ROOT / "spice" / "ring_vco.sp")["ring_vco"][2]
    inner = ngspice.subckt_nets(ROOT / "spice" / "band_bank.sp")["band_bank"][1]
    return [f"{ring}.{instance}.{net}" for instance, cell in children if cell == "band_bank" for net in inner]


def deck(name, vdd, band, code, levels, lengths, late_enable=False, max_step_ps=MAX_STEP_PS, extra=(),
         bank_start=None):
    """One transient from a supply ramp, then vctrl held at each level in turn.

    band and code are one value, or a list with one value a level that steps with vctrl. extra
    names more vectors to save, such as v(fb). With bank_start the band banks' inner nodes start
    there, and nothing else has an initial condition. Returns the deck and the (start, stop)
    time of each level.
    """
    bands = list(band) if isinstance(band, (list, tuple)) else [band] * len(levels)
    codes = list(code) if isinstance(code, (list, tuple)) else [code] * len(levels)
    if not len(bands) == len(codes) == len(levels):
        raise ValueError("a band and a trim code are needed for every level")
    settings = [controls_for(*pair) for pair in zip(bands, codes)]

    # Step times sit on a 10 ps grid, because a breakpoint a hair away from a time point
    # has stopped a run with "timestep too small".
    points = [(0.0, levels[0] * vdd)]
    windows = []
    now = START + (ENABLE_LATE if late_enable else 0.0)
    for index, (level, length) in enumerate(zip(levels, lengths)):
        if index:
            points += [(now, levels[index - 1] * vdd), (now + EDGE, level * vdd)]
        length = GRID * np.ceil(length / GRID)
        windows.append((now, now + length))
        now += length
    staircase = " ".join(f"{round(time / GRID) * 10}p {value:.6g}" for time, value in points)
    sources = []
    for net, first in settings[0].items():
        steps = [(begin, settings[index - 1][net], setting[net])
                 for index, ((begin, _), setting) in enumerate(zip(windows, settings))
                 if index and setting[net] != settings[index - 1][net]]
        if not steps:
            sources.append(f"v{net} {net} 0 {vdd * first}")
            continue
        corners = [(0.0, first)] + [pair for begin, old, new in steps for pair in ((begin, old), (begin + EDGE, new))]
        sources.append(f"v{net} {net} 0 pwl(" + " ".join(f"{round(time / GRID) * 10}p {vdd * value:.6g}"
                                                        for time, value in corners) + ")")
    if late_enable:
        enable = f"pwl(0 0 {ENABLE_LATE:.6g} 0 {ENABLE_LATE + EDGE:.6g} {vdd})"
    else:
        enable = f"pwl(0 0 {RAMP:.6g} {vdd})"

    probes = [*(f"v(p{tap})" for tap in TAPS), *(f"v(ph{tap})" for tap in PHASES), "v(wck)", "v(wckb)"]
    probes = " ".join(probes + [name for name in extra if name not in probes])
    lines = [
        f"* ring bench, band {band}, trim code {code}",
        ngspice.preamble(),
        *[f".include {ROOT / 'spice' / (level + '.sp')}" for level in LEVELS],
        FIXTURE,
        "* supplies, split so the ring and the tap buffers are measured apart",
        f"vring vdd_ring 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"vtap vdd_tap 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"vrest vdd 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"vload vdd_load 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"ven en 0 {enable}",
        *sources,
        *trim_sources(vdd),
        f"vctrl vctrl_source 0 pwl({staircase})",
        "rctrl vctrl_source vctrl 1k",
        "",
        "Xring vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4",
        "+ p0 p45 p90 p135 p180 p225 p270 p315 vdd_ring 0 ring_vco",
        *tap_lines("vdd_tap"),
        "",
        "* write clock",
        "Xdoubler ph0 ph90 ph180 ph270 double vdd 0 doubler",
        f"Xout double {' '.join(trim_nets('k'))} wck wckb vdd 0 out_buffer",
        "Xwck wck vdd_load inverter_load fins=8 route=10f",
        "Xwckb wckb vdd_load inverter_load fins=8 route=10f",
        "",
        f"* feedback divider, N = {DIVIDE_BY}",
        "Xdivider ph0 n0 n1 n2 fb vdd 0 divider",
        "Xfb fb vdd_load inverter_load fins=2 route=0",
        "",
        "* phase loads and dummies",
        *[f"Xphase{tap} ph{tap} vdd_load inverter_load fins=4 route=5f" for tap in (0, 90, 180, 270)],
        "Xdummy_doubler ph180 ph270 ph0 ph90 dummy_double vdd_load 0 doubler",
        *[f"Xdummy_divider{tap} ph{tap} 0 0 dummy_mod{tap} dummy_out{tap} vdd_load 0 div23_tspc"
          for tap in (90, 180, 270)],
        "",
        "* quadrature sensor, off unless a bench enables it",
        f"Xsensor ph0 ph90 ph180 ph270 {' '.join(SENSOR_NETS)} pa pb vdd 0 quad_sensor",
        "",
        *([] if bank_start is None else [f".ic v({net})={bank_start:.6g}" for net in bank_nets()]),
        # KLU gives the sparse solver's waveforms to ten digits at about 8% less CPU on these decks
        # (band 8 at typical and the loop bench's transistor pre-run, 2026-12-23).
        ".options method=trap klu",
        f".tran 1p {round(now / GRID) * 10}p 0 {max_step_ps}p",
        f".save {probes} i(vring) i(vtap)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {probes} i(vring) i(vtap)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


class Run:
    """One transient of the bench and what was measured in each of its vctrl steps."""

    def __init__(self, name, band, code, levels, periods, late_enable=False, max_step_ps=MAX_STEP_PS, extra=(),
                 bank_start=None, skip=0, duties=True):
        self.name, self.band, self.code, self.levels = name, band, code, levels
        self.periods, self.late_enable, self.max_step_ps = periods, late_enable, max_step_ps
        self.extra, self.bank_start = tuple(extra), bank_start
        self.skip, self.duties = skip, duties

    def simulate(self, folder, vdd, lengths):
        text, windows = deck(self.name, vdd, self.band, self.code, self.levels, lengths, self.late_enable,
                             self.max_step_ps, self.extra, self.bank_start)
        ngspice.run(text, folder, self.name)
        path = folder / f"{self.name}.txt"
        waves = ngspice.waves(path)
        path.unlink()
        t = waves["time"]
        # the saved vectors asked for in extra, with time, and the level windows
        self.kept = {name: waves[name.lower()] for name in ("time", *self.extra)}
        self.windows = windows
        taps = [waves[f"v(p{tap})"] for tap in TAPS]
        rising = measure.crossings(t, taps[0], vdd / 2)
        self.frequency, self.spacing, self.ring_mw, self.tap_mw = [], [], [], []
        self.phase_duty, self.wck_duty, self.wck_split = [], [], []
        for begin, end in windows:
            edges = rising[(rising >= begin + SETTLE) & (rising <= end)][self.skip:]
            if edges.size < self.periods + 1:
                raise measure.MeasureError(f"{self.name}: {max(edges.size - 1, 0)} periods in a step, "
                                           f"{self.periods} needed")
            self.frequency.append((edges.size - 1) / (edges[-1] - edges[0]))
            self.spacing.append(tuning.spacing_deg(t, taps[0], taps[2], vdd / 2, edges[0], edges[-1]))
            if not self.duties:
                continue
            inside = (t >= edges[0]) & (t <= edges[-1])
            self.ring_mw.append(-1e3 * vdd * _mean(t[inside], waves["i(vring)"][inside]))
            self.tap_mw.append(-1e3 * vdd * _mean(t[inside], waves["i(vtap)"][inside]))
            self.phase_duty.append([measure.duty(t, waves[f"v(ph{tap})"], vdd / 2, edges[0], edges[-1])
                                    for tap in PHASES])
            cycles = measure.cycle_duties(t, waves["v(wck)"], vdd / 2, edges[0], edges[-1])
            self.wck_duty.append((float(cycles.min()), float(cycles.max())))
            self.wck_split.append(measure.period_split(t, waves["v(wck)"], vdd / 2, edges[0], edges[-1]))
        begin, end = windows[0]
        self.start_ok = tuning.tap_order_ok(t, taps, vdd / 2, begin + SETTLE, end)
        return self


# Trim sweeps of ph180's buffer at channel 13's lock point, every code of one trim in one run.
# Each code holds the last two whole pulses of ph180 after the guard, since the dummy divider
# cells on the phase outputs divide by two and the loads alternate period by period. Edges
# inside the guard are left out, because a bit's edge kicks the node its gate load sits on.
SWEEP_TRIMS = ("t180", "u180")
# CI steps each trim through the codes on both sides of every bit's carry (offset-binary words
# 0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32) and its top code, a fifth of the CPU time
# of every code. A binary trim's step is the weight of the bit that turns on less those that turn
# off, so a carry's step is that of every other code where the same bit turns on, and the trim is
# monotonic when every carry rises. make tap-sweeps runs all 64 codes (SLIQ_TAP_CODES=all).
CARRY_CODES = (-32, -31, -30, -29, -28, -25, -24, -17, -16, -1, 0, 31)
ALL_CODES = tuple(range(-32, 32))


def sweep_codes():
    chosen = os.environ.get("SLIQ_TAP_CODES", "carries")
    if chosen not in ("carries", "all"):
        raise ValueError(f"SLIQ_TAP_CODES={chosen!r} is neither carries nor all")
    return ALL_CODES if chosen == "all" else CARRY_CODES
SWEEP_PULSES = 2
SWEEP_GUARD = 60e-12
# The sweeps run at 2 ps, which costs about 1100 CPU seconds a corner for the two over every code. At 5 ps four
# neighbouring delay steps read 0.06 to 0.14 ps where 2 ps gave 0.125 to 0.129 ps (typical, hand
# runs), too coarse to show a step that does not rise. Even at 2 ps ph180's rising edge moves by
# up to 0.04 ps between codes of the duty sweep, where it should stay put, so the delay steps'
# extremes carry about that much noise.
SWEEP_STEP_PS = 2
SWEEP_TARGET = 3.25e9


def sweep_sources(vdd, name, starts, codes):
    """Sources stepping one calibration word through codes, a code from each start time."""
    width = TRIM_WIDTHS[name]
    words = [trim_bits(code, width) for code in codes]
    lines = []
    for index, net in enumerate(trim_nets(name)):
        points = [(0.0, words[0][index])]
        for start, old, new in zip(starts[1:], words, words[1:]):
            if old[index] != new[index]:
                points += [(start, old[index]), (start + EDGE, new[index])]
        lines.append(f"v{net} {net} 0 pwl(" + " ".join(f"{round(time / 1e-12)}p {vdd * bit:.6g}"
                                                    for time, bit in points) + ")")
    return lines


class Sweep:
    """One trim stepped over every code on ph180's buffer, and ph180's edges at each code."""

    def __init__(self, trim, band, level, codes):
        self.trim, self.band, self.level, self.name = trim, band, level, f"sweep_{trim}"
        self.codes = tuple(codes)

    def simulate(self, folder, vdd, lengths):
        length = GRID * np.ceil(lengths[0] / GRID)
        text, windows = deck(self.name, vdd, self.band, 0, [self.level], [length * len(self.codes)],
                             max_step_ps=SWEEP_STEP_PS, bank_start=BANK_START_V)
        begin = windows[0][0]
        starts = [begin + index * length for index in range(len(self.codes))]
        own = {f"v{net}" for net in trim_nets(self.trim)}
        lines = [line for line in text.splitlines() if line.split(" ", 1)[0] not in own]
        at = lines.index(".options method=trap klu")
        lines[at:at] = sweep_sources(vdd, self.trim, starts, self.codes)
        ngspice.run("\n".join(lines) + "\n", folder, self.name)
        path = folder / f"{self.name}.txt"
        waves = ngspice.waves(path)
        path.unlink()
        t = waves["time"]
        windows = [(start + SWEEP_GUARD, start + length) for start in starts]
        delay, high, self.period = tuning.code_edges(t, waves["v(ph0)"], waves["v(ph180)"], vdd / 2, windows,
                                                     SWEEP_PULSES)
        # ph180's rising edge against half a period after ph0's, which takes out the ring's own drift
        self.rise = delay - self.period / 2
        self.duty = high / self.period
        return self


def sweep_length(frequency):
    return SWEEP_GUARD + (SWEEP_PULSES + 0.5) / (MARGIN * frequency)


def _mean(t, v):
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def step_for(frequencies):
    return COARSE_STEP_PS if max(frequencies) < COARSE_BELOW else MAX_STEP_PS


def lengths_for(frequencies, periods, skip=0):
    """Step lengths that settle, pass the skipped periods and then hold the counted periods at the
    expected frequencies.

    One period more than counted is allowed for where the first edge falls.
    """
    return [SETTLE + (skip + periods + 1) / (MARGIN * f) for f in frequencies]


def band_chains(bands):
    """The bands in as few chains as their codes allow, each band once, with every band along a
    chain holding all the bits of the one before it.

    A chain runs as one transient: switching a bit on ties its bank node to ground, while a bit
    switched off would leave its node floating near 0 V, well above where it settles.
    """
    bands = sorted(bands)
    following = {}

    def extend(band, seen):
        for later in bands:
            if later != band and band & ~later == 0 and later not in seen:
                seen.add(later)
                before = next((key for key, value in following.items() if value == later), None)
                if before is None or extend(before, seen):
                    following[band] = later
                    return True
        return False

    for band in bands:
        extend(band, set())
    chains = []
    for band in bands:
        if band in following.values():
            continue
        chain = [band]
        while chain[-1] in following:
            chain.append(following[chain[-1]])
        chains.append(chain)
    return chains


READINGS = ("frequency", "spacing", "ring_mw", "tap_mw", "phase_duty", "wck_duty", "wck_split")


def band_view(runs):
    """{band: what its steps over STAIRCASE read} from runs of one band or of several.

    A band read for frequency alone has only frequency and spacing.
    """
    found = {}
    for run in runs:
        bands = run.band if isinstance(run.band, list) else [run.band] * len(run.levels)
        for index, (band, level) in enumerate(zip(bands, run.levels)):
            found.setdefault(band, {})[level] = index, run
    views = {}
    for band, levels in found.items():
        picked = [levels[level] for level in STAIRCASE]
        views[band] = SimpleNamespace(**{name: [getattr(run, name)[index] for index, run in picked]
                                         for name in READINGS if all(getattr(run, name) for _, run in picked)})
    return views


# lock search: each try is sized for this share of the frequency expected at the window's middle
SEARCH_SIZING = 0.75
SEARCH_STEP = 0.08  # relative frequency change a band code, for the guess after a single band


def lock_search(folder, vdd, target, band, seen_hz, name="search"):
    """(band, vctrl, run) putting the ring at target with vctrl inside the window, on this bench's curves.

    The search starts on band, where the ring ran at seen_hz. Each try takes one band over the
    staircase, as the band runs of this bench do, and reads vctrl off its curve. A band that
    misses the window gives way to the band whose period meets the target at the window's
    middle, with the period taken as linear in the band code between the last two bands tried.
    No band in reach raises MeasureError.
    """
    volts = [level * vdd for level in STAIRCASE]
    middle_hz = {}
    expected = seen_hz
    for _ in BANDS:
        run = Run(f"{name}_band{band}", band, 0, STAIRCASE, COUNT_PERIODS, bank_start=BANK_START_V)
        lengths = lengths_for([SEARCH_SIZING * expected] * len(STAIRCASE), COUNT_PERIODS)
        try:
            run.simulate(folder, vdd, lengths)
        except measure.MeasureError:
            run.simulate(folder, vdd, [length * RETRY_STRETCH for length in lengths])
        vctrl = tuning.vctrl_at(volts, run.frequency, target)
        if volts[0] <= vctrl <= volts[-1]:
            return band, vctrl, run
        middle_hz[band] = run.frequency[MIDDLE]

        # the higher the code, the slower the band
        toward = 1 if middle_hz[band] > target else -1
        if len(middle_hz) < 2:
            following, expected = band + toward, middle_hz[band] * (1 - toward * SEARCH_STEP)
        else:
            (first, f_first), (second, f_second) = list(middle_hz.items())[-2:]
            slope = (1 / f_second - 1 / f_first) / (second - first)
            following = round(second + (1 / target - 1 / f_second) / slope) if slope > 0 else band + toward
            if following in middle_hz or not 0 <= following <= BANDS[-1]:
                following = band + toward
            expected = target
        if following in middle_hz or not 0 <= following <= BANDS[-1]:
            break
        band = following
    tried = ", ".join(f"band {code} {f / 1e9:.3f} GHz" for code, f in middle_hz.items())
    raise measure.MeasureError(f"no band puts {target / 1e9:g} GHz inside the control window "
                               f"(at {STAIRCASE[MIDDLE]:g} vdd: {tried})")


def main():
    folder = ngspice.workdir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    volts = [level * vdd for level in STAIRCASE]

    def attempt(job):
        run, lengths = job
        try:
            return run.simulate(folder, vdd, lengths)
        except measure.MeasureError as error:
            # A step too short for its periods gets one rerun with longer steps.
            print(f"{error}; rerunning {run.name} with longer steps", file=sys.stderr)
            return run.simulate(folder, vdd, [length * RETRY_STRETCH for length in lengths])

    def pool(jobs):
        with ThreadPoolExecutor(WORKERS) as workers:
            return list(workers.map(attempt, jobs))

    # Short probes set the step lengths. Band 0 is probed at both ends of the window and
    # band 15 at the bottom only, with band 0's rise over the window taken for every band.
    # The period is near linear in the band code. The probes alone start with no initial
    # condition, as the start-mode row asks, so that row is read on them, with probe15's enable
    # raised after the supply. Every other run starts the bank nodes at BANK_START_V.
    ends = [STAIRCASE[0], STAIRCASE[-1]]
    fastest, slowest = pool([
        (Run("probe0", 0, 0, ends, PROBE_PERIODS), lengths_for([PROBE_GUESS[0]] * 2, PROBE_PERIODS)),
        (Run("probe15", 15, 0, ends[:1], PROBE_PERIODS, late_enable=True),
         lengths_for([PROBE_GUESS[15]], PROBE_PERIODS)),
    ])
    rise = fastest.frequency[1] / fastest.frequency[0]

    def expected(band):
        share = band / 15
        bottom = 1 / ((1 - share) / fastest.frequency[0] + share / slowest.frequency[0])
        return [bottom * (1 + (rise - 1) * (level - ends[0]) / (ends[1] - ends[0])) for level in STAIRCASE]

    # Duties are read at the channels' bands alone. The bands within one of those the probes'
    # curves give, and of the band they put nearest 3 GHz, run on their own with COUNT_PERIODS a
    # step. In chains the write clock's periods split by 5 ps against 0.9 (typical, ring bench
    # runs of 2026-12-24), since a band step upsets it for longer than SETTLE. The others are read
    # for frequency alone, in chains. A lock band that falls outside gets a run of its own.
    guessed = {band: (volts, expected(band)) for band in BANDS}
    near = {tuning.lock_point(guessed, target, volts[MIDDLE])[0] for target in CHANNELS.values()}
    near.add(min(BANDS, key=lambda band: abs(expected(band)[MIDDLE] - 3.0e9)))
    read_duties = {band + offset for band in near for offset in (-1, 0, 1)} & set(BANDS)

    def duty_jobs(chosen, name="band"):
        return [(Run(f"{name}{band}", band, 0, STAIRCASE, COUNT_PERIODS, max_step_ps=step_for(expected(band)),
                     bank_start=BANK_START_V), lengths_for(expected(band), COUNT_PERIODS)) for band in chosen]

    def frequency_jobs(chosen):
        """Chains of the chosen bands (band_chains), those at the coarse step apart, each band over
        the staircase upward and the next one downward, so vctrl never jumps across the window."""
        jobs = []
        for step in (MAX_STEP_PS, COARSE_STEP_PS):
            for chain in band_chains([band for band in chosen if step_for(expected(band)) == step]):
                order = [(band, level) for index, band in enumerate(chain)
                         for level in (STAIRCASE if index % 2 == 0 else STAIRCASE[::-1])]
                bands, levels = [band for band, _ in order], [level for _, level in order]
                frequencies = [expected(band)[STAIRCASE.index(level)] for band, level in order]
                jobs.append((Run("bands" + "_".join(map(str, [""] + chain)), bands, 0, levels, FREQUENCY_PERIODS,
                                 max_step_ps=step, bank_start=BANK_START_V, skip=SKIP_PERIODS, duties=False),
                             lengths_for(frequencies, FREQUENCY_PERIODS, SKIP_PERIODS)))
        return jobs

    runs = band_view(pool(duty_jobs(sorted(read_duties)) +
                          frequency_jobs([band for band in BANDS if band not in read_duties])))
    curves = {band: (volts, runs[band].frequency) for band in BANDS}
    middle = volts[MIDDLE]
    locks = {channel: tuning.lock_point(curves, target, middle) for channel, target in CHANNELS.items()}
    trim_band = min(BANDS, key=lambda band: abs(runs[band].frequency[MIDDLE] - 3.0e9))
    unread = sorted(({band for band, _ in locks.values()} | {trim_band}) - read_duties)
    if unread:
        print(f"bands {unread} were read for frequency alone; rerunning them for their duties", file=sys.stderr)
        for band, view in band_view(pool(duty_jobs(unread, "duties"))).items():
            vars(runs[band]).update({name: value for name, value in vars(view).items()
                                     if name not in ("frequency", "spacing")})

    # Trim at the band nearest 3 GHz mid-window, started with the enable raised after the supply.
    base = runs[trim_band]
    trims = pool([(Run(f"trim{code:+d}", trim_band, code, [STAIRCASE[MIDDLE]], COUNT_PERIODS, late_enable=True,
                       bank_start=BANK_START_V),
                   lengths_for([base.frequency[MIDDLE]], COUNT_PERIODS)) for code in TRIM_CODES])
    codes = [TRIM_CODES[0], 0, TRIM_CODES[1]]
    trim_frequency = [trims[0].frequency[0], base.frequency[MIDDLE], trims[1].frequency[0]]
    trim_spacing = [trims[0].spacing[0], base.spacing[MIDDLE], trims[1].spacing[0]]

    figures = {
        "f_low_ghz": runs[15].frequency[0] / 1e9,
        "f_high_ghz": runs[0].frequency[-1] / 1e9,
        "overlap_pct": min(measure.band_overlap([(runs[band].frequency[0], runs[band].frequency[-1])
                                                 for band in BANDS])),
        "start_mode_ok": int(all(run.start_ok for run in (fastest, slowest))),
        "trim_shift_pct_per_code": tuning.trim_shift_pct(codes, trim_frequency),
        "trim_step_deg": (trim_spacing[-1] - trim_spacing[0]) / (codes[-1] - codes[0]),
        "kvco_span_rel_per_v": tuning.relative_gain(volts, base.frequency, middle),
        "trim_band": trim_band,
        "ring_power_mw": base.ring_mw[MIDDLE],
        "tap_power_mw": base.tap_mw[MIDDLE],
    }
    for channel, (band, vctrl) in locks.items():
        figures[f"lock_band_n{channel}"] = band
        figures[f"lock_vctrl_n{channel}"] = vctrl

    # phase outputs and write clock at every channel's band, all three vctrl levels
    channel_bands = sorted({figures[f"lock_band_n{channel}"] for channel in CHANNELS})
    duties = [duty for band in channel_bands for step in runs[band].phase_duty for duty in step]
    cycles = [duty for band in channel_bands for step in runs[band].wck_duty for duty in step]
    figures["tap_duty_min_pct"] = 100 * min(duties)
    figures["tap_duty_max_pct"] = 100 * max(duties)
    figures["tap_duty_error_pct"] = 100 * abs(measure.duty_error(duties))
    figures["wck_cycle_duty_min_pct"] = 100 * min(cycles)
    figures["wck_cycle_duty_max_pct"] = 100 * max(cycles)
    figures["wck_period_split_ps"] = 1e12 * max(split for band in channel_bands for split in runs[band].wck_split)

    # both trims of ph180's buffer over every code at channel 13's lock point
    sweeps = {sweep.trim: sweep for sweep in pool(
        [(Sweep(trim, figures["lock_band_n13"], figures["lock_vctrl_n13"] / vdd, sweep_codes()),
          [sweep_length(SWEEP_TARGET)])
         for trim in SWEEP_TRIMS])}
    codes = list(sweep_codes())
    delay, duty = sweeps["t180"], sweeps["u180"]
    low, high, below, above, rising = tuning.trim_curve(codes, 1e12 * delay.rise)
    figures |= {"tap_delay_step_min_ps": low, "tap_delay_step_max_ps": high, "tap_delay_range_low_ps": below,
                "tap_delay_range_high_ps": above, "tap_delay_monotonic": int(rising),
                "tap_delay_duty_shift_pct_per_code": tuning.worst_shift(codes, 100 * delay.duty)}
    low, high, below, above, rising = tuning.trim_curve(codes, 100 * duty.duty)
    figures |= {"tap_duty_step_min_pct": low, "tap_duty_step_max_pct": high, "tap_duty_range_low_pct": below,
                "tap_duty_range_high_pct": above, "tap_duty_monotonic": int(rising),
                "tap_duty_rise_shift_ps_per_code": tuning.worst_shift(codes, 1e12 * duty.rise)}
    figures["tap_trim_shift_pct_per_code"] = max(
        100 * tuning.worst_shift(codes, sweep.period / np.mean(sweep.period)) for sweep in sweeps.values())
    with open(folder / "trim_sweeps.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["trim", "code", "rise_ps", "duty_pct", "period_ps"])
        for trim, sweep in sweeps.items():
            for code, rise, share, period in zip(codes, sweep.rise, sweep.duty, sweep.period):
                writer.writerow([trim, code, f"{1e12 * rise:.4f}", f"{100 * share:.4f}", f"{1e12 * period:.4f}"])

    with open(folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "frequency_ghz"])
        for band in BANDS:
            for vctrl, frequency in zip(volts, runs[band].frequency):
                writer.writerow([band, f"{vctrl:.4f}", f"{frequency / 1e9:.5f}"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
