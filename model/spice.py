"""Deck assembly, ngspice runs and the parsing of what they print."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w().]*)\s*=\s*({NUMBER})\s*$")

# ngspice prints these on a failed run, often with exit status 0
FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|no convergence|not found|cannot|can't"
    r"|not available|no such",
    re.IGNORECASE,
)
HARMLESS = re.compile(r"redefinition of \.subckt", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def inline(path, seen=()):
    """Text of a project deck with its relative .include lines replaced by the files."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines.append(f"* from {words[1]}")
            lines.extend(inline(words[1], seen + (path,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def compose(body, params=None, header=None, netlist=None):
    """A runnable deck: the body's title, the corner header and cells, the parameters, the body."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    for name in (header, netlist):
        if not Path(name).is_file():
            raise SimulationError(f"missing {name}")

    text = inline(body)
    title, _, rest = text.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
    lines.append(rest)
    return "\n".join(lines) + "\n"


def start(deck_text, name, folder):
    """Write a deck into folder and start ngspice on it; returns the process and its log path."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    handle = open(log, "w")
    process = subprocess.Popen(
        ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
    )
    process.log_handle = handle
    return process, log


def finish(process, log):
    """Wait for a run and return its printed values; a failed run raises."""
    status = process.wait()
    process.log_handle.close()
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURES.search(line) and not HARMLESS.search(line)]
    if status != 0 or bad:
        detail = "\n".join(bad[:5]) or f"exit status {status}"
        raise SimulationError(f"{Path(log).name}: {detail}")
    return parse_printed(text)


def run(deck_text, name, folder):
    return finish(*start(deck_text, name, folder))


def parse_printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as fault:
            raise SimulationError(f"{path.name}: unreadable row ({fault})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {data.shape[0]} rows of {len(names)} named columns")
    lookup = {name.lower(): index for index, name in enumerate(names)}
    result = {}
    for column in columns:
        if column.lower() not in lookup:
            raise SimulationError(f"{path.name} has no column {column}")
        result[column] = data[:, lookup[column.lower()]]
    return result
