import subprocess

import numpy as np
import pytest

from sliq import mismatch, ngspice

CELL = """* two inverters
.subckt pair in out vdd vss
Np mid in vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc}
+ adej={4*ajunc}
Nn mid in vss vss nmos_lvt l=20n nfin=16 $ wide
Nq out mid vdd vdd pmos_lvt l=20n nfin={fins}
Cw mid vss 1f
.ends pair
"""


def test_every_device_gets_its_own_sigma():
    text = mismatch.netlist(CELL)
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 3
    assert "adej={4*ajunc} delvtrand={agauss(0, 0.015/sqrt(4), 1)}" in lines[0]
    assert lines[1].endswith("delvtrand={agauss(0, 0.015/sqrt(16), 1)}")
    assert lines[2].endswith("delvtrand={agauss(0, 0.015/sqrt(fins), 1)}")
    assert "Cw mid vss 1f" in text


def test_a_device_without_fins_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.netlist(".subckt a x\nN1 x x 0 0 nmos_lvt l=20n\n.ends a\n")


def test_a_second_delvtrand_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.netlist("N1 x x 0 0 nmos_lvt nfin=2 delvtrand=0.01\n")


def test_a_netlist_without_devices_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.netlist("* nothing\nC1 a 0 1f\n")


def test_seed_must_be_whole(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELL)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_netlist(source, tmp_path, 0)
    path, option = mismatch.seeded_netlist(source, tmp_path, 7)
    assert option == ".option seed=7"
    assert "agauss" in path.read_text()


def test_preamble_puts_the_seed_first(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = ngspice.preamble(seed=3).splitlines()
    assert lines[0] == ".option seed=3"
    assert lines[1] == f".include {header}"
    assert lines[2].endswith("cells_seed3.spice")
    assert ngspice.preamble().splitlines()[-1] == f".include {cells}"


DECK = """* agauss per instance
{option}
.option seed=1
.param sigma=0.015
.subckt offset out
V1 out 0 {{agauss(0, sigma, 1)}}
.ends offset
{instances}
.control
op
{prints}
.endc
.end
"""


def _offsets(tmp_path, seed, count=200):
    instances = "\n".join(f"X{index} o{index} offset" for index in range(count))
    prints = "\n".join(f"let x{index} = v(o{index})\nprint x{index}" for index in range(count))
    path = tmp_path / "deck.sp"
    path.write_text(DECK.format(option=f".option seed={seed}", instances=instances, prints=prints))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    found = ngspice.values(done.stdout)
    assert len(found) == count, done.stdout[-500:]
    return np.array([found[f"x{index}"] for index in range(count)])


def test_ngspice_draws_each_instance_and_keeps_the_first_seed(tmp_path):
    first = _offsets(tmp_path, 5)
    again = _offsets(tmp_path, 5)
    other = _offsets(tmp_path, 6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.unique(first).size == first.size
    assert 0.011 < np.std(first) < 0.019
