"""Crossings table: the short benches at the crossings of the specification's ranges, from their signoff sim folders.

    python3 -m sliq.crossings BUILD OUT.rst [--not-run CROSSING.BENCH=REASON ...]
"""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sliq.toml"


@dataclass(frozen=True)
class Crossing:
    corner: str
    at: tuple
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float


CROSSINGS = {
    "slow_cold": Crossing("slow", ("temp=-40",), "ss", 0.665, -40, 1.2, 1.2),
    "fast_hot_low": Crossing("fast", ("vdd=0.665", "temp=125"), "ff", 0.665, 125, 0.8, 0.8),
    "slow_passive_low": Crossing("slow", ("rscale=0.8", "cscale=0.8"), "ss", 0.665, 125, 0.8, 0.8),
    "fast_passive_high": Crossing("fast", ("rscale=1.2", "cscale=1.2"), "ff", 0.735, -40, 1.2, 1.2),
}
BENCHES = ("divider", "doubler", "fo4", "ring", "pump", "trim", "loop")

UNRUNNABLE = {
    ("slow_passive_low", "fo4"): "signoff refuses rscale and cscale on a deck that uses neither, and the FO4 "
                                 "deck has no resistor or capacitor that the passive spread scales",
    ("fast_passive_high", "fo4"): "as at slow_passive_low",
}

STATUSES = {"met": "pass", "missed": "miss", "not measured": "not measured"}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NOT_RUN = "not run"


class CrossingError(ValueError):
    pass


# Configuration

def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its includes, included files first."""
    found = {}

    def read(path):
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(ROOT / name)
        for row in table.get("spec", []):
            if "min" not in row and "max" not in row:
                raise CrossingError(f"row {row['name']} in {path} has no limit")
            found[row["name"]] = row

    read(Path(config))
    if not found:
        raise CrossingError(f"no [[spec]] rows in {config}")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts)


def bench_rows(all_rows, bench):
    return {name: row for name, row in all_rows.items() if row["figure"].split(".")[0] == bench}


# One run's folder

def read_table(path):
    """spec/table.md of signoff sim: one dict a line, keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_HEADER:
        raise CrossingError(f"{path} is not a signoff spec table")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}: a line with {len(cells)} cells: {line}")
        found.append(dict(zip(TABLE_HEADER, cells)))
    return found


def read_values(path):
    """spec/values.csv of signoff sim: {row: value}, all at one place."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} is not a signoff values table")
        found, places = {}, set()
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {line['row']} has no number") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}: row {line['row']} is not finite")
            if line["row"] in found:
                raise CrossingError(f"{path}: row {line['row']} twice")
            found[line["row"]] = value
            places.add(line["where"])
    if len(places) > 1:
        raise CrossingError(f"{path} holds figures of more than one place: {sorted(places)}")
    return found


def status(text):
    """pass, miss or not measured, and whether the row is a stretch row, from a Status cell."""
    stretch = text.endswith("(stretch)")
    words = text.removesuffix("(stretch)").strip()
    for start, meaning in STATUSES.items():
        if words == start or words.startswith(start + " on "):
            return meaning, stretch
    raise CrossingError(f"unknown status '{text}'")


def verdicts(table, values, own_rows):
    """{row: (status, value)} for the bench's rows, each table line matched by its words and limit."""
    keys = {}
    for name, row in own_rows.items():
        keys.setdefault((row.get("about", name), limit_text(row)), []).append(name)
    found = {}
    for line in table:
        names = keys.get((line["Row"], line["Limit"]))
        if not names:
            raise CrossingError(f"a table line matches no row of the bench: {line['Row']} ({line['Limit']})")
        name = names.pop(0)
        meaning, _ = status(line["Status"])
        value = values.get(name)
        if meaning == "not measured":
            if value is not None:
                raise CrossingError(f"row {name} is not measured in the table but has a figure")
        elif value is None:
            raise CrossingError(f"row {name} is {meaning} in the table but has no figure")
        elif not math.isclose(value, float(line["Worst"]), rel_tol=1e-3, abs_tol=1e-9):
            raise CrossingError(f"row {name}: figure {value} against {line['Worst']} in the table")
        found[name] = (meaning, value)
    missing = [name for name in own_rows if name not in found]
    if missing:
        raise CrossingError(f"rows missing from the table: {', '.join(missing)}")
    stray = set(values) - set(found)
    if stray:
        raise CrossingError(f"figures of rows the table does not list: {sorted(stray)}")
    return found


HEADER_LINES = {
    "process": re.compile(r"^\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", re.M),
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.M),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M),
    "rscale": re.compile(r"^\.param\s+rscale\s*=\s*(\S+)\s*$", re.M),
    "cscale": re.compile(r"^\.param\s+cscale\s*=\s*(\S+)\s*$", re.M),
    "wire": re.compile(r"^\.include\s+\"?\S*wire_(\w+)\.spice\"?\s*$", re.M),
}


def conditions(text):
    """Process, temperature, supply, passive scales and wire load of a run's header."""
    found = {}
    for key, pattern in HEADER_LINES.items():
        hits = pattern.findall(text)
        if not hits:
            raise CrossingError(f"the run's header has no {key}")
        value = hits[0]
        found[key] = value.lower() if key in ("process", "wire") else float(value)
    return found


def check_conditions(found, crossing):
    expected = CROSSINGS[crossing]
    for key in ("process", "vdd", "temp", "rscale", "cscale"):
        want = getattr(expected, key)
        same = found[key] == want if key == "process" else math.isclose(found[key], want, abs_tol=1e-9)
        if not same:
            raise CrossingError(f"{crossing}: the run had {key} {found[key]}, not {want}")


def run_folder(folder):
    """The folder of the bench's one run under spec/, which holds its header and log."""
    runs = [path for path in (Path(folder) / "spec").glob("*/*") if path.is_dir()]
    if len(runs) != 1:
        raise CrossingError(f"{folder}: {len(runs)} run folders under spec/, one expected")
    return runs[0]


def header_text(run):
    for name in ("header.spice", "run.sp"):
        if (run / name).is_file():
            return (run / name).read_text()
    raise CrossingError(f"{run} holds no header.spice or run.sp")


FIGURE_LINE = re.compile(r"^[A-Za-z_]\w*\s*=\s*\S+$")


def failure(run):
    """The last line that the bench's command wrote, which names why it stopped; empty when it
    ended on its figures."""
    path = run / "command.log"
    if not path.is_file():
        return "no command.log"
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        return "an empty command.log"
    return "" if FIGURE_LINE.match(lines[-1]) else lines[-1]


def read_cpu(path):
    """User and system seconds from GNU time's -f "%U %S" file, whose first line may give the exit status."""
    try:
        lines = Path(path).read_text().strip().splitlines()
        user, system = (float(word) for word in lines[-1].split())
    except (OSError, IndexError, ValueError):
        raise CrossingError(f"{path} holds no CPU time") from None
    return user + system


@dataclass
class Result:
    verdicts: dict
    cpu_s: float
    wire: str
    date: str
    failure: str


def read_run(folder, crossing, own_rows):
    folder = Path(folder)
    spec = folder / "spec"
    run = run_folder(folder)
    found = conditions(header_text(run))
    check_conditions(found, crossing)
    judged = verdicts(read_table(spec / "table.md"), read_values(spec / "values.csv"), own_rows)
    stopped = failure(run) if any(meaning == "not measured" for meaning, _ in judged.values()) else ""
    day = datetime.datetime.fromtimestamp((spec / "values.csv").stat().st_mtime, datetime.timezone.utc).date()
    return Result(judged, read_cpu(f"{folder}.cpu"), found["wire"], day.isoformat(), stopped)


# Page

def cell(verdict):
    meaning, value = verdict
    return meaning if value is None else f"{value:.4g} {meaning}"


def grid(header, lines):
    widths = [max(len(header[index]), *(len(line[index]) for line in lines)) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, row(header), rule, *(row(line) for line in lines), rule]


def label(name, row):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("corners") == ["typical"]:
        notes.append("typical only")
    return name + (f" ({', '.join(notes)})" if notes else "")


def render(results, not_run, all_rows):
    """The page's lines: results maps (crossing, bench) to a Result; not_run maps it to a reason."""
    wires = {result.wire for result in results.values()}
    days = sorted({result.date for result in results.values()})
    if len(wires) > 1:
        raise CrossingError(f"the runs mix wire loads: {sorted(wires)}")
    wire = wires.pop() if wires else "unknown"
    when = days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}" if days else "no run"
    names = list(CROSSINGS)
    out = [
        ".. Generated by sliq/crossings.py (make crossings) from the build/signoff/crossings.* folders.",
        "   Do not edit by hand.",
        "",
        f"Schematic figures, {wire} wire loads, from signoff sim runs of {when}. Each run is",
        "``signoff sim signoff/sliq.toml BENCH --corner CORNER --at ... -j 2 --out build/signoff/crossings.CROSSING.BENCH``",
        "with the options below, and its CPU time is that of the whole command (signoff, Python and",
        "ngspice). Pass and miss are signoff's verdicts on the row's limit.",
        "",
    ]
    header = ["Crossing", "Process", "Supply (V)", "Temperature (C)", "rscale, cscale", "signoff sim options"]
    lines = [[name, chosen.process, f"{chosen.vdd:g}", f"{chosen.temp:g}", f"{chosen.rscale:g}",
              f"--corner {chosen.corner} " + " ".join(f"--at {item}" for item in chosen.at)]
             for name, chosen in CROSSINGS.items()]
    out += grid(header, lines) + [""]

    for bench in BENCHES:
        own = bench_rows(all_rows, bench)
        lines = []
        for name, row in own.items():
            line = [label(name, row), limit_text(row) + (f" {row['unit']}" if row.get("unit") else "")]
            for crossing in names:
                if (crossing, bench) in results:
                    line.append(cell(results[(crossing, bench)].verdicts[name]))
                else:
                    line.append(NOT_RUN)
            lines.append(line)
        lines.append(["CPU (s)", ""] + [f"{results[(crossing, bench)].cpu_s:.0f}" if (crossing, bench) in results
                                        else "" for crossing in names])
        title = f"Bench {bench}"
        out += [title, "^" * len(title), ""] + grid(["Row", "Limit", *names], lines) + [""]
        notes = []
        for crossing in names:
            if (crossing, bench) in not_run:
                notes.append(f"Not run at {crossing}: {not_run[(crossing, bench)]}.")
            elif (crossing, bench) in results and results[(crossing, bench)].failure:
                notes.append(f"At {crossing} the bench stopped with ``{results[(crossing, bench)].failure}``.")
        for name, row in own.items():
            unmeasured = [crossing for crossing in names if (crossing, bench) in results
                          and not results[(crossing, bench)].failure
                          and results[(crossing, bench)].verdicts[name][0] == "not measured"]
            if unmeasured:
                why = f": {row['reason']}" if row.get("reason") else ""
                notes.append(f"The bench printed no {name} at {', '.join(unmeasured)}{why}.")
        if notes:
            out += [" ".join(notes), ""]
    return out


def collect(build, declared, all_rows):
    """Results of every run in build, and the reason of each run that is not there."""
    results, not_run = {}, {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            folder = Path(build) / f"crossings.{crossing}.{bench}"
            if (crossing, bench) in declared:
                not_run[(crossing, bench)] = declared[(crossing, bench)]
            elif (folder / "spec" / "values.csv").is_file():
                try:
                    results[(crossing, bench)] = read_run(folder, crossing, bench_rows(all_rows, bench))
                except CrossingError as error:
                    raise CrossingError(f"{folder}: {error}") from None
            elif (crossing, bench) in UNRUNNABLE:
                not_run[(crossing, bench)] = UNRUNNABLE[(crossing, bench)]
            else:
                raise CrossingError(f"{folder} holds no run, and no reason is given for it")
    return results, not_run


def parse_not_run(items):
    declared = {}
    for item in items:
        key, _, reason = item.partition("=")
        crossing, _, bench = key.partition(".")
        if crossing not in CROSSINGS or bench not in BENCHES or not reason.strip():
            raise CrossingError(f"--not-run {item!r} is not CROSSING.BENCH=REASON")
        declared[(crossing, bench)] = reason.strip()
    return declared


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sliq.crossings",
                                     description="Table of the benches at the crossings of the ranges")
    parser.add_argument("build", help="folder of the crossings.CROSSING.BENCH runs (build/signoff)")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--not-run", action="append", default=[], metavar="CROSSING.BENCH=REASON")
    options = parser.parse_args(arguments)
    try:
        all_rows = rows()
        results, not_run = collect(options.build, parse_not_run(options.not_run), all_rows)
        text = "\n".join(render(results, not_run, all_rows)) + "\n"
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
