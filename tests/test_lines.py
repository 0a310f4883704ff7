import pytest

from runtap.cells import lines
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
