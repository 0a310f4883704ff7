import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from runtap import design
from runtap.cells import tap_row
from runtap.benches import row_return
from runtap.checks import emitter_return
from runtap.kit import devices, stack

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout = devices.new_layout()
    tap_row.tap_row(layout)
    path = tmp_path_factory.mktemp("gds") / "tap_row.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def returns(drawn):
    return emitter_return.measure(drawn)


def test_units_are_named_in_row_order(returns):
    names = [unit.name for unit in returns.units]
    assert len(names) == 2 * 4 + sum(design.DEFAULT.last_units)
    tap3 = [unit for unit in returns.units if unit.name.startswith("q3_3_")]
    assert [unit.name for unit in tap3] == [f"q3_3_{index}" for index in range(1, 6)]
    assert all(left.device.center().x < right.device.center().x for left, right in zip(tap3, tap3[1:]))


def test_stack_share_is_the_kit_stack(returns):
    # closed form: the kit's 2 x 2 via_stack has four 9 ohm vias at Via1 to Via4 and one TopVia1 and TopVia2
    vias = {via.name: via.ohms for via in stack.vias()}
    closed_form = sum(vias[name] / 4 for name in ("Via1", "Via2", "Via3", "Via4")) + vias["TopVia1"] + vias["TopVia2"]
    for name in returns.ohms_pin:
        assert returns.ohms_pin[name] - returns.ohms_metal1[name] == pytest.approx(closed_form, rel=0.02)


def test_finer_mesh_moves_returns_little(drawn, returns):
    finer = emitter_return.measure(drawn, step_um=emitter_return.STEP_UM / 2)
    for name in ("q3_1_1", "q3_4_4"):
        assert finer.ohms_pin[name] == pytest.approx(returns.ohms_pin[name], rel=3e-3)
        assert finer.ohms_metal1[name] == pytest.approx(returns.ohms_metal1[name], rel=3e-3)


def test_far_units_return_through_more_metal(returns):
    pin = returns.ohms_pin
    assert pin["q3_1_1"] < pin["q3_3_1"] < pin["q3_3_5"]
    assert returns.emitter_um["q3_1_1"] < returns.emitter_um["q3_3_5"]


def test_collector_runs_of_tap_3(returns):
    # a separate reading of the same layout gave 10.7 to 28.1 um, nearest to farthest unit
    runs = [returns.collector_um[f"q3_3_{index}"] for index in range(1, 6)]
    assert min(runs) == pytest.approx(10.7, abs=1.0)
    assert max(runs) == pytest.approx(28.1, abs=1.0)


def test_committed_deck_and_table_are_current(returns):
    assert (ROOT / "benches" / "row_return.sp").read_text() == row_return.deck(returns)
    assert (ROOT / "doc" / "tap_row_return_table.rst").read_text() == row_return.table(returns)


def test_deck_has_a_return_for_every_unit(returns):
    text = row_return.deck(returns)
    for unit in returns.units:
        assert f"\nr{unit.name}_series e{unit.name}_series 0 " in text
        assert f"\nr{unit.name}_pin e{unit.name}_pin 0 " in text
    values = [float(line.split()[-1]) for line in text.splitlines()[1:] if line.startswith("r")]
    assert min(values) > 0


def test_network_without_ground_fails():
    floating = np.array([[1.0, -1.0], [-1.0, 1.0]])
    with pytest.raises(emitter_return.ReturnError, match="q1 has no conductance to ground"):
        row_return._network(floating, ["q1", "q2"], "pin")


def test_row_with_a_missing_unit_fails(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn))
    marker = layout.find_layer(*stack.layer("TRANS.drawing"))
    cell = layout.cell("tap_row")
    flat = db.Region(cell.begin_shapes_rec(marker)).merged()
    cell.flatten(True)
    cell.shapes(marker).clear()
    cell.shapes(marker).insert(flat - db.Region(next(iter(flat.each())).bbox()))
    path = tmp_path / "short.gds"
    layout.write(str(path))
    with pytest.raises(emitter_return.ReturnError, match="expected"):
        emitter_return.measure(path)


def run(*arguments):
    command = [sys.executable, "-m", "runtap.benches.row_return", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("kind", ["missing", "garbled", "other cell"])
def test_command_fails_bad_layout(tmp_path, kind):
    path = tmp_path / "bad.gds"
    if kind == "garbled":
        path.write_bytes(bytes(range(256)) * 8)
    elif kind == "other cell":
        layout = db.Layout()
        layout.create_cell("gallery")
        layout.write(str(path))
    result = run(path, tmp_path / "deck.sp", tmp_path / "table.rst")
    assert result.returncode == 1
    assert result.stderr.startswith(f"emitter-return: {path}: ")
    assert not (tmp_path / "deck.sp").exists()
