import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
import sweeps

from runtap import design
from runtap.analysis import fir
from runtap.benches import delay_budget
from runtap.models import line_model

WIDTH = 15.58e-6
Effect = delay_budget.Effect


def test_effect_just_past_its_limit_is_over():
    under = Effect("under", 0.000999, -0.000999, False)
    past = Effect("past", 0.0001, -0.001001, False)
    verdict = delay_budget.verdict([under, past])
    assert verdict.over == (past,)
    assert not verdict.holds
    assert delay_budget.verdict([under]).holds


def test_sum_just_past_its_limit_fails():
    three = [Effect(f"e{index}", 0.00099, 0.0, False) for index in range(3)]
    assert delay_budget.verdict(three).holds
    assert not delay_budget.verdict(three + [Effect("e3", 0.0, 0.00004, False)]).holds


def test_modelled_effects_do_not_count():
    verdict = delay_budget.verdict([Effect("bends", -0.03, -0.03, True), Effect("line", 0.0005, 0.0005, False)])
    assert verdict.total == pytest.approx(0.0005)
    assert verdict.holds


@pytest.mark.parametrize("order", [1, -1])
def test_largest_unmodelled_effect_is_named_in_either_order(order):
    effects = [Effect("small", 0.0002, -0.0001, False), Effect("large", 0.0001, -0.0007, False),
               Effect("modelled", 0.01, 0.01, True)][::order]
    assert delay_budget.verdict(effects).largest.name == "large"


@pytest.mark.parametrize("effects", [[], [Effect("bends", 0.01, 0.01, True)]])
def test_empty_budget_fails(effects):
    with pytest.raises(delay_budget.BudgetError):
        delay_budget.verdict(effects)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1", None, True])
def test_garbled_effect_fails(value):
    with pytest.raises(delay_budget.BudgetError):
        Effect("garbled", value, 0.0, False)


def test_bend_by_hand():
    # a second calculation: an L-C-L tee in its line's impedance shifts the phase by about
    # w L / Z0 + w C Z0 / 2, against w W sqrt(eps_eff) / c for the centreline through the corner
    frequency = 140e9
    corner = line_model.bend(WIDTH)
    line = line_model.line(WIDTH, frequency)
    impedance = abs(line.impedance)
    omega = 2 * math.pi * frequency
    bend = omega * corner.inductance / impedance + omega * corner.capacitance * impedance / 2
    straight = line.propagation.imag * WIDTH
    hand = (bend - straight) / (line.propagation.imag * delay_budget.section_length(WIDTH))
    assert delay_budget.bends(WIDTH, 1, frequency) == pytest.approx(hand, rel=0.02)
    assert delay_budget.bends(WIDTH, 4, frequency) == pytest.approx(4 * hand, rel=0.02)
    assert delay_budget.bends(WIDTH, 0, frequency) == 0


@pytest.mark.parametrize("count", [-1, 2.0, True, None])
def test_garbled_bend_count_fails(count):
    with pytest.raises(delay_budget.BudgetError):
        delay_budget.bends(WIDTH, count, 140e9)


def test_second_bend_model_by_hand_and_its_range():
    section = line_model.cross_section()
    u = WIDTH / section.height
    corner = delay_budget.gupta_bend(WIDTH)
    assert corner.inductance == pytest.approx(100 * section.height * (4 * math.sqrt(u) - 4.21) * 1e-9)
    assert corner.capacitance == pytest.approx(WIDTH * ((9.5 * 4.1 + 1.25) * u + 5.2 * 4.1 + 7.0) * 1e-12)
    with pytest.raises(delay_budget.BudgetError, match="0.5 to 2.0"):
        delay_budget.gupta_bend(2e-6)


def test_junctions_by_hand():
    # the drawn line stops at the side arm's edge and the model adds the tee's lengths from there, as the
    # Wilkinson's arms take them, so each end is short of the centre by the shift 0.5 W_side - length;
    # the turns ratios and the small susceptance add under a tenth of a percent of the section
    frequency = 140e9
    junction = line_model.tee(WIDTH, WIDTH, WIDTH, frequency)
    shifts = WIDTH - junction.lengths[0] - junction.lengths[1]
    hand = -shifts / delay_budget.section_length(WIDTH)
    assert delay_budget.junctions(WIDTH, WIDTH, frequency) == pytest.approx(hand, abs=1e-3)
    assert 0 < shifts < WIDTH / 2


def test_junction_lengths_run_from_the_edge_as_in_the_wilkinson():
    # the divider's first arm piece takes the tee's length less half the feed, from the junction's centre
    from runtap.cells import wilkinson
    plan = wilkinson.wilkinson_plan(50.0, 140e9)
    junction = line_model.tee(plan.arm_width * 1e-6, plan.arm_width * 1e-6, plan.width * 1e-6, 140e9)
    drawn = plan.traces()[1].straights()[0]
    assert wilkinson.arm_pieces(plan.traces()[1], plan.width, junction)[0] == pytest.approx(
        drawn - plan.width / 2 + junction.lengths[0] * 1e6)


def test_dispersion_by_hand():
    length, error = delay_budget.dispersion(WIDTH)
    image = line_model.line(WIDTH, 105e9).permittivity
    signal = line_model.line(WIDTH, 140e9).permittivity
    assert error == pytest.approx(math.sqrt(signal / image) - 1, rel=1e-6)
    assert length == pytest.approx(0.75 * line_model.guided_wavelength(WIDTH, 105e9))


def test_section_phase_of_a_matched_line_by_hand():
    # with taps too light to load it, each section of a matched line turns by its own 270 degrees
    phases = delay_budget.section_phases([1e9] * 4, 1e6, 105e9)
    assert np.allclose(np.exp(1j * phases), np.exp(1.5j * math.pi), atol=1e-6)


def cascade_phases(loads, m, frequency):
    """tap voltages by a cascade of ABCD matrices from the termination back to the source"""
    theta = 1.5 * math.pi * frequency / 105e9
    line = np.array([[math.cos(theta), 50j * math.sin(theta)], [1j * math.sin(theta) / 50, math.cos(theta)]])
    state = np.array([1.0 + 0j, 1 / 50 + 1 / loads[-1]])
    voltages = [state[0]]
    for load in loads[-2::-1]:
        state = line @ state
        state[1] += state[0] / load
        voltages.append(state[0])
    voltages = np.array(voltages[::-1])
    return -np.angle(voltages[1:] / voltages[:-1])


def test_loaded_change_by_a_second_calculation():
    # a shunt susceptance of 0.1 mS at every tap, on a line of 200 ohm taps
    nominal = np.full(4, 200.0 + 0j)
    loaded = 1 / (1 / nominal + 1e-4j)
    change = delay_budget.loaded_changes(loaded, nominal, 4.0, 105e9)
    turned = cascade_phases(loaded, 4.0, 105e9) - cascade_phases(nominal, 4.0, 105e9)
    assert change == pytest.approx(np.angle(np.exp(1j * turned)) / (1.5 * math.pi), rel=1e-6)
    assert np.all(change > 0)
    assert np.allclose(delay_budget.loaded_changes(loaded, nominal, 4.0, 140e9), 0, atol=1e-9)


def corner_loads(shift):
    nominal = np.array([750, 125, 125, 375], dtype=complex)
    return {frequency: 1 / (1 / nominal + 1j * shift) for frequency in delay_budget.FREQUENCIES}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_changes_take_the_largest_in_either_order(order):
    names = ["slow", "fast"][::order]
    shifts = [1e-4, -3e-4][::order]
    loads = {"typical": corner_loads(0.0), **{name: corner_loads(shift) for name, shift in zip(names, shifts)}}
    worst = delay_budget.corner_changes(loads, 4.0)
    alone = delay_budget.corner_changes({"typical": corner_loads(0.0), "fast": corner_loads(-3e-4)}, 4.0)
    assert worst[105e9] == pytest.approx(alone[105e9])
    assert worst[105e9] != 0


def test_corner_changes_need_the_nominal_and_another_corner():
    with pytest.raises(delay_budget.BudgetError, match="no typical"):
        delay_budget.corner_changes({"slow": corner_loads(0.0)}, 4.0)
    with pytest.raises(delay_budget.BudgetError, match="no corner"):
        delay_budget.corner_changes({"typical": corner_loads(0.0)}, 4.0)


def test_tap_load_deck_drives_one_tap_and_loads_the_rest():
    parameters = dataclasses.replace(design.WEIGHTING, units=(1, 6, 6, 2), loading=4.0)
    deck = delay_budget.tap_load_deck(parameters, "typical", 2)
    assert "vport1 tap2 0 dc 0 ac 1 portnum 1 z0 125" in deck
    assert "vport2 out2 0 dc 0 ac 0 portnum 2 z0 50" in deck
    assert "rtap1 tap1 0 750" in deck and "rtap4 tap4 0 375" in deck
    assert deck.count("portnum") == 2


def test_weights_of_the_budget_are_the_lossless_null():
    assert fir.null_weights(4.0) == pytest.approx([4, 3, 5.05, 3.9375])


def test_tap_load_deck_reads_exactly_105_and_140_ghz():
    deck = delay_budget.tap_load_deck(design.WEIGHTING, "typical", 1)
    assert sweeps.swept_points(deck, "s_1_1") == pytest.approx([105e9] * 2 + [140e9] * 2, rel=1e-12, abs=0)


def reflections(monkeypatch, dead_tap, image, signal=0.2 + 0.1j):
    """tap_loads with every run answered at once: dead_tap gives the reflections, every other tap 0.2 + 0.1j"""
    monkeypatch.setattr(delay_budget, "tap_load_deck", lambda parameters, corner, tap: f"* tap {tap}\n")
    monkeypatch.setattr(delay_budget.spice, "kit_init", lambda folder: None)

    def run(deck, folder, names):
        value = (image, signal) if Path(deck).read_text() == f"* tap {dead_tap}\n" else (0.2 + 0.1j, 0.2 + 0.1j)
        return {"image_real": value[0].real, "image_imaginary": value[0].imag,
                "signal_real": value[1].real, "signal_imaginary": value[1].imag}

    monkeypatch.setattr(delay_budget.spice, "run", run)


@pytest.mark.parametrize("image, signal", [(1 + 0j, 0.2 + 0.1j), (0.2 + 0.1j, 1 + 0j), (1 - 0.5e-9, 0.2 + 0.1j),
                                           (complex(1, 0.5e-9), 0.2 + 0.1j)])
def test_tap_loads_refuse_a_dead_tap(tmp_path, monkeypatch, image, signal):
    reflections(monkeypatch, 3, image, signal)
    with pytest.raises(delay_budget.BudgetError, match="^tap 3 at typical: S11 of 1 gives no load"):
        delay_budget.tap_loads(design.WEIGHTING, "typical", tmp_path, workers=1)


def test_tap_loads_take_a_reflection_just_short_of_1(tmp_path, monkeypatch):
    reflections(monkeypatch, 3, 1 - 2e-9)
    loads = delay_budget.tap_loads(design.WEIGHTING, "typical", tmp_path, workers=1)
    reference = design.WEIGHTING.load_ohm(2)
    assert loads[105e9][2].real == pytest.approx(reference * 2 / 2e-9, rel=1e-6)
    assert loads[140e9][0] == pytest.approx(design.WEIGHTING.load_ohm(0) * (1.2 + 0.1j) / (0.8 - 0.1j))
