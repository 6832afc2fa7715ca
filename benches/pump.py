"""PFD and charge pump bench: zero-charge offset across the control window under mismatch.

The PFD, the charge pump with its replica amplifier, the bias generator and the loop filter
are on transistors, with the gates of the ring's four tuning devices on vctrl. vctrl is held
by a source at each level of the window, and the charge of each reference cycle is read from
that source's current. Each seed has one DC sweep, which gives the pump currents and the analog
blocks' state between pulses at every level, and one short transient a level started from that
state. Starting each level from its DC state is cheaper than walking vctrl through one run,
because after a step the replica amplifier takes four cycles or more to bring the dump node back
(slow corner).

The reference comes from a source with 20 ps edges through 200 ohm. The feedback is the
modulus output of the divider's own first cell (div23_tspc), so fb has the divider's output
stage, edge and load. The cell runs with modin high and a 500 MHz clock through the two
inverters of a tap buffer, which gives one fb edge a reference period without the ring and the
other two cells; with them the deck costs about four times as much.

SLIQ_PUMP_SEEDS=sweep runs the 64 seeds of the sweep instead of the 16 of CI.
"""

import csv
import math
import os
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sliq import mismatch, ngspice, pump
from sliq.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
PERIOD = 1 / F_REF
CLOCK = 500e6
WORKERS = 2

# Every seed: five levels of vctrl (shares of vdd), the charge of one cycle at zero offset (fb
# minus ref, ps) and the pump currents from a DC sweep, whose slope takes the charge to zero.
POINTS = (0.30, 0.40, 0.50, 0.60, 0.70)
SEED_OFFSETS_PS = (0,)
# Nominal devices: the gain around zero phase at the ends of the window.
GAIN_POINTS = (0.30, 0.70)
GAIN_OFFSETS_PS = (-2, 2, -20, 20)
# cycles of the gain run (indices into GAIN_OFFSETS_PS) between which each slope is taken
SMALL, LARGE, UP_SIDE, DOWN_SIDE = (0, 1), (2, 3), (1, 3), (2, 0)

# Largest time steps. The seed runs take 10 ps: 20 ps stopped runs with "timestep too small" at
# the PFD's reference input, and 10 ps moved the zero-charge offset by under 1 ps against 3 ps
# (typical, by hand). The charge a few ps either side of zero is off by up to 0.05 fC at 10 ps,
# as much as the gain run measures there. The gain run takes 2 ps and reltol 1e-3: at fast with
# doubled wire loads, 5 ps and 3e-3 read a gain ratio of 0.84 where 1 ps and 1e-4 read 1.08, and
# 2 ps and 1e-3 read within 0.05 of that at fast and 0.001 at slow (by hand, 2026-12-23).
MAX_STEP_PS = 10
RETRY_STEP_PS = 5
GAIN_STEP_PS = 2
GAIN_OPTIONS = ".option reltol=1e-3"

# Sources are smooth functions of time with no breakpoints, since a pulse corner near a time
# point stopped runs with "timestep too small".
REF_SHARPNESS = 70  # 20 ps 10-90% edges at 250 MHz
CLOCK_SHARPNESS = 35  # 20 ps at 500 MHz
CLOCK_PHASE = 1.44e-9  # fb edges come about 1.5 ns (or 3.5 ns) into each period
SHIFT_TAU = 0.1e-9
BEFORE = 1.5e-9  # a cycle's window starts this long before its fb edge
SHIFT_AT = 1.0e-9  # the reference moves to the next offset this long before the fb edge
ALIGN_TOLERANCE = 5e-12

# Cycles before a measurement. A run starts with the analog blocks at their DC state between
# pulses and the PFD and divider cell at zero. The first cycle's charge is then within 0.012 fC
# (0.7 ps of offset) of its final value at slow, and within 0.007 fC at typical (by hand).
PRE_CYCLES = 5
SETTLE_CYCLES = 1

# pump switches in the DC sweep: UP into vctrl, DN from vctrl, both into the dump node
DC_STATES = {
    "up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
    "down": {"up": 0, "upb": 1, "dn": 1, "dnb": 0},
    "idle": {"up": 0, "upb": 1, "dn": 0, "dnb": 1},
}

# Relative ring gain at channel 12 (3.0 GHz), by corner, for the spur: the loop bench's fit at
# the lock point in the two-core CI run of 2026-12-22 (doc/design.rst, schematic).
RING_HZ = 3.0e9
RING_GAIN_PER_V = {"typical": 1.00, "slow": 0.87, "fast": 1.11}

R1, C1, C2 = 7e3, 18e-12, 0.88e-12  # loop_filter.sp, before rscale and cscale

# The analog blocks start each run from their DC state, the PFD and the divider cell from zero,
# because initial conditions on dynamic nodes do not hold through the first step and a divider
# cell set that way can lose its parity. From zero it takes the same clock edge in every run.
INSTANCES = {"xcp": "charge_pump", "xlf": "loop_filter", "xbias": "bias_gen"}
BENCH_NETS = ["ibias", "vmid"]
AMP_BIAS = "@n.xcp.xhold.nbreffoot[ids]"


def junction(fins):
    return f"asej={{{fins}*ajunc}} adej={{{fins}*ajunc}} psej={{{fins}*pjunc}} pdej={{{fins}*pjunc}}"


def inverter(name, node_in, node_out, fins, supply="vdd"):
    return [f"N{name}p {node_out} {node_in} {supply} {supply} pmos_lvt l=20n nfin={fins} {junction(fins)}",
            f"N{name}n {node_out} {node_in} 0 0 nmos_lvt l=20n nfin={fins} {junction(fins)}"]


def smooth_steps(start, steps, tau):
    """Expression that starts at start and moves by each (time, change) as a tanh step."""
    terms = [f"{start:.6g}"]
    terms += [f"{change / 2:.6g}*(1 + tanh((time - {when:.6e})/{tau:.3e}))" for when, change in steps if change]
    return " + ".join(terms)


def state_nets():
    """Every net of the analog blocks, which start each transient from their DC state."""
    nets = list(BENCH_NETS)
    for instance, cell in INSTANCES.items():
        found = ngspice.subckt_nets(ROOT / "spice" / f"{cell}.sp")
        _, internal, children = found[cell]
        nets += [f"{instance}.{net}" for net in internal]
        for child, child_cell in children:
            inner = ngspice.subckt_nets(ROOT / "spice" / f"{child_cell}.sp")[child_cell][1]
            nets += [f"{instance}.{child}.{net}" for net in inner]
    return nets


class Plan:
    """Timing of one transient at one vctrl level: the fb edges and the reference offset of each cycle."""

    def __init__(self, level, offsets, fb_phase, ref_delay, vdd, settle=SETTLE_CYCLES):
        self.level, self.vctrl = level, level * vdd
        self.cycles = [(0, False)] * settle + [(offset, True) for offset in offsets]
        self.fb_edges = np.array([fb_phase + index * PERIOD for index in range(len(self.cycles))])
        self.stop = self.fb_edges[-1] + PERIOD - BEFORE + 0.1e-9
        self.ref_phase = fb_phase - ref_delay
        shifts, previous = [], 0
        for edge, (offset, _) in zip(self.fb_edges, self.cycles):
            # ref edge = fb edge - offset
            if offset != previous:
                shifts.append((edge - SHIFT_AT, -(offset - previous)))
            previous = offset
        self.shifts = shifts

    def windows(self):
        """Indices and window starts of the measured cycles."""
        chosen = [index for index, (_, measured) in enumerate(self.cycles) if measured]
        return chosen, self.fb_edges[chosen] - BEFORE


def deck(name, vdd, plan=None, step_ps=MAX_STEP_PS, seed=None, state=None, forced=False, options=""):
    """One run of the blocks with vctrl held: a transient with the reference through 200 ohm and fb
    from the first divider cell, or with forced a DC sweep of the pump currents and states.

    The forced deck keeps every device line of the transient in the same order and only changes
    sources and the PFD's output nets, so a seed draws the same mismatch in both.
    """
    clock = (f"{vdd / 2:.6g}*(1 + tanh({CLOCK_SHARPNESS}*sin({2 * math.pi * CLOCK:.9e}*"
             f"(time - {CLOCK_PHASE:.6e}))))")
    reference = "" if forced else (f"{vdd / 2:.6g}*(1 + tanh({REF_SHARPNESS}*sin({2 * math.pi * F_REF:.9e}*"
                                   f"(time - {plan.ref_phase:.6e} - 1e-12*v(shift)))))")
    # The forced deck leaves the PFD and the divider cell unpowered, since their dynamic nodes
    # give no operating point.
    pfd_outputs = "pfdup pfdupb pfddn pfddnb" if forced else "up upb dn dnb"
    logic = "idle" if forced else "vdd"
    lines = [
        f"* pump bench: {name}",
        ngspice.preamble(seed=seed),
        f"vcore vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpump pump_en 0 {vdd}",
        "vpreset preset 0 0",
        "",
        f"xpfd ref fb {pfd_outputs} {logic} 0 pfd",
        "xcp up upb dn dnb vctrl ibias pump_en vdd 0 charge_pump",
        "xlf vctrl preset en vmid 0 vdd loop_filter",
        "xbias en ibias vmid vdd 0 bias_gen",
        "",
        "* ring load on vctrl: the gates of the four stages' tuning devices (ring_cell)",
        *[f"Ntune{stage} 0 vctrl 0 0 nmos_slvt l=40n nfin=32 {junction(32)}" for stage in range(1, 5)],
        "",
        "* vctrl held at each level; the holding source's current is the charge",
        "vhold vctrl stair 0",
        "",
        "* feedback from the first divider cell, clocked through a tap buffer's two inverters",
        *inverter("tapin", "clocksource", "clockb", 4, logic),
        *inverter("tapout", "clockb", "clock", 12, logic),
        f"xfirst clock {logic} 0 fb half {logic} 0 div23_tspc",
        *inverter("next", "half", "halfb", 2, logic),
        *inverter("lockdet", "fb", "fbload", 1, logic),
        "Cfbroute fb 0 1f",
        "Cw_clockb clockb 0 {cwire}",
        "Cw_clock clock 0 {cwire}",
        "Cw_halfb halfb 0 {cwire}",
        "Cw_fbload fbload 0 {cwire}",
        "",
        "* reference from outside SLIQ, offset per cycle by v(shift) in ps",
        "rref refsource ref 200",
        "Cw_ref ref 0 {cwire}",
    ]
    if forced:
        lines += [
            "* pump switches held, PFD and divider cell idle",
            "vidle idle 0 0",
            f"vstair stair 0 {POINTS[0] * vdd:.6g}",
            "vrefsource refsource 0 0",
            "vclocksource clocksource 0 0",
            "vstate state 0 0",
            *switch_sources(vdd),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc vstair {POINTS[0] * vdd:.6g} {POINTS[-1] * vdd + 1e-6:.6g} {(POINTS[1] - POINTS[0]) * vdd:.6g} "
            f"vstate 0 {len(DC_STATES) - 1} 1",
            f"wrdata {name}_dc.txt i(vhold) {AMP_BIAS} " + " ".join(f"v({net})" for net in state_nets()),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    lines += [
        f"vstair stair 0 {plan.vctrl:.6g}",
        f"bshift shift 0 V = {smooth_steps(0.0, plan.shifts, SHIFT_TAU)}",
        "rshift shift 0 1meg",
        f"bref refsource 0 V = {reference}",
        f"bclock clocksource 0 V = {clock}",
        "",
        "* Supplies and the filter are in the initial state, so nothing charges at the first step.",
        f".ic v(vdd)={vdd} v(vctrl)={plan.vctrl:.6g} v(xlf.c1top)={plan.vctrl:.6g}",
    ]
    for net, value in sorted((state or {}).items()):
        if net not in ("vctrl", "xlf.c1top"):
            lines.append(f".ic v({net})={value:.6g}")
    lines += [
        options,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ref) v(fb) v(up) v(dn) i(vhold) v(vctrl) v(xlf.c1top) {AMP_BIAS}",
        f"tran 1p {plan.stop * 1e9:.4f}n 0 {step_ps}p uic",
        f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(vhold) v(vctrl) v(xlf.c1top)",
        f"meas tran amp_bias avg {AMP_BIAS} from={plan.stop * 0.5 * 1e9:.4f}n to={plan.stop * 1e9:.4f}n",
        "print amp_bias",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_sources(vdd):
    """The pump switches as functions of v(state), which picks the entry of DC_STATES by its index.

    One nested sweep over the levels and the states then carries its solution from point to
    point. Separate sweeps and an op at every level each started from nothing and cost seven
    times the iterations.
    """
    lines = []
    for net in ("up", "upb", "dn", "dnb"):
        terms = [f"u(v(state) - {index - 0.5:g})*u({index + 0.5:g} - v(state))"
                 for index, levels in enumerate(DC_STATES.values()) if levels[net]]
        lines.append(f"b{net} {net} 0 V = {vdd:.6g}*(" + " + ".join(terms) + ")")
    return lines


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, make_deck, step_ps=MAX_STEP_PS):
    """Runs a transient deck, once more at a finer step if ngspice gives up on the step."""
    try:
        log = ngspice.run(make_deck(step_ps), folder, name)
        retried = 0
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower() or step_ps <= RETRY_STEP_PS:
            raise
        log = ngspice.run(make_deck(RETRY_STEP_PS), folder, name)
        retried = 1
    path = folder / f"{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    return waves, ngspice.values(log), retried


def pre_run(folder, vdd, state):
    """Nominal devices at the first level: where the fb edges fall and the reference input's delay."""
    guess = Plan(POINTS[0], (), CLOCK_PHASE + 0.06e-9, 0.0, vdd, settle=PRE_CYCLES)
    waves, _, retried = simulate(folder, "pre", lambda step: deck("pre", vdd, guess, step, state=state))
    t = waves["time"]
    fb = crossings(t, waves["v(fb)"], vdd / 2)
    ref = crossings(t, waves["v(ref)"], vdd / 2)
    fb = fb[fb > PERIOD]
    ref = ref[ref > PERIOD]
    if fb.size < 3 or ref.size < 3:
        raise MeasureError("the pre-run has too few reference or feedback edges")
    if np.any(np.abs(np.diff(fb) - PERIOD) > 1e-12):
        raise MeasureError("the first divider cell does not give one fb edge a reference period")
    source_edges = guess.ref_phase + np.round((ref - guess.ref_phase) / PERIOD) * PERIOD
    return {"fb_phase": float(np.mean(fb % PERIOD)), "ref_delay": float(np.mean(ref - source_edges)),
            "retried": retried}


def cycles(folder, name, vdd, plan, state, seed=None, step_ps=MAX_STEP_PS, options="", currents=None):
    """Runs one transient at one level; returns the measured offsets, the charge of each cycle,
    the zero-charge offset, the control ripple in lock and the UP and DN pulse overlap.

    With one offset, currents gives the (UP, DN) currents that take the charge to zero; with
    more, the zero lies between the measured offsets.
    """
    waves, printed, retried = simulate(
        folder, name, lambda step: deck(name, vdd, plan, step, seed=seed, state=state,
                                        options=options if step == step_ps else ""), step_ps)
    if "amp_bias" not in printed:
        raise MeasureError(f"{name}: no bias current of the replica amplifier")
    t = waves["time"]
    fb = crossings(t, waves["v(fb)"], vdd / 2)
    fb = fb[(fb > 0) & (fb < plan.stop)]
    if fb.size != len(plan.cycles) or np.any(np.abs(fb - plan.fb_edges) > ALIGN_TOLERANCE):
        raise MeasureError(f"{name}: the fb edges are not where the pre-run put them")
    ref = crossings(t, waves["v(ref)"], vdd / 2)
    offsets = pump.edge_offsets(ref[ref > BEFORE / 2], fb, 200e-12)
    if offsets.size != len(plan.cycles):
        raise MeasureError(f"{name}: {offsets.size} reference edges for {len(plan.cycles)} cycles")
    chosen, starts = plan.windows()
    measured = offsets[chosen]
    nominal = np.array([plan.cycles[index][0] for index in chosen]) * 1e-12
    if np.any(np.abs(measured - nominal) > ALIGN_TOLERANCE):
        raise MeasureError(f"{name}: an offset landed more than 5 ps from where it was set")

    rscale, cscale = float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    c1 = C1 * cscale
    charges = np.array([pump.cycle_charge(t, waves["i(vhold)"], start, start + PERIOD, c1, waves["v(xlf.c1top)"])
                        for start in starts])
    impedance = pump.filter_impedance(F_REF, R1 * rscale, c1, C2 * cscale)
    # The C1 branch current is added back for the ripple, since C1 would move with vctrl in lock.
    branch = waves["i(vhold)"] + (waves["v(vctrl)"] - waves["v(xlf.c1top)"]) / (R1 * rscale)
    if measured.size == 1:
        if currents is None:
            raise MeasureError(f"{name}: one offset needs the pump currents")
        zero = pump.zero_from_currents(measured[0], charges[0], *currents)
        # The cycle in lock carries this cycle's charge less what the offset to zero adds at the
        # reference edge.
        grid, locked = pump.lock_waveform(t, branch, starts, [1.0], PERIOD)
        ripple = pump.harmonic(grid, locked, PERIOD, charge=-charges[0], at=BEFORE - measured[0]) * impedance
    else:
        zero = pump.zero_offset(measured, charges)
        grid, locked = pump.lock_waveform(t, branch, starts, pump.zero_weights(measured, zero), PERIOD)
        ripple = pump.harmonic(grid, locked, PERIOD) * impedance
    widths = [min(pulse_width(t, waves["v(up)"], vdd, start), pulse_width(t, waves["v(dn)"], vdd, start))
              for start in starts]
    return {"offsets": measured, "charges": charges, "zero": zero, "ripple": ripple, "widths": widths,
            "amp_bias": printed["amp_bias"], "retried": retried}


def pulse_width(t, v, vdd, start):
    """Width of the one pulse of v in the cycle that starts at start."""
    inside = (t >= start) & (t <= start + PERIOD)
    rises = crossings(t[inside], v[inside], vdd / 2)
    falls = crossings(t[inside], v[inside], vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError("a cycle without exactly one UP or DN pulse")
    return float(falls[0] - rises[0])


def dc_run(folder, name, vdd, seed=None):
    """UP and DN currents and the replica amplifier's bias at each level from a DC sweep, and the
    analog blocks' state between pulses at each level."""
    ngspice.run(deck(name, vdd, seed=seed, forced=True), folder, name)
    path = folder / f"{name}_dc.txt"
    columns = ngspice.waves(path)
    path.unlink()
    nets = state_nets()
    missing = [net for net in nets if f"v({net})" not in columns]
    if missing:
        raise MeasureError(f"{name}: no DC state of {', '.join(missing)}")
    if columns["i(vhold)"].size != len(POINTS) * len(DC_STATES):
        raise MeasureError(f"{name}: the sweep has {columns['i(vhold)'].size} points, "
                           f"{len(POINTS) * len(DC_STATES)} expected")
    levels = np.array([level * vdd for level in POINTS])
    sweeps = {}
    for index, state in enumerate(DC_STATES):
        rows = slice(index * len(POINTS), (index + 1) * len(POINTS))
        if np.any(np.abs(columns["v-sweep"][rows] - levels) > 1e-5):
            raise MeasureError(f"{name}: the {state} points are not the levels of the window")
        sweeps[state] = {key: value[rows] for key, value in columns.items()}
    up = sweeps["up"]["i(vhold)"] - sweeps["idle"]["i(vhold)"]
    down = sweeps["idle"]["i(vhold)"] - sweeps["down"]["i(vhold)"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError(f"{name}: an UP or DN current is not positive")
    states = [{net: float(sweeps["idle"][f"v({net})"][point]) for net in nets} for point in range(len(POINTS))]
    return {"up": up, "down": down, "amp_bias": float(np.mean(sweeps["idle"][AMP_BIAS.lower()])), "states": states}


def seed_figures(folder, vdd, pre, seed):
    dc = dc_run(folder, f"dc{seed}", vdd, seed)
    found = []
    for point, level in enumerate(POINTS):
        plan = Plan(level, SEED_OFFSETS_PS, pre["fb_phase"], pre["ref_delay"], vdd)
        found.append(cycles(folder, f"seed{seed}_{round(100 * level)}", vdd, plan, dc["states"][point], seed=seed,
                            currents=(dc["up"][point], dc["down"][point])))
    return {"zeros": [level["zero"] for level in found], "ripples": [level["ripple"] for level in found],
            "up": dc["up"], "down": dc["down"], "amp_bias": dc["amp_bias"],
            "retried": sum(level["retried"] for level in found)}


def gain_figures(folder, vdd, pre, dc):
    """Nominal devices at GAIN_STEP_PS: gain ratio, UP and DN pulse overlap near zero, zero offsets."""
    figures = {"ratios": [], "overlaps": [], "zeros": [], "ups": [], "downs": [], "retried": 0}
    for level in GAIN_POINTS:
        plan = Plan(level, GAIN_OFFSETS_PS, pre["fb_phase"], pre["ref_delay"], vdd)
        found = cycles(folder, f"gain_{round(100 * level)}", vdd, plan, dc["states"][POINTS.index(level)],
                       step_ps=GAIN_STEP_PS, options=GAIN_OPTIONS)
        offsets, charges = found["offsets"], found["charges"]
        figures["ratios"].append(pump.gain_ratio(offsets, charges, SMALL, LARGE))
        up, down = pump.pump_currents(offsets, charges, UP_SIDE, DOWN_SIDE)
        figures["ups"].append(up)
        figures["downs"].append(down)
        near = [found["widths"][index] for index in SMALL]
        figures["overlaps"].append(float(np.mean(near)))
        figures["zeros"].append(found["zero"])
        figures["retried"] += found["retried"]
    return figures


def main():
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    which = os.environ.get("SLIQ_PUMP_SEEDS", "ci")
    if which not in ("ci", "sweep"):
        raise SystemExit(f"SLIQ_PUMP_SEEDS is '{which}'; it must be ci or sweep")
    seeds = mismatch.SWEEP_SEEDS if which == "sweep" else mismatch.SEEDS
    if corner not in RING_GAIN_PER_V:
        raise SystemExit(f"no ring gain for corner {corner}")
    print(f"mismatch: delvtrand on every device, sigma {mismatch.SIGMA_ONE_FIN_V * 1e3:g} mV/sqrt(nfin), "
          f"seeds {seeds[0]} to {seeds[-1]}")
    print(f"spur: ring gain {RING_GAIN_PER_V[corner]} /V at {RING_HZ / 1e9:g} GHz, typed in from the loop bench's "
          "lock-point fit in the CI run of 2026-12-22; figure at the write clock")

    before = cpu()
    nominal = dc_run(folder, "dc_nominal", vdd)
    pre = pre_run(folder, vdd, nominal["states"][0])
    pre_cpu = cpu() - before
    before = cpu()
    gain = gain_figures(folder, vdd, pre, nominal)
    gain_cpu = cpu() - before
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: seed_figures(folder, vdd, pre, seed), seeds))

    with open(folder / "pump.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "vctrl_share", "zero_offset_ps", "up_ua", "dn_ua", "ripple_uv"])
        for seed, result in zip(seeds, results):
            for index, level in enumerate(POINTS):
                writer.writerow([seed, level, f"{result['zeros'][index] * 1e12:.3f}", f"{result['up'][index] * 1e6:.4f}",
                                 f"{result['down'][index] * 1e6:.4f}", f"{result['ripples'][index] * 1e6:.3f}"])

    zeros = np.array([result["zeros"] for result in results])
    ripples = np.array([result["ripples"] for result in results])
    ups = np.array([result["up"] for result in results])
    downs = np.array([result["down"] for result in results])
    amp_bias = np.array([result["amp_bias"] for result in results])
    mismatch_pct = 200 * (ups - downs) / (ups + downs)
    kvco = RING_GAIN_PER_V[corner] * RING_HZ

    figures = {"seeds": len(seeds),
               "phase_error_ps": float(np.max(np.abs(zeros))) * 1e12,
               "phase_error_min_ps": float(np.min(zeros)) * 1e12,
               "phase_error_max_ps": float(np.max(zeros)) * 1e12}
    for index, level in enumerate(POINTS):
        tag = round(100 * level)
        figures |= {f"offset_mean_ps_{tag}": float(np.mean(zeros[:, index])) * 1e12,
                    f"offset_3sigma_ps_{tag}": 3 * float(np.std(zeros[:, index])) * 1e12,
                    f"up_ua_{tag}": float(np.mean(ups[:, index])) * 1e6,
                    f"dn_ua_{tag}": float(np.mean(downs[:, index])) * 1e6,
                    f"updn_mismatch_mean_pct_{tag}": float(np.mean(mismatch_pct[:, index])),
                    f"updn_mismatch_3sigma_pct_{tag}": 3 * float(np.std(mismatch_pct[:, index]))}
    figures["updn_mismatch_3sigma_pct"] = 3 * float(np.max(np.std(mismatch_pct, axis=0)))
    for index, level in enumerate(GAIN_POINTS):
        tag = round(100 * level)
        figures |= {f"gain_ratio_{tag}": gain["ratios"][index],
                    f"overlap_ps_{tag}": gain["overlaps"][index] * 1e12,
                    f"nominal_offset_ps_{tag}": gain["zeros"][index] * 1e12,
                    f"nominal_up_ua_{tag}": gain["ups"][index] * 1e6,
                    f"nominal_dn_ua_{tag}": gain["downs"][index] * 1e6}
    figures |= {
        "gain_ratio": min(gain["ratios"]),
        "overlap_ps": max(gain["overlaps"]) * 1e12,
        "amp_bias_ua": nominal["amp_bias"] * 1e6,
        "amp_bias_min_ua": float(np.min(amp_bias)) * 1e6,
        "amp_bias_max_ua": float(np.max(amp_bias)) * 1e6,
        "ripple_uv": float(np.max(ripples)) * 1e6,
        "ring_gain_rel_per_v": RING_GAIN_PER_V[corner],
        "ref_spur_dbc": pump.spur_dbc(float(np.max(ripples)), kvco, F_REF, multiply=2),
        "ref_spur_ring_dbc": pump.spur_dbc(float(np.max(ripples)), kvco, F_REF),
        "step_retries": pre["retried"] + gain["retried"] + sum(result["retried"] for result in results),
        "pre_cpu_s": pre_cpu,
        "gain_cpu_s": gain_cpu,
        "cpu_s": cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
