"""Time-domain check of the jitter bench's ring term: seeded channel noise in the kick-free ring."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import jitter as bench
from benches import ring
from benches.model import cpu, own_cpu, show
from sliq import jitter, ngspice
from sliq.measure import MeasureError, crossings

ROOT = bench.ROOT
RING_FILES = ("ring_vco", "ring_cell", "band_bank", "trim_load")
RING_PORTS = ["vctrl", "en", "b0", "b1", "b2", "b3", *(f"qa{index}" for index in range(5)),
              *(f"qb{index}" for index in range(5)), *(f"p{tap}" for tap in ring.TAPS)]

# Runs: two seeds at the estimate's densities, the first seed again with every current doubled,
# and the first seed with the currents at zero for the integrator's own floor.
SEEDS = (11, 12)
SCALE = 2
RUNS = [("seed11", 11, 1.0), ("seed12", 12, 1.0), ("scaled", 11, float(SCALE)), ("floor", 11, 0.0)]
CYCLES = 150
STEPS_A_CYCLE = bench.STEPS_A_CYCLE
# Each random source holds its value for HOLD_STEPS largest steps. ngspice restarts its step at a
# tenth after every breakpoint, and trrandom sets one at each new value, so a hold of one step
# costs about four times the CPU of the kick-free run.
HOLD_STEPS = 4
MODULATION_POINTS = 64
# Devices whose largest density over the cycle is below this share of the noisiest device's
# are left out; their part of the summed density is printed.
QUIET_SHARE = 1e-4
SPANS = (1, 2, 4, 8, 16)
WALK_SPAN = 8
DEVICE_NOISE_SWEEP = "dec 1 1e9 1e10"
WORKERS = 2


# Ring devices

def read_cells(path):
    """{subcircuit: (ports, [(device, drain, gate, source)], [(instance, nets, cell)])} of a SPICE file."""
    found, current = {}, None
    joined = ngspice.spice_lines(Path(path).read_text())
    for line in joined:
        tokens = [token.lower() for token in line.split()]
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is None or tokens[0].startswith("."):
            continue
        elif tokens[0][0] == "n":
            found[current][1].append((tokens[0], tokens[1], tokens[2], tokens[3]))
        elif tokens[0][0] == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            found[current][2].append((tokens[0], plain[:-1], plain[-1]))
        elif tokens[0][0] not in "rc":
            raise MeasureError(f"{Path(path).name}: cannot place '{line}'")
    return found


def ring_devices(supply):
    """Every transistor of the ring as (flat name, drain, gate, source), with the deck's net names
    for Xring and the supply net given."""
    library = {}
    for name in RING_FILES:
        library |= read_cells(ROOT / "spice" / f"{name}.sp")
    devices = []

    def walk(cell, prefix, mapping):
        ports, own, children = library[cell]

        def net(name):
            return "0" if name == "0" else mapping.get(name, f"{prefix}.{name}")

        for device, drain, gate, source in own:
            devices.append((f"n.{prefix}.{device}", net(drain), net(gate), net(source)))
        for instance, nets, child in children:
            if child not in library or len(library[child][0]) != len(nets):
                raise MeasureError(f"{prefix}.{instance}: subcircuit {child} missing or its ports do not match")
            walk(child, f"{prefix}.{instance}", dict(zip(library[child][0], [net(item) for item in nets])))

    ports = library["ring_vco"][0]
    walk("ring_vco", "xring", dict(zip(ports, RING_PORTS + [supply, "0"])))
    return devices


def ring_nets(devices):
    """The ring's nodes and inner nets, every net that a frozen instant holds in the device run."""
    nets = [f"p{tap}" for tap in ring.TAPS]
    for _, *terminals in devices:
        for net in terminals:
            if net.startswith("xring.") and net not in nets:
                nets.append(net)
    return nets


# Channel noise of each device at its bias points

def device_noise(folder, vdd, band, share, carrier, devices, nets, values):
    """White channel noise (A^2/Hz) of each device at each instant: every ring net held at its
    voltage there, the noise of a device is the short-circuit noise current into its drain."""
    drains = sorted({drain for _, drain, _, source in devices})
    lines = [
        "* jitter bench, time-domain form: channel noise of every ring device, every ring net held",
        ngspice.preamble(),
        f".include {ROOT / 'spice' / 'ring_vco.sp'}",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        *[f"v{net} {net} 0 {vdd * bit}" for net, bit in ring.controls_for(band, 0).items() if not net.startswith("n")],
        f"vctrl vctrl 0 {share * vdd:.6g}",
        "Xring " + " ".join(RING_PORTS) + " vdd 0 ring_vco",
        *bench.hold_sources(nets, values[0], measured=drains),
        ".control",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for instant, frozen in enumerate(values):
        lines += bench.alter(nets, frozen)
        for number, drain in enumerate(drains):
            lines += bench.noise_at(nets.index(drain), DEVICE_NOISE_SWEEP, f"device{instant}_{number}")
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "device_noise")

    density = np.zeros((len(devices), len(values)))
    for instant in range(len(values)):
        for number, drain in enumerate(drains):
            path = folder / f"device{instant}_{number}.txt"
            columns = ngspice.waves(path)
            path.unlink()
            f = columns["frequency"]
            for index, (name, device_drain, _, _) in enumerate(devices):
                if device_drain != drain:
                    continue
                if f"onoise_{name}" not in columns or f"onoise_{name}_1overf" not in columns:
                    raise MeasureError(f"the noise run at {drain} has no noise of {name}")
                white = jitter.thermal_part(columns[f"onoise_{name}"], columns[f"onoise_{name}_1overf"])
                density[index, instant] = jitter.semilog(f, white, [carrier])[0]
    return density


def modulation(density, hold, points=MODULATION_POINTS):
    """Phases (0 to 1) and the rms of each device's held samples there. A device's density is
    straight between the instants, as the estimate takes it."""
    density = np.asarray(density, dtype=float)
    instants = np.arange(density.shape[1]) / density.shape[1]
    grid = np.arange(points + 1) / points
    return grid, jitter.held_sigma(jitter.periodic(instants, density, grid), hold)


# Noisy runs

def noisy_deck(name, vdd, band, share, length, step_ps, seed, scale, sources, origin, period, start, hold):
    """The ring bench's deck with a held Gaussian current across every source device: its rms the
    device's own at the ring's phase, taken from time against the kick-free run's p0 edge at origin."""
    text, windows = ring.deck(name, vdd, band, 0, [share], [length], max_step_ps=step_ps, extra=("v(rnd0)",))
    x = f"((time - {origin:.12e}) / {period:.12e})"
    lines = [f"* seeded channel noise, seed {seed}, currents times {scale:g}"]
    for index, (drain, source, grid, rms) in enumerate(sources):
        pairs = ", ".join(f"{phase:.6f}, {scale * value:.6e}" for phase, value in zip(grid, rms))
        lines += [f"vrnd{index} rnd{index} 0 dc 0 trrandom(2 {hold:.6e} {start:.6e} 1 0)",
                  f"bnoise{index} {drain} {source} i = v(rnd{index}) * pwl({x} - floor({x}), {pairs})"]
    text = text.replace(".options method=trap", "\n".join([*lines, ".options method=trap"]), 1)
    # ngspice keeps the first seed option, and signoff's header carries one
    title, rest = text.split("\n", 1)
    text = "\n".join([title, f".option seed={seed}", rest])
    if text.count("trrandom") != len(sources):
        raise MeasureError("the noise sources did not go into the ring bench's deck")
    return text, windows


def held_samples(t, v, start, hold, count):
    """The value of a held source in the middle of each of its first count holds after start."""
    return np.interp(start + hold * (np.arange(count) + 0.5), t, v)


def run_one(folder, vdd, band, share, length, step_ps, name, seed, scale, sources, origin, period, start, hold):
    text, _ = noisy_deck(f"td_{name}", vdd, band, share, length, step_ps, seed, scale, sources, origin, period,
                         start, hold)
    before = cpu()
    ngspice.run(text, folder, f"td_{name}")
    path = folder / f"td_{name}.txt"
    waves = ngspice.waves(path)
    path.unlink()
    t = waves["time"]
    return {"edges": crossings(t, waves["v(p0)"], vdd / 2, rising=True),
            "rnd0": held_samples(t, waves["v(rnd0)"], start, hold, int((t[-1] - start) / hold) - 1),
            "cpu_s": cpu() - before}


def summary(runs, start, period, predicted):
    """Period jitter of each run and the timing walk of the noisy runs against the floor run, whose
    edges carry the ring's own slow settling, both against the prediction."""
    figures = {}
    # the seed took, and the scaled run drew the same samples
    first, second = runs["seed11"]["rnd0"], runs["seed12"]["rnd0"]
    if not np.array_equal(first, runs["scaled"]["rnd0"]) or np.array_equal(first, second):
        raise MeasureError("the random sources did not follow their seeds")
    figures["td_sample_rms"] = float(np.std(first))

    begin = start + 2 * period
    for name, _, _ in RUNS:
        found_periods = jitter.periods(runs[name]["edges"], begin)
        figures |= {f"td_{name}_fs": float(np.std(found_periods)) * 1e15, f"td_{name}_periods": found_periods.size}
    floor = runs["floor"]["edges"]
    settling = np.diff(floor[floor > begin])
    figures["td_floor_period_drift_ppm"] = float((settling[-1] - settling[0]) / period * 1e6)

    # Timing walk: the period jitter of one node's crossing also holds that crossing's own noise,
    # which does not build up, so the walk's growth over SPANS cycles is fitted apart from it.
    walks = {name: jitter.walk(runs[name]["edges"], floor, begin) for name in ("seed11", "seed12", "scaled")}
    variance = np.mean([jitter.span_variance(walks[f"seed{seed}"], SPANS) for seed in SEEDS], axis=0)
    growth, edge = jitter.walk_fit(SPANS, variance)
    scaled, _ = jitter.walk_fit(SPANS, jitter.span_variance(walks["scaled"], SPANS))
    alone, _ = jitter.walk_fit(SPANS, jitter.span_variance(walks["seed11"], SPANS))
    count = sum(walks[f"seed{seed}"].size - 1 for seed in SEEDS)
    for span, value in zip(SPANS, variance):
        figures[f"td_walk_{span}_fs"] = math.sqrt(value) * 1e15

    measured = math.sqrt(np.mean([figures[f"td_seed{seed}_fs"] ** 2 for seed in SEEDS]))
    figures |= {
        "td_period_jitter_fs": measured,
        "td_predicted_fs": predicted * 1e15,
        "td_ratio": measured / (predicted * 1e15),
        "td_ratio_error": measured / (predicted * 1e15) / math.sqrt(2 * count),
        "td_walk_fs": math.sqrt(growth) * 1e15,
        "td_edge_fs": math.sqrt(max(edge, 0.0) / 2) * 1e15,
        "td_walk_ratio": math.sqrt(growth) / predicted,
        # a span of WALK_SPAN cycles leaves count/WALK_SPAN independent windows
        "td_walk_ratio_error": math.sqrt(growth) / predicted * 0.5 * math.sqrt(2 * WALK_SPAN / count),
        "td_scaled_over_seed11": figures["td_scaled_fs"] / figures["td_seed11_fs"],
        "td_scaled_walk_over_seed11": math.sqrt(scaled / alone),
        "td_floor_over_measured": figures["td_floor_fs"] / measured,
    }
    return figures


def main():
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in bench.CHANNEL_BAND:
        raise MeasureError(f"no channel is set for corner {corner}")
    channel, band = bench.CHANNEL_BAND[corner]
    carrier = channel * bench.F_REF
    print("time-domain check of the ring's white noise: seeded channel noise of every ring device, sized from "
          ".noise at the estimate's instants (BSIM-CMG default noise parameters), in the kick-free deck")
    figures = {"channel": channel, "band": band}

    # lock point, impulse sensitivity and the kick-free run
    before = cpu()
    _, _, vctrl = bench.fit(folder, vdd, channel, band)
    share = vctrl / vdd
    devices = [device for device in ring_devices("vdd_ring") if device[1] != device[3]]
    nets = ring_nets(devices)
    ring_found, found = bench.sensitivity(folder, vdd, band, share, carrier, nets)
    figures |= {"vctrl_v": vctrl, "ring_ghz": found["ring_ghz"], "isf_rms_ps_per_fc": found["isf_rms_ps_per_fc"],
                "isf_cpu_s": cpu() - before}
    frozen = ring_found["frozen"]
    values = [{net: float(np.interp(when, frozen["time"], frozen[net])) for net in nets}
              for when in ring_found["instants"]]
    settled = ring_found["origin"][ring_found["origin"] > ring_found["first_kick"]]
    period = float(np.polyfit(np.arange(settled.size), settled, 1)[0])
    origin = float(ring_found["instants"][0])

    # the estimate's density into p0 and each device's own
    before = cpu()
    with ThreadPoolExecutor(WORKERS) as workers:
        ring_job = workers.submit(bench.ring_noise, folder, vdd, band, share, ring_found["ring_values"])
        device_job = workers.submit(device_noise, folder, vdd, band, share, carrier, devices, nets, values)
        (noise_f, thermal, flicker), density = ring_job.result(), device_job.result()
    figures["noise_cpu_s"] = cpu() - before
    white_current = np.array([jitter.semilog(noise_f, row, [carrier])[0] for row in thermal])
    instants = np.arange(bench.NOISE_INSTANTS) / bench.NOISE_INSTANTS
    white, _ = jitter.ring_drift(ring_found["phase"], ring_found["isf"], instants, white_current, flicker,
                                 nodes=len(ring.TAPS))
    predicted = jitter.period_jitter(white, period)
    attached = [index for index, (_, drain, _, source) in enumerate(devices) if "p0" in (drain, source)]
    figures |= {"td_white_drift": white, "td_period_ps": period * 1e12,
                "td_p0_devices_over_estimate": float(np.mean(density[attached].sum(axis=0) / white_current))}
    print(f"prediction: {predicted * 1e15:.3f} fs rms period jitter from the estimate's ISF and densities")

    # sources
    step_ps = math.floor(period / STEPS_A_CYCLE * 1e15) / 1e3
    hold = HOLD_STEPS * step_ps * 1e-12
    peak = density.max(axis=1)
    keep = peak >= QUIET_SHARE * peak.max()
    grid, rms = modulation(density[keep], hold)
    sources = [(drain, source, grid, row) for (_, drain, _, source), row in
               zip([device for device, kept in zip(devices, keep) if kept], rms)]
    figures |= {"td_devices": int(np.sum(keep)), "td_left_out_share": float(np.sum(density[~keep].mean(axis=1))
                                                                            / np.sum(density.mean(axis=1))),
                "td_step_ps": step_ps, "td_hold_ps": hold * 1e12, "td_cycles": CYCLES}

    # runs, two at a time
    start = ring.START + bench.FIRST_KICK
    length = bench.FIRST_KICK + (CYCLES + 3) * period
    before = cpu()
    with ThreadPoolExecutor(WORKERS) as workers:
        jobs = {name: workers.submit(run_one, folder, vdd, band, share, length, step_ps, name, seed, scale, sources,
                                     origin, period, start, hold) for name, seed, scale in RUNS}
        runs = {name: job.result() for name, job in jobs.items()}
    figures["td_runs_cpu_s"] = cpu() - before

    # edges and samples kept, so the figures can be read again without the runs
    np.savez(folder / "td_runs.npz", start=start, period=period, predicted=predicted,
             **{f"{name}_{part}": run[part] for name, run in runs.items() for part in ("edges", "rnd0")})
    figures |= summary(runs, start, period, predicted)
    figures["cpu_s"] = cpu() + own_cpu()
    show(figures)


# Report of a finished run, for make

def report(folder):
    """The figures again from a run's stored edges and samples."""
    path = Path(folder) / "td_runs.npz"
    if not path.is_file():
        raise MeasureError(f"{path} was not written; the run failed")
    stored = np.load(path)
    runs = {name: {part: stored[f"{name}_{part}"] for part in ("edges", "rnd0")} for name, _, _ in RUNS}
    found = summary(runs, float(stored["start"]), float(stored["period"]), float(stored["predicted"]))
    print(f"period jitter of p0, measured         {found['td_period_jitter_fs']:.1f} fs rms")
    print(f"period jitter, predicted              {found['td_predicted_fs']:.1f} fs rms")
    print(f"measured over predicted               {found['td_ratio']:.3f} +- {found['td_ratio_error']:.3f}")
    print(f"timing walk a cycle, measured         {found['td_walk_fs']:.1f} fs rms")
    print(f"walk over predicted                   {found['td_walk_ratio']:.3f} +- {found['td_walk_ratio_error']:.3f}")
    print(f"p0 crossing's own noise               {found['td_edge_fs']:.1f} fs rms")
    print(f"doubled currents                      {found['td_scaled_over_seed11']:.3f} times the period jitter")
    print(f"integrator floor                      {found['td_floor_fs']:.2f} fs rms")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 2:
            report(sys.argv[1])
        else:
            main()
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"jitter bench, time-domain form, failed: {error}", file=sys.stderr)
        sys.exit(1)
