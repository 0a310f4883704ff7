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
