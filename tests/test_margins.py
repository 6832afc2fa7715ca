import pytest

from sliq import margins


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},GHz,schematic\n" for r, w, v in rows))
    return path


def test_margin_to_the_nearer_limit():
    assert margins.margin(3.4, 3.25, None) == pytest.approx(0.15)
    assert margins.margin(2.3, None, 2.5) == pytest.approx(0.2)
    assert margins.margin(49.0, 48, 52) == pytest.approx(1.0)
    assert margins.margin(51.5, 48, 52) == pytest.approx(0.5)
    assert margins.margin(4.85, None, 3) == pytest.approx(-1.85)


def test_table_moves_and_margins(tmp_path):
    rows = {"ring_high": (3.25, None, "GHz", False), "ring_low": (None, 2.5, "GHz", False)}
    single = margins.values(write(tmp_path / "a.csv", [("ring_high", "slow", 3.40), ("ring_low", "fast", 2.37)]))
    doubled = margins.values(write(tmp_path / "b.csv", [("ring_high", "slow", 3.35), ("ring_low", "fast", 2.30)]))
    lines = margins.table(rows, single, doubled)
    assert lines[0][:2] == ("ring_high", "slow")
    assert lines[0][5] == "-0.05" and lines[0][8] == "0.1"
    assert lines[1][5] == "-0.07" and lines[1][8] == "0.2"
    assert lines[0][2] == "taps"


def test_row_in_one_run_only_says_not_run(tmp_path):
    rows = {"ring_high": (3.25, None, "GHz", False)}
    single = margins.values(write(tmp_path / "a.csv", [("ring_low", "slow", 1.0)]))
    doubled = margins.values(write(tmp_path / "b.csv", [("ring_high", "slow", 3.35)]))
    with pytest.raises(margins.MarginError):
        margins.table(rows, single, doubled)
    single = margins.values(write(tmp_path / "c.csv", [("ring_high", "typical", 4.0)]))
    lines = margins.table(rows, single, doubled)
    assert [line[3] for line in lines] == ["4", margins.NOT_RUN]


def test_garbled_values_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.values(write(tmp_path / "a.csv", [("ring_high", "slow", "nan")]))
    with pytest.raises(margins.MarginError):
        margins.values(write(tmp_path / "b.csv", [("ring_high", "slow", "")]))
    (tmp_path / "c.csv").write_text("name,value\nx,1\n")
    with pytest.raises(margins.MarginError):
        margins.values(tmp_path / "c.csv")
    with pytest.raises(margins.MarginError):
        margins.values(write(tmp_path / "d.csv", []))


def test_limits_read_from_the_configuration():
    rows = margins.limits()
    assert rows["ring_high"][0] == 3.25
    assert rows["jitter_stretch"][3] is True
    assert rows["duty_cycle"][:2] == (48, 52)


def test_several_files_a_side_and_no_figure_twice(tmp_path):
    a = write(tmp_path / "a.csv", [("ring_high", "slow", 3.35)])
    b = write(tmp_path / "b.csv", [("jitter", "typical", 1.2)])
    assert margins.values(a, b) == {("ring_high", "slow"): 3.35, ("jitter", "typical"): 1.2}
    with pytest.raises(margins.MarginError):
        margins.values(a, write(tmp_path / "c.csv", [("ring_high", "slow", 3.36)]))


def test_row_in_neither_run_is_listed_as_not_run(tmp_path):
    rows = {"ring_high": (3.25, None, "GHz", False), "setup_slack": (0, None, "ps", False)}
    single = margins.values(write(tmp_path / "a.csv", [("ring_high", "slow", 3.4)]))
    doubled = margins.values(write(tmp_path / "b.csv", [("ring_high", "slow", 3.35)]))
    lines = margins.table(rows, single, doubled)
    assert lines[-1][0] == "setup_slack" and lines[-1][3:5] == (margins.NOT_RUN, margins.NOT_RUN)
