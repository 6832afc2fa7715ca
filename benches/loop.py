"""Closed SLIQ loop from a preset band and vctrl with a 500 ps phase error, in two runs or in one."""

import argparse
import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import model as model_bench
from benches import ring
from sliq import lock, ngspice, quadrature, tuning
from sliq import model as loop_model
from sliq.measure import MeasureError, crossings, divide_counts

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ring_vco", "divider", "duty_detector", "sliq_core"]
F_REF = 250e6
PERIOD = 1 / F_REF
PHASE_STEP = 500e-12

# The channel that puts vctrl nearest a window end at each corner, and its band from the
# ring bench's lock points (lock_band_nN). The preset vctrl comes from this bench's own fit.
# SLIQ_LOOP_CHANNEL runs another channel on the band measured here (channel_band).
CHANNEL_BAND = {"typical": (12, 4), "slow": (13, 0), "fast": (10, 15)}

# oscillator fit: the ring bench's deck on the preset band, vctrl at these shares of vdd, at the
# core runs' own time step
FIT_LEVELS = [0.30, 0.40, 0.50, 0.60, 0.70]
FIT_PERIODS = 4
FIT_GAIN = 0.95  # per volt, only to size the steps of the fit run

# Slow (channel 13) settles latest: it held 54 cycles at 650 ns and 28 at 550 ns (loop bench
# and .ci/run, 2026-12-22), against the 20 of the lock rows.
RUN_NS = 550
FULL_AFTER_STEP_NS = 585  # the one-run form, ending near 650 ns
PRE_NS = 70
PRICED_CYCLES = 30
START = 60e-9
STEP_PS = 3
# The settling run carries no write clock (its ring is behavioural), so its fastest edges are the
# PFD's, of 20 ps and more. At 6 ps it held 62 cycles at fast against 55 at 4 ps (hand runs,
# 2026-12-24). Its pre-run has no reference edge and only places the step, to within 0.7 ps at
# 10 ps; at 20 ps it stopped at fast.
SETTLE_STEP_PS = 4
SETTLE_PRE_STEP_PS = 10

# transistor run
TR_PHASE = 100e-12  # feedback this much late at the first reference edge
TR_CYCLES = 10

# settled form (SLIQ_TR_FORM=settled)
# The ring's start-up pulls vctrl about 5 mV below the filter's integral node (slow, channel 13),
# and that relaxes through R with about 8 ns; the step waits two of those, with the pump off.
# The pre-run's last feedback period, before TR_PRE_NS, gives the core ring's frequency there.
TR_PRE_NS = 25  # a feedback period after TR_START, and a nanosecond
TR_START = 20e-9

# quick form, the default
# The step comes at the first full feedback period. The start-up pulls about 3 mV out of vctrl
# (slow) in its first instant, relaxing through R with the filter's own time constant, and the
# pre-run reads what is left of it just before the step and the core ring's lock point over its
# last 2N ring periods. It must hold N/2 ring periods past the step's second feedback edge (at
# 6.5 ns at typical), and is rerun to 13 ns when that edge comes too late for 10.5 ns.
TR_QUICK_PRE_NS = (10.5, 13)
TR_QUICK_START = 2e-9  # the step's first feedback period begins after this
# Both quick runs take their clearing reference edge here, before any feedback edge of the step.
# The pump is off, so a PFD output left high ties vctrl to a disabled source or sink stack, whose
# enable switch leaks about 95 nA at slow (125 C). The pre-run has no other reference edge, so DN
# stays high from the next feedback edge on, and the relaxation it shows after that is the leak.
TR_QUICK_CLEAR = 1e-9
# The band bank's floating nodes start near where they settle in the fit (ring.BANK_START_V) and,
# with the value for a start from initial conditions, in both quick runs.
BANK_START_V = ring.BANK_START_UIC_V

# analog loop blocks whose final state starts the transistor run
STATE_BLOCKS = {"xbias": "bias_gen", "xcp": "charge_pump", "xlf": "loop_filter"}
STATE_PORT_NETS = ["vctrl", "ibias", "vmid"]


def controls(channel, band):
    code = channel - 8
    found = {f"b{index}": bit for index, bit in enumerate(ring.bits(band, 4))}
    found |= {f"qa{index}": bit for index, bit in enumerate(ring.bits(15, 5))}
    found |= {f"qb{index}": bit for index, bit in enumerate(ring.bits(15, 5))}
    found |= {f"n{index}": bit for index, bit in enumerate(ring.bits(code, 3))}
    return found | {"preset": 0, "chop": 0, "dclk": 0}


def sources(vdd, clear, first, pump_on):
    """Supplies, enables and the reference through 200 ohm with 20 ps edges, after one clearing edge."""
    return [
        "* The run starts from initial conditions (uic), since the PFD's dynamic nodes leave",
        "* no operating point at the cold corner. The supplies are on from the first instant, so",
        "* no junction on vctrl conducts while they rise. The outside loads have their own supply.",
        f"vcore vdd 0 {vdd}",
        f"vload vddload 0 {vdd}",
        f"ven en 0 pwl(0 0 20p 0 40p {vdd})",
        f"vpump pump_en 0 pwl(0 0 {pump_on} 0 {pump_on + 20e-12} {vdd})",
        "",
        f"vclear refsource refperiodic pwl(0 0 {clear} 0 {clear + 20e-12} {vdd} {clear + 1e-9} {vdd} "
        f"{clear + 1.02e-9} 0)",
        f"vref refperiodic 0 pulse(0 {vdd} {first - 10e-12} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        "rref refsource ref 200",
    ]


def core_deck(corner, vdd, channel, band, vctrl, clear, first, pump_on, stop_ns, ics=None, scaffold=()):
    """The whole core on transistors (or with scaffold blocks) with its outside loads."""
    ahead = [ROOT / "benches" / "scaffold" / f"{name}.sp" for name in scaffold]
    levels = [ROOT / "spice" / f"{name}.sp" for name in LEVELS if name not in scaffold]
    lines = [f"* SLIQ loop at {corner}, channel {channel}, band {band}", ngspice.preamble(ahead)]
    lines += [f".include {path}" for path in levels]
    lines += [f".param nscaffold={channel}", ""]
    lines += sources(vdd, clear, first, pump_on)
    lines += [f"v{name} {name} 0 {vdd * value}" for name, value in controls(channel, band).items()]
    lines += ["* calibration words at mid-code, sensor and detector selector off", *ring.trim_sources(vdd),
              "vdet_sel det_sel 0 0"]
    lines += [
        "",
        "xcore ref en pump_en preset chop dclk b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4",
        f"+ {' '.join(ring.trim_nets('t180'))} {' '.join(ring.trim_nets('u180'))}",
        f"+ {' '.join(ring.trim_nets('t270'))} {' '.join(ring.trim_nets('k'))}",
        f"+ {' '.join(ring.SENSOR_NETS)} det_sel",
        "+ n0 n1 n2 fb ph0 ph90 ph180 ph270 wck wckb dout vdd 0 sliq_core",
        "",
        "* loads outside SLIQ",
    ]
    for net in ("ph0", "ph90", "ph180", "ph270"):
        lines += inverter(f"load_{net}", net, 4, "5f")
    for net in ("wck", "wckb"):
        lines += inverter(f"load_{net}", net, 8, "10f")
    for net in ("fb", "dout"):
        lines += inverter(f"load_{net}", net, 1, "1f")
    state = {"vctrl": vctrl, "xlf.c1top": vctrl} | (ics or {})
    lines += ["", "* initial state of the loop filter (and of the analog loop, when started in lock);",
              "* the supplies are in it too, so a capacitor to vdd starts with its charge at vdd"]
    lines += [f".ic v(vdd)={vdd} v(vddload)={vdd}"]
    lines += [f".ic v(xcore.{net})={value:.6g}" for net, value in sorted(state.items())]
    lines += [
        # KLU: the sparse solver's feedback edges to 10 fs at about 7% less CPU (pre-run, typical, 2026-12-23)
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(fb) v(ph0) v(wck) v(xcore.vctrl) v(xcore.xlf.c1top) i(vcore)",
        f"tran 1p {stop_ns}n 0 {STEP_PS}p uic",
        "wrdata loop.txt v(ref) v(fb) v(ph0) v(wck) v(xcore.vctrl) v(xcore.xlf.c1top) i(vcore)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_value(values):
    """Where three equally spaced samples of a first-order relaxation settle.

    The last value where they do not move towards a level in shrinking steps.
    """
    first, second, third = values
    if (second - first) * (third - second) > 0 and abs(third - second) < abs(second - first):
        return (first * third - second * second) / (first + third - 2 * second)
    return third


def ring_windows(t, ring_edges, periods, spacing, *waves):
    """Three windows of a number of ring periods, spacing periods apart, the last ending at the
    last ring edge: their starts and stops, and the mean of each wave over each window."""
    edges = np.asarray(ring_edges, dtype=float)
    if edges.ndim != 1 or edges.size < periods + 2 * spacing + 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{periods + 2 * spacing + 1} ring edges are needed for three windows")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("ring edges must rise in time")
    last = edges.size - 1
    stops = edges[[last - spacing * (2 - index) for index in range(3)]]
    starts = edges[[last - periods - spacing * (2 - index) for index in range(3)]]
    means = [np.array([quadrature.window_mean(t, wave, a, b) for a, b in zip(starts, stops)]) for wave in waves]
    return starts, stops, *means


class LockStart:
    """Initial vctrl and c1top of the main transistor run, and how far its edges lead the pre-run's.

    The pre-run starts from the settling run's final state, and the ring's start-up pulls charge
    out of vctrl. After that, d = c1top - vctrl relaxes through R with tau = R * C1 * C2 / (C1 + C2)
    while the charge-weighted mean (1 - beta) * c1top + beta * vctrl stays put, with beta = C2 /
    (C1 + C2), both from the filter's measured R, C1 and C2. The filter is linear, so starting
    vctrl higher than c1top by kick, d's mean over a window before the step carried back to time
    zero, leaves no relaxation in the main run, and vctrl there at that mean. Both nodes then move
    by one offset to the lock point, which windows of N ring periods (one feedback period, so the
    divider's load pattern averages out) give as vctrl's mean less the ring's error over kvco. It
    is drawn as a line in time to the step, since the ring drifts slowly at a fixed vctrl.
    """

    def __init__(self, lock_windows, relax_window, step_means, kvco, step_time, filter_values):
        if not (math.isfinite(kvco) and kvco > 0 and math.isfinite(step_time)):
            raise MeasureError("a positive kvco and a finite step time are needed")
        r, c1, c2 = filter_values
        if not all(math.isfinite(value) and value > 0 for value in filter_values):
            raise MeasureError("the filter's R, C1 and C2 must be positive")
        self.kvco = kvco
        self.beta = c2 / (c1 + c2)
        self.tau = r * c1 * self.beta

        # the mean of exp(-t / tau) over the window
        start, stop, difference = relax_window
        if not (0 <= start < stop and math.isfinite(difference)):
            raise MeasureError("the relaxation window must have finite ends and mean")
        shape = self.tau * (math.exp(-start / self.tau) - math.exp(-stop / self.tau)) / (stop - start)
        self.kick = difference / shape
        c1top, vctrl = step_means
        settles = (1 - self.beta) * c1top + self.beta * vctrl

        starts, stops, vctrl_means = lock_windows
        points = vctrl_means - (PERIOD / (stops - starts) - 1) / kvco
        slope, intercept = np.polyfit((starts + stops) / 2, points, 1)
        self.lock_vctrl = float(intercept + slope * step_time)
        self.offset = self.lock_vctrl - settles
        self.vctrl_shift = self.offset + (1 - self.beta) * self.kick
        self.c1top_shift = self.offset - self.beta * self.kick

    def advance(self, time):
        """How much earlier a ring or feedback edge at this time of the pre-run comes in the main run."""
        relaxed = (1 - self.beta) * self.kick * self.tau * (1 - math.exp(-time / self.tau))
        return self.kvco * (self.offset * time + relaxed)


def step_edges(fb_edges, ring_edges, channel, after):
    """The first feedback edge past after whose period holds N ring cycles, and the next one."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size < 2:
        raise MeasureError(f"fewer than two feedback edges after {after * 1e9:g} ns")
    counts = divide_counts(ring_edges, fb_edges)
    for index, count in enumerate(counts):
        if count == channel:
            return float(fb_edges[index]), float(fb_edges[index + 1])
    raise MeasureError(f"no feedback period after {after * 1e9:g} ns holds {channel} ring cycles")


def read_pre_run(columns, vdd, channel, kvco, filter_values):
    """The step's two feedback edges in the transistor pre-run and the main run's LockStart."""
    t = columns["time"]
    vctrl, c1top = columns["v(xcore.vctrl)"], columns["v(xcore.xlf.c1top)"]
    ring_edges = crossings(t, columns["v(ph0)"], vdd / 2)
    fb_edges = crossings(t, columns["v(fb)"], vdd / 2)
    before, after = step_edges(fb_edges, ring_edges, channel, TR_QUICK_START)
    if np.any((fb_edges > TR_QUICK_CLEAR) & (fb_edges < before)):
        raise MeasureError("a feedback edge between the clearing edge and the step leaves DN high before it")
    lock_windows = ring_windows(t, ring_edges, channel, channel // 2, vctrl)

    # The relaxation is read before the step's second feedback edge, which leaves DN high in the
    # pre-run and ties vctrl to the disabled pump's leak from then on.
    last = np.searchsorted(ring_edges, after) - 1
    first_edge = last - channel // 2
    if first_edge < 0 or ring_edges[first_edge] <= before:
        raise MeasureError("the pre-run holds no N / 2 ring periods between the step's feedback edges")
    relax_start, relax_stop = ring_edges[[first_edge, last]]
    relax_window = (relax_start, relax_stop, quadrature.window_mean(t, c1top - vctrl, relax_start, relax_stop))

    first_edge = np.searchsorted(ring_edges, after) - channel // 2
    if not 0 <= first_edge < ring_edges.size - channel:
        raise MeasureError("the pre-run holds no N ring periods around the step")
    around = ring_edges[[first_edge, first_edge + channel]]
    step_means = [quadrature.window_mean(t, wave, *around) for wave in (c1top, vctrl)]
    return before, after, LockStart(lock_windows, relax_window, step_means, kvco, after, filter_values)


def state_nets():
    """Nets whose final values in the settling run start the transistor run, as named in the core."""
    nets = list(STATE_PORT_NETS)
    for instance, cell in STATE_BLOCKS.items():
        found = ngspice.subckt_nets(ROOT / "spice" / f"{cell}.sp")
        _, internal, children = found[cell]
        nets += [f"{instance}.{net}" for net in internal]
        for child, child_cell in children:
            inner = ngspice.subckt_nets(ROOT / "spice" / f"{child_cell}.sp")[child_cell][1]
            nets += [f"{instance}.{child}.{net}" for net in inner]
    return nets


def bank_nets():
    """The band banks' inner nets, as named in the core."""
    return ring.bank_nets("xring")


def settling_deck(corner, vdd, channel, band, vctrl, fit, clear, first, pump_on, stop_ns, step_ps):
    """PFD, pump, filter and bias on transistors around the fitted oscillator and divider."""
    volts, frequency = fit
    ends = [(2 * volts[0] - volts[1], 2 * frequency[0] - frequency[1]), *zip(volts, frequency),
            (2 * volts[-1] - volts[-2], 2 * frequency[-1] - frequency[-2])]
    table = ", ".join(f"{v:.6g}, {f / 1e9:.7g}" for v, f in ends)
    nets = state_nets()
    lines = [f"* SLIQ settling run at {corner}, channel {channel}, band {band}", ngspice.preamble()]
    lines += sources(vdd, clear, first, pump_on)
    lines += [
        "",
        "* the core's loop blocks, as instantiated in sliq_core",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl ibias pump_en vdd 0 charge_pump",
        "xlf vctrl preset en vmid 0 vdd loop_filter",
        "xbias en ibias vmid vdd 0 bias_gen",
        "vpreset preset 0 0",
        "",
        "* The ring's load on vctrl: the gates of the four stages' tuning devices",
        "* (nfin=32, l=40n in ring_cell), drains and sources at ground.",
        *[f"Ntune{stage} 0 vctrl 0 0 nmos_slvt l=40n nfin=32 asej={{32*ajunc}} adej={{32*ajunc}} "
          f"psej={{32*pjunc}} pdej={{32*pjunc}}" for stage in range(1, 5)],
        "",
        f"* behavioural ring on band {band} and divider by {channel}: the feedback phase, in cycles,",
        "* integrates the ring frequency over N (GHz from the fit run, linear between its points",
        "* and carried on at the end slopes). The phase integrator is linear, so it keeps its",
        "* count to rounding error whatever the tolerances. fb rises as the phase passes a",
        "* whole cycle, with an edge of about 35 ps.",
        f"Bfvco fvco 0 V = pwl(v(vctrl), {table})",
        "Cphase phase 0 1n",
        f"Bphase 0 phase I = v(fvco)/{channel}",
        f"Bfb fbdrive 0 V = {vdd / 2}*(1 + tanh(40*sin(6.283185307*v(phase))))",
        "Rfb fbdrive fb 100",
        "Cfb fb 0 1f",
        "",
        f".ic v(vdd)={vdd} v(vctrl)={vctrl:.6g} v(xlf.c1top)={vctrl:.6g} v(phase)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(fb) v(vctrl) " + " ".join(f"v({net})" for net in nets),
        f"tran 1p {stop_ns}n 0 {step_ps}p uic",
        "wrdata loop.txt v(ref) v(fb) v(vctrl)",
        *[f"meas tran state{index} find v({net}) at={stop_ns - 0.01}n" for index, net in enumerate(nets)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter(name, net, fins, wire):
    geometry = f"asej={{{fins}*ajunc}} adej={{{fins}*ajunc}} psej={{{fins}*pjunc}} pdej={{{fins}*pjunc}}"
    return [
        f"N{name}p {name} {net} vddload vddload pmos_lvt l=20n nfin={fins} {geometry}",
        f"N{name}n {name} {net} 0 0 nmos_lvt l=20n nfin={fins} {geometry}",
        f"C{name} {net} 0 {wire}",
    ]


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text):
    """Runs a deck; returns its waveforms, the values it printed and its CPU seconds."""
    before = cpu()
    log = ngspice.run(text, folder, name)
    columns = ngspice.waves(folder / "loop.txt")
    (folder / "loop.txt").rename(folder / f"{name}.txt")
    return columns, ngspice.values(log), cpu() - before


def phase_stepped(folder, name, vdd, make_deck, pre_ns, start):
    """A pre-run with the pump off finds the feedback edges; the main run then puts the
    reference's first edge PHASE_STEP ahead of a feedback edge.

    With the pump off the ring and divider run free, so the pre-run's feedback edges hold for
    the main run too. A clearing reference edge just after one feedback edge empties the PFD,
    whatever start-up left in it, so the next reference edge starts a cleanly paired cycle.
    The pump comes on a nanosecond before it. make_deck(clear, first, pump_on, stop_ns, pre).
    """
    columns, _, cpu_pre = simulate(folder, f"{name}_pre", make_deck(1.0, 1.0, 1.0, pre_ns, pre=True))
    fb_edges = crossings(columns["time"], columns["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > start]
    if fb_edges.size < 2:
        raise SystemExit(f"{name}: fewer than two feedback edges after {start * 1e9:g} ns in the pre-run")
    return fb_edges[0] + 300e-12, fb_edges[1], cpu_pre


def fit_oscillator(folder, vdd, band, target):
    """The ring bench's deck on one band: frequency at each FIT_LEVELS share of vdd.

    The channel sits near a window end, so every step is sized for the frequency at the
    bottom of the window. The band banks start where they settle and the step is the core
    runs' own, so the fit reads the ring as it runs in the whole core.
    """
    lowest = target * (1 - FIT_GAIN * vdd * (FIT_LEVELS[-1] - FIT_LEVELS[0]))
    lengths = ring.lengths_for([lowest] * len(FIT_LEVELS), FIT_PERIODS)
    run = ring.Run("fit", band, 0, FIT_LEVELS, FIT_PERIODS, max_step_ps=STEP_PS, extra=("v(ph0)", "v(fb)"),
                   bank_start=ring.BANK_START_V)
    try:
        run.simulate(folder, vdd, lengths)
    except MeasureError:  # a step too short for its periods: one rerun with longer steps
        run.simulate(folder, vdd, [length * 2 for length in lengths])
    return [level * vdd for level in FIT_LEVELS], run.frequency, run


def transistor_form():
    """True for SLIQ_TR_FORM=quick or not set, False when it is settled."""
    form = os.environ.get("SLIQ_TR_FORM", "quick")
    if form not in ("settled", "quick"):
        raise SystemExit(f"SLIQ_TR_FORM is '{form}'; it must be settled or quick")
    return form == "quick"


def loop_channel():
    """SLIQ_LOOP_CHANNEL as a channel number, or None when it is not set."""
    chosen = os.environ.get("SLIQ_LOOP_CHANNEL", "")
    if not chosen:
        return None
    if chosen not in [str(channel) for channel in model_bench.CHANNELS]:
        raise SystemExit(f"SLIQ_LOOP_CHANNEL is '{chosen}'; it must be one of 10, 11, 12 or 13")
    return int(chosen)


def nearest_band(band_vmid_hz, channel):
    """The model bench's band for a channel: its ring at vmid nearest N times the reference."""
    if not all(math.isfinite(f) and f > 0 for f in band_vmid_hz.values()):
        raise MeasureError("a band's frequency at vmid is not a positive number")
    return model_bench.channel_bands(band_vmid_hz, [channel])[channel]


def vmid_frequencies(folder, vdd, corner):
    """vmid and every band's ring frequency there, measured as the model bench does.

    The runs go one after another, so the bench keeps to one ngspice process.
    """
    vmid = model_bench.measure_pump(folder, vdd, name="band_pump")["vmid_v"]
    guesses = model_bench.between_bands(*model_bench.VMID_GUESS_HZ[corner])
    found = {}
    for coarse in (False, True):
        bands = [band for band in model_bench.BANDS if (guesses[band] < ring.COARSE_BELOW) == coarse]
        if not bands:
            continue
        job = model_bench.merged_run(f"band_vmid{int(coarse)}", [(band, 0, vmid / vdd) for band in bands],
                                     [guesses[band] for band in bands], model_bench.VMID_PERIODS)
        run = model_bench.attempt(folder, vdd, job)
        found |= dict(zip(run.band, run.frequency))
    return vmid, found


def channel_band(folder, corner, vdd):
    """The corner's own channel and band, or SLIQ_LOOP_CHANNEL's with the band the model bench
    picks at this corner, and the figures of that choice."""
    channel = loop_channel()
    if channel is None:
        return *CHANNEL_BAND[corner], {}
    before = cpu()
    vmid, found = vmid_frequencies(folder, vdd, corner)
    band = nearest_band(found, channel)
    return channel, band, {"band_vmid_v": vmid, "band_vmid_ghz": found[band] / 1e9, "band_cpu_s": cpu() - before}


def lock_point(folder, corner, vdd):
    """The channel and band, the fitted ring curve, and the preset vctrl where it meets the channel."""
    channel, band, chosen = channel_band(folder, corner, vdd)
    target = channel * F_REF
    before = cpu()
    *fit, run = fit_oscillator(folder, vdd, band, target)
    preset = tuning.vctrl_at(*fit, target)

    # Away from the corner's own supply, temperature or passives (a crossing of the ranges) the
    # table's band can miss the window, so the ring bench's lock search picks the band.
    if not FIT_LEVELS[0] * vdd <= preset <= FIT_LEVELS[-1] * vdd:
        band, _, _ = ring.lock_search(folder, vdd, target, band, fit[1][len(FIT_LEVELS) // 2])
        *fit, run = fit_oscillator(folder, vdd, band, target)
        preset = tuning.vctrl_at(*fit, target)
    figures = {f"fit_ghz_{round(100 * level)}": f / 1e9 for level, f in zip(FIT_LEVELS, fit[1])}

    # The curve bends between points 0.1 vdd apart, and the straight line put the preset 0.09% low
    # at fast on band 15, so one more run reads the ring at the preset and the preset is taken again.
    line_preset = preset
    fit, point = refine_at(folder, vdd, band, fit, preset, target)
    preset = tuning.vctrl_at(*fit, target)
    figures |= {"channel": channel, "band": band, **chosen, "fit_cpu_s": cpu() - before, "preset_vctrl_v": preset,
                "kvco_rel_per_v": tuning.relative_gain(*fit, preset), "fit_ghz_preset": point / 1e9,
                "preset_refit_mv": (preset - line_preset) * 1e3}
    return channel, band, fit, preset, figures, run


def refine_at(folder, vdd, band, fit, vctrl, target):
    """The fit with one more point, the ring read alone at vctrl, and that point's frequency."""
    run = ring.Run("fit_preset", band, 0, [vctrl / vdd], FIT_PERIODS, max_step_ps=STEP_PS,
                   bank_start=ring.BANK_START_V)
    run.simulate(folder, vdd, ring.lengths_for([target * (1 - FIT_GAIN * vdd * 0.1)], FIT_PERIODS))
    return with_point(fit, vctrl, run.frequency[0]), run.frequency[0]


def with_point(fit, vctrl, frequency, nearest=2e-3):
    """The curve with (vctrl, frequency) put in its place; a point within nearest of another replaces it."""
    volts, frequencies = (list(map(float, column)) for column in fit)
    if not volts[0] < vctrl < volts[-1]:
        raise MeasureError(f"the preset {vctrl:.4g} V lies outside the fit")
    kept = [(v, f) for v, f in zip(volts, frequencies) if abs(v - vctrl) >= nearest]
    points = sorted(kept + [(vctrl, frequency)])
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise MeasureError("the ring's frequency at the preset does not lie between its neighbours on the fit")
    return [v for v, _ in points], [f for _, f in points]


def save_trace(folder, name, columns, vctrl_name, times, errors):
    """The run's phase error and vctrl, one row a reference cycle, as NAME.csv in the run folder."""
    vctrl, vctrl_mean = lock.cycle_trace(columns["time"], columns[vctrl_name], times, PERIOD)
    lock.write_trace(folder / f"{name}.csv", times, errors, vctrl, vctrl_mean)


def two_run(folder, corner, vdd):
    quick = transistor_form()
    channel, band, fit, preset, figures, fit_run = lock_point(folder, corner, vdd)
    # the model's blocks first, since the quick transistor run takes its filter from them
    before = cpu()
    params, model_figures = block_params(folder, corner, vdd, band, fit, fit_run)
    model_cpu = cpu() - before

    # settling run
    def settling(clear, first, pump_on, stop_ns, pre=False):
        step = SETTLE_PRE_STEP_PS if pre else SETTLE_STEP_PS
        return settling_deck(corner, vdd, channel, band, preset, fit, clear, first, pump_on, stop_ns, step)

    clear, fb_next, cpu_pre = phase_stepped(folder, "settle", vdd, settling, PRE_NS, START)
    first = first_settle = fb_next - PHASE_STEP
    columns, printed, cpu_main = simulate(folder, "settle", settling(clear, first, first - 1e-9, RUN_NS))
    settled, times, errors = lock.analyse(columns["time"], columns["v(ref)"], columns["v(fb)"], vdd, PERIOD,
                                          start=first - 100e-12)
    save_trace(folder, "settle", columns, "v(vctrl)", times, errors)
    nets = state_nets()
    missing = [net for index, net in enumerate(nets) if f"state{index}" not in printed]
    if missing:
        raise SystemExit(f"the settling run printed no final value of {', '.join(missing)}")
    final = {net: printed[f"state{index}"] for index, net in enumerate(nets)}
    figures |= settled | {"settle_after_step_ns": settled["settle_ns"] - first * 1e9, "settle_run_ns": RUN_NS,
                          "settle_cpu_s": cpu_pre + cpu_main, "settle_pre_cpu_s": cpu_pre,
                          "settled_vctrl_v": final["vctrl"]}

    filter_values = (params.r, params.c1, params.c2)
    figures |= transistor_run(folder, corner, vdd, channel, band, final, figures["kvco_rel_per_v"], quick,
                              filter_values)
    settle_edges = math.floor((RUN_NS * 1e-9 - first_settle) / PERIOD) - 1
    comparison = Comparison(channel, band, fit, preset, fit_run,
                            [("settle", "settle.csv", settle_edges), ("transistor", "transistor.csv", TR_CYCLES)],
                            measured=(params, model_figures, model_cpu))
    return figures, comparison


def settled_start(columns, vdd, kvco, final):
    """Initial state, clearing edge, next feedback edge and figures of the main transistor run from
    a pre-run whose last feedback period spans TR_START."""
    edges = crossings(columns["time"], columns["v(fb)"], vdd / 2)
    after = np.flatnonzero(edges > TR_START)
    if after.size == 0 or after[0] == 0 or edges[after[0] - 1] < TR_START - 2 * PERIOD:
        raise SystemExit(f"transistor: the pre-run has no feedback period across {TR_START * 1e9:g} ns")
    edges = edges[:after[0] + 1]
    if edges.size < 4:
        raise SystemExit("transistor: the pre-run has fewer than three feedback periods")
    error = PERIOD / (edges[-1] - edges[-2]) - 1
    # vctrl is still relaxing from the start-up kick there, so the shift aims at where it
    # settles (a geometric fit to its means over the last three feedback periods), not at
    # its mean over the period measured; what relaxation is left after the step then slows
    # the ring, against the correction.
    means = [quadrature.window_mean(columns["time"], columns["v(xcore.vctrl)"], begin, end)
             for begin, end in zip(edges[-4:-1], edges[-3:])]
    if not np.all(np.isfinite(means)) or not np.isfinite(error):
        raise SystemExit("transistor: the pre-run's vctrl or feedback period is not a finite number")
    settles = settled_value(means)
    shift = -error / kvco - (settles - means[-1])
    ics = dict(final) | {"vctrl": final["vctrl"] + shift, "xlf.c1top": final["xlf.c1top"] + shift}
    # With the ring's frequency moved by kvco times the shift from the start, each feedback edge
    # comes at its pre-run time scaled by 1 - kvco * shift, a reference period apart near lock.
    predicted = edges[-1] * (1 - kvco * shift)
    figures = {"tr_free_run_error_ppm": error * 1e6, "tr_vctrl_relax_mv": (settles - means[-1]) * 1e3,
               "tr_vctrl_shift_mv": shift * 1e3}
    return ics, predicted + 300e-12, predicted + PERIOD, figures


def transistor_run(folder, corner, vdd, channel, band, final, kvco, quick=False, filter_values=None):
    """The whole core on transistors, started in lock from the settling run's final state, for
    TR_CYCLES reference cycles after the feedback steps TR_PHASE late."""
    def transistors(clear, first, pump_on, stop_ns, state):
        return core_deck(corner, vdd, channel, band, state["vctrl"], clear, first, pump_on, stop_ns, ics=state)

    if quick:
        # The pre-run (pump off) shows where the whole core's ring runs and how vctrl relaxes
        # after the start-up kick. The main run starts from the same state moved to the core
        # ring's own lock point and with the kick taken out.
        final = dict(final) | {net: BANK_START_V for net in bank_nets()}
        cpu_pre = 0.0
        for pre_ns in TR_QUICK_PRE_NS:
            columns, _, cpu = simulate(folder, "transistor_pre", transistors(TR_QUICK_CLEAR, 1.0, 1.0, pre_ns, final))
            cpu_pre += cpu
            try:
                _, after, start = read_pre_run(columns, vdd, channel, kvco, filter_values)
                break
            except MeasureError as error:
                if pre_ns == TR_QUICK_PRE_NS[-1]:
                    raise SystemExit(f"transistor pre-run: {error}") from None
        ics = final | {"vctrl": final["vctrl"] + start.vctrl_shift, "xlf.c1top": final["xlf.c1top"] + start.c1top_shift}
        clear = TR_QUICK_CLEAR
        fb_next = after - start.advance(after)
        figures = {"tr_pre_ns": pre_ns, "tr_free_run_error_ppm": kvco * (final["vctrl"] - start.lock_vctrl) * 1e6,
                   "tr_kick_mv": start.kick * 1e3, "tr_relax_tau_ns": start.tau * 1e9, "tr_c2_share": start.beta,
                   "tr_vctrl_shift_mv": start.vctrl_shift * 1e3, "tr_c1top_shift_mv": start.c1top_shift * 1e3}
    else:
        # The pre-run (pump off) shows where the whole core's ring runs at the settled vctrl;
        # the main run starts with vctrl and the filter's integral node moved to its own lock point.
        columns, _, cpu_pre = simulate(folder, "transistor_pre", transistors(1.0, 1.0, 1.0, TR_PRE_NS, final))
        ics, clear, fb_next, figures = settled_start(columns, vdd, kvco, final)
    first = fb_next - TR_PHASE
    stop_ns = (first + (TR_CYCLES + 0.5) * PERIOD) * 1e9
    columns, _, cpu_main = simulate(folder, "transistor", transistors(clear, first, first - 1e-9, stop_ns, ics))
    t = columns["time"]
    ref_edges = crossings(t, columns["v(ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges >= first - 100e-12]
    _, tr_times, tr_errors = lock.analyse(t, columns["v(ref)"], columns["v(fb)"], vdd, PERIOD,
                                          start=first - 100e-12)
    save_trace(folder, "transistor", columns, "v(xcore.vctrl)", tr_times, tr_errors)
    fb_edges = crossings(t, columns["v(fb)"], vdd / 2)
    counts = divide_counts(crossings(t, columns["v(ph0)"], vdd / 2), fb_edges[fb_edges >= first - PERIOD])
    if len(counts) < TR_CYCLES:
        raise SystemExit(f"transistor: {len(counts)} feedback cycles counted, {TR_CYCLES} needed")
    vctrl = columns["v(xcore.vctrl)"]
    vctrl_change = np.interp(tr_times[-1], t, vctrl) - np.interp(first, t, vctrl)
    figures |= {
        "tr_cycles": len(counts),
        "tr_count_errors": sum(count != channel for count in counts),
        "tr_initial_phase_error_ps": tr_errors[0] * 1e12,
        "tr_final_phase_error_ps": tr_errors[-1] * 1e12,
        "tr_vctrl_change_mv": vctrl_change * 1e3,
        "tr_correction_ok": int(lock.correction_ok(tr_errors, vctrl_change)),
        "power_mw": lock.power(t, -columns["i(vcore)"], vdd, ref_edges[1], ref_edges[-1]) * 1e3,
    }
    figures |= {f"tr_{name}": value for name, value in
                lock.write_clock(t, columns["v(wck)"], vdd, ref_edges[1], ref_edges[-1]).items()}
    figures |= {"tr_pre_cpu_s": cpu_pre, "tr_cpu_s": cpu_pre + cpu_main}
    return figures


def full_run(folder, corner, vdd, scaffold, after_step_ns):
    channel, band, fit, preset, figures, fit_run = lock_point(folder, corner, vdd)

    def whole(clear, first, pump_on, stop_ns, pre=False):
        return core_deck(corner, vdd, channel, band, preset, clear, first, pump_on, stop_ns, scaffold=scaffold)

    clear, fb_next, cpu_pre = phase_stepped(folder, "loop", vdd, whole, PRE_NS, START)
    first = fb_next - PHASE_STEP
    run_ns = round(first * 1e9 + after_step_ns, 3)
    columns, _, cpu_main = simulate(folder, "loop", whole(clear, first, first - 1e-9, run_ns))
    settled, times, errors = lock.analyse(columns["time"], columns["v(ref)"], columns["v(fb)"], vdd, PERIOD,
                                          -columns["i(vcore)"], start=first - 100e-12)
    save_trace(folder, "loop", columns, "v(xcore.vctrl)", times, errors)

    # count and sign rows from this run
    t = columns["time"]
    fb_edges = crossings(t, columns["v(fb)"], vdd / 2)
    counts = divide_counts(crossings(t, columns["v(ph0)"], vdd / 2), fb_edges[fb_edges >= first - PERIOD])
    if len(times) <= TR_CYCLES or len(counts) < TR_CYCLES:
        raise SystemExit(f"loop: {len(times)} reference edges and {len(counts)} feedback cycles after the step, "
                         f"{TR_CYCLES + 1} and {TR_CYCLES} needed")
    vctrl = columns["v(xcore.vctrl)"]
    vctrl_change = np.interp(times[TR_CYCLES], t, vctrl) - np.interp(first, t, vctrl)
    figures = figures | {
        "tr_cycles": len(counts),
        "tr_count_errors": sum(count != channel for count in counts),
        "tr_correction_ok": int(lock.correction_ok(errors[:TR_CYCLES + 1], vctrl_change)),
    }

    # price of the shortest run that settles and then holds PRICED_CYCLES
    per_ns = cpu_main / run_ns
    extra = settled["held_cycles"] - PRICED_CYCLES
    shortest_ns = run_ns - extra * PERIOD * 1e9 if extra >= 0 else math.nan
    figures = figures | settled | {
        "run_ns": run_ns, "step_ns": first * 1e9, "settle_after_step_ns": settled["settle_ns"] - first * 1e9,
        "pre_cpu_s": cpu_pre, "run_cpu_s": cpu_main, "run_cpu_s_per_ns": per_ns, "full_cpu_s": cpu_pre + cpu_main,
        "priced_run_ns": shortest_ns,
        "priced_cpu_s": figures["fit_cpu_s"] + cpu_pre + per_ns * shortest_ns,
    }
    edges = math.floor((run_ns * 1e-9 - first) / PERIOD) - 1
    return figures, Comparison(channel, band, fit, preset, fit_run, [("full", "loop.csv", edges)])


# Model comparison

TRACE_HEADER = ["time_ns", "phase_error_ps", "vctrl_v", "vctrl_mean_v"]
# rows of a recorded lock-full loop.csv that the compare command asks for (a run gives about 145)
RECORDED_EDGES = 100


class Comparison:
    """What the model needs to replay this bench's runs: the channel, band, fitted ring curve,
    preset vctrl, the fit run (for the divider delay) and each trace with its least edge count."""

    def __init__(self, channel, band, fit, preset, fit_run, traces, measured=None):
        self.channel, self.band, self.fit, self.preset, self.fit_run = channel, band, fit, preset, fit_run
        self.traces = traces
        self.measured = measured  # block_params already run, and its CPU seconds


def block_params(folder, corner, vdd, band, fit, fit_run):
    """Model parameters of the channel's band: this bench's ring fit, and the pump, filter, divider
    delay and PFD overlap measured by the model bench's functions."""
    pump_found = model_bench.measure_pump(folder, vdd)
    vmid = pump_found["vmid_v"]
    filter_found = model_bench.measure_filter(folder, vdd, vmid)
    overlap = model_bench.measure_overlap(folder, vdd)
    delay = model_bench.divider_delay([fit_run], vdd)
    volts, frequency = (tuple(float(value) for value in column) for column in fit)
    model_bench.check_finite([vmid, delay, overlap["overlap_s"], *filter_found.values(), *volts, *frequency,
                              *pump_found["up_a"], *pump_found["dn_a"]])
    # The phase step uses neither the trim step nor the preset's time constant, which this
    # bench does not measure, so they are left NaN and any use of them would show.
    params = loop_model.Params(
        corner=corner, vdd=vdd, f_ref=F_REF, vmid=vmid,
        band_vmid={band: float(np.interp(vmid, volts, frequency))}, curves={band: (volts, frequency)},
        trim_step_deg=math.nan,
        pump_vctrl=tuple(pump_found["vctrl_v"]), pump_up=tuple(pump_found["up_a"]), pump_dn=tuple(pump_found["dn_a"]),
        r=filter_found["r_ohm"], c1=filter_found["c1_f"], c2=filter_found["c2_f"],
        divider_delay=delay, overlap=overlap["overlap_s"], preset_vmid=vmid, preset_tau=math.nan,
    )
    up, down = params.pump(vmid)
    figures = {
        "model_vmid_v": vmid,
        "model_up_ua": up * 1e6,
        "model_dn_ua": down * 1e6,
        "model_r_kohm": params.r / 1e3,
        "model_c1_pf": params.c1 * 1e12,
        "model_c2_pf": params.c2 * 1e12,
        "model_divider_delay_ps": delay * 1e12,
        "model_overlap_ps": params.overlap * 1e12,
    }
    return params, figures


def read_trace(path, edges):
    """Reference edge times and phase errors (s) of a trace written by lock.write_trace.

    The trace must hold at least edges rows, one a reference period with none left out.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != TRACE_HEADER:
        raise MeasureError(f"{path.name} does not begin with the header {','.join(TRACE_HEADER)}")
    try:
        values = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if values.ndim != 2 or values.shape[0] < max(edges, 2) or values.shape[1] != len(TRACE_HEADER):
        raise MeasureError(f"{path.name} holds {len(rows) - 1} reference edges, {max(edges, 2)} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    times, errors = values[:, 0] * 1e-9, values[:, 1] * 1e-12
    if np.any(np.abs(np.diff(times) / PERIOD - 1) > 0.02):
        raise MeasureError(f"{path.name} leaves out a reference edge or is not one a period")
    return times, errors


def model_error(params, channel, band, vctrl, path, edges):
    """The model's phase step from lock at vctrl, started with the trace's own first error and
    run for as many reference edges as the trace has, against the trace (percent of the step)."""
    _, measured = read_trace(path, edges)
    step = float(measured[0])
    modelled = loop_model.phase_step(params, channel, band, vctrl, step, measured.size - 1)
    return loop_model.model_error_pct(modelled, measured, step)


def compare_runs(folder, corner, vdd, comparison):
    before = cpu()
    if comparison.measured is None:
        params, figures = block_params(folder, corner, vdd, comparison.band, comparison.fit, comparison.fit_run)
        measured_cpu = 0.0
    else:
        params, figures, measured_cpu = comparison.measured
        figures = dict(figures)
    errors = {}
    for name, filename, edges in comparison.traces:
        errors[name] = model_error(params, comparison.channel, comparison.band, comparison.preset,
                                   folder / filename, edges)
        figures[f"model_error_{name}_pct"] = errors[name]
    figures["model_error_pct"] = max(errors.values())
    figures["model_cpu_s"] = cpu() - before + measured_cpu
    return figures


def show(figures):
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: not reached in this run")


def compare_command(arguments):
    """A recorded trace against the model at a parameter file, as the bench compares its own runs."""
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop compare",
                                     description="Phase-step error of the loop model against a recorded trace")
    parser.add_argument("params", help="parameter file written by the model bench (model_params.json)")
    parser.add_argument("trace", help="trace of a loop run (loop.csv of make lock-full, or settle.csv)")
    parser.add_argument("--channel", type=int, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, help="lock vctrl of the run (V); the model's lock point when left out")
    parser.add_argument("--edges", type=int, default=RECORDED_EDGES, help="least reference edges the trace must hold")
    options = parser.parse_args(arguments)
    params = loop_model.Params.load(options.params)
    vctrl = options.vctrl
    if vctrl is None:
        vctrl = loop_model.lock_point(params, options.channel, options.band)
    error = model_error(params, options.channel, options.band, vctrl, options.trace, options.edges)
    print(f"vctrl_v = {vctrl:.6g}")
    print(f"model_error_pct = {error:.6g}")


def main():
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    scaffold = os.environ.get("SLIQ_SCAFFOLD", "").split()
    form = os.environ.get("SLIQ_LOOP_FORM", "two-run")
    if form == "full" or scaffold:
        after_step_ns = float(os.environ.get("SLIQ_LOOP_NS", FULL_AFTER_STEP_NS))
        figures, comparison = full_run(folder, corner, vdd, scaffold, after_step_ns)
        print("form: one run, the whole loop" + (", scaffold blocks: " + " ".join(scaffold) if scaffold else
                                                 " on transistors"))
    elif form == "two-run":
        figures, comparison = two_run(folder, corner, vdd)
        print("form: two runs; held_cycles and settle_ns from the settling run (behavioural ring and divider),"
              " tr_* and power_mw from the transistor run")
    else:
        raise SystemExit(f"SLIQ_LOOP_FORM is '{form}'; it must be two-run or full")
    print("mismatch: none, every device at its nominal threshold")
    # The run's figures are out before the comparison, which can still fail the bench.
    show(figures)
    try:
        found = compare_runs(folder, corner, vdd, comparison)
    except (MeasureError, ngspice.SimulationError, loop_model.ModelError) as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("model: phase step from the preset vctrl with each trace's first error, blocks measured here")
    show(found | {"cpu_s": cpu()})


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"]:
        try:
            compare_command(sys.argv[2:])
        except (MeasureError, loop_model.ModelError) as error:
            print(f"compare failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        main()
