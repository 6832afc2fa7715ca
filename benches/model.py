"""Model bench: the loop's block parameters measured on transistors at the corner, and the loop model's figures."""

import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pump, ring
from sliq import model as loop_model
from sliq import ngspice, plant, trim
from sliq.measure import MeasureError, as_trace, crossings

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
PERIOD = 1 / F_REF
CHANNELS = (10, 11, 12, 13)
BANDS = range(16)
CURVE_LEVELS = (0.30, 0.40, 0.50, 0.60, 0.70)
WINDOW_ENDS = (0.30, 0.70)
PUMP_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
TRIM_CODES = (-15, 15)
TRIM_CHANNEL = 13
BANDWIDTH_LIMITS_HZ = (4e6, 16e6)
# The longest calibration of a part that still calibrates: the comparator's offset at its 9 mV
# limit (3.5 sigma), either sign, and every null placed so that one order settles a code inside the
# end of its word's range.
EDGE_OFFSET_MV = 9.0
EDGE_SIDES = {"t180": 1, "c": -1, "t270": -1, "u180": 1, "k": -1}
PARAMS_FILE = "model_params.json"
GENERATED_BY = "benches/model.py (signoff sim signoff/sliq.toml model --corner {corner})"

# Step lengths of the runs at vmid: bands 0 and 15 at half vdd in the ring bench's tuning.csv of
# the .ci/run of 2026-12-22, less 3%, and the bands between with the period linear in the code,
# which puts every band at or below its frequency.
VMID_GUESS_HZ = {"typical": (4.53e9, 1.51e9), "slow": (3.30e9, 0.907e9), "fast": (6.05e9, 2.55e9)}
# The curve runs are sized from the frequency at vmid and these relative gains below and above
# vmid. Against the ring's gain of about 1 /V they put every level at or below its frequency.
GAIN_BELOW_PER_V = 1.4
GAIN_ABOVE_PER_V = 0.5
# Fewer counted periods than the ring bench, for CPU time. The band search resolves one count
# in 64 (1.6%), so two periods at vmid are plenty; the curves keep three for the gain.
VMID_PERIODS = 2
CURVE_PERIODS = 3
# The curves set the loop's gain and lock point, so they run at the whole core's own step in the
# loop bench (STEP_PS there), which reads the ring 0.07% faster than the 5 ps of the runs at vmid.
CURVE_STEP_PS = 3

# filter admittance: 100 kHz to 100 MHz around the zero (1.3 MHz) and the pole (24 MHz)
AC_POINTS_PER_DECADE = 3
AC_START_HZ = 100e3
AC_STOP_HZ = 100e6
FIT_TOLERANCE = 0.03
# A known R, C1 and C2 beside the filter, solved from the same run.
KNOWN_FILTER = (5e3, 20e-12, 1e-12)
KNOWN_TOLERANCE = 0.01

# preset transient
PRESET_EN_AT = 1e-9
PRESET_STOP = 800e-9
# At 0.5 ns the run stopped on a too-small time step in the pump's bias (pgate) at fast with the
# filter's C1 a decade low and doubled wire loads; 0.2 ns runs through and gives the same fit.
PRESET_STEP = 0.2e-9
PRESET_FIT_SPAN = (0.2, 0.95)
PRESET_SETTLED_V = 1e-3  # vctrl moves by less than this over the last tenth of the run

OVERLAP_LEVEL = 0.5

BLOCKS = [
    "xcp up upb dn dnb vctrl ibias pump_en vdd 0 charge_pump",
    "xlf vctrl preset en vmid 0 vdd loop_filter",
    "xbias en ibias vmid vdd 0 bias_gen",
    "* the ring's load on vctrl: the gates of the four stages' tuning devices (ring_cell)",
    *[f"Ntune{stage} 0 vctrl 0 0 nmos_slvt l=40n nfin=32 {pump.junction(32)}" for stage in range(1, 5)],
]


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def switch_levels(vdd, state):
    """Static logic levels on the pump's switch inputs (pump.DC_STATES)."""
    return [f"v{net} {net} 0 {level * vdd:.6g}" for net, level in pump.DC_STATES[state].items()]


def supplies(vdd, pump_on=True, preset=False, enable=None):
    return [
        f"vcore vdd 0 {vdd}",
        f"ven en 0 {enable or vdd}",
        f"vpump pump_en 0 {vdd if pump_on else 0}",
        f"vpreset preset 0 {vdd if preset else 0}",
    ]


# Pump currents and vmid

def pump_deck(name, vdd):
    """DC sweeps of vctrl, held by a source, with the pump's switches set UP, DN or idle; and vmid."""
    low, high = PUMP_LEVELS[0] * vdd, PUMP_LEVELS[-1] * vdd
    step = (PUMP_LEVELS[1] - PUMP_LEVELS[0]) * vdd
    lines = [
        f"* model bench: {name}, pump currents and vmid",
        ngspice.preamble(),
        *supplies(vdd),
        *switch_levels(vdd, "idle"),
        *BLOCKS,
        "vhold vctrl stair 0",
        f"vstair stair 0 {0.5 * vdd:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vmid = v(vmid)",
        "print vmid",
    ]
    for state, levels in pump.DC_STATES.items():
        lines += [*[f"alter v{net} dc={level * vdd:.6g}" for net, level in levels.items()],
                  f"dc vstair {low:.6g} {high + 1e-6:.6g} {step:.6g}",
                  f"wrdata {name}_{state}.txt i(vhold)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(idle, up, down):
    """UP and DN currents from the holding source's current with the switches idle, UP and DN."""
    columns = [np.asarray(column, dtype=float) for column in (idle, up, down)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or columns[0].size == 0:
        raise MeasureError("the pump sweeps differ in length or are empty")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("a pump sweep holds a NaN or an infinity")
    idle, up, down = columns
    up_current, down_current = up - idle, idle - down
    if np.any(up_current <= 0) or np.any(down_current <= 0):
        raise MeasureError("an UP or DN current is not positive")
    return up_current, down_current


def measure_pump(folder, vdd, name="pump_dc"):
    """vmid and the UP and DN currents at each PUMP_LEVELS share of vdd."""
    log = ngspice.run(pump_deck(name, vdd), folder, name)
    printed = ngspice.values(log)
    if "vmid" not in printed or not math.isfinite(printed["vmid"]) or not 0 < printed["vmid"] < vdd:
        raise MeasureError(f"{name}: no vmid between the rails in the operating point")
    sweeps = {}
    for state in pump.DC_STATES:
        path = folder / f"{name}_{state}.txt"
        sweeps[state] = ngspice.waves(path)["i(vhold)"]
        path.unlink()
        if sweeps[state].size != len(PUMP_LEVELS):
            raise MeasureError(f"{name}: the {state} sweep has {sweeps[state].size} points, "
                               f"{len(PUMP_LEVELS)} expected")
    up, down = pump_currents(sweeps["idle"], sweeps["up"], sweeps["down"])
    return {"vmid_v": printed["vmid"], "vctrl_v": [level * vdd for level in PUMP_LEVELS],
            "up_a": up.tolist(), "dn_a": down.tolist()}


# Loop filter

def filter_deck(name, vdd, vmid):
    """Small-signal run of the filter on vctrl with its neighbours (pump idle, bias, ring gates),
    and of KNOWN_FILTER beside it."""
    r, c1, c2 = KNOWN_FILTER
    return "\n".join([
        f"* model bench: {name}, loop filter admittance",
        ngspice.preamble(),
        *supplies(vdd),
        *switch_levels(vdd, "idle"),
        *BLOCKS,
        f"vac vctrl 0 dc {vmid:.6g} ac 1",
        "",
        "* known network, solved as a check of the solver and of the run's signs",
        f"vknown known 0 dc {vmid:.6g} ac 1",
        f"rknown known knownc1 {r:.6g}",
        f"cknown1 knownc1 0 {c1:.6g}",
        f"cknown2 known 0 {c2:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:.6g} {AC_STOP_HZ:.6g}",
        "let hz = real(frequency)",
        "let yre = real(-i(vac))",
        "let yim = imag(-i(vac))",
        "let knownre = real(-i(vknown))",
        "let knownim = imag(-i(vknown))",
        f"wrdata {name}.txt hz yre yim knownre knownim",
        ".endc",
        ".end",
    ]) + "\n"


def filter_values(frequency, admittance):
    """R, C1 and C2 of a series R and C1 beside C2, from its admittance at several frequencies.

    The real part, w^2 R C1^2 / (1 + (w R C1)^2), does not depend on C2, and its inverse is
    R + 1/(w^2 R C1^2), a straight line in 1/w^2. The line is fitted to relative error, so the
    low frequencies do not swamp R. C2 is what the imaginary part leaves beyond the C1 branch.
    """
    f = np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 3:
        raise MeasureError("three frequencies or more are needed, each with its admittance")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))) or np.any(f <= 0):
        raise MeasureError("a frequency or an admittance is not finite, or a frequency is not positive")
    if np.any(y.real <= 0) or np.any(y.imag <= 0):
        raise MeasureError("the admittance is not that of a lossy capacitive network")
    w = 2 * math.pi * f
    weights = y.real
    rows = np.column_stack([1 / w ** 2, np.ones_like(w)]) * weights[:, None]
    # The columns differ by twenty orders of magnitude, so they are scaled before the solve.
    scale = np.linalg.norm(rows, axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.ones_like(w), rcond=None)
    slope, r = solution / scale
    if not (r > 0 and slope > 0):
        raise MeasureError("the admittance gives no positive R and C1")
    c1 = 1 / math.sqrt(slope * r)
    tau = r * c1
    branch = 1j * w * c1 / (1 + 1j * w * tau)
    c2 = float(np.mean((y.imag - branch.imag) / w))
    if not c2 > 0:
        raise MeasureError("the admittance leaves no positive C2")
    fitted = branch + 1j * w * c2
    worst = float(np.max(np.abs(fitted - y) / np.abs(y)))
    if worst > FIT_TOLERANCE:
        raise MeasureError(f"R, C1 and C2 miss the admittance by {100 * worst:.1f}% at one frequency")
    return float(r), float(c1), c2


def measure_filter(folder, vdd, vmid, name="filter_ac"):
    ngspice.run(filter_deck(name, vdd, vmid), folder, name)
    path = folder / f"{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    known = filter_values(waves["hz"], waves["knownre"] + 1j * waves["knownim"])
    if any(abs(found / value - 1) > KNOWN_TOLERANCE for found, value in zip(known, KNOWN_FILTER)):
        raise MeasureError(f"{name}: the known network solves to {known}, not {KNOWN_FILTER}")
    r, c1, c2 = filter_values(waves["hz"], waves["yre"] + 1j * waves["yim"])
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}


# Preset

def preset_deck(name, vdd):
    """en rises with preset high and the pump off; vctrl starts at zero from the filter's pull-down."""
    enable = f"pwl(0 0 {PRESET_EN_AT:.6g} 0 {PRESET_EN_AT + 20e-12:.6g} {vdd})"
    return "\n".join([
        f"* model bench: {name}, vctrl preset to vmid",
        ngspice.preamble(),
        *supplies(vdd, pump_on=False, preset=True, enable=enable),
        *switch_levels(vdd, "idle"),
        *BLOCKS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PRESET_STEP:.6g} {PRESET_STOP:.6g} 0 {PRESET_STEP:.6g}",
        f"wrdata {name}.txt v(vctrl) v(vmid)",
        ".endc",
        ".end",
    ]) + "\n"


def preset_fit(t, v, start):
    """Final level and time constant of vctrl's approach, from a straight line through
    log(1 - rise) over PRESET_FIT_SPAN of the rise after start."""
    t, v = as_trace(t, v)
    if not t[0] <= start < t[-1]:
        raise MeasureError("the preset start lies outside the run")
    final = float(v[-1])
    late = t >= t[0] + 0.9 * (t[-1] - t[0])
    if float(np.max(v[late]) - np.min(v[late])) > PRESET_SETTLED_V:
        raise MeasureError("vctrl has not settled by the end of the preset run")
    first = float(np.interp(start, t, v))
    if not final - first > 0:
        raise MeasureError("vctrl does not rise towards vmid")
    rise = (v - first) / (final - first)
    low, high = PRESET_FIT_SPAN
    chosen = (t >= start) & (rise >= low) & (rise <= high)
    if np.count_nonzero(chosen) < 5:
        raise MeasureError("fewer than five samples of the rise to fit")
    slope, _ = np.polyfit(t[chosen] - start, np.log(1 - rise[chosen]), 1)
    if not slope < 0:
        raise MeasureError("vctrl's approach to vmid gives no time constant")
    return final, float(-1 / slope)


def measure_preset(folder, vdd, name="preset"):
    ngspice.run(preset_deck(name, vdd), folder, name)
    path = folder / f"{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    vmid, tau = preset_fit(waves["time"], waves["v(vctrl)"], PRESET_EN_AT)
    return {"vmid_v": vmid, "tau_s": tau}


# PFD reset overlap

def both_on(t, up, dn, level, start, stop):
    """Time in [start, stop] with UP and DN both above level, each pulsing once."""
    pulses = []
    for v in (up, dn):
        inside = (t >= start) & (t <= stop)
        rises = crossings(t[inside], v[inside], level)
        falls = crossings(t[inside], v[inside], level, rising=False)
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise MeasureError("a cycle without exactly one UP or DN pulse")
        pulses.append((rises[0], falls[0]))
    overlap = min(pulses[0][1], pulses[1][1]) - max(pulses[0][0], pulses[1][0])
    if not overlap > 0:
        raise MeasureError("UP and DN are never on together")
    return float(overlap)


def measure_overlap(folder, vdd, name="overlap"):
    """The pump bench's PFD deck, reference and feedback edges together: UP and DN both on."""
    pre = pump.pre_run(folder, vdd, None)
    plan = pump.Plan(OVERLAP_LEVEL, (0,), pre["fb_phase"], pre["ref_delay"], vdd)
    waves, _, _ = pump.simulate(folder, name, lambda step: pump.deck(name, vdd, plan, step))
    t = waves["time"]
    chosen, starts = plan.windows()
    ref = crossings(t, waves["v(ref)"], vdd / 2)
    fb = crossings(t, waves["v(fb)"], vdd / 2)
    overlaps = []
    for index, start in zip(chosen, starts):
        edge = plan.fb_edges[index]
        near_ref = ref[np.abs(ref - edge) < PERIOD / 4]
        near_fb = fb[np.abs(fb - edge) < PERIOD / 4]
        if near_ref.size != 1 or near_fb.size != 1 or abs(near_fb[0] - near_ref[0]) > pump.ALIGN_TOLERANCE:
            raise MeasureError(f"{name}: the reference and feedback edges are not together")
        overlaps.append(both_on(t, waves["v(up)"], waves["v(dn)"], vdd / 2, start, start + PERIOD))
    return {"overlap_s": float(np.mean(overlaps))}


# Divider delay

def divider_delays(t, clock, out, level, start):
    """Delay from each rising out edge after start back to the clock's last rising edge before it.

    Each delay must lie inside the clock period that holds it.
    """
    clock_edges = crossings(t, clock, level)
    out_edges = crossings(t, out, level)
    delays = []
    for edge in out_edges[out_edges >= start]:
        before = clock_edges[clock_edges < edge]
        if before.size < 2:
            raise MeasureError("an output edge with fewer than two clock edges before it")
        delay = edge - before[-1]
        if not delay < before[-1] - before[-2]:
            raise MeasureError("an output edge lies more than a clock period after the clock")
        delays.append(float(delay))
    return delays


def divider_delay(runs, vdd):
    """Mean ph0-to-fb delay over the fb edges of ring runs that kept v(fb), inside their level windows."""
    delays = []
    for run in runs:
        delays += divider_delays(run.kept["time"], run.kept["v(ph0)"], run.kept["v(fb)"], vdd / 2,
                                 run.windows[0][0] + ring.SETTLE)
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} fb edges in the ring runs, two needed for the divider delay")
    return float(np.mean(delays))


# Ring

def attempt(folder, vdd, job):
    """A ring run; a step too short for its periods gets one rerun with longer steps."""
    run, lengths = job
    try:
        return run.simulate(folder, vdd, lengths)
    except MeasureError as error:
        print(f"{error}; rerunning {run.name} with longer steps", file=sys.stderr)
        return run.simulate(folder, vdd, [length * ring.RETRY_STRETCH for length in lengths])


def pool(folder, vdd, jobs):
    with ThreadPoolExecutor(ring.WORKERS) as workers:
        return list(workers.map(lambda job: attempt(folder, vdd, job), jobs))


def between_bands(first, last):
    """Frequency guesses for every band from bands 0 and 15, with the period linear in the code."""
    return {band: 1 / ((1 - band / 15) / first + (band / 15) / last) for band in BANDS}


def curve_guess(at_vmid, vmid, volts):
    return [at_vmid * (1 + (GAIN_BELOW_PER_V if volt < vmid else GAIN_ABOVE_PER_V) * (volt - vmid)) for volt in volts]


def halves(groups, weight):
    """Two lists of the groups with near-equal total weight, heaviest placed first."""
    split, totals = ([], []), [0.0, 0.0]
    for group in sorted(groups, key=weight, reverse=True):
        lighter = totals.index(min(totals))
        split[lighter].append(group)
        totals[lighter] += weight(group)
    return [part for part in split if part]


def merged_run(name, steps, guesses, periods, extra=(), max_step_ps=None):
    """One ring run through steps of (band, trim code, vctrl share), each sized for its guessed frequency.

    The band banks start where they settle, as in the whole core.
    """
    bands, codes, levels = (list(column) for column in zip(*steps))
    step = ring.step_for(guesses) if max_step_ps is None else max_step_ps
    run = ring.Run(name, bands, codes, levels, periods, max_step_ps=step, extra=extra, bank_start=ring.BANK_START_V)
    return run, ring.lengths_for(guesses, periods)


def channel_bands(band_vmid_hz, channels=CHANNELS):
    """For each channel, the band whose frequency at vmid is nearest N times the reference."""
    if set(band_vmid_hz) != set(BANDS):
        raise MeasureError("every band needs its frequency at vmid")
    return {channel: min(BANDS, key=lambda band: abs(band_vmid_hz[band] - channel * F_REF)) for channel in channels}


def measure_ring(folder, vdd, vmid, corner):
    """Every band at vmid, each channel's band over the window (keeping fb for the divider delay),
    and the trim step on channel 13's band.

    A run starts the ring once and then steps through several bands, codes and levels, since
    the start takes 0.8 ns of every run. Bands below 2 GHz run at the ring bench's coarse step.
    """
    if len(TRIM_CODES) != ring.WORKERS:
        raise MeasureError("one trim code a curve run is needed")
    if corner not in VMID_GUESS_HZ:
        raise MeasureError(f"no step-length guesses for corner {corner}")
    share = vmid / vdd
    guesses = between_bands(*VMID_GUESS_HZ[corner])

    before = cpu()
    jobs = []
    for coarse in (False, True):
        chosen = [band for band in BANDS if (guesses[band] < ring.COARSE_BELOW) == coarse]
        for index, part in enumerate(halves(chosen, lambda band: 1 / guesses[band])):
            part = sorted(part)
            jobs.append(merged_run(f"vmid{'_coarse' if coarse else ''}{index}", [(band, 0, share) for band in part],
                                   [guesses[band] for band in part], VMID_PERIODS))
    at_vmid = {}
    for run in pool(folder, vdd, jobs):
        at_vmid |= dict(zip(run.band, run.frequency))
    vmid_cpu = cpu() - before

    before = cpu()
    bands = channel_bands(at_vmid)
    trim_band = bands[TRIM_CHANNEL]
    volts = [level * vdd for level in CURVE_LEVELS]
    guess = {band: curve_guess(at_vmid[band], vmid, volts) for band in set(bands.values())}
    # Each run starts with one trim code on channel 13's band, since the spacing takes longer
    # than the settling time to follow a change of code (0-to-90 spacing 1.5 degrees off in
    # the first window after it, typical). The bands then alternate rising and falling through
    # the window, so vctrl never jumps across it.
    parts = halves(sorted(guess), lambda band: sum(1 / f for f in guess[band]))
    if len(parts) < len(TRIM_CODES):
        parts.append([])
    jobs = []
    for index, (code, part) in enumerate(zip(TRIM_CODES, parts)):
        steps, frequencies = [(trim_band, code, share)], [at_vmid[trim_band]]
        ordered = sorted(part, key=lambda band: band != trim_band)
        # The ring's frequency follows the code's return to 0 more slowly than a step of band
        # or vctrl, so the first curve point is read twice and the second reading is kept.
        if ordered:
            steps.append((ordered[0], 0, CURVE_LEVELS[0]))
            frequencies.append(guess[ordered[0]][0])
        for order, band in enumerate(ordered):
            shares = CURVE_LEVELS if order % 2 == 0 else CURVE_LEVELS[::-1]
            steps += [(band, 0, level) for level in shares]
            frequencies += guess[band] if order % 2 == 0 else guess[band][::-1]
        jobs.append(merged_run(f"curve{index}", steps, frequencies, CURVE_PERIODS, extra=("v(ph0)", "v(fb)"),
                               max_step_ps=CURVE_STEP_PS))
    runs = pool(folder, vdd, jobs)

    found, spacing = {}, {}
    for run in runs:
        for band, code, level, frequency, degrees in zip(run.band, run.code, run.levels, run.frequency, run.spacing):
            if code:
                spacing[code] = degrees
            else:
                found[(band, level)] = frequency
    curves = {band: {"vctrl_v": volts, "frequency_hz": [found[(band, level)] for level in CURVE_LEVELS]}
              for band in sorted(guess)}
    return {
        "band_vmid_hz": at_vmid,
        "channel_bands": bands,
        "curves": curves,
        "trim_step_deg": (spacing[TRIM_CODES[1]] - spacing[TRIM_CODES[0]]) / (TRIM_CODES[1] - TRIM_CODES[0]),
        "delay_s": divider_delay(runs, vdd),
        "vmid_cpu_s": vmid_cpu,
        "curve_cpu_s": cpu() - before,
    }


# Parameter file

def check_finite(tree, where="parameters"):
    """Raises on any value in a nested dict or list that is not a finite number (strings pass)."""
    if isinstance(tree, dict):
        for key, value in tree.items():
            check_finite(value, f"{where}.{key}")
    elif isinstance(tree, (list, tuple)):
        if not tree:
            raise MeasureError(f"{where} is empty")
        for index, value in enumerate(tree):
            check_finite(value, f"{where}[{index}]")
    elif isinstance(tree, str):
        return
    elif isinstance(tree, bool) or not isinstance(tree, (int, float)) or not math.isfinite(tree):
        raise MeasureError(f"{where} is not a finite number: {tree!r}")


def parameters(corner, vdd, ring_found, pump_found, filter_found, overlap, preset):
    found = {
        "generated_by": GENERATED_BY.format(corner=corner),
        "corner": corner,
        "vdd": vdd,
        "f_ref_hz": F_REF,
        "ring": {
            "vmid_v": pump_found["vmid_v"],
            "band_vmid_hz": {str(band): float(f) for band, f in sorted(ring_found["band_vmid_hz"].items())},
            "curves": {str(band): {"vctrl_v": [float(v) for v in curve["vctrl_v"]],
                                   "frequency_hz": [float(f) for f in curve["frequency_hz"]]}
                       for band, curve in sorted(ring_found["curves"].items())},
            "trim_step_deg": ring_found["trim_step_deg"],
        },
        "pump": {key: pump_found[key] for key in ("vctrl_v", "up_a", "dn_a")},
        "filter": filter_found,
        "divider": {"delay_s": ring_found["delay_s"]},
        "pfd": overlap,
        "preset": preset,
    }
    check_finite(found)
    return found


# Model figures

def nearest_limit(values, low, high):
    """The key of values whose value lies nearest to low or high (or furthest past one)."""
    if not values:
        raise MeasureError("no values to choose from")
    return min(values, key=lambda key: min(values[key] - low, high - values[key]))


def model_figures(params_path, vdd, bands):
    """Cold start, lock point and sampled loop of every channel, and the loop at the window ends."""
    params = loop_model.Params.load(params_path)
    figures = {}
    for channel in CHANNELS:
        start = plant.cold_start(params, channel)
        if not start.locked or start.band_fail or not math.isfinite(start.lock_time_s):
            raise MeasureError(f"channel {channel}: the model does not lock from a cold start")
        vctrl = loop_model.lock_point(params, channel, start.band)
        loop = loop_model.linear_loop(params, channel, start.band, vctrl)
        figures |= calibration_figures(params, channel)
        figures |= {
            f"lock_time_us_n{channel}": start.lock_time_s * 1e6,
            f"band_n{channel}": start.band,
            f"retried_n{channel}": int(start.retried),
            f"vctrl_lock_n{channel}": vctrl,
            f"vctrl_at_lock_n{channel}": start.vctrl_at_lock,
            f"bandwidth_mhz_n{channel}": loop.bandwidth_hz() / 1e6,
            f"phase_margin_deg_n{channel}": loop.phase_margin_deg(),
            f"crossover_mhz_n{channel}": loop.crossover_hz() / 1e6,
        }
        for level in WINDOW_ENDS:
            edge = loop_model.linear_loop(params, channel, bands[channel], level * vdd)
            tag = f"n{channel}_w{round(100 * level)}"
            figures[f"bandwidth_mhz_{tag}"] = edge.bandwidth_hz() / 1e6
            figures[f"phase_margin_deg_{tag}"] = edge.phase_margin_deg()
    longest = {f"calibration_us_{tag}": max(figures[f"calibration_us_{tag}_n{channel}"] for channel in CHANNELS)
               for tag in ("zero", "edge")}
    return summary(figures) | longest | figures


def edge_nulls(offset_mv):
    nulls = {}
    for loop in trim.LOOPS:
        reach = min(-loop.lowest, loop.highest) - abs(offset_mv) / plant.GAINS_MV[loop.name] - 1
        nulls[loop.word] = EDGE_SIDES[loop.word] * reach
    return nulls


def calibration_figures(params, channel):
    """Cold start to TRIM_DONE with every null at 0 and no offset, and the longest over the two
    signs of the offset with the nulls at the edge (edge_nulls)."""
    parts = {"zero": [{}]}
    parts["edge"] = [{"nulls": edge_nulls(EDGE_OFFSET_MV), "comparator_offset_mv": sign * EDGE_OFFSET_MV}
                     for sign in (1, -1)]
    figures = {}
    for tag, hook_sets in parts.items():
        times = []
        for hooks in hook_sets:
            start = plant.cold_start(params, channel, plant.TRIM_CYCLE_LIMIT, trimmed=True, **hooks)
            if not start.locked or not math.isfinite(start.trim_time_s):
                raise MeasureError(f"channel {channel}: the model does not reach TRIM_DONE from a cold start ({tag})")
            if start.trim_saturated:
                raise MeasureError(f"channel {channel}: a trim loop saturated on the {tag} part")
            times.append(start.trim_time_s)
        figures[f"calibration_us_{tag}_n{channel}"] = max(times) * 1e6
    return figures


def summary(figures, channels=CHANNELS):
    """The rows' figures: the slowest lock, the bandwidth nearest a limit and the lowest margin."""
    bandwidths = {channel: figures[f"bandwidth_mhz_n{channel}"] for channel in channels}
    worst = nearest_limit(bandwidths, *(limit / 1e6 for limit in BANDWIDTH_LIMITS_HZ))
    return {
        "lock_time_us": max(figures[f"lock_time_us_n{channel}"] for channel in channels),
        "bandwidth_mhz": bandwidths[worst],
        "bandwidth_channel": worst,
        "phase_margin_deg": min(figures[f"phase_margin_deg_n{channel}"] for channel in channels),
    }


def main():
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    before = cpu()
    pump_found = measure_pump(folder, vdd)
    vmid = pump_found["vmid_v"]
    figures["pump_cpu_s"] = cpu() - before

    ring_found = measure_ring(folder, vdd, vmid, corner)
    figures |= {"ring_vmid_cpu_s": ring_found["vmid_cpu_s"], "ring_curve_cpu_s": ring_found["curve_cpu_s"]}

    before = cpu()
    with ThreadPoolExecutor(ring.WORKERS) as workers:
        overlap = workers.submit(measure_overlap, folder, vdd)
        filter_found = workers.submit(measure_filter, folder, vdd, vmid)
        preset = workers.submit(measure_preset, folder, vdd)
        overlap, filter_found, preset = overlap.result(), filter_found.result(), preset.result()
    figures["block_cpu_s"] = cpu() - before

    params = parameters(corner, vdd, ring_found, pump_found, filter_found, overlap, preset)
    path = folder / PARAMS_FILE
    path.write_text(json.dumps(params, indent=2) + "\n")

    middle = PUMP_LEVELS.index(0.5)
    figures |= {
        "vmid_v": vmid,
        "preset_vmid_v": preset["vmid_v"],
        "preset_tau_ns": preset["tau_s"] * 1e9,
        "up_ua_50": pump_found["up_a"][middle] * 1e6,
        "dn_ua_50": pump_found["dn_a"][middle] * 1e6,
        "filter_r_kohm": filter_found["r_ohm"] / 1e3,
        "filter_c1_pf": filter_found["c1_f"] * 1e12,
        "filter_c2_pf": filter_found["c2_f"] * 1e12,
        "divider_delay_ps": ring_found["delay_s"] * 1e12,
        "overlap_ps": overlap["overlap_s"] * 1e12,
        "trim_step_deg": ring_found["trim_step_deg"],
    }
    figures |= {f"f_vmid_ghz_b{band}": f / 1e9 for band, f in sorted(ring_found["band_vmid_hz"].items())}
    figures |= {f"curve_band_n{channel}": band for channel, band in ring_found["channel_bands"].items()}

    show(figures)

    before = own_cpu()
    found = model_figures(path, vdd, ring_found["channel_bands"])
    show(found | {"model_cpu_s": own_cpu() - before, "cpu_s": cpu() + own_cpu()})


def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasureError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
