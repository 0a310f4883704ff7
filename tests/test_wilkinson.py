import math

import numpy as np
import pytest

from runtap.benches import passive_proofs
from runtap.cells import passives, wilkinson
from runtap.kit import devices
from runtap.models import spice
from runtap.cells.lines import LayoutError


def test_plan_widths_and_spacing():
    plan = wilkinson.wilkinson_plan(50.0, 140e9)
    assert plan.width == pytest.approx(15.58)
    assert plan.arm_width == pytest.approx(6.38)
    assert plan.depth - plan.arm_width >= 3 * plan.arm_width - 1e-9


def test_arm_is_a_quarter_wave_at_the_centre():
    plan = wilkinson.wilkinson_plan(50.0, 140e9)
    phase = wilkinson._phase(wilkinson._arm_abcd(plan, 140e9), math.sqrt(2) * 50.0)
    assert math.degrees(phase) == pytest.approx(-90.0, abs=0.2)


def test_lower_centre_frequency_gives_longer_arms():
    assert wilkinson.wilkinson_plan(50.0, 105e9).height > wilkinson.wilkinson_plan(50.0, 140e9).height


@pytest.mark.parametrize("impedance, frequency, message", [
    (70.0, 140e9, "below TopMetal2's minimum"),
    (100.0, 140e9, "no width"),
    (15.0, 140e9, "needs slits"),
    (50.0, 0.0, "positive number"),
    (50.0, math.nan, "positive number"),
    (None, 140e9, "positive number"),
    ("50", 140e9, "positive number"),
])
def test_impossible_dividers_fail(impedance, frequency, message):
    with pytest.raises(LayoutError, match=message):
        wilkinson.wilkinson_plan(impedance, frequency)


@pytest.mark.parametrize("frequency", [1e9, 89.99e9, 200.01e9, 600e9, 140.0])
def test_frequency_outside_the_ladders_fit_is_refused(frequency):
    # 1 GHz and 600 GHz drew dividers whose ladders were fitted from 90 to 200 GHz
    with pytest.raises(LayoutError, match="^frequency .* GHz is outside the 90 to 200 GHz"):
        wilkinson.wilkinson_plan(50.0, frequency)


@pytest.mark.parametrize("frequency", [90e9, 200e9, np.float64(140e9)])
def test_frequency_at_the_ladders_fit_is_taken(frequency):
    assert wilkinson.wilkinson_plan(np.int64(50), frequency).frequency == float(frequency)


def test_bad_or_repeated_name_is_refused():
    layout = devices.new_layout()
    for name in ("a b", "Divider", "", 3):
        with pytest.raises(LayoutError, match="^cell name"):
            wilkinson.wilkinson(layout, 50.0, 140e9, name=name)
    wilkinson.wilkinson(layout, 50.0, 140e9, name="divider")
    with pytest.raises(LayoutError, match="^cell 'divider' is drawn already"):
        wilkinson.wilkinson(layout, 50.0, 140e9, name="divider")
    with pytest.raises(LayoutError, match="^subcircuit name 'a b'"):
        wilkinson.wilkinson_spice("a b", None, None, None)


def test_layout_of_a_coarser_database_unit_is_refused():
    layout = devices.new_layout()
    layout.dbu = 0.01
    with pytest.raises(LayoutError, match="^layout database unit 0.01 um"):
        wilkinson.wilkinson(layout, 50.0, 140e9)


def test_divider_ports_and_resistor():
    layout = devices.new_layout()
    divider = wilkinson.wilkinson(layout, 50.0, 140e9, name="divider")
    p2, p3 = divider.port("p2"), divider.port("p3")
    assert p2.x == p3.x and p2.y == -p3.y > 0
    assert "xisolation p3 p2 gnd divider_riso" in divider.schematic
    assert "xisolation lbend3m ubend3m g divider_riso_model" in divider.spice


def test_ideal_divider_at_its_centre():
    propagation = 1j * 2 * math.pi / 1000e-6
    matrix = ideal(propagation, propagation)
    assert matrix[1, 0] == pytest.approx(-1j / math.sqrt(2), abs=1e-9)
    for row, column in ((0, 0), (1, 1), (2, 2), (1, 2)):
        assert abs(matrix[row, column]) < 1e-9


def test_ideal_divider_loses_the_arm_loss():
    centre = 1j * 2 * math.pi / 1000e-6
    lossy = 100.0 + centre
    length = (math.pi / 2) / centre.imag
    matrix = ideal(lossy, centre)
    assert abs(matrix[1, 0]) == pytest.approx(math.exp(-100.0 * length) / math.sqrt(2), rel=2e-3)


def ideal(propagation, centre):
    return wilkinson.ideal(50.0, propagation, centre)


def divider(largest):
    hand = np.zeros((3, 3), dtype=complex)
    model = hand.copy()
    model[2, 1] = largest
    return passive_proofs.Divider(140e9, model, hand)


def test_divider_bound():
    assert divider(passive_proofs.BOUND * 0.99).passed
    assert not divider(passive_proofs.BOUND * 1.01).passed


def test_divider_takes_the_largest_in_both_orders():
    hand = np.zeros((3, 3), dtype=complex)
    first, second = hand.copy(), hand.copy()
    first[0, 0], first[2, 1] = 0.01, 0.09
    second[0, 0], second[2, 1] = 0.09, 0.01
    assert passive_proofs.Divider(140e9, first, hand).largest == pytest.approx(0.09)
    assert passive_proofs.Divider(140e9, second, hand).largest == pytest.approx(0.09)


def test_series_capacitance_by_hand():
    capacitance, frequency, reference = 150e-15, 140e9, 50.0
    impedance = 1 / (2j * math.pi * frequency * capacitance)
    denominator = impedance + 2 * reference
    matrix = np.array([[impedance / denominator, 2 * reference / denominator],
                       [2 * reference / denominator, impedance / denominator]])
    assert passive_proofs.series_capacitance(matrix, frequency) == pytest.approx(capacitance)


def test_missing_figure_fails():
    network = passive_proofs.Network("array", "", ("a", "b"))
    with pytest.raises(passive_proofs.ProofError, match="missing"):
        passive_proofs.scattering(network, {}, 140e9)


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse("figure divider_140_s11_re nan\n", ["divider_140_s11_re"])


def test_proof_runs(tmp_path):
    dividers, arrays, terminations = passive_proofs.run(tmp_path)
    assert all(item.passed for item in dividers)

    # closed form: the units behind the stacks' inductance, three stacks a side
    layout = devices.new_layout()
    inductance = sum(passives.rf_stack(layout, bottom)[1].inductance for bottom in ("TopMetal1", "Metal5")) / 3
    nominal = 4 * passives.mim_capacitance(5.0)
    for frequency, capacitance in arrays.items():
        omega = 2 * math.pi * frequency
        assert capacitance == pytest.approx(nominal / (1 - omega ** 2 * inductance * nominal), rel=0.01)

    # closed form: 50 ohm and at most the stacks' reactance, which the body's capacitance lowers
    stack_inductance = passives.rf_stack(layout, "Metal1")[1].inductance
    for frequency, impedance in terminations.items():
        assert impedance.real == pytest.approx(50.0, rel=0.01)
        assert 0 < impedance.imag < 2 * math.pi * frequency * stack_inductance
