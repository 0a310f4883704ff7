import math
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from runtap.cells import netlist, passives, wilkinson
from runtap.kit import devices, draw, stack
from runtap.cells.lines import LayoutError

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("ohms", [8.5, 25.0, 50.0, 100.0, 1000.0, 5000.0])
def test_resistor_plan_draws_the_value_asked(ohms):
    plan = passives.resistor_plan(ohms, 1.5)
    assert plan.drawn_ohms == pytest.approx(ohms, rel=5e-3)
    assert passives.NARROWEST_BODY_UM <= plan.width <= passives.WIDEST_BODY_UM
    assert plan.length >= stack.rule("Rppd_e")


def test_resistor_plan_prefers_one_body():
    assert passives.resistor_plan(50.0).bodies == 1
    assert passives.resistor_plan(25.0).bodies == 2


def test_rppd_formula_against_the_kit_model():
    # ngspice op runs of the kit's rppd at the typical corner: 82.31, 326.92, 49.93 and 2639.17 ohm
    for width, length, ohms in ((4.0, 1.0, 82.3056), (1.0, 1.0, 326.917), (6.6, 1.0, 49.9285), (1.0, 10.0, 2639.17)):
        assert passives.rppd_ohms(width, length) == pytest.approx(ohms, rel=2e-3)


def test_resistances_at_the_limits():
    lowest = passives.rppd_ohms(passives.WIDEST_BODY_UM, stack.rule("Rppd_e")) / passives.MOST_BODIES
    highest = passives.rppd_ohms(passives.NARROWEST_BODY_UM, passives.LONGEST_BODY_UM)
    passives.resistor_plan(lowest * 1.01)
    passives.resistor_plan(highest * 0.99)
    with pytest.raises(LayoutError, match="below the"):
        passives.resistor_plan(lowest * 0.99)
    with pytest.raises(LayoutError, match="above the"):
        passives.resistor_plan(highest * 1.01)
    with pytest.raises(LayoutError, match="not above the"):
        passives.resistor_plan(1.0, 1.5)


@pytest.mark.parametrize("ohms", [0, -50.0, math.nan, math.inf, None, "50", True])
def test_garbled_resistance_fails(ohms):
    with pytest.raises(LayoutError, match="positive number"):
        passives.resistor_plan(ohms)


def test_stack_resistance_from_the_itf():
    # 36 vias of 9 ohm at four levels, 9 TopVia1 of 2.2 ohm and 4 TopVia2 of 1.1 ohm
    _, shape = passives.rf_stack(devices.new_layout(), "Metal1")
    assert shape.resistance == pytest.approx(4 * 9 / 36 + 2.2 / 9 + 1.1 / 4)
    _, shape = passives.rf_stack(devices.new_layout(), "TopMetal1")
    assert shape.resistance == pytest.approx(1.1 / 4)


def test_bar_inductance_against_the_geometric_mean_distance():
    # Grover, a straight conductor by its geometric mean distance, 0.447 a for a square of side a
    for length, side in ((1000.0, 1.0), (9.73, 2.86)):
        second = 2e-7 * length * 1e-6 * (math.log(2 * length / (0.447 * side)) - 1 + 0.447 * side / length)
        assert passives.bar_inductance(length, side) == pytest.approx(second, rel=0.03)
    with pytest.raises(ValueError):
        passives.bar_inductance(0.0, 1.0)


def test_plate_capacitance_by_hand():
    # Metal1 top at 1.90 um and Metal5 bottom at 5.49 um, oxide of 4.1 between
    assert passives.plate_capacitance(100.0) == pytest.approx(8.8541878128e-12 * 4.1 * 100e-12 / 3.59e-6, rel=1e-6)


def test_mim_capacitance_by_hand():
    # 1.5 fF/um2 and 0.04 fF/um of perimeter
    assert passives.mim_capacitance(5.0) == pytest.approx(37.5e-15 + 0.8e-15)


def pads(primitive):
    layout = primitive.cell.layout()
    found = {}
    for shape in primitive.cell.each_shape(draw.index(layout, "TopMetal2.text")):
        found[shape.dtext.string] = db.DPoint(shape.dtext.x, shape.dtext.y)
    return found


def test_rterm_pins_and_schematic():
    layout = devices.new_layout()
    term = passives.rppd_termination(layout, 50.0, name="rterm")
    assert sorted(pads(term)) == ["a", "gnd"]
    assert term.schematic.splitlines()[0] == ".subckt rterm a gnd"
    assert "rppd w=6.8u l=1u b=0" in term.schematic
    assert term.spice.splitlines()[0] == ".subckt rterm_model a gnd"


def test_riso_pins_fit_the_divider():
    layout = devices.new_layout()
    isolation = passives.rppd_termination(layout, 100.0, grounded=False, span=wilkinson.SPAN_UM)
    found = pads(isolation)
    assert sorted(found) == ["a", "b", "gnd"]
    assert found["b"].y - found["a"].y == pytest.approx(wilkinson.SPAN_UM, abs=0.01)


def test_span_at_its_limits():
    plan = passives.resistor_plan(100.0, 1.52)
    _, shape = passives.rf_stack(devices.new_layout(), "Metal1")
    farthest = plan.length + 2 * (passives.REACH_UM + passives.HEAD_UM[1] + shape.foot[1])
    passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span=farthest - 0.02)
    with pytest.raises(LayoutError, match="extraction may hold"):
        passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span=farthest + 0.02)
    with pytest.raises(LayoutError, match="TM2.b"):
        passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span=4.0)


def test_cmim_array_pins_and_units():
    layout = devices.new_layout()
    array = passives.cmim_array(layout, 2, 3, 4.0, name="array")
    assert sorted(pads(array)) == ["a", "b", "gnd"]
    assert array.schematic.count("cap_cmim w=4u l=4u") == 6
    mims = db.Region(array.cell.begin_shapes_rec(draw.index(layout, "MIM.drawing"))).merged()
    assert mims.count() == 6
    assert mims.area() * layout.dbu ** 2 == pytest.approx(6 * 16.0)


@pytest.mark.parametrize("rows, columns, unit, message", [
    (0, 2, 5.0, "rows"),
    (2, 0, 5.0, "columns"),
    (2.0, 2, 5.0, "rows"),
    (2, 2, 1.13, "outside the kit"),
    (2, 2, 75.01, "outside the kit"),
    (2, 2, 5.002, "off the"),
    (2, 2, math.nan, "not a number"),
    (2, 2, None, "not a number"),
    (4, 4, 5.0, "ground plate"),
])
def test_impossible_arrays_fail(rows, columns, unit, message):
    with pytest.raises(LayoutError, match=message):
        passives.cmim_array(devices.new_layout(), rows, columns, unit)


def test_array_plate_at_its_limit():
    # the plate is 11.45 um wider than the array
    passives.cmim_array(devices.new_layout(), 1, 1, 14.5)
    with pytest.raises(LayoutError, match="ground plate"):
        passives.cmim_array(devices.new_layout(), 1, 1, 14.6)


def test_committed_schematics_are_current():
    for name in netlist.LUMPED:
        assert (ROOT / "cells" / f"{name}.spice").read_text() == netlist.lumped_schematic(name)


@pytest.mark.parametrize("grounded", ["no", None, 0, 1])
def test_grounded_other_than_true_or_false_is_refused(grounded):
    # 'no' drew a grounded termination
    with pytest.raises(LayoutError, match="^grounded .* must be True or False"):
        passives.rppd_termination(devices.new_layout(), 50.0, grounded=grounded)


def test_span_off_the_grid_is_refused():
    # the 100 ohm body is 1 um long: 10.805 um leaves 4.9025 um on each side, which was snapped without a word
    assert passives.resistor_plan(100.0, 1.52).length == 1.0
    for span in (10.805, 10.815):
        with pytest.raises(LayoutError, match=f"^span {span} um would put the bars half a grid step off"):
            passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span=span)
    with pytest.raises(LayoutError, match="^span 10.802 um is off the 0.005 um grid"):
        passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span=10.802)
    with pytest.raises(LayoutError, match="^span '10.8' um is not a number"):
        passives.rppd_termination(devices.new_layout(), 100.0, grounded=False, span="10.8")
    layout = devices.new_layout()
    found = pads(passives.rppd_termination(layout, 100.0, grounded=False, span=10.81))
    assert found["b"].y - found["a"].y == pytest.approx(10.81, abs=1e-9)


@pytest.mark.parametrize("name", ["a b", "", "Rterm", "r$1", 7])
def test_bad_cell_name_is_refused(name):
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="^cell name"):
        passives.rppd_termination(layout, 50.0, name=name)
    with pytest.raises(LayoutError, match="^cell name"):
        passives.cmim_array(layout, 2, 2, 5.0, name=name)


def test_repeated_name_is_refused():
    layout = devices.new_layout()
    passives.rppd_termination(layout, 50.0)
    with pytest.raises(LayoutError, match="^cell 'rterm_r50' is drawn already"):
        passives.rppd_termination(layout, 50.0)
    passives.cmim_array(layout, 2, 2, 5.0)
    with pytest.raises(LayoutError, match="^cell 'cmim_r2_c2_u5' is drawn already"):
        passives.cmim_array(layout, 2, 2, 5.0)


def test_layout_of_a_coarser_database_unit_is_refused():
    layout = devices.new_layout()
    layout.dbu = 0.01
    with pytest.raises(LayoutError, match="^layout database unit 0.01 um"):
        passives.rppd_termination(layout, 50.0)
    with pytest.raises(LayoutError, match="^layout database unit 0.01 um"):
        passives.cmim_array(layout, 2, 2, 5.0)


def test_numpy_scalars_are_taken_as_numbers():
    plain = passives.cmim_array(devices.new_layout(), 2, 2, 5.0)
    scalars = passives.cmim_array(devices.new_layout(), np.int64(2), np.int64(2), np.float32(5.0))
    assert scalars.schematic == plain.schematic and scalars.spice == plain.spice
    assert passives.resistor_plan(np.int64(50), np.float64(1.5)) == passives.resistor_plan(50.0, 1.5)
    with pytest.raises(LayoutError, match="^series resistance '1.5' ohm is not a number"):
        passives.resistor_plan(50.0, "1.5")
