"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sliq import mismatch

# ngspice and the OSDI models can abort with exit code 0, so the log is read too.
FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|unknown subckt",
    re.I | re.M,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def preamble(ahead=(), seed=None):
    """The corner's models and parameters, then any files in ahead, then the project's leaf cells.

    ngspice keeps the first definition of a subcircuit, so a file in ahead overrides a leaf cell.
    With a seed, the cells carry threshold mismatch (sliq.mismatch) drawn from that seed.
    """
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
        paths[name] = path
    lines = []
    if seed is not None:
        # the header carries signoff's own seed option, and ngspice keeps the first one
        paths["SIGNOFF_NETLIST"], option = mismatch.seeded_netlist(paths["SIGNOFF_NETLIST"], workdir(), seed)
        lines.append(option)
    lines.append(f".include {paths['SIGNOFF_HEADER']}")
    lines += [f".include {Path(path).resolve()}" for path in ahead]
    lines.append(f".include {paths['SIGNOFF_NETLIST']}")
    return "\n".join(lines) + "\n"


def workdir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    return Path(path)


def run(deck, folder, name):
    """Write and run one deck in batch mode; returns the log. Any sign of a failed run raises.

    No wall-clock limit: a run's length is its simulated time, and signoff's bench time-out
    is the only guard against a hung process.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FATAL.search(log)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {folder / (name + '.log')}")
    return log


def values(log):
    """{name: last value} of the 'name = number' lines a deck printed."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds no usable columns")
    # A transient that reaches its stop time can write its last time point twice.
    if names[0].lower() == "time" and data.shape[0] > 1:
        data = data[np.concatenate([np.diff(data[:, 0]) != 0, [True]])]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


SUPPLY_NETS = {"0", "gnd", "vdd", "vss"}


def spice_lines(text):
    """The statements of a SPICE text: comments dropped, continuation lines joined, blanks left out."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_nets(path):
    """{subcircuit name: (ports, internal nets, [(instance, its subcircuit)])} of a SPICE file.

    Reads N (four terminals), R and C (two) and X lines; a line it cannot place raises,
    so a device kind it does not know is never skipped unseen. Supplies are left out.
    """
    found, current = {}, None
    joined = spice_lines(Path(path).read_text())
    for line in joined:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = tokens[1].lower()
            found[current] = (ports, [], [])
            continue
        if head == ".ends":
            current = None
            continue
        if head.startswith(".") or current is None:
            continue
        kind = head[0]
        if kind == "n":
            nets = tokens[1:5]
        elif kind in "rc":
            nets = tokens[1:3]
        elif kind == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            nets = plain[:-1]
            found[current][2].append((tokens[0].lower(), plain[-1].lower()))
        else:
            raise SimulationError(f"{path}: cannot read the nets of '{line}'")
        ports, internal, _ = found[current]
        for net in nets:
            net = net.lower()
            if net not in ports and net not in internal and net not in SUPPLY_NETS:
                internal.append(net)
    return found
