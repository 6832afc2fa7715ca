"""Margins table: every row at every corner with single and doubled wire loads, from two signoff runs.

    python3 -m sliq.margins OUT.rst --single VALUES... --doubled VALUES... --single-run TEXT --doubled-run TEXT

Each VALUES file is the spec/values.csv that signoff leaves in its output folder; a side may take
several (a whole run and a bench run on its own), and a figure found twice on one side fails. The limits come
from signoff/sliq.toml and the file it includes. Whether a row is met is signoff's verdict; this
table only gives the distance to the limit.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sliq.toml"
CORNERS = ("typical", "slow", "fast")
NOT_RUN = "not run"

# Rows whose figure hangs on the most exposed nets: the quadrature taps, the doubler and the trim loads
EXPOSED = {
    "taps": ("quadrature", "duty_cycle", "ring_tap_duty", "ring_start_mode", "ring_wck_cycle_duty_low",
             "ring_wck_cycle_duty_high", "ring_low", "ring_high", "band_overlap"),
    "doubler": ("doubler_cycle_duty_low", "doubler_cycle_duty_high", "doubler_skew", "doubler_complement_skew"),
    "trim": ("trim_frequency_shift", "trim_replay"),
}


class MarginError(ValueError):
    pass


def limits(config=CONFIG):
    """Each [[spec]] row of the configuration and its includes: name -> (min, max, unit, stretch)."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(ROOT / name)
        for row in table.get("spec", []):
            if "min" not in row and "max" not in row:
                raise MarginError(f"row {row['name']} in {path} has no limit")
            rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), bool(row.get("stretch")))
    if not rows:
        raise MarginError(f"no [[spec]] rows in {config}")
    return rows


def values(*paths):
    """spec/values.csv of one or more signoff runs: (row, corner) -> value."""
    found = {}
    for path in paths:
        for key, value in _values(path).items():
            if key in found:
                raise MarginError(f"row {key[0]} at {key[1]} is in more than one of {', '.join(map(str, paths))}")
            found[key] = value
    return found


def _values(path):
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} is not a signoff values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            if not math.isfinite(value):
                raise MarginError(f"{path}: row {line['row']} at {line['where']} is not finite")
            found[(line["row"], line["where"])] = value
    if not found:
        raise MarginError(f"{path} holds no figure")
    return found


def margin(value, low, high):
    """Distance to the nearer limit, positive inside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.4g}"


def group(name):
    for label, names in EXPOSED.items():
        if name in names:
            return label
    return ""


def table(rows, single, doubled):
    """Lines of the margins table, in the configuration's row order."""
    lines = []
    for name, (low, high, unit, stretch) in rows.items():
        corners = [corner for corner in CORNERS if (name, corner) in single or (name, corner) in doubled]
        if not corners:
            lines.append((name + (" (stretch)" if stretch else ""), "", group(name), NOT_RUN, NOT_RUN, "",
                          limit_text(low, high), unit, ""))
        for corner in corners:
            one, two = single.get((name, corner)), doubled.get((name, corner))
            move = number(two - one) if one is not None and two is not None else ""
            lines.append((name + (" (stretch)" if stretch else ""), corner, group(name),
                          NOT_RUN if one is None else number(one), NOT_RUN if two is None else number(two), move,
                          limit_text(low, high), unit, "" if two is None else number(margin(two, low, high))))
    stray = {key for key in set(single) | set(doubled) if key[0] not in rows}
    if stray:
        raise MarginError(f"figures of rows the configuration does not hold: {sorted(stray)}")
    return lines


def render(lines, single_run, doubled_run):
    header = ("Row", "Corner", "Exposed", "Single", "Doubled", "Move", "Limit", "Unit", "Margin")
    widths = [max(len(header[i]), *(len(line[i]) for line in lines)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    out = [
        ".. Generated by sliq/margins.py (make margins) from the spec/values.csv of two signoff runs.",
        "   Do not edit by hand.",
        "",
        f"Single wire loads: {single_run}. Doubled wire loads: {doubled_run}. Both are schematic figures.",
        "Move is doubled less single, and margin is the doubled figure's distance to the nearer limit",
        "in the row's unit (negative where the row is missed). A row that one run did not measure says so.",
        "",
        rule, row(header), rule,
    ]
    out += [row(line) for line in lines]
    out += [rule, ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--single", nargs="+", required=True)
    parser.add_argument("--doubled", nargs="+", required=True)
    parser.add_argument("--single-run", required=True)
    parser.add_argument("--doubled-run", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines = table(limits(), values(*arguments.single), values(*arguments.doubled))
    except (MarginError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(render(lines, arguments.single_run, arguments.doubled_run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
