import numpy as np
import pytest

from runtap.cells import lines
from runtap.checks.tracer import Trace
from runtap.kit import devices, draw

WIDTH, LENGTH, SPACING, LEGS = 6.38, 1600.0, 341.0, 4


def nanometres(points):
    return [(round(x * 1000), round(y * 1000)) for x, y in points]


def test_meander_spine_is_manhattan_from_port_a_to_port_b():
    layout = devices.new_layout()
    meander = lines.meander(layout, WIDTH, LENGTH, SPACING, LEGS)
    paths = [shape.dpath for shape in meander.cell.each_shape(draw.index(layout, "TopMetal2.drawing"))]
    assert len(paths) == 1
    points = nanometres((point.x, point.y) for point in paths[0].each_point())

    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        assert x0 == x1 or y0 == y1, f"segment from {(x0, y0)} to {(x1, y1)} nm is diagonal"
    start, end = meander.port("a"), meander.port("b")
    assert points[0] == nanometres([(start.x, start.y)])[0] == (0, 0)
    assert points[-1] == nanometres([(end.x, end.y)])[0]
    assert points == nanometres(lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS).spine())


def test_lead_under_the_ground_margin_is_refused():
    step = draw.GRID_UM
    least = lines.least_lead(WIDTH)
    assert least == pytest.approx(WIDTH / 2 + lines.margin(WIDTH))

    # a length one step shorter keeps the leg on the grid
    with pytest.raises(lines.LayoutError, match="^lead .* shorter than the .* ground's margin"):
        lines.meander_plan(WIDTH, LENGTH - step, SPACING, LEGS, leads=(least - step, least))
    plan = lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS, leads=(least, least))
    assert plan.leads == (least, least)


def test_legs_of_two_widths_fold_and_one_step_less_does_not():
    # leads 2 x 98.3, pitches 3 x 342.55, legs 4 x 4
    spacing = lines.least_spacing()
    plan = lines.meander_plan(2.0, 1240.25, spacing, 4)
    assert plan.leg == pytest.approx(4.0)
    with pytest.raises(lines.LayoutError, match="too short to fold"):
        lines.meander_plan(2.0, 1240.25 - 4 * draw.GRID_UM, spacing, 4)


def test_spacing_one_step_under_the_rule_is_refused():
    # 35 substrate heights of 9.73 um
    spacing = lines.least_spacing()
    assert spacing == pytest.approx(340.55)
    with pytest.raises(lines.LayoutError, match="^spacing 340.545 um is below the 340.55 um"):
        lines.meander_plan(2.0, 1240.25 - 3 * draw.GRID_UM, spacing - draw.GRID_UM, 4)
    assert lines.meander_plan(2.0, 1240.25, spacing, 4).spacing == spacing


def test_legs_past_the_computed_count_are_refused():
    spacing = lines.least_spacing()
    lead = lines.least_lead(2.0)
    eight = 2 * lead + 7 * (2.0 + spacing) + 8 * 4.0
    assert lines.meander_plan(2.0, eight, spacing, 8).leg == pytest.approx(4.0)
    with pytest.raises(lines.LayoutError, match="^legs 10 are more than the 8"):
        lines.meander_plan(2.0, eight + 2 * (2.0 + spacing) + 8.0, spacing, 10)


@pytest.mark.parametrize("legs", [0, 3, 2.0, True])
def test_odd_or_garbled_legs_are_refused(legs):
    with pytest.raises(lines.LayoutError, match="^legs"):
        lines.meander_plan(WIDTH, LENGTH, SPACING, legs)


def test_the_same_line_twice_in_one_layout_is_refused():
    # the second microstrip(10, 100) became microstrip_w10_l100$1 with the first one's subcircuit name
    layout = devices.new_layout()
    assert lines.microstrip(layout, 10.0, 100.0).cell.name == "microstrip_w10_l100"
    with pytest.raises(lines.LayoutError, match="^cell 'microstrip_w10_l100' is drawn already"):
        lines.microstrip(layout, 10.0, 100.0)
    assert lines.microstrip(layout, 10.0, 100.0, name="second").spice.startswith(".subckt second ")
    with pytest.raises(lines.LayoutError, match="^cell 'second' is drawn already"):
        lines.meander(layout, WIDTH, LENGTH, SPACING, LEGS, name="second")


@pytest.mark.parametrize("name", ["a b", "", "Line", "9line", "line$1", 5])
def test_bad_cell_name_is_refused(name):
    layout = devices.new_layout()
    with pytest.raises(lines.LayoutError, match="^cell name"):
        lines.microstrip(layout, 10.0, 100.0, name=name)
    with pytest.raises(lines.LayoutError, match="^cell name"):
        lines.meander(layout, WIDTH, LENGTH, SPACING, LEGS, name=name)
    assert layout.cells() == 0


def test_length_past_the_longest_is_refused():
    # legs of 4728.725 um between leads of 100 um and one pitch of 342.55 um
    spacing = lines.least_spacing()
    assert lines.meander_plan(2.0, 10000.0, spacing, 2, leads=(100.0, 100.0)).leg == pytest.approx(4728.725)
    with pytest.raises(lines.LayoutError, match="^length 10000.005 um is over the library's longest of 10000 um"):
        lines.meander_plan(2.0, 10000.005, spacing, 2, leads=(100.0, 100.0))
    with pytest.raises(lines.LayoutError, match="^length 1000000.0 um is over"):
        lines.microstrip(devices.new_layout(), 10.0, 1e6)


@pytest.mark.parametrize("leads", [(110.0, 130.0, 100.0), (110.0,), "ab", 110.0])
def test_leads_other_than_a_pair_are_refused(leads):
    # leads=(10, 10, 100) drew 500 um in a cell named for 600 um
    with pytest.raises(lines.LayoutError, match="^leads .* must be two lengths"):
        lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS, leads=leads)


def test_a_spine_short_of_the_length_is_refused(monkeypatch):
    spine = lines.Meander.spine
    monkeypatch.setattr(lines.Meander, "spine", lambda plan: spine(plan)[:-1])
    with pytest.raises(lines.LayoutError, match="^length 1600.0 um is not what the meander's spine draws"):
        lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS)


def test_layout_of_a_coarser_database_unit_is_refused():
    # with a dbu of 0.01 um a length of 100.005 um drew 100.01 um
    layout = devices.new_layout()
    layout.dbu = 0.01
    with pytest.raises(lines.LayoutError, match="^layout database unit 0.01 um does not divide the 0.005 um grid"):
        lines.microstrip(layout, 6.38, 100.005)
    with pytest.raises(lines.LayoutError, match="^layout database unit 0.01 um"):
        lines.meander(layout, WIDTH, LENGTH, SPACING, LEGS)
    with pytest.raises(lines.LayoutError, match="^layout 'gallery' is not a KLayout layout"):
        lines.microstrip("gallery", 6.38, 100.0)


def test_layout_of_a_finer_database_unit_draws_the_length_asked():
    layout = devices.new_layout()
    layout.dbu = 0.0025
    trace, = lines.microstrip(layout, 6.38, 100.005).traces
    assert trace.length == pytest.approx(100.005, abs=1e-9)


def test_numpy_scalars_are_taken_as_numbers():
    plain = lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS)
    assert lines.meander_plan(np.float64(WIDTH), np.float32(LENGTH), np.int64(341), np.int64(LEGS)) == plain


@pytest.mark.parametrize("width, length, spacing, legs, message", [
    ("6.38", LENGTH, SPACING, LEGS, "^width '6.38' um is not a number"),
    (WIDTH, None, SPACING, LEGS, "^length None um must be a positive number"),
    (WIDTH, LENGTH, [341.0], LEGS, "^spacing"),
    (WIDTH, LENGTH, SPACING, "4", "^legs '4' must be an even number"),
])
def test_wrong_types_are_refused(width, length, spacing, legs, message):
    with pytest.raises(lines.LayoutError, match=message):
        lines.meander_plan(width, length, spacing, legs)


@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0),), "fewer than two points"),
    (((0.0, 0.0), (100.0, 0.0), (200.0, 100.0)), "runs off the x and y axes"),
    (((0.0, 0.0), (100.0, 0.0), (200.0, 0.0)), "does not turn by a right angle at \\(100, 0\\)"),
    (((0.0, 0.0), (100.0, 0.0), (0.0, 0.0)), "does not turn by a right angle at \\(100, 0\\)"),
    (((0.0, 0.0), (100.0, 0.0), (100.0, 3.0)), "leaves straight 1 -0.19 um long"),
    (((0.0, 0.0), (100.0, 0.0), (100.0, 0.0), (100.0, 100.0)), "leaves straight 1 -6.38 um long"),
])
def test_a_path_the_line_model_cannot_take_is_refused(points, message):
    # a 45 degree corner was modelled as a right-angle bend, and one point as an identity matrix
    trace = Trace(points, 6.38)
    with pytest.raises(lines.LayoutError, match=message):
        lines.trace_abcd(trace, 140e9)
    with pytest.raises(lines.LayoutError, match=message):
        lines.trace_spice("path", trace)


def test_a_right_angle_path_is_taken():
    trace = Trace(((0.0, 0.0), (100.0, 0.0), (100.0, 100.0)), 6.38)
    assert lines.trace_abcd(trace, 140e9).shape == (2, 2)
    assert lines.trace_spice("path", trace).count(".subckt ") == 3
    with pytest.raises(lines.LayoutError, match="^subcircuit name 'a b'"):
        lines.trace_spice("a b", trace)
    with pytest.raises(lines.LayoutError, match="^trace 'path' is not a tracer.Trace"):
        lines.trace_abcd("path", 140e9)


@pytest.mark.parametrize("length", [1240.25 - draw.GRID_UM, 1240.25 - 3 * draw.GRID_UM, 700.0, 10.0])
def test_a_meander_too_short_for_its_legs_is_called_too_short(length):
    # each of these lengths also leaves the legs off the grid, or below zero
    with pytest.raises(lines.LayoutError, match="^length .* um is too short to fold into 4 legs"):
        lines.meander_plan(2.0, length, lines.least_spacing(), 4)
