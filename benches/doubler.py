"""Doubler and output buffer: per-cycle duty, period split, rise/fall skew, wck/wckb skew and power."""

import math
import os
import resource
import sys

from sliq import measure, ngspice

RING_GHZ = (3.25, 2.5)
SETTLE_PERIODS = 4
MEASURE_PERIODS = 6

# pass limits: the quadrature budget's 0.8 ps and the detector's 0.5 ps
LIMITS = {
    "cycle_duty_min_pct": (48.0, None),
    "cycle_duty_max_pct": (None, 52.0),
    "skew_ps": (None, 0.8),
    "wck_wckb_skew_ps": (None, 0.5),
}
POWER_LIMIT_UW = 1200.0

# Stand-ins for the ring tap and its buffer, and for the serializer clock root
FIXTURE = """
.subckt tap_stage in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nn out in vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Cw_out out vss {cwire}
.ends tap_stage

.subckt clock_root in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nn out in vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Cw_out out vss {cwire}
Croute in vss 10f
.ends clock_root
"""


def deck(ghz, vdd, name):
    period = 1e-9 / ghz
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    pulse = f"0 {vdd} {{delay}} 15p 15p {period / 2 - 15e-12:.6g} {period:.6g}"
    return f"""* doubler and out_buffer at a {ghz} GHz ring clock
{ngspice.preamble()}{FIXTURE}
.options method=trap

* exact quadrature with ring-like edges, through the tap buffer's two stages
Vtap tap_supply 0 {vdd}
Vb source_b 0 pulse({pulse.format(delay=0)})
Vd source_d 0 pulse({pulse.format(delay=f"{period / 4:.6g}")})
Rb source_b ring_b 100
Rd source_d ring_d 100
xb1 ring_b b_mid tap_supply 0 tap_stage
xb2 b_mid b tap_supply 0 tap_stage
xd1 ring_d d_mid tap_supply 0 tap_stage
xd2 d_mid d tap_supply 0 tap_stage

* device under test, with its own supply for the power figure
Vdut dut_supply 0 {vdd}
xdoubler b d doubled dut_supply 0 doubler
xbuffer doubled wck wckb dut_supply 0 out_buffer
xroot_wck wck dut_supply 0 clock_root
xroot_wckb wckb dut_supply 0 clock_root

.tran 0.25p {stop + period / 2:.6g} 0 0.25p
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_current avg i(Vdut) from={start:.6g} to={stop:.6g}
print supply_current
wrdata {name}.txt v(wck) v(wckb) v(doubled)
.endc
.end
"""


def measure_ring(ghz, vdd, folder):
    name = f"doubler_{round(ghz * 1000)}mhz"
    log = ngspice.run(deck(ghz, vdd, name), folder, name)
    found = ngspice.values(log)
    if "supply_current" not in found:
        raise ngspice.SimulationError(f"{name}: the supply current was not measured")
    columns = ngspice.waves(folder / f"{name}.txt")
    t, wck, wckb = columns["time"], columns["v(wck)"], columns["v(wckb)"]
    period = 1e-9 / ghz
    window = dict(start=SETTLE_PERIODS * period, stop=(SETTLE_PERIODS + MEASURE_PERIODS) * period)
    level = vdd / 2
    duties = measure.cycle_duties(t, wck, level, **window)
    return {
        "cycle_duty_min_pct": 100 * duties.min(),
        "cycle_duty_max_pct": 100 * duties.max(),
        "period_split_ps": 1e12 * measure.period_split(t, wck, level, **window),
        "skew_ps": 1e12 * max(abs(measure.duty_skew(t, wave, level, group=2, **window)) for wave in (wck, wckb)),
        "wck_wckb_skew_ps": 1e12 * abs(measure.complement_skew(t, wck, wckb, level, **window)),
        "power_uw": -1e6 * found["supply_current"] * vdd,
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = ngspice.workdir()
    runs = [measure_ring(ghz, vdd, folder) for ghz in RING_GHZ]

    # worst over both ring frequencies; power at the top one
    figures = {
        "cycle_duty_min_pct": min(run["cycle_duty_min_pct"] for run in runs),
        "cycle_duty_max_pct": max(run["cycle_duty_max_pct"] for run in runs),
        "period_split_ps": max(run["period_split_ps"] for run in runs),
        "skew_ps": max(run["skew_ps"] for run in runs),
        "wck_wckb_skew_ps": max(run["wck_wckb_skew_ps"] for run in runs),
        "power_uw": runs[0]["power_uw"],
    }
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime
                           for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    failures = [f"{name} is not a number" for name, value in figures.items() if not math.isfinite(value)]
    for name, (low, high) in LIMITS.items():
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            failures.append(f"{name} = {figures[name]:.4g}")
    if os.environ.get("SIGNOFF_CORNER") == "typical" and figures["power_uw"] > POWER_LIMIT_UW:
        failures.append(f"power_uw = {figures['power_uw']:.4g} over {POWER_LIMIT_UW:g} at typical")
    if failures:
        print("failed: " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
