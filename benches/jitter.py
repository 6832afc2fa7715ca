"""Jitter bench: integrated jitter of the write clock at typical, estimated from the ring's impulse
sensitivity, device noise from .noise at frozen instants, and the loop model."""

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model as model_bench
from benches.model import cpu, own_cpu, show
from benches import pump as pump_bench
from benches import ring
from sliq import jitter, ngspice, tuning
from sliq import model as loop_model
from sliq.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1 / F_REF
BAND_HZ = (10e3, 125e6)
ANALYSIS_POINTS_PER_DECADE = 60
WORKERS = 2

# One channel is run, for CPU time. Channel 13 locks lowest in the window at typical (0.32 V),
# where the ring's tail is most starved, it runs fastest on the least band capacitance, and its
# gain at lock (about 1.05 /V) is as high as any channel's, which sets how the filter resistor's
# noise reaches the ring. Its band is the ring bench's lock band.
CHANNEL_BAND = {"typical": (13, 3)}
FIT_LEVELS = (0.40, 0.45, 0.50)
FIT_PERIODS = 3
FIT_GAIN_PER_V = 0.8  # sizes the fit's steps only
FREQUENCY_TOLERANCE = 0.01

# Kicks: a triangle of current into p0, 2 ps at its base. Kick k comes 1 + 13/30 k periods after
# the first, so the 30 kicks land at 30 phases 1/30 apart (13 and 30 share no factor). An
# amplitude upset decays about tenfold a period here, and the offset is read over the last whole
# period before the next kick, which opens 0.43 of a period after the kick. Kicks 8 and 27, 0.23
# of a period apart in phase and both on strong parts of the ISF, are repeated at twice the charge
# two whole periods later, on their own phase, for the linearity check. With 1 + 17/30 (and kicks
# 3 and 22 repeated, on the same phases) the runs were 8% longer, and the ISF's rms read 1.7% and
# its peak 4.7% higher (typical, 2026-12-24).
KICKS = 30
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 1e-12
SPACING_PERIODS = 1 + 13 / KICKS
REPEATED = (8, 27)
REPEAT_PERIODS = 2
MAX_PHASE_GAP = 0.25
LINEARITY_TOLERANCE = 0.1
FIRST_KICK = 0.05e-9  # after the ring bench's level window opens; the period has settled by then
# The tolerances stay at ngspice's defaults: reltol 1e-4 moved no kick's shift by more than
# 0.0002 ps (hand runs of these decks, 2026-12-23) for 30% more CPU time.
STEPS_A_CYCLE = 200
# The kick-free run keeps every frozen net over its last stretch, which holds a feedback edge.
SNAPSHOT = 4.2e-9

NOISE_INSTANTS = 16
# Every frozen instant's operating point starts from nothing, and direct Newton fails on the
# floating inner nodes of off devices. Source stepping reaches it in a third of the iterations of
# gmin stepping on the ring's deck and seven eighths on the whole core's, and the noise densities
# agree to 3e-5 (typical, 2026-12-24).
OP_OPTIONS = ".options gminsteps=0"
RING_NOISE_SWEEP = "dec 2 1e4 1e10"
EDGE_NOISE_SWEEP = "dec 2 1e4 1e12"
CAPACITANCE_AT_HZ = 1e11
STAGE_DELAY_LIMIT = 60e-12

# Subcircuits whose inner nets stay free at a frozen instant: the ring's own (tail, headers,
# band bank), so their noise reaches the held ring nodes, and the outside loads' outputs.
FREE_CELLS = ("ring_vco", "inverter_load")

# Switching paths, each node with the direction of its edge. A phase output rises through its
# buffer's rise path (d, its replica rr and dr) and output stage (y, yb). A write-clock rising edge
# comes from ph90 through the true NAND or from ph270 through the complement NAND, then
# out_buffer's two trim nodes; the feedback edge from ph0 through the first divider cell's modulus
# stage.
TAP_RISE = [("b", 1), ("d", -1), ("rr", 1), ("dr", -1), ("y", 1), ("yb", -1)]
OUT_RISE = [("xout.fall_trim", -1), ("xout.rise_trim", 1), ("xout.drive", -1), ("xout.wck_split", 1),
            ("xout.wck_mid", -1), ("wck", 1)]
WCK_PATHS = {
    "ph90": [*((f"xtap90.{net}", edge) for net, edge in TAP_RISE), ("ph90", 1), ("xdoubler.nand_true", -1),
             ("double", 1), *OUT_RISE],
    "ph270": [*((f"xtap270.{net}", edge) for net, edge in TAP_RISE), ("ph270", 1), ("xdoubler.nand_comp", -1),
              ("double", 1), *OUT_RISE],
}
FB_PATH = [*((f"xtap0.{net}", edge) for net, edge in TAP_RISE), ("ph0", 1), ("xdivider.xcell1.mb", -1), ("fb", 1)]
# pump switches as in the reset overlap of a locked cycle: UP and DN both steered to vctrl
BOTH_ON = {"up": 1, "upb": 0, "dn": 1, "dnb": 0}
BOLTZMANN = 1.380649e-23

# The time-domain check of the ring's white noise (make jitter-td): its measured over predicted
# timing walk a cycle, the part of the period jitter that builds up, and the standard error from
# its count of periods. Outside twice that error of 1, the ring's white density is scaled by the
# ratio's square.
TD_RATIO = (1.040, 0.120)
TD_ORIGIN = "make jitter-td, typical, 2026-12-23, schematic, doubled wire loads"

ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so these "
            "figures come from the ring's impulse sensitivity (charge kicks in a transient), device noise from "
            ".noise at frozen instants (BSIM-CMG default noise parameters) and the loop model; no noiseless "
            "run's jitter is given as random jitter")


# Lock point

def fit(folder, vdd, channel, band):
    """The ring bench's deck on the band at FIT_LEVELS: the curve and the lock vctrl on it."""
    target = channel * F_REF
    volts = [level * vdd for level in FIT_LEVELS]
    middle = FIT_LEVELS[len(FIT_LEVELS) // 2] * vdd
    guesses = [target * (1 + FIT_GAIN_PER_V * (volt - middle)) for volt in volts]
    run = ring.Run("fit", band, 0, list(FIT_LEVELS), FIT_PERIODS, bank_start=ring.BANK_START_V)
    try:
        run.simulate(folder, vdd, ring.lengths_for(guesses, FIT_PERIODS))
    except MeasureError:
        run.simulate(folder, vdd, [2 * length for length in ring.lengths_for(guesses, FIT_PERIODS)])
    if not run.frequency[0] < target < run.frequency[-1]:
        raise MeasureError(f"band {band} runs {run.frequency[0] / 1e9:.4f} to {run.frequency[-1] / 1e9:.4f} GHz "
                           f"over the fit, which misses channel {channel}; CHANNEL_BAND needs the ring bench's "
                           "lock band")
    vctrl = tuning.vctrl_at(volts, run.frequency, target)
    return volts, list(run.frequency), vctrl


def loop_params(corner, vdd, band, volts, frequency, delay, pump_found, filter_found, overlap):
    """Model parameters of the channel's band from this bench's own block runs."""
    vmid = pump_found["vmid_v"]
    model_bench.check_finite([vmid, delay, overlap["overlap_s"], *filter_found.values(), *volts, *frequency,
                              *pump_found["up_a"], *pump_found["dn_a"]])
    # The linear loop uses neither the trim step nor the preset, which are left NaN.
    return loop_model.Params(
        corner=corner, vdd=vdd, f_ref=F_REF, vmid=vmid,
        band_vmid={band: float(np.interp(vmid, volts, frequency))}, curves={band: (tuple(volts), tuple(frequency))},
        trim_step_deg=math.nan,
        pump_vctrl=tuple(pump_found["vctrl_v"]), pump_up=tuple(pump_found["up_a"]), pump_dn=tuple(pump_found["dn_a"]),
        r=filter_found["r_ohm"], c1=filter_found["c1_f"], c2=filter_found["c2_f"],
        divider_delay=delay, overlap=overlap["overlap_s"], preset_vmid=vmid, preset_tau=math.nan,
    )


def blocks(folder, vdd):
    pump_found = model_bench.measure_pump(folder, vdd, name="jitter_pump_dc")
    filter_found = model_bench.measure_filter(folder, vdd, pump_found["vmid_v"], name="jitter_filter_ac")
    overlap = model_bench.measure_overlap(folder, vdd, name="jitter_overlap")
    return pump_found, filter_found, overlap


# Netlist of the ring bench's deck at one instant

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def held_nets(netlist):
    """Nets that a frozen instant holds: every net between instances that no source drives, and
    the inner nets of every instance but the ring's and the outside loads'."""
    driven, nets = {"0"}, []

    def add(net):
        if net.lower() not in driven and net not in nets:
            nets.append(net)

    def inner(prefix, cell):
        found = ngspice.subckt_nets(ROOT / "spice" / f"{cell}.sp")
        if cell not in found:
            raise MeasureError(f"spice/{cell}.sp has no subcircuit {cell}")
        _, internal, children = found[cell]
        for net in internal:
            add(f"{prefix}.{net}")
        for child, child_cell in children:
            inner(f"{prefix}.{child}", child_cell)

    lines = joined_lines(netlist)
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "v":
            driven.add(tokens[1].lower())
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        cell = plain[-1].lower()
        for net in plain[:-1]:
            add(net.lower())
        if cell not in FREE_CELLS:
            inner(tokens[0].lower(), cell)
    return nets


def frozen_netlist(vdd, band, share):
    """The ring bench's deck at vctrl = share of vdd with its supplies and enable at their final
    values, and no analysis."""
    text, _ = ring.deck("frozen", vdd, band, 0, [share], [1e-9], bank_start=ring.BANK_START_V)
    netlist = text.split("\n.options method=trap")[0]
    netlist, count = re.subn(r"^(v(?:ring|tap|rest|load|en) \S+ 0) pwl\(0 0 \S+ (\S+)\)$", r"\1 \2", netlist,
                             flags=re.M)
    if count != 5:
        raise MeasureError(f"{count} supplies and enables found in the ring bench's deck, 5 expected")
    return netlist


# Impulse sensitivity

def kick_source(kicks, charges):
    points = ["0 0"]
    for time, charge in zip(kicks, charges):
        peak = charge / KICK_HALF_WIDTH
        points += [f"{time:.6e} 0", f"{time + KICK_HALF_WIDTH:.6e} {peak:.6e}", f"{time + 2 * KICK_HALF_WIDTH:.6e} 0"]
    return "ikick 0 p0 pwl(" + " ".join(points) + ")"


def isf_deck(name, vdd, band, share, length, step_ps, kicks, charges, snapshot=()):
    """The ring bench's deck with kicks into p0, and for the kick-free run the snapshot nets over
    its last SNAPSHOT, written to NAME_snapshot.txt."""
    text, windows = ring.deck(name, vdd, band, 0, [share], [length], max_step_ps=step_ps, extra=("v(fb)",),
                              bank_start=ring.BANK_START_V)
    saves = [".save " + " ".join(f"v({net})" for net in snapshot[index:index + 8])
             for index in range(0, len(snapshot), 8)]
    text = text.replace(".options method=trap", "\n".join([kick_source(kicks, charges), *saves,
                                                           ".options method=trap"]), 1)
    if snapshot:
        stop = windows[0][1]
        lines = [
            "let snap_n = length(time)",
            f"let snap_lo = snap_n - mean(time ge {stop - SNAPSHOT:.6e}) * snap_n",
            "let snap_hi = snap_n - 1",
            "let snap_time = time[snap_lo,snap_hi]",
            *[f"let snap{index} = v({net})[snap_lo,snap_hi]" for index, net in enumerate(snapshot)],
            "setplot new",
            "let time = tran1.snap_time",
            *[f"let snap{index} = tran1.snap{index}" for index in range(len(snapshot))],
            "setscale time",
            "wrdata " + f"{name}_snapshot.txt " + " ".join(f"snap{index}" for index in range(len(snapshot))),
        ]
        text = text.replace(".endc", "\n".join(lines) + "\n.endc", 1)
    if text.count("ikick") != 1:
        raise MeasureError("the kick source did not go into the ring bench's deck")
    return text, windows


def tap_edges(waves, vdd):
    t = waves["time"]
    return [crossings(t, waves[f"v(p{tap})"], vdd / 2, rising) for tap in ring.TAPS for rising in (True, False)]


def isf_runs(folder, vdd, band, share, period, snapshot):
    """The kicked and kick-free runs side by side; returns both runs' waveforms, the kick times
    and charges, and the kick-free run's snapshot."""
    step_ps = math.floor(period / STEPS_A_CYCLE * 1e15) / 1e3
    kicks, charges, pairs = kick_schedule(ring.START + FIRST_KICK, period)
    # Kick times are rounded to 1 fs, so a window closes at the nearest next kick as scheduled.
    spacing = float(np.min(np.diff(kicks)))
    length = kicks[-1] + spacing + 0.1e-9 - ring.START

    def one(name, amount, kept):
        text, _ = isf_deck(name, vdd, band, share, length, step_ps, kicks, amount, kept)
        ngspice.run(text, folder, name)
        path = folder / f"{name}.txt"
        waves = ngspice.waves(path)
        path.unlink()
        return waves

    with ThreadPoolExecutor(WORKERS) as workers:
        kicked = workers.submit(one, "isf_kicked", charges, ())
        quiet = workers.submit(one, "isf_quiet", [0.0] * len(charges), snapshot)
        kicked, quiet = kicked.result(), quiet.result()
    path = folder / "isf_quiet_snapshot.txt"
    columns = ngspice.waves(path)
    path.unlink()
    frozen = {"time": columns["time"]}
    for index, net in enumerate(snapshot):
        if f"snap{index}" not in columns:
            raise MeasureError(f"the kick-free run's snapshot has no {net}")
        frozen[net] = columns[f"snap{index}"]
    return kicked, quiet, np.array(kicks), np.array(charges), pairs, step_ps, spacing, frozen


def kick_schedule(first, period):
    """Kick times and charges, and (kick, repeat) index pairs of the repeated kicks."""
    kicks, charges, pairs, now = [], [], [], first
    for index in range(KICKS):
        kicks.append(round(now, 15))
        charges.append(KICK_CHARGE)
        if index in REPEATED:
            pairs.append((len(kicks) - 1, len(kicks)))
            now += REPEAT_PERIODS * period
            kicks.append(round(now, 15))
            charges.append(2 * KICK_CHARGE)
        now += SPACING_PERIODS * period
    return kicks, charges, pairs


def timing_noise(edges, start, stop):
    """rms residual of edge times about a quadratic in the edge count (the run's slow settling taken
    out), worst over the lists of edges."""
    worst = 0.0
    for times in edges:
        inside = times[(times >= start) & (times <= stop)]
        if inside.size < 6:
            raise MeasureError("too few kick-free edges to read the run's timing noise")
        count = np.arange(inside.size)
        residual = inside - np.polyval(np.polyfit(count, inside, 2), count)
        worst = max(worst, float(np.std(residual)))
    return worst


# Frozen-instant noise

def noise_columns(path):
    """frequency, total density and the flicker density of each device, from a noise wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        columns = ngspice.waves(path)
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds no usable noise columns")
    if "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise MeasureError(f"{path.name} has no total noise")
    flicker = {name[len("onoise_"):-len("_1overf")]: columns[name]
               for name in names if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise MeasureError(f"{path.name} has no flicker noise of any device")
    path.unlink()
    return columns[names[0]], columns["onoise_spectrum"], columns["inoise_spectrum"], flicker


def hold_sources(nets, values, measured=()):
    lines = []
    for index, net in enumerate(nets):
        lines.append(f"vhold{index} {net} 0 dc {values[net]:.6g} ac 0")
        if net in measured:
            lines.append(f"hsense{index} sense{index} 0 vhold{index} 1")
    return lines


def alter(nets, values):
    return [f"alter vhold{index} dc = {values[net]:.6g}" for index, net in enumerate(nets)]


def noise_at(index, sweep, name):
    """A noise run with node index's holding source as both the sensed current and the input."""
    return [f"alter @vhold{index}[acmag] = 1", f"noise v(sense{index}) vhold{index} {sweep} 1", "setplot noise1",
            f"wrdata {name}.txt all", "destroy all", f"alter @vhold{index}[acmag] = 0"]


def ring_noise(folder, vdd, band, share, frozen_values):
    """Short-circuit noise current into p0 at each instant, the eight ring nodes held there."""
    nets = [f"p{tap}" for tap in ring.TAPS]
    lines = [
        "* jitter bench: noise current into p0 at frozen instants of the ring",
        ngspice.preamble(),
        f".include {ROOT / 'spice' / 'ring_vco.sp'}",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        *[f"v{net} {net} 0 {vdd * bit}" for net, bit in ring.controls_for(band, 0).items() if not net.startswith("n")],
        f"vctrl vctrl_source 0 {share * vdd:.6g}",
        "rctrl vctrl_source vctrl 1k",
        "Xring vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4",
        "+ p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring_vco",
        *ring.trim_sources(vdd),
        *ring.tap_lines("vdd"),
        *hold_sources(nets, frozen_values[0], measured=("p0",)),
        OP_OPTIONS,
        ".control",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for instant, values in enumerate(frozen_values):
        lines += alter(nets, values) + noise_at(0, RING_NOISE_SWEEP, f"ring_noise{instant}")
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "ring_noise")
    thermal, flicker, devices, frequency = [], [], None, None
    for instant in range(len(frozen_values)):
        f, total, _, by_device = noise_columns(folder / f"ring_noise{instant}.txt")
        if devices is None:
            devices, frequency = sorted(by_device), f
        elif sorted(by_device) != devices or not np.array_equal(f, frequency):
            raise MeasureError("the ring's noise runs differ in devices or frequencies")
        slow = np.sum([by_device[device] for device in devices], axis=0)
        thermal.append(jitter.thermal_part(total, slow))
        flicker.append([by_device[device] for device in devices])
    flicker = np.moveaxis(np.array(flicker), 0, 1)
    return frequency, np.array(thermal), flicker


def edge_events(frozen, vdd):
    """Switching instants and slews of each path's nodes, from the kick-free run's snapshot: for
    each path, the latest output edge that the whole path leads to."""
    t = frozen["time"]
    level = vdd / 2

    def chain(path, end):
        found, later = [], end
        for net, direction in reversed(path):
            edges = crossings(t, frozen[net], level, rising=direction > 0)
            edges = edges[(edges <= later) & (edges > later - STAGE_DELAY_LIMIT)]
            if edges.size == 0:
                return None
            found.append((net, float(edges[-1])))
            later = edges[-1]
        return found[::-1]

    events = {}
    for name, path in [*WCK_PATHS.items(), ("fb", FB_PATH)]:
        last, direction = path[-1]
        ends = crossings(t, frozen[last], level, rising=direction > 0)
        for end in ends[::-1]:
            if end > t[-1] - 10e-12:
                continue
            found = chain(path, end)
            if found and found[0][1] > t[0] + 10e-12:
                events[name] = found
                break
        else:
            raise MeasureError(f"no {name} edge in the snapshot is reached through the whole path")
    result = {}
    for name, found in events.items():
        stages = []
        for net, when in found:
            v = frozen[net]
            index = int(np.searchsorted(t, when))
            slew = abs(v[index] - v[index - 1]) / (t[index] - t[index - 1])
            stages.append({"net": net, "time": when, "slew": float(slew)})
        result[name] = stages
    return result


def edge_noise(folder, vdd, band, share, nets, frozen, events):
    """Short-circuit noise current and admittance of every path node at its switching instant,
    with every held net frozen there."""
    t = frozen["time"]

    def values_at(when):
        return {net: float(np.interp(when, t, frozen[net])) for net in nets}

    measured = sorted({stage["net"] for stages in events.values() for stage in stages})
    runs = [(name, number, stage) for name, stages in events.items() for number, stage in enumerate(stages)]
    lines = [
        "* jitter bench: noise of each switching node at its frozen instant",
        frozen_netlist(vdd, band, share).split("\n", 1)[1],
        *hold_sources(nets, values_at(runs[0][2]["time"]), measured=measured),
        OP_OPTIONS,
        ".control",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, number, stage in runs:
        lines += alter(nets, values_at(stage["time"]))
        lines += noise_at(nets.index(stage["net"]), EDGE_NOISE_SWEEP, f"edge_{name}{number}")
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "edge_noise")
    for name, number, stage in runs:
        f, total, voltage, by_device = noise_columns(folder / f"edge_{name}{number}.txt")
        slow = np.sum(list(by_device.values()), axis=0)
        admittance = np.sqrt(total / voltage)
        at = int(np.flatnonzero(f <= CAPACITANCE_AT_HZ)[-1])
        capacitance = admittance[at] / (2 * math.pi * f[at])
        transition = 0.6 * vdd / stage["slew"]
        stage["frequency"] = f
        stage["thermal_v"] = jitter.node_voltage(f, jitter.thermal_part(total, slow), admittance, capacitance,
                                                 transition)
        stage["flicker_v"] = jitter.node_voltage(f, slow, admittance, capacitance, transition)
        stage["sigma"] = jitter.edge_jitter(f, stage["thermal_v"], stage["slew"])
    return events


def path_noise(stages, at):
    """rms white edge error and the slow timing density at the frequencies at, of one path."""
    sigma = math.sqrt(sum(stage["sigma"] ** 2 for stage in stages))
    slow = sum(jitter.loglog(stage["frequency"], stage["flicker_v"], at) / stage["slew"] ** 2 for stage in stages)
    return sigma, slow


def loop_noise(folder, vdd, vctrl):
    """Noise current into vctrl, held at the lock point: the pump and its bias with UP and DN both
    steered to vctrl, and the loop filter on a node of its own."""
    lines = [
        "* jitter bench: pump and loop filter noise at the lock point",
        ngspice.preamble(),
        *model_bench.supplies(vdd),
        *[f"v{net} {net} 0 {level * vdd:.6g}" for net, level in BOTH_ON.items()],
        "xcp up upb dn dnb vctrl ibias pump_en vdd 0 charge_pump",
        "xbias en ibias vmid vdd 0 bias_gen",
        *[f"Ntune{stage} 0 vctrl 0 0 nmos_slvt l=40n nfin=32 {pump_bench.junction(32)}" for stage in range(1, 5)],
        "xlf filtered preset en vmid 0 vdd loop_filter",
        *hold_sources(["vctrl", "filtered"], {"vctrl": vctrl, "filtered": vctrl}, measured=("vctrl", "filtered")),
        ".control",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
        *noise_at(0, RING_NOISE_SWEEP, "pump_noise"),
        *noise_at(1, RING_NOISE_SWEEP, "filter_noise"),
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(lines) + "\n", folder, "loop_noise")
    f, pump_total, _, pump_devices = noise_columns(folder / "pump_noise.txt")
    pump_flicker = np.sum(list(pump_devices.values()), axis=0)
    f_filter, filter_total, _, _ = noise_columns(folder / "filter_noise.txt")
    if not np.array_equal(f, f_filter):
        raise MeasureError("the pump and filter noise runs differ in frequencies")
    return f, jitter.thermal_part(pump_total, pump_flicker), pump_flicker, filter_total


# Figures

def sensitivity(folder, vdd, band, share, carrier, nets):
    """Kick response of the ring at the lock point, and the kick-free run it was read against."""
    period = 1 / carrier
    kicked, quiet, kicks, charges, pairs, step_ps, spacing, frozen = isf_runs(folder, vdd, band, share, period, nets)
    reference, moved = tap_edges(quiet, vdd), tap_edges(kicked, vdd)
    origin = reference[0]
    ring_hz = 1 / float(np.median(np.diff(origin[origin > kicks[0]])))
    if abs(ring_hz / carrier - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the ring ran {100 * (ring_hz / carrier - 1):+.2f}% off its channel at the fitted vctrl")
    phases, shifts, spreads = jitter.kick_response(reference, moved, origin, kicks, spacing)
    before_first, _ = jitter.kick_offsets(reference, moved, kicks[0] - period, kicks[0], period)
    single = charges == KICK_CHARGE
    isf_phase, isf = phases[single], shifts[single] / KICK_CHARGE

    # The kicks are timed from the channel's period and the ring runs up to a tenth of a percent
    # off it, so their phases bunch. The estimate interpolates between them, and so do these
    # figures, but a gap over a quarter period would leave a lobe of the ISF unread.
    wrapped = np.sort(isf_phase % 1.0)
    widest = float(np.max(np.diff(np.r_[wrapped, wrapped[0] + 1])))
    if widest > MAX_PHASE_GAP:
        raise MeasureError(f"the kicks leave {widest:.3f} of a period between phases, at most {MAX_PHASE_GAP} allowed")
    if len(pairs) != len(REPEATED):
        raise MeasureError(f"{len(pairs)} repeated kicks found, {len(REPEATED)} scheduled")
    for kick, repeat in pairs:
        if abs(shifts[repeat] / (2 * shifts[kick]) - 1) > LINEARITY_TOLERANCE:
            raise MeasureError(f"twice the charge moved the edges {shifts[repeat] / shifts[kick]:.3f} times as far")
    grid = np.arange(jitter.PHASE_POINTS) / jitter.PHASE_POINTS
    spread = jitter.periodic(isf_phase, isf, grid)
    isf_rms = float(np.sqrt(np.mean(spread ** 2)))
    figures = {
        "ring_ghz": ring_hz / 1e9,
        "isf_step_ps": step_ps,
        "isf_kicks": int(np.sum(single)),
        "isf_charge_fc": KICK_CHARGE * 1e15,
        "isf_rms_ps_per_fc": isf_rms * 1e-3,
        "isf_mean_ps_per_fc": float(np.mean(spread)) * 1e-3,
        "isf_widest_gap": widest,
        "isf_peak_ps_per_fc": float(np.max(np.abs(isf))) * 1e-3,
        "isf_smallest_shift_ps": float(np.min(np.abs(shifts[single]))) * 1e12,
        "isf_timing_noise_ps": timing_noise([origin], kicks[0], kicks[-1] + spacing) * 1e12,
        "isf_offset_before_kicks_ps": before_first * 1e12,
    }
    for number, (kick, repeat) in enumerate(pairs):
        figures |= {f"isf_linearity_{number}": shifts[repeat] / (2 * shifts[kick]),
                    f"isf_linearity_phase_{number}": phases[kick] % 1.0,
                    f"isf_linearity_weight_{number}": abs(shifts[kick]) / KICK_CHARGE / isf_rms}
    with open(folder / "isf.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "phase", "charge_fc", "shift_ps", "window_spread_ps"])
        for row in zip(kicks, phases, charges, shifts, spreads):
            writer.writerow([f"{row[0] * 1e9:.4f}", f"{row[1] % 1.0:.4f}", f"{row[2] * 1e15:.3g}",
                             f"{row[3] * 1e12:.5f}", f"{row[4] * 1e12:.5f}"])
    delay = float(np.mean(model_bench.divider_delays(quiet["time"], quiet["v(ph0)"], quiet["v(fb)"], vdd / 2,
                                                     kicks[0])))
    # The ring's noise instants span one period near the end of the kick-free run.
    late = origin[origin < quiet["time"][-1] - 2 * period]
    instants = late[-2] + (late[-1] - late[-2]) * np.arange(NOISE_INSTANTS) / NOISE_INSTANTS
    ring_values = [{f"p{tap}": float(np.interp(when, quiet["time"], quiet[f"v(p{tap})"])) for tap in ring.TAPS}
                   for when in instants]
    # ring supply over the whole periods after the first kick, for the figure of merit
    whole = origin[origin > kicks[0]]
    inside = (quiet["time"] >= whole[0]) & (quiet["time"] <= whole[-1])
    supply = abs(np.trapezoid(quiet["i(vring)"][inside], quiet["time"][inside])) / (whole[-1] - whole[0])
    figures["ring_supply_mw"] = supply * vdd * 1e3
    return {"phase": isf_phase, "isf": isf, "delay": delay, "ring_values": ring_values, "frozen": frozen,
            "instants": instants, "origin": origin, "first_kick": float(kicks[0])}, figures


def write_edges(path, events):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["path", "net", "time_ns", "slew_mv_per_ps", "edge_rms_fs"])
        for name, stages in events.items():
            for stage in stages:
                writer.writerow([name, stage["net"], f"{stage['time'] * 1e9:.5f}", f"{stage['slew'] * 1e-9:.3f}",
                                 f"{stage['sigma'] * 1e15:.2f}"])


def write_phase_noise(path, frequency, sources, carrier):
    """Phase noise of each source and of their sum at the write clock (dBc/Hz)."""
    total = sum(sources.values())
    columns = [jitter.ssb_dbc(psd, 2 * carrier) for psd in [*sources.values(), total]]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", *sources, "total"])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}", *(f"{column[index]:.3f}" for column in columns)])


def main():
    if os.environ.get("SLIQ_JITTER_FORM", "estimate") == "td":
        from benches import jitter_td
        jitter_td.main()
        return
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in CHANNEL_BAND:
        raise MeasureError(f"the jitter rows are judged at typical only; no channel is set for corner {corner}")
    channel, band = CHANNEL_BAND[corner]
    carrier = channel * F_REF
    print(ESTIMATE)
    print("mismatch: none, every device at its nominal threshold")
    figures = {"channel": channel, "band": band}

    # lock point and loop blocks
    before = cpu()
    with ThreadPoolExecutor(WORKERS) as workers:
        fitted = workers.submit(fit, folder, vdd, channel, band)
        measured = workers.submit(blocks, folder, vdd)
        (volts, frequency, vctrl), (pump_found, filter_found, overlap) = fitted.result(), measured.result()
    share = vctrl / vdd
    figures |= {"vctrl_v": vctrl, "block_cpu_s": cpu() - before}

    # impulse sensitivity
    before = cpu()
    nets = held_nets(frozen_netlist(vdd, band, share))
    ring_found, found = sensitivity(folder, vdd, band, share, carrier, nets)
    figures |= found | {"isf_cpu_s": cpu() - before}

    # the loop at the lock point, with the divider delay of the kick-free run
    params = loop_params(corner, vdd, band, volts, frequency, ring_found["delay"], pump_found, filter_found, overlap)
    loop = loop_model.linear_loop(params, channel, band, vctrl)
    figures |= {"kvco_rel_per_v": loop.kvco / carrier, "icp_ua": loop.icp * 1e6, "filter_r_kohm": params.r / 1e3,
                "overlap_ps": params.overlap * 1e12, "divider_delay_ps": params.divider_delay * 1e12,
                "bandwidth_mhz": loop.bandwidth_hz() / 1e6, "phase_margin_deg": loop.phase_margin_deg()}

    # device noise at frozen instants
    before = cpu()
    events = edge_events(ring_found["frozen"], vdd)
    with ThreadPoolExecutor(WORKERS) as workers:
        ring_job = workers.submit(ring_noise, folder, vdd, band, share, ring_found["ring_values"])
        edge_job = workers.submit(edge_noise, folder, vdd, band, share, nets, ring_found["frozen"], events)
        noise_f, thermal, flicker = ring_job.result()
        loop_f, pump_thermal, pump_flicker, resistor = loop_noise(folder, vdd, vctrl)
        events = edge_job.result()
    figures["noise_cpu_s"] = cpu() - before
    write_edges(folder / "edges.csv", events)

    # phase noise by source at the write clock
    before = own_cpu()
    f = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]),
                    int(ANALYSIS_POINTS_PER_DECADE * math.log10(BAND_HZ[1] / BAND_HZ[0])) + 1)
    closed, error = jitter.loop_shaping(loop.open_loop(f))
    white_current = np.array([jitter.semilog(noise_f, row, [carrier])[0] for row in thermal])
    white, slow = jitter.ring_drift(ring_found["phase"], ring_found["isf"], np.arange(NOISE_INSTANTS) / NOISE_INSTANTS,
                                    white_current, flicker, nodes=len(ring.TAPS))
    ratio, spread = TD_RATIO
    white_scale = jitter.measured_scale(ratio, spread)
    if white_scale == 1.0:
        print(f"ring white noise: as estimated; the time-domain check ({TD_ORIGIN}) measured a timing walk "
              f"of {ratio:.3f} +- {spread:.3f} times the estimate's a cycle")
    else:
        print(f"ring white noise: the estimate's times {white_scale:.3f}, the square of the time-domain check's "
              f"measured over predicted timing walk a cycle, {ratio:.3f} +- {spread:.3f} ({TD_ORIGIN})")
    white *= white_scale
    free_ring = jitter.timing(f, white + jitter.loglog(noise_f, slow, f))
    duty = params.overlap / T_REF
    pump_current = jitter.gated(jitter.semilog(loop_f, pump_thermal, f), jitter.loglog(loop_f, pump_flicker, f), duty)
    vctrl_noise = jitter.loglog(loop_f, resistor, f) * np.abs(jitter.filter_impedance(f, params.r, params.c1,
                                                                                       params.c2)) ** 2
    fb_sigma, fb_slow = path_noise(events["fb"], f)
    wck_paths = [path_noise(events[name], f) for name in WCK_PATHS]
    # The two kinds of write-clock edge alternate: white errors average in power, and each slow
    # error moves every other edge.
    wck_sigma = math.sqrt(np.mean([sigma ** 2 for sigma, _ in wck_paths]))
    wck_slow = sum(part for _, part in wck_paths) / len(wck_paths) ** 2
    sources = {
        "ring": free_ring * error,
        "pump": jitter.input_timing(pump_current, loop.icp, T_REF) * closed,
        "resistor": jitter.vctrl_timing(f, vctrl_noise, loop.kvco, carrier) * error,
        "divider": (jitter.white_edges(fb_sigma, F_REF) + fb_slow) * closed,
        "doubler": jitter.white_edges(wck_sigma, 2 * carrier) + wck_slow,
    }
    write_phase_noise(folder / "phase_noise.csv", f, sources, carrier)

    def at_1mhz(psd):
        return float(jitter.ssb_dbc(jitter.loglog(f, psd, [1e6]), carrier)[0])

    figures |= {
        "ring_td_ratio": ratio,
        "ring_white_scale": white_scale,
        "ring_l_1mhz_dbc": at_1mhz(free_ring),
        "ring_l_1mhz_thermal_dbc": at_1mhz(jitter.timing(f, np.full(f.size, white))),
        "ring_fom_db": jitter.figure_of_merit(at_1mhz(jitter.timing(f, np.full(f.size, white))), 1e6, carrier,
                                              figures["ring_supply_mw"] * 1e-3),
        "ring_fom_bound_db": jitter.ring_bound(float(os.environ["SIGNOFF_TEMP"])),
        "pump_duty": duty,
        "pump_noise_1mhz_pa_rthz": math.sqrt(jitter.loglog(loop_f, pump_thermal + pump_flicker, [1e6])[0]) * 1e12,
        "resistor_noise_over_4ktr": float(resistor[-1] / (4 * BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
                                                           / params.r)),
        "fb_edge_rms_fs": fb_sigma * 1e15,
        "wck_edge_rms_fs": wck_sigma * 1e15,
    }
    figures |= {f"{name}_ps": jitter.rms(f, psd, *BAND_HZ) * 1e12 for name, psd in sources.items()}
    figures |= {"rms_ps": jitter.rms(f, sum(sources.values()), *BAND_HZ) * 1e12, "model_cpu_s": own_cpu() - before,
                "cpu_s": cpu() + own_cpu()}
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasureError, loop_model.ModelError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
