import math

import pytest

import quasistatic


def test_grid_and_domain_changes_are_small():
    check = quasistatic.converged(15.0, covered=True)
    assert abs(check.grid_change_z0) < 0.005
    assert abs(check.grid_change_eps_eff) < 0.005
    assert abs(check.domain_change_z0) < 0.005
    assert abs(check.domain_change_eps_eff) < 0.005
    assert 40 < check.solution.z0_ohm < 60
    assert 3.0 < check.solution.eps_eff < 4.1


def test_wide_strip_adds_plate_capacitance():
    # the edge fringing cancels in the difference of two wide strips
    narrow = quasistatic.solve(200.0, covered=False, grid=1.0)
    wide = quasistatic.solve(300.0, covered=False, grid=1.0)
    section = quasistatic.cross_section(covered=False)
    oxide = section.layers[0][2]
    plate = quasistatic.VACUUM_PERMITTIVITY * oxide * 100.0 / section.strip_bottom_um
    assert wide.capacitance_per_m - narrow.capacitance_per_m == pytest.approx(plate, rel=0.01)
    assert 1.0 < narrow.capacitance_per_m / (2 * plate) < 1.15


def test_cover_raises_eps_eff():
    covered = quasistatic.solve(10.0, covered=True, grid=1.0)
    uncovered = quasistatic.solve(10.0, covered=False, grid=1.0)
    assert covered.eps_eff > uncovered.eps_eff
    assert covered.z0_ohm < uncovered.z0_ohm


@pytest.mark.parametrize("width", [0.0, -5.0, math.nan, "15", None, True])
def test_garbled_width_fails(width):
    with pytest.raises(ValueError):
        quasistatic.solve(width)


def test_one_strip_over_the_full_box_equals_the_half_box_solve():
    half = quasistatic.solve(15.58, grid=1.0, domain=20.0)
    full = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0)
    assert full.capacitance[0, 0] == pytest.approx(half.capacitance_per_m, rel=2e-4)
    assert full.air_capacitance[0, 0] == pytest.approx(half.air_capacitance_per_m, rel=2e-4)
    assert full.inductance[0, 0] * full.air_capacitance[0, 0] == pytest.approx(1 / quasistatic.LIGHT_SPEED ** 2)


def test_pair_couples_with_the_signs_of_a_maxwell_matrix():
    near = quasistatic.solve_strips(15.58, [0.0, 62.32], grid=1.0, domain=20.0)
    far = quasistatic.solve_strips(15.58, [0.0, 311.6], grid=1.0, domain=20.0)
    for pair in (near, far):
        assert pair.capacitance[0, 1] < 0 < pair.inductance[0, 1]
        assert pair.capacitance[0, 0] == pytest.approx(pair.capacitance[1, 1], rel=1e-6)
    assert abs(far.capacitance[0, 1]) < 0.05 * abs(near.capacitance[0, 1])
    assert far.inductance[0, 1] < 0.1 * near.inductance[0, 1]
    # the inductive coupling beats the capacitive one, as in every microstrip pair
    assert near.inductance[0, 1] / near.inductance[0, 0] > -near.capacitance[0, 1] / near.capacitance[0, 0]


def test_ground_over_the_whole_box_equals_the_unbounded_plane():
    plane = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0)
    drawn = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0, ground=[(-1e4, 1e4)])
    narrow = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0, ground=[(-27.25, 27.25)])
    assert drawn.capacitance[0, 0] == pytest.approx(plane.capacitance[0, 0], rel=1e-3)
    assert drawn.inductance[0, 0] == pytest.approx(plane.inductance[0, 0], rel=1e-3)
    # a narrow ground loses return and lets the field reach the silicon, so the line slows
    assert narrow.inductance[0, 0] * narrow.capacitance[0, 0] > plane.inductance[0, 0] * plane.capacitance[0, 0]


def test_permittivity_spread_by_the_filling_factor():
    # a second calculation: eps_eff moves by its filling factor (eps_eff - 1) / (eps_r - 1) times the change
    nominal = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0)
    raised = quasistatic.solve_strips(15.58, [0.0], grid=1.0, domain=20.0, permittivity=lambda value: value + 0.1)
    eps_eff = nominal.capacitance[0, 0] / nominal.air_capacitance[0, 0]
    moved = raised.capacitance[0, 0] / raised.air_capacitance[0, 0]
    assert moved - eps_eff == pytest.approx(0.1 * (eps_eff - 1) / (4.1 - 1), rel=0.05)
    assert raised.air_capacitance[0, 0] == pytest.approx(nominal.air_capacitance[0, 0])


@pytest.mark.parametrize("centres, ground", [
    ([0.0, 15.0], None),
    ([0.0, math.nan], None),
    ("zero", None),
    ([], None),
    ([0.0], [(30.0, -30.0)]),
    ([0.0], []),
])
def test_garbled_strips_fail(centres, ground):
    with pytest.raises(ValueError):
        quasistatic.solve_strips(15.58, centres, grid=1.0, domain=20.0, ground=ground)
