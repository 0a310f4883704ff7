import dataclasses

import numpy as np
import pytest

from runtap import design
from runtap.benches import weights
from runtap.benches.weights import WeightError


def test_step_cancels_the_residual_with_the_least_change():
    jacobian = np.array([[0.1 + 0.05j, -0.12 - 0.1j, 0.12 - 0.02j, 0.04j, -0.03j]])
    residual = np.array([-0.03 + 0.04j])
    change = weights.step(residual, jacobian)
    assert jacobian @ change == pytest.approx(-residual)
    matrix = np.vstack([jacobian.real, jacobian.imag])
    target = -np.concatenate([residual.real, residual.imag])
    assert change == pytest.approx(np.linalg.pinv(matrix) @ target)


def test_step_refuses_a_jacobian_that_reaches_one_direction():
    jacobian = np.array([[0.1, 0.2, 0.3]], dtype=complex)
    with pytest.raises(WeightError, match="reach only 1"):
        weights.step([0.01 + 0.01j], jacobian)


def test_step_refuses_rows_that_do_not_match():
    with pytest.raises(WeightError, match="jacobian rows"):
        weights.step([0.01, 0.02], [[0.1 + 0.1j, 0.2 - 0.1j]])


def test_step_refuses_a_value_that_is_not_finite():
    with pytest.raises(WeightError, match="not finite"):
        weights.step([complex("nan")], [[0.1 + 0.1j, 0.2 - 0.1j]])


def test_solve_nulls_a_linear_model_at_every_corner():
    contributions = {"typical": np.array([0.2, -0.3j, -0.2, 0.25j]),
                     "slow": np.array([0.21, -0.29j, -0.2, 0.26j])}

    def residual(parameters, corner, label):
        return complex(np.sum(contributions[corner] * np.array(parameters.fractions))
                       + 0.01j * (parameters.delay_degrees - 360))

    start = dataclasses.replace(design.WEIGHTING, fractions=(1.0, 1.0, 1.0, 1.0), delay_degrees=360.0)
    solved = weights.solve(start, residual, ["typical", "slow"], iterations=2, workers=1, log=lambda text: None)
    mean = np.mean([residual(solved, corner, "") for corner in contributions])
    assert abs(mean) < 1e-3


def test_corners_come_from_the_specification():
    table = weights.corners()
    assert table["typical"]["hbt"] == "hbt_typ"
    assert table["slow"]["res"] == "res_wcs"
    assert table["fast"]["mos"] == "mos_ff"
    assert table["fast"]["vdd"] == 1.2


def test_header_refuses_an_unknown_corner():
    with pytest.raises(WeightError, match="no corner 'nokit'"):
        weights.header("nokit")


def test_rejection_of_a_residual():
    assert weights.rejection_db(0.01) == pytest.approx(40.0)
    assert weights.rejection_db(-0.0316227766j) == pytest.approx(30.0)
