import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from runtap.benches import weights
from runtap.kit import inputs, stack

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC_TERMINATION = ROOT / "cells" / "rterm.spice"

# each case fails before any ngspice run: an empty PDK_ROOT stops every module that needs the kit; an
# argument is taken under the test's folder unless it is absolute
NO_KIT = [
    ("runtap.cells.netlist", ["cells"]),
    ("runtap.cells.build", ["gds"]),
    ("runtap.benches.line_proofs", ["run", "proofs.rst", "figures.rst"]),
    ("runtap.benches.passive_proofs", ["run", "proofs.rst"]),
    ("runtap.benches.weights", ["weights", SCHEMATIC_TERMINATION]),
]


def run(module, arguments, **environment):
    command = [sys.executable, "-m", module, *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True,
                          timeout=120)


def one_line(result, module):
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{module}: ")
    return lines[0]


@pytest.mark.parametrize("module, arguments", NO_KIT)
def test_missing_kit_is_one_line(tmp_path, module, arguments):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(module, [tmp_path / argument for argument in arguments], PDK_ROOT=str(empty))
    assert one_line(result, module) == f"{module}: kit 'ihp-sg13g2' not found under PDK_ROOT ({empty})"


def test_a_wrong_termination_is_one_line(tmp_path):
    result = run("runtap.benches.weights", [tmp_path / "weights", CASES / "rterm_5ohm.spice"])
    least, most = weights.termination_limits()
    assert one_line(result, "runtap.benches.weights") == (
        f"runtap.benches.weights: the termination's resistance at 140 GHz (typical) is 5 ohm, outside "
        f"rterm_resistance's {least:g} to {most:g} ohm")


def test_missing_figures_are_one_line(tmp_path):
    printed = tmp_path / "absent.toml"
    result = run("runtap.analysis.reference", ["report", printed, tmp_path, tmp_path, tmp_path / "tables.rst"])
    line = one_line(result, "runtap.analysis.reference")
    assert line == f"runtap.analysis.reference: printed figures not found: {printed}"


@pytest.mark.parametrize("module", ["runtap.benches.decks", "runtap.analysis.distributed"])
def test_a_file_for_a_folder_is_one_line(tmp_path, module):
    taken = tmp_path / "taken"
    taken.write_text("")
    one_line(run(module, [taken]), module)


def test_row_return_without_the_kit_is_one_line(tmp_path):
    path = tmp_path / "row.gds"
    layout = db.Layout()
    layout.create_cell("tap_row")
    layout.write(str(path))
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run("runtap.benches.row_return", [path, tmp_path / "deck.sp", tmp_path / "table.rst"],
                 PDK_ROOT=str(empty))
    assert one_line(result, "runtap.benches.row_return").endswith(f"not found under PDK_ROOT ({empty})")


def test_other_errors_keep_their_traceback(monkeypatch, capsys):
    shown = []
    monkeypatch.setattr(sys, "excepthook", lambda kind, error, trace: shown.append(kind))
    inputs.one_line_errors("runtap.probe")
    sys.excepthook(stack.KitError, stack.KitError("kit 'nokit' not found\nunder /pdk"), None)
    sys.excepthook(FileNotFoundError, FileNotFoundError(2, "No such file or directory", "absent"), None)
    sys.excepthook(TypeError, TypeError("unsupported operand"), None)
    assert capsys.readouterr().err.splitlines() == [
        "runtap.probe: kit 'nokit' not found", "runtap.probe: [Errno 2] No such file or directory: 'absent'"]
    assert shown == [TypeError]
