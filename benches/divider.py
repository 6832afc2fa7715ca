"""Divider bench: division ratio over the channels and clock rates, start-up, delay and power."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from sliq import ngspice
from sliq.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]

CODES = {10: (0, 1, 0), 11: (1, 1, 0), 12: (0, 0, 1), 13: (1, 0, 1)}
CHANNEL_GHZ = {10: 2.50, 11: 2.75, 12: 3.00, 13: 3.25}
HIGH_GHZ = 6.0
LOW_GHZ = 1.5
RAMP_NS = 1.0
WARM_UP = 3

# One transient walks through every case, one output period each. The code and the
# clock rate change at the output's rising edge. The first cell makes its swallow
# decision one input period later and the other cells later still, so the new code
# holds for the whole period and no period is spent settling. Only the first input
# period of a segment runs partly at the old rate. 6 GHz comes last because it may
# fail at slow, and a divider that stops there leaves the other cases measured.
SEGMENTS = (
    [(13, CHANNEL_GHZ[13], "ratio"), (12, CHANNEL_GHZ[13], "power")]
    + [(n, CHANNEL_GHZ[n], "ratio") for n in (12, 11, 10)]
    + [(n, LOW_GHZ, "ratio") for n in (10, 11, 12, 13)]
    + [(n, HIGH_GHZ, "ratio") for n in (13, 12, 11, 10)]
)
DELAY_CASE = (12, CHANNEL_GHZ[12])


def setting(n, ghz, vdd):
    p0, p1, p2 = CODES[n]
    return [f"alter vp0 dc={p0 * vdd}", f"alter vp1 dc={p1 * vdd}", f"alter vp2 dc={p2 * vdd}",
            f"alter vrate dc={ghz}"]


def deck(vdd, tstop):
    first_n, first_ghz, _ = SEGMENTS[0]
    p0, p1, p2 = CODES[first_n]
    level = 0.5 * vdd
    lines = [
        "* divider bench",
        ngspice.preamble(),
        f".include {ROOT / 'spice' / 'divider.sp'}",
        "",
        "* supplies, with the divider on its own source for its power",
        f"Vdiv vdiv 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        f"Vdrv vdrv 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        "Vss vss 0 0",
        "",
        "* clock source with 15 ps edges, rate in GHz set by vrate",
        f"Vrate rate 0 dc {first_ghz}",
        "Aclock rate source clock_source",
        ".model clock_source square(cntl_array=[0 10] freq_array=[0 10e9] out_low=0 out_high={vdd}"
        " duty_cycle=0.5 rise_time=15p fall_time=15p)",
        "",
        "* tap buffer stand-in, two inverters of 4+4 fins",
    ]
    for name, node_in, node_out in (("b1", "source", "clkb"), ("b2", "clkb", "clk")):
        lines += [f"N{name}p {node_out} {node_in} vdrv vdrv pmos_lvt l=20n nfin=4 {junction(4)}",
                  f"N{name}n {node_out} {node_in} vss vss nmos_lvt l=20n nfin=4 {junction(4)}"]
    lines += [
        "",
        "* channel code",
        f"Vp0 p0 0 dc {p0 * vdd}",
        f"Vp1 p1 0 dc {p1 * vdd}",
        f"Vp2 p2 0 dc {p2 * vdd}",
        "",
        "Xdivider clk p0 p1 p2 out vdiv vss divider",
        "",
        "* PFD input buffer and route",
        f"Nloadp fb out vdrv vdrv pmos_lvt l=20n nfin=2 {junction(2)}",
        f"Nloadn fb out vss vss nmos_lvt l=20n nfin=2 {junction(2)}",
        "Cout out vss {1f*cscale}",
        "",
        ".options method=trap",
        # a 2 ps step: 83 a period at the 6 GHz case; the rows count edges
        f".tran 1p {tstop:.3e} 0 2p uic",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {RAMP_NS}n",
        "run",
    ]

    # Two edges after the ramp, then one at the end of every segment. A divider that
    # stops toggling runs out the clock, and the guard keeps resume from starting over.
    for index in range(len(SEGMENTS) + 2):
        lines += [
            f"let live = time[length(time)-1] lt {tstop * 0.999:.4e}",
            "if live",
            "  delete all",
            f"  stop when v(out) < {level}",
            "  resume",
            "  delete all",
            f"  stop when v(out) > {level}",
            "  resume",
        ]
        if 1 < index < len(SEGMENTS) + 1:
            n, ghz, _ = SEGMENTS[index - 1]
            lines += ["  " + line for line in setting(n, ghz, vdd)]
        lines.append("end")
    lines += ["wrdata divider.dat v(clk) v(out) i(vdiv)", ".endc", ".end", ""]
    return "\n".join(lines)


def junction(fins):
    return (f"asej={{{fins}*ajunc}} adej={{{fins}*ajunc}} "
            f"psej={{{fins}*pjunc}} pdej={{{fins}*pjunc}}")


def measure(wave, vdd):
    time = wave["time"]
    clk = crossings(time, wave["v(clk)"], 0.5 * vdd)
    out = crossings(time, wave["v(out)"], 0.5 * vdd)
    out = out[out > RAMP_NS * 1e-9]
    current = wave["i(vdiv)"]

    # Two warm-up edges follow the ramp, so segment k ends at out[k + 2]
    results = []
    for index, (n, ghz, role) in enumerate(SEGMENTS):
        if index + 2 >= out.size:
            results.append((n, ghz, role, None, None))
            continue
        start, stop = out[index + 1], out[index + 2]
        count = int(np.sum((clk > start) & (clk <= stop)))
        window = (time >= start) & (time <= stop)
        swing = wave["v(out)"][window]
        full = swing.max() > 0.9 * vdd and swing.min() < 0.1 * vdd
        results.append((n, ghz, role, count if full else -1, (start, stop)))

    cases = [r for r in results if r[2] == "ratio"]
    wrong = [(n, ghz) for n, ghz, _, count, _ in cases if count != n]
    for n, ghz in wrong:
        print(f"N = {n} does not divide correctly at {ghz} GHz", file=sys.stderr)

    rates = sorted({ghz for _, ghz, _, _, _ in cases})
    f_max = 0.0
    for ghz in rates:
        if any(g <= ghz for _, g in wrong):
            break
        f_max = ghz

    # From any state the second edge comes within 2 N + 4 input periods, and the
    # count is right from there on.
    first_n, first_ghz, _, first_count, _ = results[0]
    settle = RAMP_NS * 1e-9 + WARM_UP * first_n / (first_ghz * 1e9)
    start_ok = int(out.size >= 3 and out[1] < settle and first_count == first_n)

    delay = None
    for n, ghz, role, count, span in results:
        if (n, ghz) == DELAY_CASE and role == "ratio" and count == n:
            edge = span[1]
            delay = edge - clk[clk < edge][-1]

    power = None
    for n, ghz, role, count, span in results:
        if role == "power" and count == n:
            start, stop = span
            window = (time >= start) & (time <= stop)
            energy = np.trapezoid(-current[window], time[window]) * vdd
            power = energy / (stop - start)

    return len(wrong), f_max, delay, power, start_ok


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set; run this bench through signoff")
    folder = ngspice.workdir()

    span = sum(n / (ghz * 1e9) for n, ghz, _ in SEGMENTS)
    warm_up = WARM_UP * SEGMENTS[0][0] / (SEGMENTS[0][1] * 1e9)
    tstop = RAMP_NS * 1e-9 + warm_up + span + 1e-9

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck(vdd, tstop), folder, "divider")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    errors, f_max, delay, power, start_ok = measure(ngspice.waves(folder / "divider.dat"), vdd)
    print(f"ratio_errors = {errors}")
    print(f"f_max_ghz = {f_max}")
    if delay is not None:
        print(f"delay_ps = {delay * 1e12:.2f}")
    if power is not None:
        print(f"power_uw = {power * 1e6:.1f}")
    print(f"start_ok = {start_ok}")
    print(f"cpu_s = {cpu:.1f}")
    if delay is None or power is None:
        raise MeasureError("the delay or the power segment did not divide correctly")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
