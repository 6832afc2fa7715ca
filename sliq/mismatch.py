"""Threshold mismatch for the benches: delvtrand on every device, seeded."""

import re
from pathlib import Path

# 15 mV for a one-fin device, scaled by one over the root of the fin count
SIGMA_ONE_FIN_V = 0.015
SEEDS = tuple(range(1, 17))
SWEEP_SEEDS = tuple(range(1, 65))

DEVICE = re.compile(r"^N\S*\s", re.I)
FINS = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.I)


class MismatchError(ValueError):
    pass


def netlist(text):
    """The netlist with delvtrand={agauss(...)} on every N device line.

    ngspice evaluates agauss once for each instance of a subcircuit, so every device of every
    instance gets its own offset, and .option seed fixes the draw. A device line with no nfin,
    or one that already has a delvtrand, raises, so nothing is skipped or set twice unseen.
    """
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, devices = [], 0
    for line in joined:
        body = line.split("$")[0].rstrip()
        if DEVICE.match(body):
            if "delvtrand" in body.lower():
                raise MismatchError(f"a device already has a delvtrand: {body}")
            found = FINS.search(body)
            if not found:
                raise MismatchError(f"a device has no nfin: {body}")
            fins = found.group(1).strip("{}")
            body += f" delvtrand={{agauss(0, {SIGMA_ONE_FIN_V}/sqrt({fins}), 1)}}"
            devices += 1
            line = body
        out.append(line)
    if devices == 0:
        raise MismatchError("the netlist has no device to mismatch")
    return "\n".join(out) + "\n"


def seeded_netlist(source, folder, seed):
    """Writes the mismatched copy of the netlist file source into folder; returns its path and
    the option line that must come before any other seed option in the deck (ngspice keeps the
    first one it reads)."""
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed {seed} is not a whole number of at least 1")
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(netlist(Path(source).read_text()))
    return path, f".option seed={int(seed)}"
