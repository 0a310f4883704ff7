from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from runtap import design
from runtap.cells import build, netlist, npn, tap_row
from runtap.checks import rings
from runtap.kit import devices, draw

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.write(folder)
    return folder


def labels(path, metal):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = db.Texts(top.begin_shapes_rec(layout.find_layer(*draw.stack.layer(f"{metal}.text"))))
    return sorted(text.string for text in texts.each())


def device_count(path):
    layout = db.Layout()
    layout.read(str(path))
    marker = layout.find_layer(*draw.stack.layer("TRANS.drawing"))
    return db.Region(layout.top_cell().begin_shapes_rec(marker)).merged().count()


def test_shipped_schematics_define_each_subcircuit_once():
    # ngspice keeps a subcircuit's first definition and drops a later one with only a warning
    definitions = {}
    paths = sorted((ROOT / "cells").glob("*.spice"))
    assert paths
    for path in paths:
        for row in path.read_text().splitlines():
            words = row.split()
            if words and words[0].lower() == ".subckt":
                definitions.setdefault(words[1].lower(), []).append(path.name)
    assert {name: files for name, files in definitions.items() if len(files) > 1} == {}


def test_committed_schematics_are_current():
    assert (ROOT / "cells" / "npn13g2_ring.spice").read_text() == netlist.npn13g2_ring()
    assert (ROOT / "cells" / "tap_row.spice").read_text() == netlist.tap_row()


def test_npn13g2_ring_ports(drawn):
    path = drawn / "npn13g2_ring.gds"
    assert labels(path, "Metal2") == ["b", "c", "e"]
    assert labels(path, "Metal1") == ["gnd"]
    assert device_count(path) == 1
    assert rings.check(path) == []


def test_tap_row_pins_match_the_schematic(drawn):
    assert labels(drawn / "tap_row.gds", "TopMetal2") == sorted(netlist.tap_row_ports())


def test_tap_row_devices(drawn):
    parameters = design.DEFAULT
    units = sum(parameters.units(stage, tap) for stage in range(parameters.stages)
                for tap in range(parameters.taps))
    assert device_count(drawn / "tap_row.gds") == units + 2 * parameters.stages
    text = netlist.tap_row()
    assert text.count(" npn13G2 ") == units + 2 * parameters.stages
    assert text.count("xq3_3_") == 5


def test_tap_row_rings(drawn):
    assert rings.check(drawn / "tap_row.gds") == []


def test_feed_scales_with_units():
    parameters = design.DEFAULT
    # 10 kohm at 260 ohm/sq and 0.5 um wide is 19.23 um; five units get a fifth of it
    assert parameters.feed_length_um(0, 0) == pytest.approx(19.23, abs=0.005)
    assert parameters.feed_ohm(2, 2) == pytest.approx(2000)
    assert parameters.feed_ohm(2, 1) > parameters.feed_ohm(2, 0)


@pytest.mark.parametrize("change, message", [
    ({"last_units": (4, 0, 5, 4)}, "units"),
    ({"unit_nx": 11}, "unit_nx"),
    ({"unit_feed_ohm": 9000.0}, "unit_feed_ohm"),
    ({"output_mim_um": 1.1}, "1.14"),
])
def test_impossible_sizes_fail(change, message):
    with pytest.raises(ValueError, match=message):
        tap_row.tap_row(devices.new_layout(), replace(design.DEFAULT, **change))


def test_unit_without_emitters_fails():
    with pytest.raises(ValueError, match="unit_nx = 0"):
        replace(design.DEFAULT, unit_nx=0).validate()


def test_npn_emitters_out_of_range():
    with pytest.raises(ValueError, match="nx"):
        npn.device(devices.new_layout(), 0)


@pytest.mark.parametrize("units", [(6, 1, 1, 1), (1, 1, 1, 6)])
def test_largest_stage_sets_the_feed_limit(units):
    with pytest.raises(ValueError, match="unit_feed_ohm"):
        replace(design.DEFAULT, last_units=units).validate()


@pytest.mark.parametrize("units", [(6, 1, 2, 1), (1, 2, 1, 6)])
def test_widest_tap_sets_the_column(tmp_path, units):
    parameters = replace(design.DEFAULT, last_units=units, unit_feed_ohm=12000.0)
    layout = devices.new_layout()
    tap_row.tap_row(layout, parameters)
    path = tmp_path / "row.gds"
    layout.write(str(path))
    assert device_count(path) == 2 * 4 + sum(units) + 2 * parameters.stages
    assert rings.check(path) == []
