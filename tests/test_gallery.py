from pathlib import Path

import klayout.db as db
import pytest

from runtap.cells import gallery, lines, netlist
from runtap.kit import devices, draw

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    layout = devices.new_layout()
    return layout, gallery.gallery(layout)


def labels(cell):
    """the top cell's own labels on every metal"""
    layout = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2", "TopMetal2"):
        for shape in cell.each_shape(draw.index(layout, f"{metal}.text")):
            found.setdefault(shape.dtext.string, []).append(db.DPoint(shape.dtext.x, shape.dtext.y))
    return found


def test_lines_are_paths_of_the_width_asked(drawn):
    layout, top = drawn
    paths = []
    shapes = top.begin_shapes_rec(draw.index(layout, f"{lines.LAYER}.drawing"))
    while not shapes.at_end():
        shape = shapes.shape()
        if shapes.cell().name.startswith(("microstrip", "meander")):
            assert shape.is_path(), f"{shapes.cell().name} has a {lines.LAYER} shape that is no path"
            paths.append(shape.dpath.transformed(shapes.dtrans()))
        shapes.next()
    assert len(paths) == len(gallery.LINES)

    found = labels(top)
    for line in gallery.LINES:
        point = found[line.name][0]
        under = [path for path in paths if path.polygon().inside(point)]
        assert len(under) == 1, line.name
        assert under[0].width == pytest.approx(line.width)
        assert under[0].bgn_ext == 0 and under[0].end_ext == 0


def test_schematic_pins_are_the_layout_labels(drawn):
    _, top = drawn
    header = next(row for row in netlist.gallery().splitlines() if row.startswith(".subckt gallery "))
    pins = header.split()[2:]
    found = labels(top)
    assert sorted(pins) == sorted(found)
    assert all(len(points) == 1 for points in found.values())


def test_substrate_ties_join_gnd_in_metal(drawn):
    # Magic joins every tie through the substrate, so LVS alone would pass a ground left apart
    layout, top = drawn
    metal = (draw.shapes_of(top, "Metal1.drawing") - draw.shapes_of(top, "Metal1.slit")).merged()
    point = labels(top)["gnd"][0].to_itype(layout.dbu)
    pieces = [polygon for polygon in metal.each() if polygon.inside(point)]
    assert len(pieces) == 1
    # contacts on Activ under pSD; the rppd heads contact GatPoly
    ties = draw.shapes_of(top, "Cont.drawing") & draw.shapes_of(top, "pSD.drawing") & draw.shapes_of(top, "Activ.drawing")
    assert not ties.is_empty()
    assert (ties - db.Region(pieces[0])).is_empty()


def test_committed_schematic_is_current():
    assert (ROOT / "cells" / "gallery.spice").read_text() == netlist.gallery()


@pytest.mark.parametrize("make, message", [
    (lambda layout: lines.microstrip(layout, 1.9, 100.0), "^width .* below"),
    (lambda layout: lines.microstrip(layout, 2.005, 100.0), "^width .* off the"),
    (lambda layout: lines.microstrip(layout, 30.01, 100.0), "^width .* needs slits"),
    (lambda layout: lines.microstrip(layout, 6.38, 100.002), "^length .* off the"),
    (lambda layout: lines.meander(layout, 6.38, 600.0, 18.0, 4), "^spacing .* below"),
    (lambda layout: lines.meander(layout, 6.38, 1261.77, 340.55, 4), "^length .* too short to fold"),
])
def test_impossible_lines_fail(make, message):
    with pytest.raises(lines.LayoutError, match=message):
        make(devices.new_layout())
