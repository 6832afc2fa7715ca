"""Datasheet tables from one whole signoff run: every row at every corner, the calibration, the area."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from sliq import crossings, margins, ngspice, quadrature, trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sliq.toml"
SPICE = ROOT / "spice"
CORNERS = ("typical", "slow", "fast")
NO_CORNER = "none"

# Sections of the generated file, which the datasheet includes one at a time
MARKERS = {"specification": ".. datasheet-specification", "project": ".. datasheet-project",
           "calibration": ".. datasheet-calibration", "area": ".. datasheet-area"}
END = ".. datasheet-end"

# What each bench's figure is, by the first part of the row's figure name
SOURCES = {
    "ring": "{netlist}, ring bench",
    "divider": "{netlist}, divider bench",
    "doubler": "{netlist}, doubler bench",
    "pump": "{netlist}, pump bench, 16 seeds, no trim",
    "trim": "{netlist}, trim bench, 16 seeds, after trim",
    "loop": "{netlist}, loop bench, transistor run",
    "fo4": "{netlist}, FO4 deck against the kit's extracted INVx2",
    "model": "model on {netlist} parameters, model bench",
    "jitter": "estimate on the {netlist}, jitter bench",
    "logic": "RTL in Icarus around the model, logic bench",
    "flow": "routed logic, flow bench",
}
ROW_SOURCES = {
    "lock_typical": "{netlist}, loop bench, settling run (ring and divider behavioural)",
    "lock_corners": "{netlist}, loop bench, settling run (ring and divider behavioural)",
    "model_agreement": "model against the loop bench's two runs ({netlist})",
    "trim_replay": "{netlist}, trim bench, closed run of one seed",
    "comparator_latch_states": "{netlist}, trim bench, 16 seeds",
    "trim_saturated": "{netlist}, trim bench, 16 seeds",
}
STATUS_WORDS = {"pass": "met", "miss": "missed", "not measured": "not measured"}

# Area estimate. A device takes its fins times the fin pitch times its gate pitch, which grows with
# the drawn length past the kit's 20 nm, times OVERHEAD for diffusion breaks, wells, guard rings and
# local routing. R and C are ideal in these netlists, so they are costed at assumed densities.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
MIN_LENGTH_UM = 0.020
OVERHEAD = 3.0
CAP_FF_PER_UM2 = 2.0
RES_KOHM_PER_UM2 = 10.0
TOP = "sliq_core"
WIRE_PREFIX = "cw_"


class DatasheetError(ValueError):
    pass


# Configuration

def configuration(config=CONFIG):
    """Every [[spec]] row, the names of the specification's own (the included limits), and the
    benches that run no corner."""
    try:
        rows = crossings.rows(config)
    except crossings.CrossingError as error:
        raise DatasheetError(str(error)) from None
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    include = table.get("include", [])
    specification = set()
    for name in [include] if isinstance(include, str) else include:
        with open(ROOT / name, "rb") as stream:
            specification |= {row["name"] for row in tomllib.load(stream).get("spec", [])}
    cornerless = {bench["name"] for bench in table.get("bench", []) if "no_corners" in bench}
    return rows, specification, cornerless


# One run's records

def read_report(path):
    """The verdict and the rows that stand open in the pending list."""
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a signoff report: {error}") from None
    return verdict, {item["name"] for item in items if "pending" in item}


def read_values(path):
    """spec/values.csv of a whole run: (row, corner) -> (value, netlist)."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} is not a signoff values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is not finite")
            key = (line["row"], line["where"])
            if key in found:
                raise DatasheetError(f"{path}: row {key[0]} at {key[1]} twice")
            found[key] = (value, line["netlist"])
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def statuses(table, rows):
    """{row: (pass, miss or not measured, stretch)} from spec/table.md, each line matched by its
    words and limit as signoff prints them."""
    keys = {}
    for name, row in rows.items():
        keys.setdefault((row.get("about", name), crossings.limit_text(row)), []).append(name)
    found = {}
    for line in table:
        names = keys.get((line["Row"], line["Limit"]))
        if not names:
            raise DatasheetError(f"a table line matches no row of the configuration: {line['Row']} ({line['Limit']})")
        try:
            found[names.pop(0)] = crossings.status(line["Status"])
        except crossings.CrossingError as error:
            raise DatasheetError(str(error)) from None
    missing = [name for name in rows if name not in found]
    if missing:
        raise DatasheetError(f"rows missing from the table: {', '.join(missing)}")
    return found


# Row table

number = margins.number


def source(name, row, netlist):
    bench = row["figure"].split(".")[0]
    template = ROW_SOURCES.get(name, SOURCES.get(bench))
    if template is None:
        raise DatasheetError(f"row {name}: no description of bench {bench}")
    return template.format(netlist=netlist)


def row_lines(rows, names, cornerless, values, found, pending):
    """One line a row and corner, for the rows named: row, corner, figure, unit, limit, margin,
    status (on a row's first line) and source. The name stands on every line, since a simple
    table reads a line with an empty first column as the line above continued."""
    lines = []
    for name in names:
        row = rows[name]
        meaning, stretch = found[name]
        status = STATUS_WORDS[meaning] + (", open" if name in pending else "") + (", stretch" if stretch else "")
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        limit = margins.limit_text(row.get("min"), row.get("max"))
        corners = [corner for corner in CORNERS if (name, corner) in values]
        if meaning == "not measured":
            if corners:
                raise DatasheetError(f"row {name} is not measured in the table but has a figure")
            lines.append((name, "", "not measured", unit, limit, "", status, source(name, row, "no netlist")))
            continue
        missing = [corner for corner in row.get("corners", CORNERS) if (name, corner) not in values]
        if not corners or missing:
            raise DatasheetError(f"row {name} is {meaning} in the table but has no figure at "
                                 f"{', '.join(missing or CORNERS)}")
        for index, corner in enumerate(corners):
            value, netlist = values[(name, corner)]
            lines.append((name, NO_CORNER if bench in cornerless else corner, number(value),
                          unit, limit, number(margins.margin(value, row.get("min"), row.get("max"))),
                          status if index == 0 else "", source(name, row, netlist)))
    return lines


def row_tables(rows, specification, cornerless, values, found, pending):
    """The specification's rows and the project's own, each as table lines."""
    stray = {key for key in values if key[0] not in rows or key[1] not in CORNERS}
    if stray:
        raise DatasheetError(f"figures of rows the configuration does not hold: {sorted(stray)}")
    groups = [name for name in rows if name in specification], [name for name in rows if name not in specification]
    return tuple(row_lines(rows, names, cornerless, values, found, pending) for names in groups)


# Calibration before and after

PHASES = (0, 90, 180, 270)
LOOP_FIGURES = {
    "delay180": ("ph180 against half a period after ph0", "ps"),
    "ring": ("ph90 against the middle of ph0 and ph180", "ps"),
    "delay270": ("ph270 against half a period after ph90", "ps"),
    "duty180": ("ph0's duty less ph180's", "%"),
    "wck": ("wck against wckb, averaged, as duty off 50%", "%"),
}


def read_trim(path):
    """trim.csv of the trim bench: {seed: {"base": line, "picked": line}} with every figure a float."""
    needed = {"seed", "at", "cycle_duty_pct",
              *(f"duty_ph{phase}_pct" for phase in PHASES), *(f"spacing_{phase}_deg" for phase in PHASES),
              *(f"residual_{loop.name}" for loop in trim.LOOPS), *(f"saturated_{loop.name}" for loop in trim.LOOPS)}
    seeds = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path} is not a trim bench table")
        for line in reader:
            at = line["at"]
            if at not in ("base", "picked"):
                raise DatasheetError(f"{path}: seed {line['seed']} at '{at}'")
            try:
                figures = {key: float(line[key]) for key in needed - {"seed", "at"}}
                seed = int(line["seed"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: seed {line['seed']} has a figure that is not a number") from None
            # the windows at the base codes read no single write-clock cycle
            finite = [key for key in figures if not (at == "base" and key == "cycle_duty_pct")]
            if not all(math.isfinite(figures[key]) for key in finite):
                raise DatasheetError(f"{path}: seed {seed} at {at} has a figure that is not finite")
            if at in seeds.setdefault(seed, {}):
                raise DatasheetError(f"{path}: seed {seed} at {at} twice")
            seeds[seed][at] = figures
    if not seeds:
        raise DatasheetError(f"{path} holds no seed")
    broken = [seed for seed, both in seeds.items() if set(both) != {"base", "picked"}]
    if broken:
        raise DatasheetError(f"{path}: seeds without both base and picked lines: {broken}")
    return seeds


def quadrature_error(figures):
    return max(abs(figures[f"spacing_{phase}_deg"] - 90) for phase in PHASES)


def calibration(seeds):
    """Worst over the seeds before (codes 0) and after (picked codes), and the seeds each loop
    saturated on. Signed figures keep the sign of the worst."""
    ordered = [seeds[seed] for seed in sorted(seeds)]

    def worst(at, key, centre=0.0):
        return quadrature.worst_from([both[at][key] for both in ordered], centre)

    found = {
        "seeds": len(ordered),
        "quadrature": tuple(max(quadrature_error(both[at]) for both in ordered) for at in ("base", "picked")),
        "phase_duty": tuple(quadrature.worst_from([both[at][f"duty_ph{phase}_pct"] - 50 for both in ordered
                                                   for phase in PHASES], 0.0) for at in ("base", "picked")),
        "cycle_duty": worst("picked", "cycle_duty_pct", 50.0),
        "saturated_any": sum(any(both["picked"][f"saturated_{loop.name}"] for loop in trim.LOOPS) for both in ordered),
    }
    for loop in trim.LOOPS:
        found[loop.name] = (worst("base", f"residual_{loop.name}"), worst("picked", f"residual_{loop.name}"),
                            sum(bool(both["picked"][f"saturated_{loop.name}"]) for both in ordered))
    return found


SAME_RUN_ROWS = ("quadrature", "duty_cycle", "trim_saturated")


def same_run(found, values, corner, path, checked=SAME_RUN_ROWS):
    """The trim table and values.csv must come from one run: the worst spacing and single cycle
    after, and the seeds saturated, must agree."""
    mine_of = {"quadrature": found["quadrature"][1], "duty_cycle": found["cycle_duty"],
               "trim_saturated": found["saturated_any"]}
    for row in checked:
        mine = mine_of[row]
        value = values.get((row, corner))
        if value is None:
            raise DatasheetError(f"values.csv has no {row} at {corner} to check {path} against")
        if not math.isclose(value[0], mine, abs_tol=2e-3):
            raise DatasheetError(f"{path} gives {row} {mine:g} at {corner}, values.csv {value[0]:g}: not one run")


def signed(value, digits):
    return f"{value:+.{digits}f}"


def calibration_lines(by_corner):
    corners = [corner for corner in CORNERS if corner in by_corner]
    if not corners:
        raise DatasheetError("no trim table")
    lines = [("worst spacing off 90°", "°", "",
              *(f"{by_corner[c]['quadrature'][at]:.2f}" for c in corners for at in (0, 1)), "")]
    for index, loop in enumerate(trim.LOOPS):
        words, unit = LOOP_FIGURES[loop.name]
        lines.append((f"loop {index}, {loop.name}: {words}", unit, loop.word,
                      *(signed(by_corner[c][loop.name][at], 2) for c in corners for at in (0, 1)),
                      ", ".join(str(by_corner[c][loop.name][2]) for c in corners)))
    lines.append(("worst phase-output duty off 50%", "%", "",
                  *(signed(by_corner[c]["phase_duty"][at], 2) for c in corners for at in (0, 1)), ""))
    lines.append(("worst single write-clock cycle", "%", "",
                  *(text for c in corners for text in ("not read", f"{by_corner[c]['cycle_duty']:.2f}")), ""))
    lines.append(("seeds with any loop at an end", "", "", *("" for c in corners for at in (0, 1)),
                  ", ".join(str(by_corner[c]["saturated_any"]) for c in corners)))
    header = ("Figure", "Unit", "Word", *(f"{c.capitalize()} {at}" for c in corners for at in ("before", "after")),
              "Seeds saturated")
    return header, lines, sorted({by_corner[c]["seeds"] for c in corners})


# Area from the netlists

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^\{?([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?(?:\*(rscale|cscale))?\}?$", re.I)


def spice_number(text):
    """A value of a SPICE line at nominal passives: 11.25f, {7k*rscale}, 2e-15."""
    match = VALUE.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read the value '{text}'")
    number, suffix, _ = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def parameter(tokens, key):
    for token in tokens:
        if token.lower().startswith(key + "="):
            return spice_number(token.split("=", 1)[1])
    raise DatasheetError(f"no {key}= in '{' '.join(tokens)}'")


def read_cells(folder=SPICE):
    """{subcircuit: {"devices", "fins", "transistor_um2", "farads", "ohms", "children"}} of every
    .sp file in the folder. Wire loads (C lines named cw_) are left out, since they stand for
    wires and not for capacitors."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        joined = ngspice.spice_lines(path.read_text())
        for line in joined:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1].lower()
                cells[current] = {"devices": 0, "fins": 0, "transistor_um2": 0.0, "farads": 0.0, "ohms": 0.0,
                                  "children": []}
                continue
            if head == ".ends":
                current = None
                continue
            if head.startswith(".") or current is None:
                continue
            cell = cells[current]
            if head[0] == "n":
                fins = parameter(tokens, "nfin")
                length_um = parameter(tokens, "l") * 1e6
                if fins != int(fins) or fins < 1 or length_um < MIN_LENGTH_UM - 1e-9:
                    raise DatasheetError(f"{path}: a device of {fins:g} fins and {length_um:g} um: '{line}'")
                cell["devices"] += 1
                cell["fins"] += int(fins)
                cell["transistor_um2"] += fins * FIN_PITCH_UM * (GATE_PITCH_UM + length_um - MIN_LENGTH_UM) * OVERHEAD
            elif head[0] == "c":
                if not head.startswith(WIRE_PREFIX):
                    cell["farads"] += spice_number(tokens[3])
            elif head[0] == "r":
                cell["ohms"] += spice_number(tokens[3])
            elif head[0] == "x":
                plain = [token for token in tokens[1:] if "=" not in token]
                cell["children"].append(plain[-1].lower())
            else:
                raise DatasheetError(f"{path}: a line of a kind the estimate does not know: '{line}'")
    if not cells:
        raise DatasheetError(f"no subcircuit in {folder}")
    return cells


def totals(cells, name, seen=()):
    """A subcircuit's own figures with its children's added."""
    if name not in cells:
        raise DatasheetError(f"subcircuit {name} is not in the netlists")
    if name in seen:
        raise DatasheetError(f"subcircuit {name} instantiates itself")
    cell = cells[name]
    found = {key: cell[key] for key in ("devices", "fins", "transistor_um2", "farads", "ohms")}
    for child in cell["children"]:
        for key, value in totals(cells, child, (*seen, name)).items():
            found[key] += value
    return found


def has_own_parts(cell):
    return cell["devices"] > 0 or cell["farads"] > 0 or cell["ohms"] > 0


def blocks(cells, top=TOP):
    """{block: instances} under the top level. A level with no parts of its own (the ring, the
    divider) is opened, so each row is a block that holds devices."""
    found = {}

    def walk(name):
        for child in cells[name]["children"]:
            if child not in cells:
                raise DatasheetError(f"subcircuit {child} is not in the netlists")
            if has_own_parts(cells[child]):
                found[child] = found.get(child, 0) + 1
            else:
                walk(child)

    if top not in cells:
        raise DatasheetError(f"no subcircuit {top} in the netlists")
    walk(top)
    return found


def area_lines(cells, top=TOP):
    lines, total = [], {"devices": 0, "fins": 0, "transistor_um2": 0.0, "farads": 0.0, "ohms": 0.0}
    for name, count in blocks(cells, top).items():
        one = totals(cells, name)
        for key in total:
            total[key] += count * one[key]
        lines.append(area_line(name, str(count), {key: count * value for key, value in one.items()}))
    lines.append(area_line("analog core", "", total))
    return lines


def area_line(name, count, figures):
    capacitor = figures["farads"] * 1e15 / CAP_FF_PER_UM2
    resistor = figures["ohms"] / 1e3 / RES_KOHM_PER_UM2
    return (name, count, str(figures["devices"]), str(figures["fins"]), f"{figures['transistor_um2']:.1f}",
            f"{figures['farads'] * 1e12:.3f}", f"{capacitor:.1f}", f"{figures['ohms'] / 1e3:.0f}", f"{resistor:.1f}",
            f"{figures['transistor_um2'] + capacitor + resistor:.0f}")


AREA_HEADER = ("Block", "Instances", "Devices", "Fins", "Devices (µm²)", "C (pF)", "C (µm²)", "R (kΩ)", "R (µm²)",
               "Total (µm²)")


# Page

grid = crossings.grid


ROW_HEADER = ("Row", "Corner", "Figure", "Unit", "Limit", "Margin", "Status", "Source")


def paragraph(text):
    return textwrap.fill(text, width=100).splitlines()


def render(run, verdict, tables, calibration_table, area):
    specification, project = tables
    header, lines, seeds = calibration_table
    out = [
        f".. Generated by sliq/datasheet.py (make datasheet) from {run}, and the area from spice/.",
        "   Do not edit by hand.",
        "",
        MARKERS["specification"],
        "",
        *paragraph(f"Every figure of these tables is from {run}, which ended SIGNOFF {verdict}. Margin is the "
                   "figure's distance to the nearer limit in the row's unit, negative where the figure is "
                   "outside. The status is signoff's for the row as a whole, and open means that the row "
                   "stands in the pending list."),
        "",
        *grid(ROW_HEADER, specification),
        "",
        MARKERS["project"],
        "",
        *grid(ROW_HEADER, project),
        "",
        MARKERS["calibration"],
        "",
        *paragraph(f"Trim bench of {run}, schematic, worst over the {' or '.join(map(str, seeds))} seeds of "
                   "each corner. Before is at every code 0 and after "
                   "at the codes that the five loops picked. The seeds saturated are those on which the loop "
                   "ran into an end of its word in either order, at typical, slow and fast."),
        "",
        *grid(header, lines),
        "",
        MARKERS["area"],
        "",
        *grid(AREA_HEADER, area),
        "",
        END,
        "",
    ]
    return "\n".join(out)


def trim_paths(items):
    found = {}
    for item in items:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise DatasheetError(f"--trim takes CORNER=PATH with a corner of {', '.join(CORNERS)}, not '{item}'")
        if corner in found:
            raise DatasheetError(f"--trim names {corner} twice")
        found[corner] = Path(path)
    return found


def build(report, table, values_path, trims, run, config=CONFIG, spice=SPICE):
    rows, specification, cornerless = configuration(config)
    verdict, pending = read_report(report)
    values = read_values(values_path)
    try:
        found = statuses(crossings.read_table(table), rows)
    except crossings.CrossingError as error:
        raise DatasheetError(str(error)) from None
    by_corner = {}
    for corner, path in trims.items():
        by_corner[corner] = calibration(read_trim(path))
        same_run(by_corner[corner], values, corner, path, [row for row in SAME_RUN_ROWS if row in rows])
    return render(run, verdict, row_tables(rows, specification, cornerless, values, found, pending),
                  calibration_lines(by_corner), area_lines(read_cells(spice)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--report", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--trim", nargs="+", required=True, metavar="CORNER=PATH")
    parser.add_argument("--run", required=True, help="the words that name the run")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.report, arguments.table, arguments.values, trim_paths(arguments.trim), arguments.run)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
