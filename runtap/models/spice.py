import math
import numbers
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^figure\s+(\S+)\s+(\S+)\s*$")
FAILURES = re.compile(r"^(error|.*\berror:|.*\bsimulation interrupted|.*\btoo many iterations|"
                      r".*\bno such vector|.*\bunknown subckt|.*\bcould not find)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def parse(text, names):
    """figures that a deck prints as 'figure NAME VALUE'; every name must be there once and finite"""
    if not isinstance(text, str):
        raise SpiceError(f"output {text!r} is not text")
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise SpiceError(f"unparsed figure line: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is {value}")
        if name in figures:
            raise SpiceError(f"figure {name} printed twice")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError("figures missing from the output: " + ", ".join(missing))
    return figures


def subcircuit_name(netlist):
    """the name of a netlist's last subcircuit, the one that the others serve"""
    if not isinstance(netlist, str):
        raise SpiceError(f"netlist {netlist!r} is not text")
    rows = [row.split() for row in netlist.splitlines() if row.lower().startswith(".subckt ")]
    if any(len(row) < 2 for row in rows):
        raise SpiceError("the netlist has a .subckt line without a name")
    headers = [row[1] for row in rows]
    if not headers:
        raise SpiceError("the netlist defines no subcircuit")
    return headers[-1]


def kit_init(folder):
    """a .spiceinit in the run folder that loads the kit's compiled Verilog-A models, which the MOS need"""
    from runtap.kit import stack
    models = sorted((stack.kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise SpiceError("the kit has no compiled OSDI models")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("\n".join(["set num_threads=1", *[f"osdi {path}" for path in models], ""]))


def run(deck, folder, names, timeout_s=300):
    """one batch ngspice run of a deck in a folder of its own, on one thread"""
    if isinstance(timeout_s, bool) or not isinstance(timeout_s, numbers.Real) \
            or not 0 < timeout_s < math.inf:
        raise SpiceError(f"timeout {timeout_s!r} s must be a positive number")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"deck not found: {deck}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: no answer within {timeout_s} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    for line in output.splitlines():
        if FAILURES.match(line.strip()):
            raise SpiceError(f"{deck.name}: {line.strip()}")
    return parse(result.stdout, names)
