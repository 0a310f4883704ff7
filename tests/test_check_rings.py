import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from runtap.kit import stack
from runtap.checks.rings import RingCheckError, check, first_line

ROOT = Path(__file__).resolve().parents[1]
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*stack.layer(name)))

    def box(self, name, left, bottom, right, top):
        self.shapes(name).insert(db.DBox(left, bottom, right, top))

    def device(self, x, ring=True, gap=False, contacts=True, net="gnd", label="Metal1.text"):
        # marker and emitter
        self.box("TRANS.drawing", x - 1.0, -2.0, x + 1.0, 2.0)
        self.box("EmWind.drawing", x - 0.035, -0.45, x + 0.035, 0.45)
        if not ring:
            return

        # ring 0.5 um wide
        left, right = x - 2.2, x + 2.2
        sides = [(left, -3.2, right, -2.7), (left, 2.7, right, 3.2), (right - 0.5, -3.2, right, 3.2)]
        if gap:
            sides += [(left, -3.2, left + 0.5, -0.15), (left, 0.15, left + 0.5, 3.2)]
        else:
            sides.append((left, -3.2, left + 0.5, 3.2))
        for side in sides:
            for name in ("Activ.drawing", "pSD.drawing", "Metal1.drawing"):
                self.box(name, *side)
        if contacts:
            for step in range(7):
                self.box("Cont.drawing", left + 0.7 + 0.5 * step, -3.03, left + 0.86 + 0.5 * step, -2.87)

        # label and the stack below it
        conductor = label.split(".")[0]
        for name in STACK[:STACK.index(conductor) + 1]:
            self.box(f"{name}.drawing", left, -3.2, left + 0.5, -2.7)
        self.shapes(label).insert(db.DText(net, left + 0.25, -2.95))

    def save(self, folder, name="ring.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def run(*paths):
    command = [sys.executable, "-m", "runtap.checks.rings", *map(str, paths)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("label", ["Metal1.text", "TopMetal2.pin"])
def test_tied_ring_passes(tmp_path, label):
    sketch = Sketch()
    sketch.device(0.0, label=label)
    assert check(sketch.save(tmp_path)) == []


@pytest.mark.parametrize("change, problem", [
    ({"ring": False}, "no ptap ring"),
    ({"gap": True}, "ring not closed"),
    ({"net": "vcc"}, "ring not tied to gnd"),
    ({"contacts": False}, "ring not tied to gnd"),
])
def test_broken_ring_fails(tmp_path, change, problem):
    sketch = Sketch()
    sketch.device(0.0, **change)
    assert check(sketch.save(tmp_path)) == [f"npn13G2 at (0.000, 0.000): {problem}"]


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_one_bad_device_of_two_fails(tmp_path, order):
    sketch = Sketch()
    for x, kind in zip((0.0, 10.0), order):
        sketch.device(x, ring=kind == "good")
    bad = 10.0 * order.index("bad")
    assert check(sketch.save(tmp_path)) == [f"npn13G2 at ({bad:.3f}, 0.000): no ptap ring"]


def test_layout_without_npn_fails(tmp_path):
    sketch = Sketch()
    sketch.device(0.0)
    sketch.shapes("TRANS.drawing").clear()
    assert check(sketch.save(tmp_path)) == ["no npn13G2 found"]


def test_empty_layout_has_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(RingCheckError, match="no top cell"):
        check(path)


def test_command_counts_nothing_without_npn(tmp_path):
    sketch = Sketch()
    sketch.device(0.0)
    sketch.shapes("TRANS.drawing").clear()
    result = run(sketch.save(tmp_path))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "check-rings: 0 npn13G2 in 0 rings, 1 faults"


def test_error_is_reported_by_its_first_line():
    assert first_line(RuntimeError("cannot read\nat byte 12")) == "cannot read"


def test_command_passes_good_layout(tmp_path):
    sketch = Sketch()
    sketch.device(0.0)
    result = run(sketch.save(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["check-rings: 1 npn13G2 in 1 rings, 0 faults"]


@pytest.mark.parametrize("kind", ["missing", "random", "truncated", "no top cell"])
def test_command_fails_unreadable_file(tmp_path, kind):
    sketch = Sketch()
    sketch.device(0.0)
    good = sketch.save(tmp_path, "good.gds")
    bad = tmp_path / "bad.gds"
    if kind == "random":
        bad.write_bytes(random.Random(7).randbytes(4096))
    elif kind == "truncated":
        data = good.read_bytes()
        bad.write_bytes(data[:len(data) // 2])
    elif kind == "no top cell":
        db.Layout().write(str(bad))

    result = run(good, bad)
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1].startswith(f"check-rings: {bad}: ")
    assert result.stderr == ""
