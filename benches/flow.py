"""Flow bench: sliq_logic through the stock OpenROAD flow on asap7, and the routed layout's figures."""

import json
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from benches.logic import BenchFailure, workdir

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "sliq_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The corner report is written with two decimals, the metrics with more.
ROUNDING_PS = 0.006


def run_flow(work, log):
    # make would reuse whatever an earlier run left, so the bench always starts empty
    shutil.rmtree(work, ignore_errors=True)
    with open(log, "w") as output:
        status = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchFailure(f"the flow stopped with status {status} ({log}):\n" + "\n".join(tail))


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchFailure(f"no metrics file {path}") from None
    except json.JSONDecodeError as error:
        raise BenchFailure(f"{path} does not parse: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchFailure(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchFailure(f"{source} has no number for {key} (found {value!r})")
    return value


def read_corner_slack(path):
    """Worst slack in ps by (corner, check) from the finish stage's corner report."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchFailure(f"no corner slack report {path}") from None
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise BenchFailure(f"{path}:{number} does not parse: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchFailure(f"{path}:{number} has no number: {line!r}") from None
        # OpenSTA gives a huge slack where a corner has no timed path
        if not math.isfinite(value) or abs(value) > 1e9:
            raise BenchFailure(f"{path}:{number} has no timed path: {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise BenchFailure(f"{path}:{number} repeats {fields[0]} {fields[1]}")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise BenchFailure(f"{path} lacks {', '.join(missing)}")
    return slack


def worst_over_corners(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def count_route_violations(path):
    """Violations listed in the detailed router's report, which is empty when routing is clean."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchFailure(f"no detailed-route report {path}") from None
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise BenchFailure(f"{path} holds text but no violation this bench can read")
    return count


def figures(work):
    """The bench's figures from a finished flow's work folder."""
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    slack = read_corner_slack(reports / "6_corner_slack.rpt")

    result = {}
    for check in CHECKS:
        worst = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        if abs(worst - worst_over_corners(slack, check)) > ROUNDING_PS:
            raise BenchFailure(f"the finish metrics give {check} slack {worst} ps, the corner report "
                               f"{worst_over_corners(slack, check)} ps")
        result[f"{check}_slack_ps"] = worst
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ps"] = slack[(corner, check)]

    violations = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    listed = count_route_violations(reports / "5_route_drc.rpt")
    if violations != listed:
        raise BenchFailure(f"the router counts {violations} violations and its report lists {listed}")
    result["route_violations"] = violations

    result["area_um2"] = metric(final, "finish__design__instance__area", "6_report.json")
    result["cells"] = metric(final, "finish__design__instance__count", "6_report.json")
    return result


def main():
    folder = workdir("flow")
    work = folder / "orfs"
    run_flow(work, folder / "flow.log")
    result = figures(work)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
