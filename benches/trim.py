"""Trim bench: the calibration's five loops replayed on transistor figures, 16 mismatch seeds, channel 13."""

import csv
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ring
from sliq import calibration, logic, measure, mismatch, ngspice, quadrature, trim

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ring_vco", "divider", "duty_detector"]
PHASES = [0, 90, 180, 270]
WORKERS = 2

RING_HZ = 3.25e9
PERIOD = 1 / RING_HZ
COMPARATOR_PERIOD = 16 / 250e6

# Lock band of channel 13 at each corner: the band nearest 3.25 GHz at vmid on the ring bench's deck.
# vctrl comes from a fit here.
BAND = {"typical": 3, "slow": 0, "fast": 10}
FIT_LEVELS = [0.40, 0.60]
FIT_PERIODS = 4

# One transient a seed holds every window: the codes it sets (the rest at 0) and the sensor's mode
# and swap. Each knob is read at its two outer codes besides 0, and every mode of the sensor twice
# straight, at codes that move its reading apart, and once swapped.
WINDOWS = (
    ({}, 0, 0),
    ({"t180": -16}, 0, 0),
    ({"t180": 16}, 0, 1),
    ({"c": -6}, 1, 0),
    ({"k": -8}, 1, 0),
    ({"c": 6}, 1, 1),
    ({"t270": -16}, 2, 0),
    ({"k": 8}, 2, 0),
    ({"t270": 16}, 2, 1),
    ({"u180": -16}, 3, 0),
    ({}, 3, 0),
    ({"u180": 16}, 3, 1),
)
RAMP = 100e-12
# Edges and every change sit on the 20 ps grid, a multiple of the step: a clock edge that ended
# between steps stopped a closed transient with "timestep too small".
EDGE = 20e-12
GRID = 20e-12
START = 0.7e-9
# A 5 ps largest step read spacings within 0.07 deg, duties within 0.03% and the write clock's
# averaged difference within 0.5 mV of a 4 ps run (seed 1, typical, eleven windows), for 80%
# of its CPU time.
STEP_PS = 5
# After any change the sensor's outputs are right from about one and a half ring periods on: a
# latch may wait a whole period for its first edge in a new setting, and a code that moves a phase
# edge reaches pa or pb some 100 to 135 ps later, past a window opened 0.1 ns after it, which read
# mode 3 at half its gain (hand runs at typical). The ring settles in 0.35 ns after its trim moves.
SETTLE = 0.5e-9
# At slow the sensor's first period after the supply ramp still read 190 mV off at 0.7 ns, so the
# first window waits START and SETTLE.
# Two ring periods are measured from an eighth of a period before an edge that comes at least an
# eighth after the settle, which may lie up to a quarter period later (quadrature.window_figures);
# the window allows for that and a ring up to 1% slow. With two periods from the settle alone, an
# edge near the window's start was counted three times or once (seed 5 or later at typical, .ci/run
# of 2026-12-23).
WINDOW_PERIODS = 2.3
GUARD = 20e-12
# The picked codes' run also reads four cycles of wck and of wckb from their first rising edges,
# which may come half a ring period after the start, so it needs 2.5 periods, and 2.7 with the
# grid leaves about 80 ps. A shorter stop leaves every earlier sample as it was, and only the
# averaged period moves, which moved a spacing by at most 0.06 deg against 3.2 periods (16 seeds,
# typical and fast).
PICKED_PERIODS = 2.7

# comparator threshold, found by bisection on the averaged difference, in volts: 0.2 mV resolution
# over +-25 mV, against offsets of a few millivolts
OFFSET_SPAN = 0.025
OFFSET_STEPS = 8
OFFSET_CLOCK = 50e-12
# At 250 ps (200 ps after the clock edge) the comparator at ss, 0.665 V and -40 C had not
# resolved a step near its threshold, and the latch read mid-swing there moved the threshold by
# 1.6 mV. 500 ps resolved every step there and gives the same thresholds as 1 ns at typical and
# slow (2026-12-23). A 5 ps largest step gives the 1 ps thresholds to the last digit (seed 1,
# typical) at a quarter of the CPU time.
OFFSET_READ = 500e-12
# (sel, chop) pairs that the loops read: the sensor straight, the write clock in both orders
READS = ((1, 0), (0, 0), (0, 1))
STATES = (0, 1)
# the detector's latch, set high or low before each bisection's decision
LATCH_NODES = ("dout", "xdet.doutb")
COMPARATOR_OUTPUTS = ("xdet.outp", "xdet.outn")
AVERAGERS = {"wck": ("xdet.avg_wck1", "xdet.avg_wck"), "wckb": ("xdet.avg_wckb1", "xdet.avg_wckb"),
             "pa": ("xdet.avg_pa1", "xdet.avg_pa"), "pb": ("xdet.avg_pb1", "xdet.avg_pb")}
# supplies of the chain: ring, tap buffers, the rest of the IP (doubler, out_buffer, divider, dummies,
# sensor), the loads outside SLIQ and the detector
SUPPLIES = ("vdd_ring", "vdd_tap", "vdd", "vdd_load", "vdd_det")
FINGERPRINT = ["xcomparator.ninp", "xcomparator.ninn", "xcomparator.nlatchnp", "nsetpa"]

CLOSED_CORNER = "typical"
# Each closed decision runs from the step before it: the ring starts with the logic's codes and
# selector of the previous decision, the logic changes them CLOSED_LEAD later, and the strobe comes
# 13 reference cycles after the change, as the logic makes it.
CLOSED_LEAD = 1e-9
CLOSED_READ = OFFSET_READ - OFFSET_CLOCK
# Decisions the replay puts nearer their threshold than this are not checked, since it does not
# know its input that well. It reads the chain from two-period windows 0.5 ns after a change and
# adds each knob's own change, and on seed 50 at typical its input sat 0.27 mV (mode 00, sweep of
# 2026-12-23) and 0.81 mV (write clock, five words set, 2026-12-24) from the comparator input of
# the closed run. 1 mV is the decision uncertainty budgeted for the comparator.
CLOSED_GUARD_MV = 1.0
# The thresholds are bisected at the write clock's common mode, so only sensor modes whose own
# common mode lies this near it are checked. Modes 00 and 10 sit about 20 mV below it, the duty
# mode about 80 mV above and mode 01 near 0.16 V (seed 50, typical), where the comparator needs
# 2 to 3.5 ns to resolve a small input.
CLOSED_COMMON_V = 0.03


def blocks(vdd):
    """The ring with its tap buffers, doubler, out_buffer, divider, sensor, loads and dummies, as the ring bench has them."""
    text, _ = ring.deck("chain", vdd, 0, 0, [0.5], [PERIOD])
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("Xring"))
    last = next(index for index, line in enumerate(lines) if line.startswith(".options"))
    return lines[first:last]


def seeded_levels(folder, seed):
    """The level files, with the duty detector's own devices mismatched like the leaf cells."""
    paths = []
    for level in LEVELS:
        text = (ROOT / "spice" / f"{level}.sp").read_text()
        if level == "duty_detector":
            text = mismatch.netlist(text)
            path = Path(folder) / f"{level}_seed{seed}.sp"
            path.write_text(text)
        else:
            path = ROOT / "spice" / f"{level}.sp"
        paths.append(path)
    return paths


def pwl(points, vdd):
    """A pwl() of logic levels from [(time, level)], each change taking EDGE."""
    out = [(0.0, points[0][1])]
    for time, level in points[1:]:
        out += [(time, out[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{round(time * 1e12)}p {vdd * level:.6g}" for time, level in out) + ")"


def word_bits(word, code):
    """{net: bit} of one calibration word at a code; the ring trim's c drives qa and qb."""
    if word == "c":
        qa, qb = trim.qa_qb(code)
        return {**{f"qa{index}": bit for index, bit in enumerate(ring.bits(qa, 5))},
                **{f"qb{index}": bit for index, bit in enumerate(ring.bits(qb, 5))}}
    return dict(zip(ring.trim_nets(word), ring.trim_bits(code, ring.TRIM_WIDTHS[word])))


def control_schedules(settings):
    """Level schedules {net: [(time, level)]} from [(time, codes, sensor)], sensor (en, mode, swap)."""
    schedules = {}
    for time, codes, (enable, mode, swap) in settings:
        levels = {}
        for word in trim.WORDS:
            levels |= word_bits(word, codes.get(word, 0))
        levels |= {"qs_en": enable, "qs_m0": mode & 1, "qs_m1": mode >> 1, "qs_swap": swap}
        for net, level in levels.items():
            schedules.setdefault(net, []).append((time, level))
    return schedules


def fingerprint_lines():
    return [f"print @n.xdet.{device}[delvtrand]" for device in FINGERPRINT]


def fingerprint(log):
    found = re.findall(r"@n\.xdet\.(\S+)\[delvtrand\]\s*=\s*(\S+)", log)
    if len(found) != len(FINGERPRINT):
        raise ngspice.SimulationError("the detector's mismatch could not be read back")
    return tuple((name, float(value)) for name, value in found)


def header(title, folder, seed):
    return [title, ngspice.preamble(seeded_levels(folder, seed), seed=seed), ring.FIXTURE,
            "* The detector comes first, so its devices draw the same mismatch in every deck of a seed.",
            "xdet wck wckb pa pb sel clk chop dout vdd_det 0 duty_detector",
            "Xdout dout vdd_load inverter_load fins=2 route=1f", ""]


def chain_deck(name, folder, seed, vdd, band, vctrl, settings, stop, chop=(), clock=(), sel=((0, 1),),
               presets=None, saves=()):
    """The whole chain under mismatch with the calibration words, the sensor, the selector, chop
    and the comparator clock on schedules.

    The averagers start from presets {net: (difference, common)} in volts, or from vdd/2.
    """
    controls = {f"b{index}": bit for index, bit in enumerate(ring.bits(band, 4))}
    controls |= {f"n{index}": bit for index, bit in enumerate(ring.bits(13 - 8, 3))}
    lines = header(f"* trim bench chain, seed {seed}", folder, seed)
    lines += [f"v{net} {net} 0 pwl(0 0 {RAMP:.6g} {vdd})" for net in ("vdd_ring", "vdd_tap", "vdd", "vdd_load", "vdd_det")]
    lines += [f"ven en 0 pwl(0 0 {RAMP:.6g} {vdd})"]
    lines += [f"v{net} {net} 0 {vdd * value}" for net, value in controls.items()]
    lines += [f"v{net} {net} 0 {pwl(points, vdd)}" for net, points in control_schedules(settings).items()]
    lines += [f"vctrl vctrl_source 0 {vctrl:.6g}", "rctrl vctrl_source vctrl 1k"]
    lines += [f"vclk clk_source 0 {pwl([(0, 0), *clock], vdd)}", "rclk clk_source clk 200",
              f"vchop chop_source 0 {pwl([(0, 0), *chop], vdd)}", "rchop chop_source chop 200",
              f"vsel sel_source 0 {pwl(list(sel), vdd)}", "rsel sel_source sel 200", ""]
    lines += blocks(vdd)
    presets = presets or {}
    for pair in (("wck", "wckb"), ("pa", "pb")):
        difference, common = presets.get(pair[0], (0.0, vdd / 2))
        for net, value in zip(pair, (common + difference / 2, common - difference / 2)):
            lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node in AVERAGERS[net]))
    probes = " ".join([*(f"v(ph{phase})" for phase in PHASES), "v(wck)", "v(wckb)", "v(pa)", "v(pb)",
                       *(f"i(v{supply})" for supply in SUPPLIES), *saves])
    lines += [
        ".options method=trap klu",
        f".tran 1p {stop:.6g} 0 {STEP_PS}p",
        f".save {probes}",
        ".control",
        "run",
        *fingerprint_lines(),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_deck(folder, seed, vdd, common, state):
    """The detector alone, its averagers held at a difference around the common mode, with its
    latch set to state before every decision, in each pair and order the loops read.

    A bisection in the deck steps the difference; every step is printed and checked afterwards.
    """
    high, low = (vdd, 0.0) if state else (0.0, vdd)
    lines = header(f"* trim bench comparator threshold, seed {seed}, latch {state}", folder, seed)
    lines += [
        f"vdet vdd_det 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        *[f"v{net} {net} 0 {common}" for net in ("wck", "wckb", "pa", "pb")],
        f"vclk clk_source 0 pwl(0 0 {OFFSET_CLOCK:.6g} 0 {OFFSET_CLOCK + 20e-12:.6g} {vdd})",
        "rclk clk_source clk 200",
        "vchop chop_source 0 0",
        "rchop chop_source chop 200",
        "vsel sel_source 0 0",
        "rsel sel_source sel 200",
        f".ic v({LATCH_NODES[0]})={high} v({LATCH_NODES[1]})={low}",
        ".options method=trap",
        ".control",
        *fingerprint_lines(),
    ]
    for sel, chop in READS:
        first, second = ("pa", "pb") if sel else ("wck", "wckb")
        # straight, a high decision means the first input above the second; swapped, below
        above, below = ("hi", "lo") if chop == 0 else ("lo", "hi")
        lines += [
            f"alter vsel dc = {vdd * sel}",
            f"alter vchop dc = {vdd * chop}",
            f"alter vwck dc = {common}",
            f"alter vwckb dc = {common}",
            f"alter vpa dc = {common}",
            f"alter vpb dc = {common}",
            f"let lo = {-OFFSET_SPAN}",
            f"let hi = {OFFSET_SPAN}",
            "let step = 0",
            f"while step < {OFFSET_STEPS + 2}",
            "  if step = 0",
            "    let mid = lo",
            "  else",
            "    if step = 1",
            "      let mid = hi",
            "    else",
            "      let mid = (lo + hi) / 2",
            "    end",
            "  end",
            f"  let vp = {common} + mid / 2",
            f"  let vn = {common} - mid / 2",
            f"  alter v{first} dc = $&vp",
            f"  alter v{second} dc = $&vn",
            f"  tran 5p {OFFSET_READ + 20e-12:.6g}",
            f"  meas tran decision find v(dout) at={OFFSET_READ:.6g}",
            f"  meas tran side_p find v({COMPARATOR_OUTPUTS[0]}) at={OFFSET_READ:.6g}",
            f"  meas tran side_n find v({COMPARATOR_OUTPUTS[1]}) at={OFFSET_READ:.6g}",
            f"  echo bisect {sel} {chop} {state} $&mid $&decision $&side_p $&side_n",
            "  if step > 1",
            f"    if decision > {vdd / 2}",
            f"      let {above} = mid",
            "    else",
            f"      let {below} = mid",
            "    end",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(log, vdd, keys):
    """{(sel, chop, state): threshold in volts of the selected pair's first input minus its second},
    from the bisection lines, for every key asked.

    Straight, the decision is high above its threshold; swapped, below. Every step must agree with
    that and every comparator must have resolved, or the threshold is not known.
    """
    steps = re.findall(r"^bisect (\d) (\d) (\d) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    found = {}
    for key in keys:
        sel, chop, state = key
        rows = [(float(mid), float(decision), float(side_p), float(side_n))
                for *order, mid, decision, side_p, side_n in steps if tuple(int(part) for part in order) == key]
        if len(rows) != OFFSET_STEPS + 2:
            raise measure.MeasureError(f"{len(rows)} bisection steps in {key}, {OFFSET_STEPS + 2} expected")
        high, low = [], []
        for mid, decision, side_p, side_n in rows:
            if min(side_p, side_n) > 0.2 * vdd or max(side_p, side_n) < 0.8 * vdd:
                raise measure.MeasureError(f"the comparator did not resolve {mid * 1e3:.3f} mV in {key}")
            if 0.2 * vdd < decision < 0.8 * vdd:
                raise measure.MeasureError(f"the latch was still switching at {mid * 1e3:.3f} mV in {key}")
            (high if decision > vdd / 2 else low).append(mid)
        if not high or not low:
            raise measure.MeasureError(f"the decision did not change over +-{OFFSET_SPAN} V in {key}")
        below, above = (low, high) if chop == 0 else (high, low)
        if max(below) >= min(above):
            raise measure.MeasureError(f"decisions in {key} are not monotonic in the difference")
        if min(above) - max(below) > 1.01 * 2 * OFFSET_SPAN / 2 ** OFFSET_STEPS:
            raise measure.MeasureError(f"the bisection in {key} did not narrow to its resolution")
        found[key] = (max(below) + min(above)) / 2
    return found


def window_plan(windows):
    """[(time, codes, sensor)] settings, the start of each measurement and the stop time, each
    window long enough to settle and hold two ring periods."""
    settings, starts, now = [], [], 0.0
    for index, (codes, mode, swap) in enumerate(windows):
        settle = START + SETTLE if index == 0 else SETTLE
        settings.append((now, codes, (1, mode, swap)))
        starts.append(now + settle)
        now += GRID * math.ceil((settle + WINDOW_PERIODS * PERIOD + GUARD) / GRID)
    return settings, starts, now


def picked_window():
    """Start and stop of the picked codes' run: its read opens START after the supply ramp."""
    return START, GRID * math.ceil((START + PICKED_PERIODS * PERIOD + GUARD) / GRID)


def read_window(waves, vdd, start, stop, cycles=False):
    """Figures of two ring periods from just after start: spacings, duties, period, the averaged wck minus
    wckb and pa minus pb in mV, and with cycles every single write-clock cycle after them."""
    t = waves["time"]
    phases = [waves[f"v(ph{phase})"] for phase in PHASES]
    found, (begin, end) = quadrature.window_figures(t, phases, vdd / 2, start, stop)
    found["period_ps"] = 1e12 * found.pop("period_s")
    found["difference_mv"] = 1e3 * quadrature.window_mean(t, waves["v(wck)"] - waves["v(wckb)"], begin, end)
    found["sensor_mv"] = 1e3 * quadrature.window_mean(t, waves["v(pa)"] - waves["v(pb)"], begin, end)
    found["common_v"] = quadrature.window_mean(t, (waves["v(wck)"] + waves["v(wckb)"]) / 2, begin, end)
    found["sensor_common_v"] = quadrature.window_mean(t, (waves["v(pa)"] + waves["v(pb)"]) / 2, begin, end)
    found["power_mw"] = {supply: -1e3 * vdd * quadrature.window_mean(t, waves[f"i(v{supply})"], begin, end)
                         for supply in SUPPLIES}
    if cycles:
        count = 4
        wck = quadrature.cycle_duties_pct(t, waves["v(wck)"], vdd / 2, start, count)
        both = [*wck, *quadrature.cycle_duties_pct(t, waves["v(wckb)"], vdd / 2, start, count)]
        found["wck_mean_pct"] = float(np.mean(wck))
        found["cycle_duty_pct"] = quadrature.worst_from(both, 50.0)
    return found


def quadrature_error_deg(figures):
    return max(abs(value - 90) for value in figures["spacing_deg"])


def residuals(figures, vdd):
    """What each loop nulls, left at these figures: ph180 against half a period after ph0 (ps),
    ph90 against the middle of ph0 and ph180 (ps), ph270 against half a period after ph90 (ps),
    ph0's duty less ph180's (%) and the write clock's averaged duty off 50% (%)."""
    spacing, duty, period = figures["spacing_deg"], figures["phase_duty_pct"], figures["period_ps"]
    return {
        "delay180": (spacing[0] + spacing[1] - 180) * period / 360,
        "ring": (spacing[0] - spacing[1]) / 2 * period / 360,
        "delay270": (spacing[1] + spacing[2] - 180) * period / 360,
        "duty180": duty[0] - duty[2],
        "wck": figures["difference_mv"] / (2e3 * vdd) * 100,
    }


class Seed:
    """One mismatch seed: the windows, the comparator's thresholds, the replay, the picked codes."""

    def __init__(self, seed, folder, vdd, band, vctrl):
        self.seed, self.folder, self.vdd, self.band, self.vctrl = seed, folder, vdd, band, vctrl
        self.print = None
        self.error = None

    def attempt(self):
        """run(), with a measurement that fails kept as this seed's error, so the other seeds
        still run and the bench can list every seed that failed."""
        try:
            return self.run()
        except (measure.MeasureError, ngspice.SimulationError) as error:
            self.error = str(error)
            return self

    def check(self, log, name):
        # the detector's draws must be the same in every deck of the seed
        found = fingerprint(log)
        if self.print is None:
            self.print = found
        elif found != self.print:
            raise ngspice.SimulationError(f"{name}: the detector's mismatch differs from the seed's first deck")

    def simulate(self, name, text):
        log = ngspice.run(text, self.folder, name)
        self.check(log, name)
        path = self.folder / f"{name}.txt"
        waves = ngspice.waves(path)
        path.unlink()
        return waves

    def windows(self):
        settings, starts, stop = window_plan(WINDOWS)
        name = f"windows_seed{self.seed}"
        waves = self.simulate(name, chain_deck(name, self.folder, self.seed, self.vdd, self.band, self.vctrl,
                                               settings, stop))
        ends = [time for time, _, _ in settings[1:]] + [stop]
        return [read_window(waves, self.vdd, start, end) for start, end in zip(starts, ends)]

    def offsets(self, common):
        found = {}
        for state in STATES:
            name = f"offset_seed{self.seed}_latch{state}"
            log = ngspice.run(offset_deck(self.folder, self.seed, self.vdd, common, state), self.folder, name)
            self.check(log, name)
            found |= thresholds(log, self.vdd, [(sel, chop, state) for sel, chop in READS])
        return found

    def picked_run(self, codes):
        start, stop = picked_window()
        name = f"picked_seed{self.seed}"
        waves = self.simulate(name, chain_deck(name, self.folder, self.seed, self.vdd, self.band, self.vctrl,
                                               [(0.0, codes, (0, 0, 0))], stop))
        return read_window(waves, self.vdd, start, stop, cycles=True)

    def run(self):
        measured = self.windows()
        self.window_figures = measured
        base = measured[0]
        knobs = {}
        for (codes, _, _), figures in zip(WINDOWS, measured):
            for word, code in codes.items():
                knobs.setdefault(word, {})[code] = figures
        self.plant = calibration.Plant(base, knobs, self.vdd)
        self.plant.check()
        self.errors, self.gains = calibration.sensor_errors(
            [(mode, swap, figures["sensor_mv"], figures) for (_, mode, swap), figures in zip(WINDOWS, measured)],
            self.vdd)
        self.threshold_v = self.offsets(base["common_v"])
        self.replay = calibration.Replay(self.plant, self.errors,
                                         {key: 1e3 * value for key, value in self.threshold_v.items()}, self.gains)
        self.result = self.replay.run()
        if not self.result.settle_ok():
            raise measure.MeasureError(f"seed {self.seed}: a replayed decision came too soon after a change")
        self.after = self.picked_run(self.result.codes)
        return self

    def latch_spread_mv(self):
        return max(abs(self.threshold_v[(sel, chop, 1)] - self.threshold_v[(sel, chop, 0)]) * 1e3
                   for sel, chop in READS)

    def sensor_error(self, loop):
        return self.replay.sensor_error(loop)

    def steps(self):
        """Each loop's input change a code of its knob at the picked code: mV."""
        return {loop.name: self.plant.step(loop, self.result.codes[loop.word]) for loop in trim.LOOPS}


def fit_vctrl(folder, vdd, band):
    """(band, vctrl) that put the ring at RING_HZ, from the ring bench's deck at two levels (no mismatch).

    Where the corner's band needs vctrl outside the window, as at a crossing of the ranges, the
    ring bench's lock search picks the band.
    """
    run = ring.Run("fit", band, 0, FIT_LEVELS, FIT_PERIODS, bank_start=ring.BANK_START_V)
    lengths = ring.lengths_for([RING_HZ * 0.9, RING_HZ * 1.1], FIT_PERIODS)
    try:
        run.simulate(folder, vdd, lengths)
    except measure.MeasureError:
        run.simulate(folder, vdd, [length * ring.RETRY_STRETCH for length in lengths])
    volts = [level * vdd for level in FIT_LEVELS]
    (low, high), (f_low, f_high) = volts, run.frequency
    vctrl = low + (RING_HZ - f_low) * (high - low) / (f_high - f_low)
    if 0.30 * vdd <= vctrl <= 0.70 * vdd:
        return band, vctrl
    print(f"band {band} runs at {f_low / 1e9:.3f} and {f_high / 1e9:.3f} GHz at {low:.3f} and {high:.3f} V, "
          f"so {RING_HZ / 1e9} GHz needs vctrl {vctrl:.3f} V, outside the window; searching for the lock point")
    band, vctrl, _ = ring.lock_search(folder, vdd, RING_HZ, band, (f_low + f_high) / 2)
    return band, vctrl


def nearest(seeds):
    """(seed, sensor decision, write-clock decision) for the closed run, each an index into the seed's
    replayed decisions: the seed whose replay put a decision through the sensor nearest its
    threshold, that decision, and the seed's write-clock decision nearest its threshold.

    A decision counts only where its replayed input lies outside the bisection's bracket by
    CLOSED_GUARD_MV, since nearer than that the replay can't tell which way it goes, and a sensor
    decision only in a mode whose common mode lies within CLOSED_COMMON_V of the one the
    threshold was bisected at.
    """
    guard = 1e3 * OFFSET_SPAN / 2 ** OFFSET_STEPS + CLOSED_GUARD_MV
    loops = {loop.name: loop for loop in trim.LOOPS}

    def near_common(seed, mode):
        bisected = seed.window_figures[0]["common_v"]
        return all(abs(figures["sensor_common_v"] - bisected) <= CLOSED_COMMON_V
                   for (_, window_mode, _), figures in zip(WINDOWS, seed.window_figures) if window_mode == mode)

    def decided(seed, sensor):
        found = []
        for index, (name, *_, margin) in enumerate(seed.replay.margins):
            mode = loops[name].mode
            if (mode is not None) != sensor or abs(margin) < guard:
                continue
            if mode is None or near_common(seed, mode):
                found.append(index)
        return found

    def margin(seed, index):
        return abs(seed.replay.margins[index][-1])

    chosen = min(seeds, key=lambda seed: min((margin(seed, index) for index in decided(seed, True)), default=math.inf))
    first = min(decided(chosen, True), key=lambda index: margin(chosen, index))
    second = min(decided(chosen, False), key=lambda index: margin(chosen, index))
    return chosen, first, second


def logic_states(result):
    """The trim logic's outputs after every reference edge of the replayed calibration, from the
    register-level model (sliq.logic.TrimLoop) with the replay's decisions on dout, and the edge
    after which each decision's strobe rises.

    States are (codes, selector); index -1 holds the state before the start (every code 0, sensor
    and selector idle). The model's codes and selector at every strobe must be the replay's.
    """
    model = logic.TrimLoop()
    model.start()
    decisions = result.decisions
    states = [(dict(model.codes), model.selector)]
    strobes, latch = [], 0
    for edge in range(1, logic.FRAME * (len(decisions) + 2)):
        rising = not model.dclk
        model.advance()
        model.clock(latch)
        states.append((dict(model.codes), model.selector))
        if rising and model.dclk:
            if len(strobes) == len(decisions):
                raise measure.MeasureError("the logic model strobed more often than the replay decided")
            decision = decisions[len(strobes)]
            loop = trim.LOOPS[trim.WORDS.index(decision.word)]
            if states[-1] != (dict(decision.codes), trim.selector(loop, decision.order)):
                raise measure.MeasureError(f"the logic model's state at strobe {len(strobes)} is not the replay's")
            strobes.append(edge)
            latch = decision.decision
        if model.done:
            break
    if not model.done or len(strobes) != len(decisions):
        raise measure.MeasureError("the logic model did not finish the replayed calibration")
    states.append(({word: 0 for word in trim.WORDS}, trim.IDLE))
    return states, strobes


def averager_start(seed, codes, selector):
    """{pair: (difference, common)} in volts that the averagers settle at with these codes and
    sensor setting: the replay's figures for the step before a closed decision."""
    starts = {"wck": (seed.plant.figures(codes)["difference_mv"] / 1e3, seed.window_figures[0]["common_v"])}
    if not selector.qs_en:
        # the sensor's latches are cleared, so pa and pb sit at 0 V
        starts["pa"] = (0.0, 0.0)
        return starts
    loop = next(loop for loop in trim.LOOPS if loop.mode == selector.qs_mode)
    _, _, value = seed.replay.comparator_input_mv(loop, codes, selector.qs_swap)
    common = [figures["sensor_common_v"] for (_, mode, swap), figures in zip(WINDOWS, seed.window_figures)
              if (mode, swap) == (selector.qs_mode, selector.qs_swap)]
    starts["pa"] = (value / 1e3, float(np.mean(common)))
    return starts


def closed_decision(seed, folder, states, strobes, index):
    """One closed transient on the chain: the logic's state before decision index, its change
    CLOSED_LEAD in, and the strobe 13 reference cycles later. Returns the row of the decision."""
    vdd = seed.vdd
    decision = seed.result.decisions[index]
    name, order, codes, state, margin = seed.replay.margins[index]
    loop = trim.LOOPS[trim.WORDS.index(decision.word)]
    sel, chop, value = seed.replay.comparator_input_mv(loop, codes, order)
    strobe_edge = strobes[index]
    change_edge = strobe_edge - (logic.FRAME - logic.DECIDE_FRAME - 1)
    before, after = states[change_edge - 1], states[change_edge]
    if after != states[strobe_edge]:
        raise measure.MeasureError(f"the logic changed its outputs between the change and strobe {index}")

    # the previous step, then the logic's change and strobe
    strobe = CLOSED_LEAD + (strobe_edge - change_edge) * logic.T_REF
    settings, sels, chops = [], [], []
    for time, (step_codes, selector) in ((0.0, before), (CLOSED_LEAD, after)):
        settings.append((time, step_codes, (selector.qs_en, selector.qs_mode, selector.qs_swap)))
        sels.append((time, selector.det_sel))
        chops.append((max(time, GRID), selector.chop))
    stop = GRID * math.ceil((strobe + CLOSED_READ + GRID) / GRID)
    run = f"closed_seed{seed.seed}_decision{index}"
    starts = averager_start(seed, *before)
    text = chain_deck(run, folder, seed.seed, vdd, seed.band, seed.vctrl, settings, stop,
                      chop=chops, clock=[(strobe, 1)], sel=sels, presets=starts,
                      saves=("v(dout)", f"v({COMPARATOR_OUTPUTS[0]})", f"v({COMPARATOR_OUTPUTS[1]})",
                             "v(xdet.inp)", "v(xdet.inn)"))
    # the latch holds the previous decision, as the replay has it
    high, low = (vdd, 0.0) if state else (0.0, vdd)
    text = text.replace("\n.options", f"\n.ic v({LATCH_NODES[0]})={high} v({LATCH_NODES[1]})={low}\n.options", 1)
    print(f"closed seed {seed.seed}, decision {index}: the step before holds codes "
          f"{' '.join(f'{word} {code:+d}' for word, code in before[0].items())} and sensor "
          f"{before[1].qs_en}/{before[1].qs_mode}/{before[1].qs_swap}; averagers started at "
          + ", ".join(f"{pair} {1e3 * difference:+.3f} mV about {common:.4f} V" for pair, (difference, common) in starts.items()))
    waves = seed.simulate(run, text)

    t = waves["time"]
    read = strobe + CLOSED_READ
    sides = [float(np.interp(read, t, waves[f"v({side})"])) for side in COMPARATOR_OUTPUTS]
    if min(sides) > 0.2 * vdd or max(sides) < 0.8 * vdd:
        raise measure.MeasureError(f"{run}: the comparator did not resolve")
    level = float(np.interp(read, t, waves["v(dout)"]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise measure.MeasureError(f"{run}: the latch was still switching")
    seen = float(np.interp(strobe - GRID, t, waves["v(xdet.inp)"] - waves["v(xdet.inn)"]))
    return (decision.time_ns * 1e-9, name, order, codes[loop.word], int(margin > 0), int(level > vdd / 2),
            1e3 * seen, value * (-1 if chop else 1), margin)


def closed(seed, folder, first, second):
    """The chain at the two decisions that nearest() picked, the first through the sensor and the
    second on the write clock, each run from the step before it with the codes, selector, chop and
    strobe of the logic model, and each against the replay's decision there."""
    states, strobes = logic_states(seed.result)
    commons = " ".join(f"{mode}{swap} {figures['sensor_common_v']:.4f}"
                       for (_, mode, swap), figures in zip(WINDOWS, seed.window_figures))
    print(f"closed seed {seed.seed}: the sensor's common mode in each window (mode, swap, V) {commons}")
    with ThreadPoolExecutor(WORKERS) as workers:
        return list(workers.map(lambda index: closed_decision(seed, folder, states, strobes, index), (first, second)))


def seeds():
    """mismatch.SEEDS, the 64 of mismatch.SWEEP_SEEDS with SLIQ_TRIM_SEEDS=sweep (make trim-sweep), or
    a list of seeds such as SLIQ_TRIM_SEEDS=50,35 or 29,35 for a rerun by hand."""
    chosen = os.environ.get("SLIQ_TRIM_SEEDS", "ci")
    if chosen == "ci":
        return mismatch.SEEDS
    if chosen == "sweep":
        return mismatch.SWEEP_SEEDS
    try:
        listed = tuple(int(part) for part in chosen.split(","))
    except ValueError:
        raise ValueError(f"SLIQ_TRIM_SEEDS={chosen!r} is neither ci, sweep nor a list of seeds") from None
    if any(seed < 1 for seed in listed) or len(set(listed)) != len(listed):
        raise ValueError(f"SLIQ_TRIM_SEEDS={chosen!r} must list distinct seeds from 1 up")
    return listed


def write_table(folder, done):
    """trim.csv: every seed's base and picked figures, thresholds, codes, residuals and sensor errors."""
    with open(folder / "trim.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "at", *(f"code_{word}" for word in trim.WORDS), "cycle_duty_pct", "wck_mean_pct",
                         *(f"duty_ph{p}_pct" for p in PHASES), *(f"spacing_{p}_deg" for p in PHASES),
                         *(f"residual_{loop.name}" for loop in trim.LOOPS),
                         *(f"sensor_error_{loop.name}" for loop in trim.LOOPS[:4]),
                         *(f"threshold_{sel}{chop}{state}_mv" for sel, chop in READS for state in STATES),
                         *(f"saturated_{loop.name}" for loop in trim.LOOPS)])
        for seed in done:
            codes = seed.result.codes
            for label, found, at in (("base", seed.window_figures[0], {}), ("picked", seed.after, codes)):
                left = residuals(found, seed.vdd)
                writer.writerow([seed.seed, label, *(at.get(word, 0) for word in trim.WORDS),
                                 f"{found.get('cycle_duty_pct', math.nan):.4f}", f"{found.get('wck_mean_pct', math.nan):.4f}",
                                 *(f"{value:.4f}" for value in found["phase_duty_pct"]),
                                 *(f"{value:.4f}" for value in found["spacing_deg"]),
                                 *(f"{left[loop.name]:.4f}" for loop in trim.LOOPS),
                                 *(f"{seed.sensor_error(loop):.4f}" for loop in trim.LOOPS[:4]),
                                 *(f"{1e3 * seed.threshold_v[(sel, chop, state)]:.4f}"
                                   for sel, chop in READS for state in STATES),
                                 *(int(seed.result.saturated[loop.name]) for loop in trim.LOOPS)])


def report(seed):
    before, after = seed.window_figures[0], seed.after
    left = residuals(after, seed.vdd)
    steps = seed.steps()
    loops = []
    for loop in trim.LOOPS:
        unit = "%" if loop.name in ("duty180", "wck") else " ps"
        text = f"{loop.name} {seed.result.codes[loop.word]:+d}{' saturated' if seed.result.saturated[loop.name] else ''}"
        text += f" left {left[loop.name]:+.3f}{unit}, step {steps[loop.name]:+.2f} mV"
        if loop.mode is not None:
            text += f", sensor {seed.sensor_error(loop):+.3f}{unit}"
        loops.append(text)
    thresholds = " ".join(f"{sel}{chop}: {1e3 * seed.threshold_v[(sel, chop, 0)]:+.2f}/{1e3 * seed.threshold_v[(sel, chop, 1)]:+.2f}"
                          for sel, chop in READS)
    gains = " ".join(f"{seed.gains[mode]:.2f}" for mode in range(4))
    print(f"seed {seed.seed}: thresholds (sel chop: latch low/high, mV) {thresholds}; sensor gains {gains}; "
          + "; ".join(loops))
    print(f"seed {seed.seed}: before spacings {' '.join(f'{value - 90:+.2f}' for value in before['spacing_deg'])}, "
          f"phase duties {' '.join(f'{value:.2f}' for value in before['phase_duty_pct'])}%; after spacings "
          f"{' '.join(f'{value - 90:+.2f}' for value in after['spacing_deg'])}, phase duties "
          f"{' '.join(f'{value:.2f}' for value in after['phase_duty_pct'])}%, worst write-clock cycle "
          f"{after['cycle_duty_pct']:.2f}% (wck mean {after['wck_mean_pct']:.2f}%)")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.workdir()
    band, vctrl = fit_vctrl(folder, vdd, BAND[corner])
    chosen = seeds()
    print(f"channel 13, band {band}, vctrl {vctrl:.4f} V from the fit; threshold mismatch "
          f"{1e3 * mismatch.SIGMA_ONE_FIN_V:g} mV / sqrt(nfin), seeds {chosen[0]} to {chosen[-1]}")

    with ThreadPoolExecutor(WORKERS) as workers:
        ran = list(workers.map(Seed.attempt, [Seed(seed, folder, vdd, band, vctrl) for seed in chosen]))
    # A seed that fails is listed and fails the bench; the figures of the others are still
    # printed, for the record of a sweep.
    failed = [seed for seed in ran if seed.error is not None]
    done = [seed for seed in ran if seed.error is None]
    for seed in failed:
        print(f"seed {seed.seed} failed: {seed.error}")
        print(f"trim bench: seed {seed.seed} failed: {seed.error}", file=sys.stderr)
    if not done:
        return 1
    write_table(folder, done)
    for seed in done:
        report(seed)

    after_quad = [quadrature_error_deg(seed.after) for seed in done]
    after_duty = [abs(seed.after["cycle_duty_pct"] - 50) for seed in done]
    figures = {
        "duty_pct": quadrature.worst_from([seed.after["cycle_duty_pct"] for seed in done], 50.0),
        "quad_error_deg": max(after_quad),
        "quad_error_before_deg": max(quadrature_error_deg(seed.window_figures[0]) for seed in done),
        "duty_3sigma_pct": float(np.mean(after_duty) + 3 * np.std(after_duty, ddof=1)),
        "quad_3sigma_deg": float(np.mean(after_quad) + 3 * np.std(after_quad, ddof=1)),
        "latch_state_mv": max(seed.latch_spread_mv() for seed in done),
        "offset_max_mv": max((1e3 * (seed.threshold_v[(0, 0, 0)] - seed.threshold_v[(0, 1, 0)]) / 2 for seed in done), key=abs),
        "saturated": sum(any(seed.result.saturated.values()) for seed in done),
        "calibration_us": max(seed.result.time_ns for seed in done) / 1e3,
        "vctrl_v": vctrl,
        "seeds_failed": len(failed),
    }
    for loop in trim.LOOPS:
        codes = [seed.result.codes[loop.word] for seed in done]
        figures[f"code_{loop.word}_min"] = min(codes)
        figures[f"code_{loop.word}_max"] = max(codes)
        left = [residuals(seed.after, vdd)[loop.name] for seed in done]
        figures[f"residual_{loop.name}"] = max(left, key=abs)
        if loop.mode is not None:
            figures[f"sensor_error_{loop.name}"] = max((seed.sensor_error(loop) for seed in done), key=abs)

    # power by supply, mean over the seeds: the picked codes' run with the sensor off, and the
    # sensor's own share from the windows it runs in
    for supply in SUPPLIES:
        figures[f"power_{supply}_mw"] = float(np.mean([seed.after["power_mw"][supply] for seed in done]))
    figures["power_sensor_mw"] = float(np.mean([
        np.mean([window["power_mw"]["vdd"] for window in seed.window_figures]) - seed.after["power_mw"]["vdd"]
        for seed in done]))

    if corner == CLOSED_CORNER:
        seed, first, second = nearest(done)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        rows = closed(seed, folder, first, second)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["closed_cpu_s"] = after.ru_utime + after.ru_stime - spent.ru_utime - spent.ru_stime
        for edge, name, order, code, predicted, decision, seen, expected, margin in rows:
            print(f"closed seed {seed.seed}: strobe {edge * 1e9:.0f} ns into the calibration, loop {name}, order {order}, code {code:+d}, "
                  f"replay {predicted}, circuit {decision}, comparator input {seen:+.3f} mV, predicted "
                  f"{expected:+.3f} mV, {margin:+.3f} mV past the threshold")
        figures["replay_mismatches"] = sum(predicted != decision for _, _, _, _, predicted, decision, *_ in rows)
        figures["replay_decisions"] = len(rows)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(use.ru_utime + use.ru_stime for use in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
