import pytest

from runtap import draw, kit, lines

WIDTH, LENGTH, SPACING, LEGS = 6.38, 600.0, 19.14, 4


def nanometres(points):
    return [(round(x * 1000), round(y * 1000)) for x, y in points]


def test_meander_spine_is_manhattan_from_port_a_to_port_b():
    layout = kit.new_layout()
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


def test_lead_under_the_width_is_refused():
    step = draw.GRID_UM

    # a length one step shorter keeps the leg on the grid
    with pytest.raises(lines.LayoutError, match="^lead .* shorter than the width"):
        lines.meander_plan(WIDTH, LENGTH - step, SPACING, LEGS, leads=(WIDTH - step, WIDTH))
    plan = lines.meander_plan(WIDTH, LENGTH, SPACING, LEGS, leads=(WIDTH, WIDTH))
    assert plan.leads == (WIDTH, WIDTH)


def test_legs_of_two_widths_fold_and_one_step_less_does_not():
    # leads 2 + 2, pitches 3 x 8, legs 4 x 4
    plan = lines.meander_plan(2.0, 44.0, 6.0, 4)
    assert plan.leg == 4.0
    with pytest.raises(lines.LayoutError, match="too short to fold"):
        lines.meander_plan(2.0, 44.0 - 4 * draw.GRID_UM, 6.0, 4)
