import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sweeps
from scipy.optimize import minimize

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


def minimax(residuals, jacobian, trust):
    knobs = jacobian.shape[1]

    def margin(point):
        return point[-1] - np.abs(residuals + jacobian @ point[:knobs]) ** 2

    best = np.inf
    for start in np.linspace(-trust, trust, 5):
        change = np.full(knobs, start)
        found = minimize(lambda point: point[-1], np.r_[change, np.max(np.abs(residuals + jacobian @ change)) ** 2],
                         method="SLSQP", constraints=[dict(type="ineq", fun=margin)],
                         bounds=[(-trust, trust)] * knobs + [(0, None)])
        best = min(best, found.fun)
    return np.sqrt(best)


def largest(residuals, jacobian, change):
    return np.max(np.abs(np.asarray(residuals) + np.asarray(jacobian) @ change))


def test_worst_step_gives_the_same_change_in_either_order():
    generator = np.random.default_rng(4)
    residuals = 0.1 * (generator.normal(size=5) + 1j * generator.normal(size=5))
    jacobian = generator.normal(size=(5, 3)) + 1j * generator.normal(size=(5, 3))
    order = np.array([3, 0, 4, 2, 1])
    change = weights.worst_step(residuals, jacobian, 0.2)
    reordered = weights.worst_step(residuals[order], jacobian[order], 0.2)
    assert reordered == pytest.approx(change, abs=1e-9)
    assert largest(residuals[order], jacobian[order], reordered) == pytest.approx(largest(residuals, jacobian, change),
                                                                                rel=1e-9)


def test_worst_picks_the_same_case_in_either_order():
    values = [0.01 + 0.002j, -0.03j, 0.02 + 0.01j]
    index, rejection = weights.worst(values)
    reversed_index, reversed_rejection = weights.worst(values[::-1])
    assert values[index] == values[::-1][reversed_index] == -0.03j
    assert rejection == reversed_rejection == pytest.approx(weights.rejection_db(0.03))


def test_worst_step_beats_the_mean_null_when_the_worst_case_moves():
    residuals = np.array([-0.007 - 0.012j, 0.02 + 0.013j, 0.008 - 0.029j])
    jacobian = np.array([[0.06 + 0.03j, -0.06 - 0.06j], [0.06 + 0.2j, 0.04 + 0.08j], [-0.08 - 0.12j, 0.05 - 0.1j]])
    change = weights.worst_step(residuals, jacobian, 1.0)
    mean_null = weights.step([residuals.mean()], [jacobian.mean(axis=0)])
    after = np.abs(residuals + jacobian @ change)

    # the worst case before the step is no longer the worst after it
    assert np.argmax(np.abs(residuals)) == 2
    assert after[2] < 0.8 * after.max()

    assert after.max() < 0.5 * largest(residuals, jacobian, mean_null)
    optimum = minimax(residuals, jacobian, 1.0)
    assert optimum <= after.max() <= 1.002 * optimum


def test_worst_step_stays_inside_the_trust():
    jacobian = np.array([[0.5, 0.2j]])
    for trust in (0.1, 0.03):
        change = weights.worst_step([-0.5 * (trust + 1e-4) + 0j], jacobian, trust)
        assert np.max(np.abs(change)) <= trust + 1e-12
        assert np.max(np.abs(change)) == pytest.approx(trust, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="the least-size pass may give up 0.1% of the worst residual plus 1e-6 of "
                                       "the largest, so a clipped change stops about 1e-7 short of the trust")
def test_worst_step_clips_a_change_just_past_the_trust():
    change = weights.worst_step([-0.5 * (0.1 + 1e-6) + 0j], [[0.5, 0.2j]], 0.1)
    assert np.max(np.abs(change)) == pytest.approx(0.1, abs=1e-9)


def test_worst_step_keeps_the_held_sum_and_the_room():
    residuals = np.array([0.02 + 0.01j, -0.015 + 0.02j, 0.03 - 0.01j])
    jacobian = np.array([[0.1 + 0.05j, -0.08j, 0.02], [0.12 - 0.02j, 0.05 + 0.1j, 0.01j],
                         [0.2 + 0.1j, -0.1 + 0.04j, -0.03]])
    held = np.array([1.0, 6.0, 2.0])
    room = [(-0.01, 0.2), (-0.2, 0.02), (-0.05, 0.05)]
    change = weights.worst_step(residuals, jacobian, 0.1, held, room)
    assert held @ change == pytest.approx(0.0, abs=1e-9)
    for amount, (least, most) in zip(change, room):
        assert least - 1e-9 <= amount <= most + 1e-9


def test_worst_step_refuses_room_that_excludes_no_change():
    with pytest.raises(WeightError, match="outside its room"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, room=[(0.01, 0.05), (-0.05, 0.05)])
    with pytest.raises(WeightError, match="outside its room"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, room=[(-0.05, 0.05), (-0.05, -0.001)])


def test_worst_step_refuses_room_for_the_wrong_knobs():
    with pytest.raises(WeightError, match="2 ranges for 3 knobs"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j, 0.1]], 0.1, room=[(-0.05, 0.05)] * 2)


@pytest.mark.parametrize("held", [[1.0], [1.0, 6.0, 2.0], [1.0, float("nan")], [[1.0, 6.0]]])
def test_worst_step_refuses_held_that_is_not_one_per_knob(held):
    with pytest.raises(WeightError, match="one finite weight per knob"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, held)


@pytest.mark.parametrize("residuals, jacobian", [
    ([complex("nan"), 0.01], [[0.1, 0.2j], [0.1j, 0.3]]),
    ([0.01, complex("inf")], [[0.1, 0.2j], [0.1j, 0.3]]),
    ([0.01, 0.02j], [[0.1, float("inf")], [0.1j, 0.3]]),
    ([0.01, 0.02j], [[0.1, 0.2j]]),
    ([0.01, 0.02j], [[0.1, 0.2j], [0.1j, 0.3], [0.2, 0.1]]),
    ("garbled", [[0.1, 0.2j]]),
    ([0.01, 0.02j], "garbled"),
    ([0.01, None], [[0.1, 0.2j], [0.1j, 0.3]]),
])
def test_worst_step_refuses_garbled_input(residuals, jacobian):
    with pytest.raises(WeightError):
        weights.worst_step(residuals, jacobian, 0.1)


@pytest.mark.parametrize("trust", [0, 0.0, -0.1, float("nan"), float("inf"), "0.1", None, True])
def test_worst_step_refuses_a_trust_that_is_not_positive(trust):
    with pytest.raises(WeightError, match="trust"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], trust)


@pytest.mark.parametrize("values", [[], [0.01, complex("nan")], [complex("inf")], None])
def test_worst_refuses_values_that_are_empty_or_not_finite(values):
    with pytest.raises(WeightError, match="empty or not finite"):
        weights.worst(values)


def test_worst_refuses_a_string():
    with pytest.raises(WeightError):
        weights.worst(["garbled", 0.01])


@pytest.mark.parametrize("call", [lambda: weights.worst(["0.01", "0.02j"]),
                                  lambda: weights.worst_step(["0.01+0.01j"], [[0.1, 0.2j]], 0.1)])
def test_numeric_strings_are_refused(call):
    with pytest.raises(WeightError):
        call()


def test_worst_step_keeps_still_on_a_perfect_null():
    change = weights.worst_step([0j, 0j], [[0.1 + 0.05j, -0.08j], [0.12 - 0.02j, 0.05 + 0.1j]], 0.1)
    assert change == pytest.approx([0.0, 0.0], abs=1e-12)


# each corner gives LEVEL * offset above and below a common linear term, which no point can beat and
# the target reaches
TARGET_FRACTIONS = np.array([1.0391, 0.8123, 1.2578, 0.9616])
TARGET_DELAY = 361.5
LEVEL = 0.004
SENSITIVITIES = {"typical": np.array([0.3, -0.05j, -0.04, 0.2j, 0.03 + 0.02j]),
                 "slow": np.array([0.28 + 0.03j, -0.06j, -0.05 + 0.01j, 0.18j, 0.025 + 0.02j]),
                 "fast": np.array([0.31 - 0.02j, 0.01 - 0.045j, -0.035, 0.22j, 0.035 + 0.015j])}
OFFSETS = {"typical": 1.0, "slow": 1j, "fast": np.exp(0.7j)}
# a starting point of its own, so that the model does not follow the design's values
START = dataclasses.replace(design.WEIGHTING, units=(1, 6, 6, 2), fractions=(0.9591, 0.8323, 1.2378, 1.0016),
                            delay_degrees=360.073)


def linear_residual(parameters, corner, label):
    change = np.r_[np.array(parameters.fractions) - TARGET_FRACTIONS,
                   (parameters.delay_degrees - TARGET_DELAY) / weights.DELAY_STEP_DEGREES]
    common = SENSITIVITIES[corner] @ change
    return [common + LEVEL * OFFSETS[corner], common - LEVEL * OFFSETS[corner]]


def test_solve_reaches_the_worst_case_optimum_of_a_linear_model():
    units = np.array(START.units)
    assert units @ TARGET_FRACTIONS == pytest.approx(units @ START.fractions)
    visited = []

    def residual(parameters, corner, label):
        # probes carry the knob's name after the corner
        if label.count("_") == 1:
            visited.append(parameters)
        return linear_residual(parameters, corner, label)

    iterations = 4
    solved = weights.solve(START, residual, list(SENSITIVITIES), iterations=iterations, workers=1,
                           log=lambda text: None)
    values = np.concatenate([linear_residual(solved, corner, "") for corner in SENSITIVITIES])
    _, rejection = weights.worst(values)
    assert rejection >= weights.rejection_db(LEVEL) - 0.5

    # each step rounds every fraction to 4 decimals
    drift = iterations * units.sum() * 0.5e-4
    for parameters in visited + [solved]:
        assert units @ parameters.fractions == pytest.approx(units @ START.fractions, abs=drift)
        assert all(weights.LEAST_FRACTION <= value <= weights.MOST_FRACTION for value in parameters.fractions)


def test_solve_fails_when_the_residual_raises():
    def residual(parameters, corner, label):
        if label == "i1_slow":
            raise RuntimeError("ngspice stopped")
        return linear_residual(parameters, corner, label)

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        weights.solve(START, residual, list(SENSITIVITIES), iterations=2, workers=1, log=lambda text: None)


@pytest.mark.parametrize("label", ["i0_fast", "i0_fast_fraction3", "i1_typical", "i2_slow"])
def test_solve_fails_when_the_residual_is_not_finite(label):
    def residual(parameters, corner, given):
        values = linear_residual(parameters, corner, given)
        return [complex("nan"), values[1]] if given == label else values

    with pytest.raises(WeightError, match="not finite"):
        weights.solve(START, residual, list(SENSITIVITIES), iterations=2, workers=1, log=lambda text: None)


def test_solve_probes_stay_inside_the_design_range():
    def residual(parameters, corner, label):
        parameters.validate()
        common = 0.3 * (parameters.fractions[2] - 1.6)
        return [common + 0.001, common - 0.001]

    solved = weights.solve(START, residual, list(SENSITIVITIES), iterations=3, workers=1,
                           log=lambda text: None)
    assert solved.fractions[2] == pytest.approx(weights.MOST_FRACTION, abs=1e-3)


def test_the_solver_refuses_a_missing_termination(tmp_path):
    with pytest.raises(WeightError, match="no termination netlist"):
        weights.main([str(tmp_path / "runs"), str(tmp_path / "rterm.spice")])


CASES = Path(__file__).resolve().parent / "cases"
# the termination's own schematic; an extraction would need make, and extraction output is never committed
SCHEMATIC_TERMINATION = Path(__file__).resolve().parents[1] / "cells" / "rterm.spice"


def resistor(ohms):
    return f".subckt rterm a gnd\nr1 a gnd {ohms!r}\n.ends\n"


def test_termination_limits_come_from_the_specification():
    rows = tomllib.loads(weights.SPECIFICATION.read_text())["spec"]
    row, = [row for row in rows if row["name"] == "rterm_resistance"]
    assert weights.termination_limits() == (row["min"], row["max"])


@pytest.mark.parametrize("edge, step, accepted", [(0, 0.01, True), (0, -0.01, False), (1, -0.01, True),
                                                  (1, 0.01, False)], ids=["least", "under", "most", "over"])
def test_termination_just_inside_and_outside_each_limit(tmp_path, edge, step, accepted):
    ohms = round(weights.termination_limits()[edge] + step, 2)
    if accepted:
        assert weights.check_termination(resistor(ohms), tmp_path) == pytest.approx(ohms, abs=1e-6)
    else:
        with pytest.raises(WeightError, match=f"resistance at 140 GHz \\(typical\\) is {ohms:g} ohm, outside"):
            weights.check_termination(resistor(ohms), tmp_path)


def test_termination_with_too_much_reactance_is_refused(tmp_path):
    # 50 ohm and a series coil of j27.5 ohm at 140 GHz put the magnitude at 57.06 ohm
    netlist = ".subckt rterm a gnd\nr1 a b 50\nl1 b gnd 31.26p\n.ends\n"
    with pytest.raises(WeightError, match="impedance at 140 GHz .* is 57.0"):
        weights.check_termination(netlist, tmp_path)


def test_the_schematic_termination_is_taken(tmp_path):
    impedance = weights.check_termination((SCHEMATIC_TERMINATION).read_text(), tmp_path)
    least, most = weights.termination_limits()
    assert least <= impedance.real <= abs(impedance) <= most


@pytest.mark.parametrize("netlist", ["", "this is not a netlist\n", ".subckt rterm a gnd\nr1 a gnd 50\n",
                                     ".subckt rload a gnd\nr1 a gnd 50\n.ends\n",
                                     ".subckt rterm a gnd\nr1 a gnd fifty\n.ends\n", None],
                         ids=["empty", "text", "no ends", "other name", "no value", "none"])
def test_a_garbled_termination_is_refused(tmp_path, netlist):
    with pytest.raises(WeightError, match="termination netlist"):
        weights.check_termination(netlist, tmp_path)


SPECIFICATION_CASES = {
    "no row": "[[spec]]\nname = \"riso_resistance\"\nmin = 90\nmax = 110\nunit = \"ohm\"\n",
    "two rows": "[[spec]]\nname = \"rterm_resistance\"\nmin = 45\nmax = 55\nunit = \"ohm\"\n" * 2,
    "text limit": "[[spec]]\nname = \"rterm_resistance\"\nmin = \"45\"\nmax = 55\nunit = \"ohm\"\n",
    "upside down": "[[spec]]\nname = \"rterm_resistance\"\nmin = 55\nmax = 45\nunit = \"ohm\"\n",
    "other unit": "[[spec]]\nname = \"rterm_resistance\"\nmin = 45\nmax = 55\nunit = \"kohm\"\n",
    "garbled": "[[spec]\nname = rterm_resistance\n",
}


@pytest.mark.parametrize("text", SPECIFICATION_CASES.values(), ids=SPECIFICATION_CASES.keys())
def test_a_garbled_specification_is_refused(tmp_path, text):
    path = tmp_path / "fir4.toml"
    path.write_text(text)
    with pytest.raises(WeightError, match="rterm_resistance|not TOML"):
        weights.termination_limits(path)


def test_a_missing_specification_is_refused(tmp_path):
    with pytest.raises(WeightError, match="No such file"):
        weights.termination_limits(tmp_path / "fir4.toml")


def test_the_solver_refuses_a_wrong_termination_before_it_solves(tmp_path, monkeypatch):
    def solve(*arguments, **options):
        raise AssertionError("the solve started")

    monkeypatch.setattr(weights, "solve", solve)
    with pytest.raises(WeightError, match="is 5 ohm, outside rterm_resistance"):
        weights.main([str(tmp_path / "runs"), str(CASES / "rterm_5ohm.spice")])


def test_the_solver_refuses_an_empty_folder():
    with pytest.raises(WeightError, match="folder is empty"):
        weights.main(["", str(SCHEMATIC_TERMINATION)])


LIMITS_CASES = {
    "garbled": "[[corner]\nname = typical\n",
    "no corner": "[[spec]]\nname = \"x\"\n",
    "no process": "[[corner]]\nname = \"typical\"\nvdd = 1.2\ntemp = 27\n",
    "text supply": "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = \"1.2\"\ntemp = 27\n",
    "odd section": "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nres = \"w cs\"\nvdd = 1.2\ntemp = 27\n",
    "twice": "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n" * 2,
    "not a table": "corner = [1, 2]\n",
}


@pytest.mark.parametrize("text", LIMITS_CASES.values(), ids=LIMITS_CASES.keys())
def test_a_garbled_limits_file_is_refused(tmp_path, text):
    path = tmp_path / "fir4.limits.toml"
    path.write_text(text)
    with pytest.raises(WeightError, match=f"limits {path}"):
        weights.corners(path)
    with pytest.raises(WeightError, match=f"limits {path}"):
        weights.header("typical", path)


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(WeightError, match="No such file"):
        weights.header("typical", tmp_path / "absent.toml")


ROOM = [(-0.05, 0.05), (-0.05, 0.05)]


@pytest.mark.parametrize("room", [[(math.nan, 0.05), ROOM[1]], [ROOM[0], (-0.05, math.nan)],
                                  [("-0.05", 0.05), ROOM[1]], [ROOM[0], (-0.05, None)], [ROOM[0], (-0.05,)],
                                  [ROOM[0], "ab"], "ab", [ROOM[0], (True, 0.05)]])
def test_worst_step_refuses_a_room_that_is_not_numbers(room):
    with pytest.raises(WeightError, match="room"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, room=room)


def test_worst_step_takes_an_unbounded_room():
    change = weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, room=[(-math.inf, math.inf)] * 2)
    assert change == pytest.approx(weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1))


@pytest.mark.parametrize("held", [["1", "6"], np.array(["1", "6"]), [1.0, "6"], [1.0, 2j], [True, False]])
def test_worst_step_refuses_held_that_is_not_real_numbers(held):
    with pytest.raises(WeightError, match="held"):
        weights.worst_step([0.01 + 0.01j], [[0.1, 0.2j]], 0.1, held)


@pytest.mark.parametrize("values", [np.array(["0.01", "0.02j"]), np.array([b"0.01"]),
                                    np.array(["0.01", 0.02], dtype=object)])
def test_worst_refuses_an_array_of_text(values):
    with pytest.raises(WeightError, match="text"):
        weights.worst(values)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_refuses_a_table(order):
    with pytest.raises(WeightError, match="not one row"):
        weights.worst(np.array([[0.01, 0.03j], [0.02, 0.001]])[::order])


@pytest.mark.parametrize("knob", ["fraction0", "fraction5", "fraction", "fraction-1", "Delay", 1, None])
def test_moved_refuses_an_unknown_knob(knob):
    with pytest.raises(WeightError, match="is not one of fraction1, fraction2, fraction3, fraction4, delay"):
        weights.moved(design.WEIGHTING, knob, 0.01)


@pytest.mark.parametrize("knob", ["delay", "fraction2"])
@pytest.mark.parametrize("amount", [math.nan, math.inf, "0.01", None])
def test_moved_refuses_a_change_that_is_not_a_number(knob, amount):
    with pytest.raises(WeightError, match=f"{knob} change"):
        weights.moved(design.WEIGHTING, knob, amount)


def test_moved_moves_only_its_own_knob():
    moved = weights.moved(design.WEIGHTING, "fraction1", 0.01)
    assert moved.fractions == (round(design.WEIGHTING.fractions[0] + 0.01, 4), *design.WEIGHTING.fractions[1:])
    assert moved.delay_degrees == design.WEIGHTING.delay_degrees
    assert weights.moved(design.WEIGHTING, "delay", 0.1).delay_degrees == pytest.approx(
        design.WEIGHTING.delay_degrees + weights.DELAY_STEP_DEGREES * 0.1)


def test_the_image_deck_reads_exactly_105_and_140_ghz():
    deck = weights.image_deck(design.WEIGHTING, "typical", "")
    readings = sweeps.swept_points(deck, "s_2_1")
    assert len(readings) == 2 * len(weights.VARIANTS)
    assert readings == pytest.approx([105e9, 140e9] * len(weights.VARIANTS), rel=1e-12, abs=0)


def test_the_sweep_reader_sees_one_point_more():
    deck = weights.image_deck(design.WEIGHTING, "typical", "").replace(
        f"sp lin {weights.STEPS + 1} ", f"sp lin {weights.STEPS + 2} ")
    assert sweeps.swept_points(deck, "s_2_1")[1] == pytest.approx(134.1667e9, rel=1e-6)


def test_printed_values_of_the_design():
    values = weights.printed(design.WEIGHTING)
    assert list(values) == ["fraction1", "fraction2", "fraction3", "fraction4", "delay_degrees"]
    assert values["fraction2"] == f"{design.WEIGHTING.fractions[1]:.4f}"
    assert values["delay_degrees"] == f"{design.WEIGHTING.delay_degrees:.3f}"


def test_a_solve_that_lands_on_the_design_changes_nothing():
    assert weights.changes(design.WEIGHTING) == []
    # under the printed digits
    nudged = dataclasses.replace(design.WEIGHTING, fractions=tuple(value + 4e-5 for value in design.WEIGHTING.fractions),
                                 delay_degrees=design.WEIGHTING.delay_degrees - 4e-4)
    assert weights.changes(nudged) == []


def one_digit_off(parameters, name, sign):
    if name == "delay_degrees":
        return dataclasses.replace(parameters, delay_degrees=round(parameters.delay_degrees + sign * 1e-3, 3))
    tap = int(name.removeprefix("fraction")) - 1
    fractions = list(parameters.fractions)
    fractions[tap] = round(fractions[tap] + sign * 1e-4, 4)
    return dataclasses.replace(parameters, fractions=tuple(fractions))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", ["fraction1", "fraction2", "fraction3", "fraction4", "delay_degrees"])
def test_one_digit_off_names_the_value_from_and_to(name, sign):
    committed = weights.printed(design.WEIGHTING)
    solved = one_digit_off(design.WEIGHTING, name, sign)
    new = weights.printed(solved)[name]
    assert new != committed[name]
    assert weights.changes(solved) == [f"{name} from {committed[name]} to {new}"]
    assert weights.changes(design.WEIGHTING, solved) == [f"{name} from {new} to {committed[name]}"]


def test_every_changed_value_is_named():
    solved = one_digit_off(one_digit_off(design.WEIGHTING, "fraction3", -1), "delay_degrees", 1)
    assert [change.split()[0] for change in weights.changes(solved)] == ["fraction3", "delay_degrees"]


def test_a_solve_for_other_taps_is_refused():
    three = dataclasses.replace(design.WEIGHTING, units=(2, 6, 7), fractions=(0.6001, 1.0720, 1.2241))
    with pytest.raises(WeightError, match="3 fractions, the design 4"):
        weights.changes(three)


@pytest.mark.parametrize("name", ["fraction1", "delay_degrees"])
def test_the_solver_fails_when_the_solve_moves(tmp_path, monkeypatch, capsys, name):
    solved = one_digit_off(design.WEIGHTING, name, 1)
    monkeypatch.setattr(weights, "solve", lambda *arguments, **options: solved)
    committed, new = weights.printed(design.WEIGHTING)[name], weights.printed(solved)[name]
    with pytest.raises(WeightError, match=f"^the solve differs from runtap.design.WEIGHTING: {name} from "
                                          f"{committed} to {new}$"):
        weights.main([str(tmp_path / "runs"), str(SCHEMATIC_TERMINATION)])
    values = weights.printed(solved)
    assert capsys.readouterr().out.splitlines() == [
        "fractions = (" + ", ".join(values[f"fraction{tap}"] for tap in range(1, 5)) + ")",
        f"delay_degrees = {values['delay_degrees']}"]


def test_the_solver_confirms_an_unchanged_solve(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(weights, "solve", lambda *arguments, **options: design.WEIGHTING)
    weights.main([str(tmp_path / "runs"), str(SCHEMATIC_TERMINATION)])
    assert capsys.readouterr().out.splitlines()[-1] == "the solve confirms runtap.design.WEIGHTING"
