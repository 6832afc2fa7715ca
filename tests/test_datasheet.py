import json
import shutil
from pathlib import Path

import pytest

from sliq import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "sliq.toml"


def tables(values=CASES / "values.csv", table=CASES / "table.md", report=CASES / "report.json"):
    rows, specification, cornerless = datasheet.configuration(CONFIG)
    _, pending = datasheet.read_report(report)
    found = datasheet.statuses(datasheet.crossings.read_table(table), rows)
    return datasheet.row_tables(rows, specification, cornerless, datasheet.read_values(values), found, pending)


def test_rows_split_into_the_specification_and_the_project():
    rows, specification, cornerless = datasheet.configuration(CONFIG)
    assert specification == {"ring_high", "duty_cycle", "jitter_stretch", "logic_bench", "setup_slack"}
    assert cornerless == {"logic"}
    ours, project = tables()
    assert [line[0] for line in project] == ["trim_saturated"] * 3
    assert ours[0][0] == "ring_high"


def test_margins_statuses_and_sources():
    ours, project = tables()
    lines = {(line[0], line[1]): line for line in ours + project}
    assert lines[("ring_high", "slow")][2:6] == ("3.657", "GHz", "at least 3.25", "0.4072")
    assert lines[("ring_high", "typical")][6] == "met"
    assert lines[("ring_high", "slow")][6] == ""
    # the nearer limit of a two-sided row, from either side
    assert lines[("duty_cycle", "typical")][5] == "1"
    assert lines[("duty_cycle", "slow")][5] == "0.5"
    assert lines[("trim_saturated", "slow")][5] == "-2"
    assert lines[("trim_saturated", "typical")][6] == "missed, open"
    assert lines[("jitter_stretch", "typical")][6] == "met, stretch"
    assert lines[("logic_bench", "none")][7].startswith("RTL")
    assert lines[("ring_high", "typical")][7] == "schematic, ring bench"
    assert lines[("duty_cycle", "slow")][7].endswith("after trim")
    assert lines[("setup_slack", "")][2] == "not measured"
    assert lines[("setup_slack", "")][6] == "not measured, open"


def test_a_row_that_the_table_and_the_figures_disagree_on_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text() + "setup_slack,typical,12.0,ps,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        tables(values=values)
    values.write_text("".join(line for line in (CASES / "values.csv").read_text().splitlines(keepends=True)
                              if not line.startswith("ring_high")))
    with pytest.raises(datasheet.DatasheetError):
        tables(values=values)
    values.write_text((CASES / "values.csv").read_text() + "ring_low,slow,0.8,GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        tables(values=values)


def test_garbled_records_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nring_high,slow,nan,GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)
    values.write_text("row,where,value\nring_high,slow,3.6\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)
    values.write_text("row,where,value,unit,netlist\nring_high,slow,3.6,GHz,schematic\nring_high,slow,3.7,GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)
    report = tmp_path / "report.json"
    report.write_text("{\"verdict\": \"OPEN\"")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(report)
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(report)
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text().replace("at least 3.25", "at least 3.2"))
    with pytest.raises(datasheet.DatasheetError):
        tables(table=table)


def test_calibration_worst_keeps_its_sign_in_either_seed_order(tmp_path):
    found = datasheet.calibration(datasheet.read_trim(CASES / "trim.csv"))
    assert found["seeds"] == 2
    assert found["quadrature"] == pytest.approx((3.5, 0.9))
    assert found["delay180"] == pytest.approx((-2.5, -0.8, 1))
    assert found["wck"] == pytest.approx((-1.2, -0.3, 1))
    assert found["ring"][2] == 0
    assert found["phase_duty"] == pytest.approx((1.5, 0.3))
    assert found["cycle_duty"] == pytest.approx(48.5)
    assert found["saturated_any"] == 2

    lines = (CASES / "trim.csv").read_text().splitlines()
    swapped = tmp_path / "trim.csv"
    swapped.write_text("\n".join([lines[0], *(("2" + line[1:]) if line.startswith("1,") else ("1" + line[1:])
                                              for line in lines[1:])]) + "\n")
    again = datasheet.calibration(datasheet.read_trim(swapped))
    assert again["delay180"] == pytest.approx((-2.5, -0.8, 1))
    assert again["cycle_duty"] == pytest.approx(48.5)


def test_garbled_trim_tables_fail(tmp_path):
    lines = (CASES / "trim.csv").read_text().splitlines()
    path = tmp_path / "trim.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim(path)
    path.write_text("\n".join([*lines, lines[-1]]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim(path)
    path.write_text("\n".join([lines[0], lines[1], lines[2].replace("51.0", "nan"), *lines[3:]]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim(path)
    path.write_text("\n".join([lines[0].replace("residual_wck", "residual_k"), *lines[1:]]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim(path)
    path.write_text(lines[0] + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim(path)


def test_trim_table_of_another_run_fails():
    found = datasheet.calibration(datasheet.read_trim(CASES / "trim.csv"))
    values = datasheet.read_values(CASES / "values.csv")
    rows = ("duty_cycle", "trim_saturated")
    datasheet.same_run(found, values, "slow", "trim.csv", rows)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.same_run(found, values, "typical", "trim.csv", rows)
    with pytest.raises(datasheet.DatasheetError, match="no quadrature"):
        datasheet.same_run(found, values, "slow", "trim.csv")
    agreeing = {("quadrature", "slow"): (0.9, "schematic"), ("duty_cycle", "slow"): (48.5, "schematic"),
                ("trim_saturated", "slow"): (2.0, "schematic")}
    datasheet.same_run(found, agreeing, "slow", "trim.csv")
    for key, value in ((("quadrature", "slow"), 3.5), (("duty_cycle", "slow"), 51.0),
                       (("trim_saturated", "slow"), 1.0)):
        with pytest.raises(datasheet.DatasheetError, match=key[0]):
            datasheet.same_run(found, agreeing | {key: (value, "schematic")}, "slow", "trim.csv")


def test_spice_numbers():
    assert datasheet.spice_number("{7k*rscale}") == pytest.approx(7e3)
    assert datasheet.spice_number("11.25f") == pytest.approx(11.25e-15)
    assert datasheet.spice_number("{0.88p*cscale}") == pytest.approx(0.88e-12)
    assert datasheet.spice_number("2e-15") == pytest.approx(2e-15)
    assert datasheet.spice_number("1meg") == pytest.approx(1e6)
    assert datasheet.spice_number("40n") == pytest.approx(40e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("{2*cwire}")


def test_area_of_a_small_netlist():
    cells = datasheet.read_cells(CASES / "spice")
    assert datasheet.blocks(cells, "top") == {"inverter": 2, "filter": 1}
    inverter = datasheet.totals(cells, "inverter")
    # 10 fins at 54 nm of gate pitch and 10 at 74 nm, three times over
    assert inverter["transistor_um2"] == pytest.approx(3 * 10 * 0.027 * (0.054 + 0.074))
    assert inverter["farads"] == 0
    lines = {line[0]: line for line in datasheet.area_lines(cells, "top")}
    assert lines["filter"][2:4] == ("2", "20")
    assert lines["filter"][5:9] == ("2.000", "1000.0", "10", "1.0")
    assert lines["analog core"][2:4] == ("6", "60")
    assert lines["analog core"][4] == f"{3 * inverter['transistor_um2']:.1f}"
    assert lines["analog core"][9] == f"{3 * inverter['transistor_um2'] + 1001:.0f}"


def test_area_refuses_what_it_cannot_read(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_cells(CASES / "unknown")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_cells(tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad a b\nNn a a b b nmos_lvt l=20n\n.ends bad\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_cells(tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad a b\nxmissing a b nowhere\n.ends bad\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.blocks(datasheet.read_cells(tmp_path), "bad")


def test_area_of_the_core_reads_every_netlist():
    cells = datasheet.read_cells()
    found = datasheet.blocks(cells)
    assert found["ring_cell"] == 4 and found["band_bank"] == 8 and found["tap_buffer"] == 8
    assert "ring_vco" not in found and "divider" not in found


def test_main_writes_every_section(tmp_path):
    out = tmp_path / "tables.rst"
    trim = tmp_path / "trim.csv"
    shutil.copy(CASES / "trim.csv", trim)
    text = datasheet.build(CASES / "report.json", CASES / "table.md", CASES / "values.csv", {"slow": trim},
                           "a test run", config=CONFIG)
    out.write_text(text)
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by sliq/datasheet.py") and "a test run" in first
    for marker in (*datasheet.MARKERS.values(), datasheet.END):
        assert text.count(marker + "\n") == 1
    assert "SIGNOFF OPEN" in text


def test_main_writes_the_file_and_refuses_an_unknown_corner(tmp_path, monkeypatch, capsys):
    build = datasheet.build
    monkeypatch.setattr(datasheet, "build", lambda *args, **kwargs: build(*args, config=CONFIG, **kwargs))
    out = tmp_path / "tables.rst"
    common = [str(out), "--report", str(CASES / "report.json"), "--table", str(CASES / "table.md"),
              "--values", str(CASES / "values.csv"), "--run", "x"]
    assert datasheet.main([*common, "--trim", f"slow={CASES / 'trim.csv'}"]) == 0
    assert out.read_text().count(datasheet.END + "\n") == 1
    out.unlink()
    assert datasheet.main([*common, "--trim", f"median={CASES / 'trim.csv'}"]) == 1
    assert "--trim takes CORNER=PATH" in capsys.readouterr().err and not out.exists()


def test_a_row_short_of_a_corner_or_at_an_unknown_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    text = (CASES / "values.csv").read_text()
    values.write_text(text.replace("ring_high,fast,6.88,GHz,schematic\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="ring_high .* no figure at fast"):
        tables(values=values)
    values.write_text(text + "ring_high,slow_cold,3.5,GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="slow_cold"):
        tables(values=values)


def test_a_corner_named_twice_in_trim_fails():
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.trim_paths(["slow=a.csv", "slow=b.csv"])
