"""Logic bench: sliq_logic in Icarus under cocotb, closed around the loop model's plant."""

import json
import os
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from verif.cases import CASES, CORNERS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PARAMS = Path(os.environ.get("SLIQ_LOGIC_PARAMS", ROOT / "verif" / "params"))
TOP = "sliq_logic"


class BenchFailure(RuntimeError):
    pass


def workdir(name="logic"):
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def check_inputs():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchFailure("iverilog and vvp are not on PATH")
    sources = sorted(RTL.glob("*.sv"))
    if not (RTL / f"{TOP}.sv").is_file():
        raise BenchFailure(f"no {TOP}.sv in {RTL}")
    for corner in CORNERS:
        if not (PARAMS / f"{corner}.json").is_file():
            raise BenchFailure(f"no parameter file {PARAMS / corner}.json")
    return sources


def simulate(folder, sources):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    results = folder / "results.xml"
    record = folder / "record.json"
    for stale in (results, record):
        stale.unlink(missing_ok=True)

    # the runner exits the process on a simulator failure; it is kept to a status here
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), build_args=["-Wall"], log_file=folder / "build.log")
        runner.test(test_module="verif.test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), timescale=("1ps", "1ps"), log_file=folder / "sim.log",
                    extra_env={"SLIQ_LOGIC_PARAMS": str(PARAMS), "SLIQ_LOGIC_RECORD": str(record),
                               "COCOTB_RANDOM_SEED": "1"})
    except subprocess.CalledProcessError as error:
        raise BenchFailure(f"{error.cmd[0]} failed with status {error.returncode}") from None
    except RuntimeError as error:
        raise BenchFailure(f"{error} (build.log, sim.log)") from None
    except SystemExit as error:
        raise BenchFailure(f"the simulation stopped with status {error.code} (sim.log)") from None
    return results, record


def read_results(results):
    if not results.is_file():
        raise BenchFailure(f"cocotb wrote no {results.name}")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchFailure(f"{results.name} does not parse: {error}") from None
    outcome = {}
    for testcase in root.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        skipped = testcase.find("skipped") is not None
        outcome[testcase.get("name")] = "fail" if failed or skipped else "pass"
    return outcome


def summarize(outcome, record):
    """Lines to print, the failed cases and the cases with no result."""
    lines, failures, missing = [], 0, []
    for case in CASES:
        result = outcome.get(case.name)
        if result is None:
            missing.append(case.name)
            result = "fail (no result)"
        entry = record["cases"].get(case.name, {})
        if result == "pass" and not entry.get("passed"):
            result = "fail (record)"
        failures += result != "pass"
        detail = " ".join(f"{key}={value}" for key, value in sorted(entry.get("note", {}).items()))
        lines.append(f"{case.name}: {result}  {detail}".rstrip())
        if result != "pass":
            if entry.get("error_count"):
                lines.append(f"    {entry['error_count']} failed checks, the first ones:")
            lines += [f"    {error}" for error in entry.get("errors", [])]
    for port, first in sorted(record["unknown"].items()):
        lines.append(f"unknown output {port}, first at {first}")
    return lines, failures, missing


def main():
    folder = workdir()
    sources = check_inputs()
    results, record_file = simulate(folder, sources)
    outcome = read_results(results)
    if not record_file.is_file():
        raise BenchFailure("the test module wrote no record")
    record = json.loads(record_file.read_text())

    lines, failures, missing = summarize(outcome, record)
    print("\n".join(lines))
    if missing:
        raise BenchFailure(f"no result for {len(missing)} cases: {', '.join(missing)}")
    unknown = record["unknown"]
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(use.ru_utime + use.ru_stime for use in usage)

    print(f"cycles = {record['cycles']}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
