"""Trim bench: write-clock duty and quadrature before and after the trim, 16 mismatch seeds, channel 13."""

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
from sliq import measure, mismatch, ngspice, quadrature, trim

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

# The averaged difference bends with the code (steeper at the middle), so the three codes stay
# close to where the decisions change and the replay extends the outer segments to the ends.
CODES = (-6, 0, 6)
STEP_PS = 4
# Two ring periods a code: the dummy divider cells divide by two, so the phase loads alternate.
WINDOW_PERIODS = 2
RAMP = 100e-12
# Edges and every change sit on the 20 ps grid, a multiple of the step: a clock edge that ended
# between steps stopped a closed transient with "timestep too small".
EDGE = 20e-12
GRID = 20e-12
START = 0.7e-9
SETTLE = 0.35e-9

# comparator offset, found by bisection on the averaged difference, in volts
OFFSET_SPAN = 0.1
OFFSET_STEPS = 10
OFFSET_CLOCK = 50e-12
# At 250 ps (200 ps after the clock edge) the comparator at ss, 0.665 V and -40 C had not
# resolved a step near its threshold, and the latch read mid-swing there moved the threshold by
# 1.6 mV. 500 ps resolved every step there and gives the same thresholds as 1 ns at typical and
# slow (2026-12-23).
OFFSET_READ = 500e-12

CLOSED_CORNER = "typical"
CLOSED_DECISIONS = int(os.environ.get("SLIQ_TRIM_DECISIONS", "2"))
# The start-up of the ring kicks the averagers by about 5 mV. At 20 ns the comparator input was
# still 0.9 mV off its settled value (seed 12, typical, doubled wire loads), at 40 ns it is settled.
CLOSED_FIRST = 40e-9
CLOSED_READ = 2e-9


def blocks(vdd):
    """The ring with its tap buffers, doubler, out_buffer, divider, loads and dummies, as the ring bench has them."""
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


def code_bits(schedule):
    """Level schedules of the ten trim bits for a code schedule [(time, code)]."""
    bits = {}
    for time, code in schedule:
        qa, qb = trim.qa_qb(code)
        for name, word in (("qa", qa), ("qb", qb)):
            for index, bit in enumerate(ring.bits(word, 5)):
                bits.setdefault(f"{name}{index}", []).append((time, bit))
    return bits


def fingerprint_lines():
    devices = ["xcomparator.ninp", "xcomparator.ninn", "xcomparator.nlatchnp", "nsetpa"]
    return [f"print @n.xdet.{device}[delvtrand]" for device in devices]


def fingerprint(log):
    found = re.findall(r"@n\.xdet\.(\S+)\[delvtrand\]\s*=\s*(\S+)", log)
    if len(found) != 4:
        raise ngspice.SimulationError("the detector's mismatch could not be read back")
    return tuple((name, float(value)) for name, value in found)


def header(title, folder, seed):
    return [title, ngspice.preamble(seeded_levels(folder, seed), seed=seed), ring.FIXTURE,
            "* The detector comes first, so its devices draw the same mismatch in every deck of a seed.",
            "xdet wck wckb clk chop dout vdd_det 0 duty_detector",
            "Xdout dout vdd_load inverter_load fins=2 route=1f", ""]


def chain_deck(name, folder, seed, vdd, band, vctrl, schedule, stop, chop=(), clock=(), preset=0.0, common=None,
               saves=()):
    """The whole chain under mismatch with the trim code, chop and comparator clock on schedules.

    The averagers start from their settled common mode with the difference preset, since they
    would take about 25 ns to get there from a cold start.
    """
    controls = {f"b{index}": bit for index, bit in enumerate(ring.bits(band, 4))}
    controls |= {f"n{index}": bit for index, bit in enumerate(ring.bits(13 - 8, 3))}
    lines = header(f"* trim bench chain, seed {seed}", folder, seed)
    lines += [f"v{net} {net} 0 pwl(0 0 {RAMP:.6g} {vdd})" for net in ("vdd_ring", "vdd_tap", "vdd", "vdd_load", "vdd_det")]
    lines += [f"ven en 0 pwl(0 0 {RAMP:.6g} {vdd})"]
    lines += [f"v{net} {net} 0 {vdd * value}" for net, value in controls.items()]
    lines += [f"v{net} {net} 0 {pwl(points, vdd)}" for net, points in code_bits(schedule).items()]
    lines += [f"vctrl vctrl_source 0 {vctrl:.6g}", "rctrl vctrl_source vctrl 1k"]
    lines += [f"vclk clk_source 0 {pwl([(0, 0), *clock], vdd)}", "rclk clk_source clk 200",
              f"vchop chop_source 0 {pwl([(0, 0), *chop], vdd)}", "rchop chop_source chop 200", ""]
    lines += blocks(vdd)
    common = vdd / 2 if common is None else common
    lines += [f".ic v(xdet.avg_wck1)={common + preset / 2:.6g} v(xdet.avg_wck)={common + preset / 2:.6g}",
              f".ic v(xdet.avg_wckb1)={common - preset / 2:.6g} v(xdet.avg_wckb)={common - preset / 2:.6g}"]
    probes = " ".join([*(f"v(ph{phase})" for phase in PHASES), *(f"v(p{phase})" for phase in PHASES),
                       "v(wck)", "v(wckb)", *saves])
    lines += [
        ".options method=trap",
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


def offset_deck(folder, seed, vdd, common):
    """The detector alone, its averagers held at a difference around the write clock's common mode,
    in both input orders.

    A bisection in the deck steps the difference; every step is printed and checked afterwards.
    """
    lines = header(f"* trim bench comparator offset, seed {seed}", folder, seed)
    lines += [
        f"vdet vdd_det 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        f"vwck wck 0 {common}",
        f"vwckb wckb 0 {common}",
        f"vclk clk_source 0 pwl(0 0 {OFFSET_CLOCK:.6g} 0 {OFFSET_CLOCK + 20e-12:.6g} {vdd})",
        "rclk clk_source clk 200",
        "vchop chop_source 0 0",
        "rchop chop_source chop 200",
        ".options method=trap",
        ".control",
        *fingerprint_lines(),
    ]
    for chop in (0, 1):
        # straight, a high decision means wck above wckb; swapped, below
        above, below = ("hi", "lo") if chop == 0 else ("lo", "hi")
        lines += [
            f"alter vchop dc = {vdd * chop}",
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
            "  alter vwck dc = $&vp",
            "  alter vwckb dc = $&vn",
            f"  tran 1p {OFFSET_READ + 20e-12:.6g}",
            f"  meas tran decision find v(dout) at={OFFSET_READ:.6g}",
            f"  meas tran side_p find v(xdet.outp) at={OFFSET_READ:.6g}",
            f"  meas tran side_n find v(xdet.outn) at={OFFSET_READ:.6g}",
            f"  echo bisect {chop} $&mid $&decision $&side_p $&side_n",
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


def thresholds(log, vdd):
    """(straight, swapped) threshold in volts of averaged wck minus wckb, from the bisection lines.

    Straight, the decision is high above its threshold; swapped, below. Every step must agree with
    that and every comparator must have resolved, or the offset is not known.
    """
    steps = re.findall(r"^bisect (\d) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    found = []
    for chop in (0, 1):
        rows = [(float(mid), float(decision), float(side_p), float(side_n))
                for order, mid, decision, side_p, side_n in steps if int(order) == chop]
        if len(rows) != OFFSET_STEPS + 2:
            raise measure.MeasureError(f"{len(rows)} bisection steps in order {chop}, {OFFSET_STEPS + 2} expected")
        high, low = [], []
        for mid, decision, side_p, side_n in rows:
            if min(side_p, side_n) > 0.2 * vdd or max(side_p, side_n) < 0.8 * vdd:
                raise measure.MeasureError(f"the comparator did not resolve {mid * 1e3:.3f} mV in order {chop}")
            if 0.2 * vdd < decision < 0.8 * vdd:
                raise measure.MeasureError(f"the latch was still switching at {mid * 1e3:.3f} mV in order {chop}")
            (high if decision > vdd / 2 else low).append(mid)
        if not high or not low:
            raise measure.MeasureError(f"the decision did not change over +-{OFFSET_SPAN} V in order {chop}")
        below, above = (low, high) if chop == 0 else (high, low)
        if max(below) >= min(above):
            raise measure.MeasureError(f"decisions in order {chop} are not monotonic in the difference")
        if min(above) - max(below) > 1.01 * 2 * OFFSET_SPAN / 2 ** OFFSET_STEPS:
            raise measure.MeasureError(f"the bisection in order {chop} did not narrow to its resolution")
        found.append((max(below) + min(above)) / 2)
    return tuple(found)


def code_schedule(codes, windows):
    """[(time, code)] holding each code long enough to settle and measure its window of ring periods,
    with the start of each measurement and the stop time."""
    times, starts, now = [], [], 0.0
    for index, periods in enumerate(windows):
        settle = START if index == 0 else EDGE + SETTLE
        times.append(now)
        starts.append(now + settle)
        now += GRID * math.ceil((settle + (periods + 2) * PERIOD) / GRID)
    return list(zip(times, codes)), starts, now


def read_window(waves, vdd, start, count):
    """Figures of count ring periods from the first ph0 rising edge after start."""
    t = waves["time"]
    phases = [waves[f"v(ph{phase})"] for phase in PHASES]
    edges = quadrature.periods(t, phases[0], vdd / 2, start, count)
    begin, end = edges[0], edges[-1]
    ring_taps = [waves[f"v(p{phase})"] - waves[f"v(p{(phase + 180) % 360})"] for phase in PHASES]
    # a ring period holds two write-clock cycles, which differ
    wck = quadrature.cycle_duties_pct(t, waves["v(wck)"], vdd / 2, begin, 2 * count)
    cycles = [*wck, *quadrature.cycle_duties_pct(t, waves["v(wckb)"], vdd / 2, begin, 2 * count)]
    return {
        "wck_mean_pct": float(np.mean(wck)),
        "wck_split_pct": float(np.mean(wck[0::2]) - np.mean(wck[1::2])),
        "frequency_ghz": count / (end - begin) / 1e9,
        "difference_mv": 1e3 * quadrature.window_mean(t, waves["v(wck)"] - waves["v(wckb)"], begin, end),
        "common_v": quadrature.window_mean(t, (waves["v(wck)"] + waves["v(wckb)"]) / 2, begin, end),
        "cycle_duty_pct": quadrature.worst_from(cycles, 50.0),
        "phase_duty_pct": quadrature.phase_duties_pct(t, phases, vdd / 2, begin, count),
        "spacing_deg": list(quadrature.spacings_deg(t, phases, vdd / 2, begin, count)),
        "ring_spacing_deg": list(quadrature.spacings_deg(t, ring_taps, 0.0, begin, count)),
    }


class Seed:
    """One mismatch seed: comparator offset, the chain at three codes, the replay, the picked code."""

    def __init__(self, seed, folder, vdd, band, vctrl):
        self.seed, self.folder, self.vdd, self.band, self.vctrl = seed, folder, vdd, band, vctrl
        self.print = None

    def check(self, log, name):
        # the detector's draws must be the same in every deck of the seed
        found = fingerprint(log)
        if self.print is None:
            self.print = found
        elif found != self.print:
            raise ngspice.SimulationError(f"{name}: the detector's mismatch differs from the seed's first deck")

    def offset(self, common):
        name = f"offset_seed{self.seed}"
        log = ngspice.run(offset_deck(self.folder, self.seed, self.vdd, common), self.folder, name)
        self.check(log, name)
        self.threshold = thresholds(log, self.vdd)

    def chain(self, name, codes, windows):
        schedule, starts, stop = code_schedule(codes, windows)
        text = chain_deck(name, self.folder, self.seed, self.vdd, self.band, self.vctrl, schedule, stop)
        log = ngspice.run(text, self.folder, name)
        self.check(log, name)
        path = self.folder / f"{name}.txt"
        waves = ngspice.waves(path)
        path.unlink()
        return [read_window(waves, self.vdd, start, count) for start, count in zip(starts, windows)]

    def difference(self, code):
        """Averaged wck minus wckb at any code in volts, linear between the measured codes and
        along the outer segments beyond them."""
        values = [self.at[code]["difference_mv"] / 1e3 for code in CODES]
        pair = 0 if code < CODES[1] else 1
        slope = (values[pair + 1] - values[pair]) / (CODES[pair + 1] - CODES[pair])
        return values[pair] + slope * (code - CODES[pair])

    def margin(self, code, chop):
        """Comparator input past its threshold at a code, in volts; positive gives a high decision."""
        difference = self.difference(code) - self.threshold[chop]
        return difference if chop == 0 else -difference

    def decide(self, code, chop):
        return self.margin(code, chop) > 0

    def run(self):
        order = [0, CODES[0], CODES[-1]]
        found = dict(zip(order, self.chain(f"codes_seed{self.seed}", order, [WINDOW_PERIODS] * 3)))
        self.at = {code: found[code] for code in CODES}
        slope = np.diff([self.at[code]["difference_mv"] for code in CODES])
        if np.any(slope * trim.STRAIGHT_HIGH_STEP >= 0):
            raise measure.MeasureError(f"seed {self.seed}: the averaged difference does not fall as the code "
                                       f"rises, so the trim loop would run away")
        self.offset(self.at[0]["common_v"])
        self.result = trim.run(self.decide)
        picked = self.result.code
        if picked == 0:
            self.after = self.at[0]
        else:
            self.after = self.chain(f"picked_seed{self.seed}", [picked], [WINDOW_PERIODS])[0]
        return self


def fit_vctrl(folder, vdd, band):
    """(band, vctrl) that put the ring at RING_HZ, from the ring bench's deck at two levels (no mismatch).

    Where the corner's band needs vctrl outside the window, as at a crossing of the ranges, the
    ring bench's lock search picks the band.
    """
    run = ring.Run("fit", band, 0, FIT_LEVELS, FIT_PERIODS)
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


def closed_points(seed):
    """(chop, code) of each comparator edge of the closed transient, CLOSED_DECISIONS of them.

    The decisions that set the picked code are those at the two codes around each order's
    reversal, so these come first, the one nearer its threshold first in each order, then the
    picked code itself in both orders.
    """
    brackets = []
    for chop, settled in enumerate(seed.result.settled):
        codes = {min(max(math.floor(settled), trim.LOWEST), trim.HIGHEST),
                 min(max(math.ceil(settled), trim.LOWEST), trim.HIGHEST)}
        brackets.append(sorted(((chop, code) for code in codes), key=lambda point: abs(seed.margin(point[1], point[0]))))
    ordered = [bracket[0] for bracket in brackets] + [bracket[1] for bracket in brackets if len(bracket) > 1]
    ordered += [(0, seed.result.code), (1, seed.result.code)]
    return ordered[:CLOSED_DECISIONS]


def closed(seed, folder):
    """The chain with the comparator clocked at fref/16, its decisions against the replay's.

    The trim logic is not built yet, so the code and chop are held for one comparator period at
    each point of closed_points(), and each latched decision is compared with the one the replay
    takes there. Where all agree, the loop on the circuit reverses where the replay's does in
    both orders, and so keeps the picked code.
    """
    moves = [(chop, code, int(seed.decide(code, chop))) for chop, code in closed_points(seed)]
    edges = [CLOSED_FIRST + index * COMPARATOR_PERIOD for index in range(len(moves))]
    clock = []
    for edge in edges:
        clock += [(edge, 1), (edge + COMPARATOR_PERIOD / 2, 0)]
    codes, chops = [], []
    for index, (chop, code, _) in enumerate(moves):
        change = 0.0 if index == 0 else edges[index - 1] + CLOSED_READ
        codes.append((change, code))
        chops.append((change, chop))
    stop = GRID * math.ceil((edges[-1] + CLOSED_READ + GRID) / GRID)
    name = f"closed_seed{seed.seed}"
    text = chain_deck(name, folder, seed.seed, seed.vdd, seed.band, seed.vctrl, codes, stop,
                      chop=chops[1:], clock=clock, preset=seed.difference(moves[0][1]), common=seed.at[0]["common_v"],
                      saves=("v(dout)", "v(xdet.outp)", "v(xdet.outn)", "v(xdet.inp)", "v(xdet.inn)"))
    log = ngspice.run(text, folder, name)
    seed.check(log, name)
    waves = ngspice.waves(folder / f"{name}.txt")
    t = waves["time"]
    rows = []
    for edge, (chop, code, predicted) in zip(edges, moves):
        read = edge + CLOSED_READ
        sides = [float(np.interp(read, t, waves[f"v(xdet.{side})"])) for side in ("outp", "outn")]
        if min(sides) > 0.2 * seed.vdd or max(sides) < 0.8 * seed.vdd:
            raise measure.MeasureError(f"{name}: the comparator did not resolve at {edge * 1e9:.1f} ns")
        decision = int(np.interp(read, t, waves["v(dout)"]) > seed.vdd / 2)
        before = edge - 20e-12
        difference = float(np.interp(before, t, waves["v(xdet.inp)"] - waves["v(xdet.inn)"]))
        rows.append((edge, chop, code, predicted, decision, difference))
    return rows


def seeds():
    """mismatch.SEEDS, or the 64 of mismatch.SWEEP_SEEDS with SLIQ_TRIM_SEEDS=sweep (make trim-sweep)."""
    chosen = os.environ.get("SLIQ_TRIM_SEEDS", "ci")
    if chosen not in ("ci", "sweep"):
        raise ValueError(f"SLIQ_TRIM_SEEDS={chosen!r} is neither ci nor sweep")
    return mismatch.SWEEP_SEEDS if chosen == "sweep" else mismatch.SEEDS


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.workdir()
    band, vctrl = fit_vctrl(folder, vdd, BAND[corner])
    chosen = seeds()
    print(f"channel 13, band {band}, vctrl {vctrl:.4f} V from the fit; threshold mismatch "
          f"{1e3 * mismatch.SIGMA_ONE_FIN_V:g} mV / sqrt(nfin), seeds {chosen[0]} to {chosen[-1]}")

    with ThreadPoolExecutor(WORKERS) as workers:
        done = list(workers.map(Seed.run, [Seed(seed, folder, vdd, band, vctrl) for seed in chosen]))

    with open(folder / "trim.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "code", "difference_mv", "cycle_duty_pct", "wck_mean_pct", "wck_split_pct",
                         *(f"duty_ph{p}_pct" for p in PHASES),
                         *(f"spacing_{p}_deg" for p in PHASES), *(f"ring_spacing_{p}_deg" for p in PHASES),
                         "threshold_straight_mv", "threshold_swapped_mv", "picked", "saturated"])
        for seed in done:
            for label, found in [*((str(code), seed.at[code]) for code in CODES), ("picked", seed.after)]:
                code = seed.result.code if label == "picked" else int(label)
                writer.writerow([seed.seed, code, f"{found['difference_mv']:.4f}", f"{found['cycle_duty_pct']:.4f}",
                                 f"{found['wck_mean_pct']:.4f}", f"{found['wck_split_pct']:.4f}",
                                 *(f"{value:.4f}" for value in found["phase_duty_pct"]),
                                 *(f"{value:.4f}" for value in found["spacing_deg"]),
                                 *(f"{value:.4f}" for value in found["ring_spacing_deg"]),
                                 f"{1e3 * seed.threshold[0]:.4f}", f"{1e3 * seed.threshold[1]:.4f}",
                                 int(label == "picked"), int(seed.result.saturated)])

    for seed in done:
        before, after = seed.at[0], seed.after
        print(f"seed {seed.seed}: thresholds {1e3 * seed.threshold[0]:+.2f} / {1e3 * seed.threshold[1]:+.2f} mV, "
              f"settled {seed.result.settled[0]:+.1f} / {seed.result.settled[1]:+.1f}, code {seed.result.code:+d}"
              f"{' saturated' if seed.result.saturated else ''}; before: cycle {before['cycle_duty_pct']:.2f}% "
              f"(wck mean {before['wck_mean_pct']:.2f}%, split {before['wck_split_pct']:+.2f}%), "
              f"spacings {' '.join(f'{value - 90:+.2f}' for value in before['spacing_deg'])}; after: cycle "
              f"{after['cycle_duty_pct']:.2f}% (wck mean {after['wck_mean_pct']:.2f}%, split "
              f"{after['wck_split_pct']:+.2f}%), averaged difference {after['difference_mv']:+.2f} mV, spacings {' '.join(f'{value - 90:+.2f}' for value in after['spacing_deg'])}, "
              f"ring {' '.join(f'{value - 90:+.2f}' for value in after['ring_spacing_deg'])}, phase duties "
              f"{' '.join(f'{value:.2f}' for value in after['phase_duty_pct'])}%")

    def worst_duty(key):
        return quadrature.worst_from([(seed.at[0] if key == "before" else seed.after)["cycle_duty_pct"] for seed in done], 50.0)

    def worst_quad(key):
        return max(max(abs(value - 90) for value in (seed.at[0] if key == "before" else seed.after)["spacing_deg"])
                   for seed in done)

    after_quad = [max(abs(value - 90) for value in seed.after["spacing_deg"]) for seed in done]
    after_duty = [abs(seed.after["cycle_duty_pct"] - 50) for seed in done]
    offsets = [1e3 * (seed.threshold[0] - seed.threshold[1]) / 2 for seed in done]
    figures = {
        "duty_pct": worst_duty("after"),
        "quad_error_deg": worst_quad("after"),
        "duty_before_pct": worst_duty("before"),
        "quad_error_before_deg": worst_quad("before"),
        "duty_3sigma_pct": float(np.mean(after_duty) + 3 * np.std(after_duty, ddof=1)),
        "quad_3sigma_deg": float(np.mean(after_quad) + 3 * np.std(after_quad, ddof=1)),
        "offset_max_mv": max(offsets, key=abs),
        "code_min": min(seed.result.code for seed in done),
        "code_max": max(seed.result.code for seed in done),
        "saturated": sum(seed.result.saturated for seed in done),
        "vctrl_v": vctrl,
    }

    if corner == CLOSED_CORNER:
        chosen = max(done, key=lambda seed: abs(seed.threshold[0] - seed.threshold[1]))
        rows = closed(chosen, folder)
        for edge, chop, code, predicted, decision, difference in rows:
            print(f"closed seed {chosen.seed}: edge {edge * 1e9:.1f} ns, chop {chop}, code {code:+d}, "
                  f"replay {predicted}, circuit {decision}, comparator input {1e3 * difference:+.3f} mV, predicted "
                  f"{1e3 * chosen.difference(code) * (-1 if chop else 1):+.3f} mV, "
                  f"{1e3 * chosen.margin(code, chop):+.3f} mV past the threshold")
        figures["replay_mismatches"] = sum(predicted != decision for *_, predicted, decision, _ in rows)
        figures["replay_decisions"] = len(rows)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(use.ru_utime + use.ru_stime for use in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
