from pathlib import Path

import pytest

from sliq import ngspice


def test_values_reads_printed_figures():
    log = "f_low_ghz = 2.41\nnoise line\nheld_cycles = 25\ncpu_s = 1.5e+02\n"
    assert ngspice.values(log) == {"f_low_ghz": 2.41, "held_cycles": 25.0, "cpu_s": 150.0}


def test_values_skips_garbled_lines():
    assert ngspice.values("f = nan\nx = 1.2.3\n") == {}


def test_preamble_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.preamble()


def test_waves_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.waves(tmp_path / "absent.txt")


def test_waves_garbled_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n1 2 3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.waves(path)


def test_waves_reads_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.6\n")
    columns = ngspice.waves(path)
    assert columns["v(a)"][1] == pytest.approx(0.6)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


def test_run_passes_a_good_deck(tmp_path):
    log = ngspice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n", tmp_path, "good")
    assert ngspice.values(log)["vb"] == pytest.approx(0.75)


def test_waves_drops_a_repeated_last_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.6\n1e-9 0.6\n")
    columns = ngspice.waves(path)
    assert list(columns["time"]) == [0.0, 1e-9]
    assert list(columns["v(a)"]) == [0.1, 0.6]


CASES = Path(__file__).parent / "cases"


def test_subckt_nets_reads_ports_inner_nets_and_children():
    found = ngspice.subckt_nets(CASES / "nets.sp")
    assert found["child"] == (["a", "y", "vdd", "vss"], ["mid"], [])
    assert found["top"] == (["in", "out", "vdd", "vss"], ["node1"], [("xc", "child")])


def test_subckt_nets_refuses_a_device_it_cannot_read():
    with pytest.raises(ngspice.SimulationError):
        ngspice.subckt_nets(CASES / "nets_unknown_device.sp")
