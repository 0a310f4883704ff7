import math

import klayout.db as db
import pytest

from runtap.cells import gallery, lines, wilkinson
from runtap.checks import readback, tracer
from runtap.kit import devices, draw
from runtap.cells.lines import LayoutError, Port
from runtap.checks.tracer import Trace, TraceError

GRID = draw.GRID_UM


@pytest.fixture(scope="module")
def drawn():
    """every gallery part with TopMetal2 paths, drawn alone in a layout that the fixture keeps"""
    layout = devices.new_layout()
    parts = [line.primitive(layout) for line in gallery.LINES]
    parts += [wilkinson.wilkinson(layout, 50.0, frequency) for frequency in (140e9, 105e9)]
    return layout, parts


@pytest.fixture(scope="module")
def parts(drawn):
    return drawn[1]


@pytest.fixture(scope="module")
def written_gallery(tmp_path_factory):
    layout = devices.new_layout()
    gallery.gallery(layout)
    path = tmp_path_factory.mktemp("gallery") / "gallery.gds"
    layout.write(str(path))
    return path


def test_every_gallery_part_reads_back_as_drawn(written_gallery, parts):
    layout, top = readback.load(written_gallery, top="gallery")
    own = {part.cell.name: part.traces for part in parts}
    expected = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name in own:
            shift = instance.dcplx_trans.disp
            expected += [trace.moved(shift.x, shift.y) for trace in own[name]]
    assert len(expected) == len(gallery.LINES) + 3 * 2
    found = tracer.read(top)
    assert len(tracer.match(found, expected, "gallery")) == len(expected)


@pytest.mark.parametrize("index", range(len(gallery.LINES)))
def test_line_reads_back_as_planned(parts, index):
    line = gallery.LINES[index]
    trace, = parts[index].traces
    if line.legs:
        planned = lines.meander_plan(line.width, line.length, line.spacing, line.legs).trace()
    else:
        planned = Trace(((0.0, 0.0), (line.length, 0.0)), line.width)
    assert trace.distance(planned) <= GRID
    assert trace.manhattan()
    assert trace.length == pytest.approx(line.length, abs=GRID)


def test_wilkinson_arms_read_back_as_planned(parts):
    for part, frequency in zip(parts[-2:], (140e9, 105e9)):
        plan = wilkinson.wilkinson_plan(50.0, frequency)
        feed, upper, lower = part.traces
        assert [trace.distance(planned) for trace, planned in zip(part.traces, plan.traces())] == \
            pytest.approx([0, 0, 0], abs=GRID)
        assert upper.points == tuple((x, -y if y else y) for x, y in lower.points)
        assert upper.points[0] == (pytest.approx(feed.points[-1][0] + plan.arm_width / 2), 0.0)
        ends = {"p1": feed.points[0], "p2": upper.points[-1], "p3": lower.points[-1]}
        for port in part.ports:
            assert (port.x, port.y) == pytest.approx(ends[port.name], abs=1e-9)


def test_every_port_lies_on_a_path_end_of_its_width(parts):
    for part in parts:
        for port in part.ports:
            ends = [(end, trace.width) for trace in part.traces for end in trace.ends]
            assert any(math.dist(end, (port.x, port.y)) <= GRID and width == pytest.approx(port.width)
                       for end, width in ends), (part.cell.name, port.name)


def test_straights_of_an_l_by_hand():
    trace = Trace(((0.0, 0.0), (10.0, 0.0), (10.0, 20.0)), 2.0)
    assert trace.straights() == [9.0, 19.0]
    assert trace.length == 30.0
    assert trace.manhattan()
    assert not Trace(((0.0, 0.0), (3.0, 4.0)), 2.0).manhattan()


def test_microstrip_model_takes_the_read_length(monkeypatch):
    longer = Trace(((0.0, 0.0), (300.0 + GRID, 0.0)), 6.38)
    monkeypatch.setattr(tracer, "read_back", lambda cell: [longer])
    primitive = lines.microstrip(devices.new_layout(), 6.38, 300.0)
    assert "6.380 um x 300.005 um" in primitive.spice


def test_meander_model_takes_the_read_lead(monkeypatch):
    plan = lines.meander_plan(6.38, 1600.0, 341.0, 4)
    points = list(plan.spine())
    points[-1] = (points[-1][0] + GRID, 0.0)
    monkeypatch.setattr(tracer, "read_back", lambda cell: [Trace(tuple(points), 6.38)])
    primitive = lines.meander(devices.new_layout(), 6.38, 1600.0, 341.0, 4)
    last = primitive.spice.split(".subckt ")[len(plan.spine()) - 1]
    assert last.startswith("meander_w6p38_l1600_s341_n4_s8 ")
    assert "6.380 um x 97.305 um" in last


def shifted_lower_arm(monkeypatch, offset):
    drawn = lines._path

    def path(cell, points, width):
        if cell.name.startswith("wilkinson") and len(points) == 5 and points[1][1] < 0:
            points = [(x, y - offset) for x, y in points]
        return drawn(cell, points, width)

    monkeypatch.setattr(lines, "_path", path)


def test_a_moved_wilkinson_arm_is_refused(monkeypatch):
    shifted_lower_arm(monkeypatch, 2 * GRID)
    with pytest.raises(LayoutError, match="read geometry differs from the plan by 0.010 um"):
        wilkinson.wilkinson(devices.new_layout(), 50.0, 140e9)


def test_a_wilkinson_arm_one_grid_step_off_is_taken_as_read(monkeypatch):
    shifted_lower_arm(monkeypatch, GRID)
    part = wilkinson.wilkinson(devices.new_layout(), 50.0, 140e9)
    assert part.traces[2].points[0][1] == pytest.approx(-GRID)


def test_match_bound_in_either_direction_and_order():
    planned = [Trace(((0.0, 0.0), (10.0, 0.0)), 2.0), Trace(((0.0, 5.0), (10.0, 5.0)), 2.0)]
    near = [Trace(((10.0, 5.0), (0.0, 5.0 + GRID)), 2.0), Trace(((0.0, 0.0), (10.0 + GRID, 0.0)), 2.0)]
    ordered = tracer.match(near, planned, "pair")
    assert ordered[0].points == ((0.0, 0.0), (10.0 + GRID, 0.0))
    assert ordered[1].points == ((0.0, 5.0 + GRID), (10.0, 5.0))
    assert tracer.match(list(reversed(near)), planned, "pair") == ordered

    past = [Trace(((0.0, 0.0), (10.0 + 1.2 * GRID, 0.0)), 2.0), near[0]]
    for found in (past, list(reversed(past))):
        with pytest.raises(TraceError, match="differs from the plan by 0.006 um"):
            tracer.match(found, planned, "pair")


def test_match_takes_the_nearest_in_either_order():
    first = Trace(((0.0, 0.0), (10.0, 0.0)), 2.0)
    second = Trace(((0.0, 0.008), (10.0, 0.008)), 2.0)
    for found in ([first, second], [second, first]):
        assert tracer.match(found, [first, second], "close") == [first, second]
        assert tracer.match(found, [second, first], "close") == [second, first]


def test_match_refuses_a_width_off_and_a_missing_path():
    planned = [Trace(((0.0, 0.0), (10.0, 0.0)), 2.0)]
    with pytest.raises(TraceError, match="differs from the plan by 0.010 um"):
        tracer.match([Trace(planned[0].points, 2.0 + 2 * GRID)], planned, "wide")
    with pytest.raises(TraceError, match="0 TopMetal2 paths read back, the plan has 1"):
        tracer.match([], planned, "empty")
    with pytest.raises(TraceError, match="differs from the plan by inf"):
        tracer.match([Trace(((0.0, 0.0), (5.0, 0.0), (10.0, 0.0)), 2.0)], planned, "split")


def test_port_off_an_end_or_of_another_width_is_refused():
    traces = [Trace(((0.0, 0.0), (10.0, 0.0)), 2.0)]
    tracer.check_ports(traces, [Port("b", 10.0 + GRID, 0.0, 0, 2.0)], "line")
    with pytest.raises(TraceError, match="port b at"):
        tracer.check_ports(traces, [Port("b", 10.0 + 2 * GRID, 0.0, 0, 2.0)], "line")
    with pytest.raises(TraceError, match="port a at"):
        tracer.check_ports(traces, [Port("a", 0.0, 0.0, 180, 3.0)], "line")
    with pytest.raises(TraceError, match="port c lies on the same path end"):
        tracer.check_ports(traces, [Port("b", 10.0, 0.0, 0, 2.0), Port("c", 10.0, 0.0, 0, 2.0)], "line")


def test_extended_path_ends_are_refused():
    layout = devices.new_layout()
    cell = layout.create_cell("extended")
    path = db.DPath([db.DPoint(0, 0), db.DPoint(10, 0)], 2.0, 1.0, 1.0)
    cell.shapes(draw.index(layout, "TopMetal2.drawing")).insert(path)
    with pytest.raises(TraceError, match="extended or round ends"):
        tracer.read_back(cell)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(TraceError, match="no such file"):
        tracer.read_gds(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(TraceError, match="cannot read"):
        tracer.read_gds(garbled)


def test_a_cell_without_topmetal2_reads_no_path():
    layout = devices.new_layout()
    assert tracer.read_back(layout.create_cell("empty")) == []


def test_a_line_drawn_as_a_polygon_is_refused(tmp_path):
    # read_gds gave an empty list for it
    layout = devices.new_layout()
    cell = layout.create_cell("polygon")
    outline = db.DPolygon([db.DPoint(0, -1), db.DPoint(10, -1), db.DPoint(10, 1), db.DPoint(0, 1)])
    cell.shapes(draw.index(layout, "TopMetal2.drawing")).insert(outline)
    with pytest.raises(TraceError, match=r"^polygon: a TopMetal2 shape from \(0, -1\) to \(10, 1\) in polygon is "
                                         r"neither a path nor a pin's pad"):
        tracer.read_back(cell)
    path = tmp_path / "polygon.gds"
    layout.write(str(path))
    with pytest.raises(TraceError, match="neither a path nor a pin's pad"):
        tracer.read_gds(path)


def test_a_pad_under_its_pin_is_read_and_a_box_past_it_is_refused():
    layout = devices.new_layout()
    child = layout.create_cell("pad")
    draw.pin(child, "TopMetal2", "a", 0.0, 0.0, 4.0, 4.0)
    top = layout.create_cell("top")
    draw.instance(top, child, 20.0, 0.0)
    top.shapes(draw.index(layout, "TopMetal2.drawing")).insert(db.DPath([db.DPoint(0, 2), db.DPoint(20, 2)], 2.0))
    trace, = tracer.read_back(top)
    assert trace.points == ((0.0, 2.0), (20.0, 2.0))
    draw.box(child, "TopMetal2.drawing", 0.0, 0.0, 4.0, 4.005)
    with pytest.raises(TraceError, match=r"^pad: a TopMetal2 shape from \(20, 0\) to \(24, 4.005\) in top"):
        tracer.read_back(top)
