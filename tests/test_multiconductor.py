import math
import re
from pathlib import Path

import numpy as np
import pytest

import multiconductor
import quasistatic
from runtap.cells import lines

LIGHT_SPEED = quasistatic.LIGHT_SPEED
ROOT = Path(__file__).resolve().parent.parent
# one strip of about 50 ohm and eps_eff 3.36, and a pair coupled by 4% in L and 1% in C
SINGLE = (np.array([[3.06e-7]]), np.array([[1.22e-10]]))
PAIR = (np.array([[3.06e-7, 0.04 * 3.06e-7], [0.04 * 3.06e-7, 3.06e-7]]),
        np.array([[1.22e-10, -0.01 * 1.22e-10], [-0.01 * 1.22e-10, 1.22e-10]]))


def doubled(matrices):
    return tuple(np.where(np.eye(2, dtype=bool), matrix, 2 * matrix) for matrix in matrices)


@pytest.mark.parametrize("frequency", [105e9, 140e9])
def test_folded_pair_equals_its_closed_form(frequency):
    leg = 500e-6
    modal = np.linalg.inv(multiconductor.meander(*PAIR, leg, 0.0, SINGLE, frequency))
    (even, even_angle), (odd, odd_angle) = multiconductor.pair_modes(*PAIR, leg, frequency)
    closed = multiconductor.folded_pair(even, odd, even_angle, odd_angle)
    assert np.max(np.abs(modal - closed)) < 1e-6 * np.max(np.abs(closed))

    # the coupling's share of the delay is far above that agreement, and doubles with the coupling
    change = multiconductor.delay_change(np.linalg.inv(closed), SINGLE, 2 * leg, frequency)
    twice = multiconductor.delay_change(multiconductor.meander(*doubled(PAIR), leg, 0.0, SINGLE, frequency),
                                        SINGLE, 2 * leg, frequency)
    assert abs(change) > 1e-3
    assert 1.5 < twice / change < 2.5


@pytest.mark.parametrize("legs", [2, 4, 8])
def test_uncoupled_legs_are_a_straight_line(legs):
    matrices = (np.eye(legs) * SINGLE[0][0, 0], np.eye(legs) * SINGLE[1][0, 0])
    leg, pitch, lead = 300e-6, 60e-6, 100e-6
    admittance = multiconductor.meander(*matrices, leg, pitch, SINGLE, 140e9, (lead, 2 * lead))
    length = legs * leg + (legs - 1) * pitch + 3 * lead
    assert abs(multiconductor.delay_change(admittance, SINGLE, length, 140e9)) < 1e-12


def test_one_conductor_by_hand():
    # the admittance of a line from its ABCD: y11 = cot(bl) / (j Z0), y12 = -1 / (j Z0 sin(bl))
    inductance, capacitance = SINGLE
    length, frequency = 700e-6, 120e9
    impedance = math.sqrt(inductance[0, 0] / capacitance[0, 0])
    angle = 2 * math.pi * frequency * math.sqrt(inductance[0, 0] * capacitance[0, 0]) * length
    admittance = multiconductor.admittance(inductance, capacitance, length, frequency)
    assert admittance[0, 0] == pytest.approx(1 / (1j * impedance * math.tan(angle)), rel=1e-9)
    assert admittance[0, 1] == pytest.approx(-1 / (1j * impedance * math.sin(angle)), rel=1e-9)


@pytest.mark.parametrize("inductance, capacitance, length, frequency", [
    (np.ones((2, 3)), np.ones((2, 3)), 1e-4, 1e11),
    (PAIR[0], PAIR[1][:1, :1], 1e-4, 1e11),
    (-PAIR[0], PAIR[1], 1e-4, 1e11),
    (PAIR[0], np.full((2, 2), np.nan), 1e-4, 1e11),
    (PAIR[0], PAIR[1], -1e-4, 1e11),
    (PAIR[0], PAIR[1], 1e-4, 0.0),
])
def test_garbled_line_fails(inductance, capacitance, length, frequency):
    with pytest.raises(multiconductor.LineError):
        multiconductor.admittance(inductance, capacitance, length, frequency)


def committed_row(width, legs, spacing):
    text = (ROOT / "doc" / "meander_section_table.rst").read_text()
    rows = re.findall(r"   \* - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)", text)
    for row in rows:
        if row[:3] == (f"{width:g}", str(legs), str(spacing)):
            return [float(value) for value in row[3:]]
    raise AssertionError(f"no committed row for {width} um, {legs} legs, {spacing} widths")


def test_committed_section_row_is_recomputed():
    # the short form of make delay-budget: one row of its committed table, solved again
    import delay_budget_table as table
    leg, image, signal = committed_row(15.58, 2, 3)
    row = table.section_case((15.58, 2, 3))
    assert float(row[3]) == pytest.approx(leg, abs=0.05)
    assert float(row[4]) == pytest.approx(image, abs=0.0015)
    assert float(row[5]) == pytest.approx(signal, abs=0.0015)


def test_rule_spacing_holds_a_two_leg_section_under_the_budget():
    import delay_budget_table as table
    width = 15.58
    spacing = lines.least_spacing()
    matrices, single = table.coupled(width, 2, spacing, grid=1.0, domain=40.0)
    for frequency in (105e9, 140e9):
        assert abs(table.meander_changes(matrices, single, width, 2, spacing, 400.0, frequency)) < 1e-3
