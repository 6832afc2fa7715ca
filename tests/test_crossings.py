import shutil
from pathlib import Path

import pytest

from sliq import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def make_run(build, crossing="slow_cold", bench="doubler", table=None, values=None, header=None):
    folder = build / f"crossings.{crossing}.{bench}"
    run = folder / "spec" / bench / "slow_temp_-40.0"
    run.mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table if table is not None else (CASES / "table.md").read_text())
    (folder / "spec" / "values.csv").write_text(values if values is not None else (CASES / "values.csv").read_text())
    (run / "header.spice").write_text(header if header is not None else (CASES / "header.spice").read_text())
    shutil.copy(CASES / "command.log", run / "command.log")
    shutil.copy(CASES / "cpu.txt", build / f"crossings.{crossing}.{bench}.cpu")
    return folder


# the doubler rows that the run in tests/cases/crossings was made with
CASE_ROWS = ("doubler_cycle_duty_low", "doubler_cycle_duty_high", "doubler_skew", "doubler_complement_skew")


def case_rows():
    """The configuration's rows, less the doubler rows added after the case's run."""
    return {name: row for name, row in crossings.rows().items()
            if row["figure"].split(".")[0] != "doubler" or name in CASE_ROWS}


def own_rows():
    return crossings.bench_rows(case_rows(), "doubler")


def test_rows_with_the_same_words_are_told_apart_by_their_limit(tmp_path):
    result = crossings.read_run(make_run(tmp_path), "slow_cold", own_rows())
    assert result.verdicts["doubler_cycle_duty_low"] == ("miss", 47.5)
    assert result.verdicts["doubler_cycle_duty_high"] == ("pass", 50.02)
    assert result.verdicts["doubler_skew"] == ("pass", 0.3483)
    assert result.verdicts["doubler_complement_skew"] == ("not measured", None)
    assert result.cpu_s == pytest.approx(104.75)
    assert result.wire == "doubled"
    assert result.failure == "wck_wckb_skew_ps is not a number"

    # the same lines in the other order
    lines = (CASES / "table.md").read_text().splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    result = crossings.read_run(make_run(tmp_path / "b", table=swapped), "slow_cold", own_rows())
    assert result.verdicts["doubler_cycle_duty_low"] == ("miss", 47.5)
    assert result.verdicts["doubler_cycle_duty_high"] == ("pass", 50.02)


def test_figure_unlike_the_table_fails(tmp_path):
    values = (CASES / "values.csv").read_text()
    swapped = values.replace("low,slow temp=-40.0,47.5", "low,slow temp=-40.0,50.02", 1)
    swapped = swapped.replace("high,slow temp=-40.0,50.02", "high,slow temp=-40.0,47.5", 1)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(make_run(tmp_path, values=swapped), "slow_cold", own_rows())


@pytest.mark.parametrize("change", [
    ("missed on the schematic", "passed on the schematic"),
    ("at most 0.8 |", "at most 0.9 |"),
    ("| 0.3483 | ps", "| 0.6966 | ps"),
    ("| Greatest | Status |", "| Greatest |"),
])
def test_garbled_table_fails(tmp_path, change):
    table = (CASES / "table.md").read_text()
    assert change[0] in table
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(make_run(tmp_path, table=table.replace(*change, 1)), "slow_cold", own_rows())


@pytest.mark.parametrize("values", [
    "row,where,value,unit,netlist\ndoubler_cycle_duty_low,slow temp=-40.0,nan,%,schematic\n",
    "row,where,value,unit,netlist\ndoubler_cycle_duty_low,slow temp=-40.0,47.5,%,schematic\n",
    "name,value\nx,1\n",
])
def test_garbled_or_short_values_fail(tmp_path, values):
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(make_run(tmp_path, values=values), "slow_cold", own_rows())


def test_run_at_other_conditions_fails(tmp_path):
    header = (CASES / "header.spice").read_text().replace(".temp -40.0", ".temp 125.0")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(make_run(tmp_path, header=header), "slow_cold", own_rows())
    header = (CASES / "header.spice").read_text().replace("7nm_SS", "7nm_FF")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(make_run(tmp_path / "b", header=header), "slow_cold", own_rows())


def test_missing_cpu_time_fails(tmp_path):
    folder = make_run(tmp_path)
    Path(f"{folder}.cpu").unlink()
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(folder, "slow_cold", own_rows())


def test_missing_run_needs_a_reason(tmp_path):
    make_run(tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path, {}, case_rows())
    declared = {(crossing, bench): "not run here" for crossing in crossings.CROSSINGS for bench in crossings.BENCHES
                if (crossing, bench) != ("slow_cold", "doubler")}
    results, not_run = crossings.collect(tmp_path, declared, case_rows())
    assert list(results) == [("slow_cold", "doubler")]
    page = "\n".join(crossings.render(results, not_run, case_rows()))
    assert "47.5 miss" in page and "50.02 pass" in page and "not measured" in page
    assert "Not run at slow_cold: not run here." in page
    assert "doubled wire loads" in page


def test_fo4_at_the_passive_crossings_is_not_run_by_rule(tmp_path):
    declared = {(crossing, bench): "not run here" for crossing in crossings.CROSSINGS for bench in crossings.BENCHES
                if bench != "fo4" or crossing in ("slow_cold", "fast_hot_low")}
    _, not_run = crossings.collect(tmp_path, declared, case_rows())
    assert "signoff refuses" in not_run[("slow_passive_low", "fo4")]


def test_not_run_option_is_checked():
    assert crossings.parse_not_run(["slow_cold.loop=too long"]) == {("slow_cold", "loop"): "too long"}
    for item in ("slow_cold.loop", "cold.loop=x", "slow_cold.model=x"):
        with pytest.raises(crossings.CrossingError):
            crossings.parse_not_run([item])


def test_a_bench_that_ended_on_its_figures_has_no_failure(tmp_path):
    folder = make_run(tmp_path)
    log = next((folder / "spec").glob("*/*/command.log"))
    log.write_text("skew_ps = 0.3483\ncpu_s = 122\n")
    result = crossings.read_run(folder, "slow_cold", own_rows())
    assert result.failure == ""
    assert result.verdicts["doubler_complement_skew"] == ("not measured", None)
    page = "\n".join(crossings.render({("slow_cold", "doubler"): result}, {}, case_rows()))
    assert "printed no doubler_complement_skew at slow_cold" in page


def test_cpu_time_after_an_exit_status_line(tmp_path):
    path = tmp_path / "run.cpu"
    path.write_text("Command exited with non-zero status 1\n81.15 0.31\n")
    assert crossings.read_cpu(path) == pytest.approx(81.46)
    path.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_cpu(path)
