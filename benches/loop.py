"""Closed SLIQ loop on transistors: preset band and vctrl, a 500 ps phase error, run until settled."""

import csv
import math
import os
import resource
from pathlib import Path

import numpy as np

from sliq import lock, ngspice
from sliq.measure import crossings

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ring_vco", "divider", "duty_detector", "sliq_core"]
F_REF = 250e6
PERIOD = 1 / F_REF
PHASE_STEP = 500e-12
CHANNEL = 12

# Preset band and vctrl (volts) for channel 12, from the ring bench's lock points at each corner
PRESET = {
    "typical": (4, 0.345),
    "slow": (0, 0.288),
    "fast": (13, 0.386),
}

RUN_NS = 650
PRE_NS = 70
START = 60e-9
STEP_PS = 3


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(corner, vdd, clear, first, pump_on, stop_ns, scaffold):
    band, vctrl = PRESET[corner]
    ahead = [ROOT / "benches" / "scaffold" / f"{name}.sp" for name in scaffold]
    levels = [ROOT / "spice" / f"{name}.sp" for name in LEVELS if name not in scaffold]
    code = CHANNEL - 8
    controls = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    controls |= {f"qa{index}": bit for index, bit in enumerate(bits(15, 5))}
    controls |= {f"qb{index}": bit for index, bit in enumerate(bits(15, 5))}
    controls |= {f"n{index}": bit for index, bit in enumerate(bits(code, 3))}
    controls |= {"preset": 0, "chop": 0, "dclk": 0}
    lines = [f"* SLIQ loop at {corner}", ngspice.preamble(ahead)]
    lines += [f".include {path}" for path in levels]
    lines += [
        f".param nscaffold={CHANNEL}",
        "",
        "* The run starts from initial conditions (uic), since the PFD's dynamic nodes leave",
        "* no operating point at the cold corner. The supplies are on from the first instant, so",
        "* no junction on vctrl conducts while they rise, and the ring starts when en rises.",
        "* The outside loads have their own supply.",
        f"vcore vdd 0 {vdd}",
        f"vload vddload 0 {vdd}",
        f"ven en 0 pwl(0 0 20p 0 40p {vdd})",
        f"vpump pump_en 0 pwl(0 0 {pump_on} 0 {pump_on + 20e-12} {vdd})",
    ]
    lines += [f"v{name} {name} 0 {vdd * value}" for name, value in controls.items()]
    lines += [
        "",
        "* reference through 200 ohm, 20 ps edges, after one clearing edge",
        f"vclear refsource refperiodic pwl(0 0 {clear} 0 {clear + 20e-12} {vdd} {clear + 1e-9} {vdd} {clear + 1.02e-9} 0)",
        f"vref refperiodic 0 pulse(0 {vdd} {first - 10e-12} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        "rref refsource ref 200",
        "",
        "xcore ref en pump_en preset chop dclk b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4",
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
    lines += [
        "",
        "* both filter capacitors start at the preset",
        f".ic v(xcore.vctrl)={vctrl} v(xcore.xlf.c1top)={vctrl}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(fb) v(xcore.vctrl) i(vcore)",
        f"tran 1p {stop_ns}n 0 {STEP_PS}p uic",
        "wrdata loop.txt v(ref) v(fb) v(xcore.vctrl) i(vcore)",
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


def simulate(folder, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(text, folder, name, minutes=55)
    columns = ngspice.waves(folder / "loop.txt")
    (folder / "loop.txt").rename(folder / f"{name}.txt")
    return columns, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def main():
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    scaffold = os.environ.get("SLIQ_SCAFFOLD", "").split()
    run_ns = float(os.environ.get("SLIQ_LOOP_NS", RUN_NS))

    # The first 60 ns let the bias loop and the replica amplifier settle from power-up.
    # With the pump off the ring and divider run free, so the pre-run's feedback edges hold for
    # the main run too. A clearing reference edge just after one feedback edge empties the PFD,
    # whatever start-up left in it, so the next reference edge, 500 ps ahead of the next
    # feedback edge, starts a cleanly paired cycle. The pump comes on a nanosecond before it.
    columns, cpu_pre = simulate(folder, "prerun", deck(corner, vdd, 1.0, 1.0, 1.0, PRE_NS, scaffold))
    fb_edges = crossings(columns["time"], columns["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > START]
    if fb_edges.size < 2:
        raise SystemExit(f"fewer than two feedback edges after {START * 1e9:g} ns in the pre-run")
    clear = fb_edges[0] + 300e-12
    first = fb_edges[1] - PHASE_STEP
    pump_on = first - 1e-9

    columns, cpu = simulate(folder, "loop", deck(corner, vdd, clear, first, pump_on, run_ns, scaffold))
    figures, times, errors = lock.analyse(columns["time"], columns["v(ref)"], columns["v(fb)"], vdd, PERIOD,
                                          -columns["i(vcore)"], start=first - 100e-12)
    vctrl = np.interp(times, columns["time"], columns["v(xcore.vctrl)"])
    with open(folder / "lock.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "phase_error_ps", "vctrl_v"])
        for time, error, volts in zip(times, errors, vctrl):
            writer.writerow([f"{time * 1e9:.3f}", f"{error * 1e12:.3f}", f"{volts:.5f}"])

    figures |= {"run_ns": run_ns, "cpu_s": cpu + cpu_pre, "channel": CHANNEL}
    if scaffold:
        print("scaffold blocks: " + " ".join(scaffold))
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: not reached in this run")


if __name__ == "__main__":
    main()
