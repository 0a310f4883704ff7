import dataclasses
import math

import pytest

from runtap import design
from runtap.cells import chain, passives, planned, wamp
from runtap.models import line_model


def test_mim_side_inverts_the_kit_capacitance():
    for farads in (20e-15, 150e-15, 1.5e-12):
        side = planned.mim_side_um(farads)
        assert passives.mim_capacitance(side) == pytest.approx(farads, rel=2e-3)


def test_a_stub_held_at_its_widest_keeps_the_reactance():
    for ohms in (12.0, 40.0, 150.0):
        width, length = wamp.stub(ohms, 57.0)
        impedance = min(max(ohms, wamp.STUB_LOWEST_OHM), wamp.STUB_HIGHEST_OHM)
        assert line_model.width_for(impedance) == pytest.approx(width)
        electrical = 2 * math.pi * length / line_model.guided_wavelength(width, 140e9)
        assert impedance * math.tan(electrical) == pytest.approx(ohms * math.tan(math.radians(57.0)), rel=1e-6)


def test_every_unit_is_drawn_apart():
    text = wamp.schematic()
    for tap, units in enumerate(design.WEIGHTING.units, start=1):
        block = text.split(f".subckt wamp{tap} ")[1].split(".ends")[0]
        assert block.count(" npn13G2 Nx=1 ") == units


def test_networks_scale_with_the_units():
    parameters = design.WEIGHTING
    text = wamp.schematic(parameters)

    def side(tap, name):
        block = text.split(f".subckt wamp{tap} ")[1].split(".ends")[0]
        line = next(row for row in block.splitlines() if row.startswith(f"x{name} "))
        return float(line.split("w=")[1].split("u")[0])

    small, large = 1, 3
    ratio = parameters.units[large - 1] / parameters.units[small - 1]
    capacitance = [passives.mim_capacitance(side(tap, "input_mim")) for tap in (small, large)]
    assert capacitance[1] / capacitance[0] == pytest.approx(ratio, rel=0.01)


def test_the_sense_resistor_follows_units_and_fraction_in_both_forms():
    amplifier = dataclasses.replace(design.WEIGHTING, fractions=(1.0, 1.2, 1.0, 0.8), feedback="amplifier")
    resistor = dataclasses.replace(amplifier, feedback="resistor")
    assert wamp.sense_ohm(amplifier, 1) == pytest.approx(amplifier.amplifier_unit_sense_ohm / (amplifier.units[1] * 1.2))
    assert wamp.sense_ohm(resistor, 3) == pytest.approx(resistor.unit_sense_ohm / (resistor.units[3] * 0.8))


def test_only_the_amplifier_form_has_an_error_amplifier():
    for feedback, count in (("amplifier", 1), ("resistor", 0)):
        text = wamp.schematic(dataclasses.replace(design.WEIGHTING, feedback=feedback))
        block = text.split(".subckt wamp2 ")[1].split(".ends")[0]
        assert block.count("xcompensation ") == count
        assert block.count("sg13_lv_pmos") == 2 * count


@pytest.mark.parametrize("change, message", [
    (dict(fractions=(1.0, 1.41, 1.0, 1.0)), "fraction 1.41"),
    (dict(fractions=(1.0, 0.59, 1.0, 1.0)), "fraction 0.59"),
    (dict(fractions=(1.0, 1.0, 1.0)), "3 fractions"),
    (dict(loading=1.99), "loading"),
    (dict(loading=6.01), "loading"),
    (dict(units=(1, 6, 0, 2)), "units = 0"),
    (dict(unit_feed_ohm=11999.0), "under 2 kohm"),
    (dict(feedback="mirror"), "resistor or amplifier"),
])
def test_validate_refuses_a_value_just_past_its_limit(change, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(design.WEIGHTING, **change).validate()


def test_the_transformer_matches_the_loaded_line():
    uniform = dataclasses.replace(design.WEIGHTING, units=(4, 4, 4, 4), loading=4.0)
    assert chain.transformer_ohm(uniform) == pytest.approx(math.sqrt(50 * 50 * 4 / 8))
    # per-tap loads in parallel give the same input impedance
    mixed = dataclasses.replace(design.WEIGHTING, units=(1, 6, 6, 2), loading=4.0)
    assert chain.transformer_ohm(mixed) == pytest.approx(math.sqrt(50 * 50 * 4 / 8))
