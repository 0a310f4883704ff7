import math

import numpy as np
import pytest

from runtap.kit import stack
from runtap.models import parasitics
from runtap.models.parasitics import Branch, ParasiticError

BARS = {"via stack": (9.73e-6, 4e-6, 4e-6), "lateral run": (5e-6, 1e-6, 0.49e-6),
        "mim drop": (3.59e-6, 13e-6, 13e-6)}
BAD = [0.0, -1.0, math.nan, math.inf, True, "4"]


def filament_mutual(length, distance):
    ratio = distance / length
    return parasitics.MU0 * length / (2 * math.pi) * (np.arcsinh(1 / ratio) - np.sqrt(1 + ratio ** 2) + ratio)


def grid_inductance(length, width, thickness, count):
    """partial self-inductance of a bar as count by count filaments of equal current"""
    across, up = width / count, thickness / count
    x, y = np.meshgrid((np.arange(count) + 0.5) * across, (np.arange(count) + 0.5) * up)
    x, y = x.ravel(), y.ravel()
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    np.fill_diagonal(distance, 0.2235 * (across + up))
    return filament_mutual(length, distance).sum() / distance.size


@pytest.mark.parametrize("bar", BARS.values(), ids=BARS.keys())
def test_the_grid_converges(bar):
    coarse, fine = grid_inductance(*bar, 20), grid_inductance(*bar, 40)
    assert abs(grid_inductance(*bar, 10) - fine) > abs(coarse - fine)
    assert coarse == pytest.approx(fine, rel=5e-3, abs=0)


# the grid at 40 puts the closed form 1.6 % low on the via stack and 0.5 % low on the run
@pytest.mark.parametrize("bar", [
    BARS["via stack"],
    BARS["lateral run"],
    pytest.param(BARS["mim drop"], marks=pytest.mark.xfail(strict=True, reason=(
        "the closed form reads 14 % low (0.215 against 0.251 pH) on a bar shorter than its width, "
        "where two filaments at the mean distance no longer stand for the bar"))),
], ids=BARS.keys())
def test_the_closed_form_matches_the_grid(bar):
    assert parasitics.bar_inductance(*bar) == pytest.approx(grid_inductance(*bar, 40), rel=0.1, abs=0)


def test_the_stack_and_the_run_use_the_closed_form():
    metal1 = stack.conductor("Metal1")
    height_um = stack.conductor("TopMetal2").bottom_um - metal1.bottom_um - metal1.thickness_um
    assert height_um == pytest.approx(9.73)
    stack_henries = parasitics.bar_inductance(height_um * 1e-6, 4e-6, 4e-6)
    run_henries = parasitics.bar_inductance(*BARS["lateral run"])
    assert parasitics.via_stack(4.0).henries == pytest.approx(stack_henries, rel=1e-9, abs=0)
    assert parasitics.run(5.0, 1.0, "Metal2").henries == pytest.approx(run_henries, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, rules", [("Via1", ("Vn_a", "Vn_b1", "Vn_c1")), ("TopVia2", ("TV2_a", "TV2_b", "TV2_c"))])
def test_via_count_steps_at_the_rules(name, rules):
    size, space, enclosure = (stack.rule(rule) for rule in rules)
    with pytest.raises(ParasiticError, match="holds no"):
        parasitics.via_count(name, size + 2 * enclosure - 0.005)
    assert parasitics.via_count(name, size + 2 * enclosure) == 1
    for across in (1, 2, 3):
        edge = (across + 1) * size + across * space + 2 * enclosure
        assert parasitics.via_count(name, edge - 0.005) == across ** 2
        assert parasitics.via_count(name, edge) == (across + 1) ** 2


@pytest.mark.parametrize("value", BAD)
def test_bar_inductance_refuses_a_bad_length(value):
    for bar in ((value, 1e-6, 1e-6), (1e-6, value, 1e-6), (1e-6, 1e-6, value)):
        with pytest.raises(ParasiticError):
            parasitics.bar_inductance(*bar)


@pytest.mark.parametrize("value", BAD)
def test_via_stack_and_mim_lead_refuse_a_bad_side(value):
    with pytest.raises(ParasiticError):
        parasitics.via_stack(value)
    with pytest.raises(ParasiticError):
        parasitics.mim_lead(value, 4.0)
    with pytest.raises(ParasiticError):
        parasitics.mim_lead(13.0, value)


@pytest.mark.parametrize("value", BAD[:4] + [
    True,
    "4",
])
def test_run_refuses_a_bad_length(value):
    with pytest.raises(ParasiticError):
        parasitics.run(value, 1.0, "Metal2")
    with pytest.raises(ParasiticError):
        parasitics.run(5.0, value, "Metal2")


def test_a_length_past_a_millimetre_is_refused():
    assert parasitics.bar_inductance(1e-3, 1e-6, 1e-6) > 0
    with pytest.raises(ParasiticError, match="at most"):
        parasitics.bar_inductance(1.001e-3, 1e-6, 1e-6)
    with pytest.raises(ParasiticError, match="at most"):
        parasitics.run(1001.0, 1.0, "Metal2")
    with pytest.raises(ParasiticError, match="at most"):
        parasitics.via_stack(1001.0)


def test_unknown_layers_and_upside_down_stacks_are_refused():
    with pytest.raises(ParasiticError, match="Via9"):
        parasitics.via_count("Via9", 4.0)
    for lower, upper in (("TopMetal2", "Metal1"), ("Metal3", "Metal3"), ("Metal0", "Metal2")):
        with pytest.raises(ParasiticError, match="no stack"):
            parasitics.via_stack(4.0, lower, upper)
    # run leaves an unknown metal to the kit lookup, which raises KitError
    with pytest.raises(stack.KitError, match="Metal9"):
        parasitics.run(5.0, 1.0, "Metal9")


def test_resonance_of_a_branch():
    assert parasitics.resonance_hz(1e-12, Branch(0.5, 10e-12)) == pytest.approx(50.329212e9, rel=1e-6)


def test_a_length_under_one_grid_step_is_refused():
    step = parasitics.GRID_M
    assert step == pytest.approx(5e-9)
    assert parasitics.bar_inductance(step, step, step) > 0
    for bar in ((0.99 * step, 1e-6, 1e-6), (1e-6, 0.99 * step, 1e-6), (1e-6, 1e-6, 0.99 * step)):
        with pytest.raises(ParasiticError, match="at least one grid step"):
            parasitics.bar_inductance(*bar)
    assert parasitics.run(0.005, 0.005, "Metal2").henries > 0
    with pytest.raises(ParasiticError, match="at least one grid step"):
        parasitics.run(0.00499, 1.0, "Metal2")
    with pytest.raises(ParasiticError, match="at least one grid step"):
        parasitics.run(5.0, 0.00499, "Metal2")


def test_a_mim_side_under_the_kit_is_refused():
    least = stack.rule("Mim_a")
    assert least == pytest.approx(1.14)
    assert parasitics.mim_lead(least, 4.0).henries > 0
    with pytest.raises(ParasiticError, match="^MIM side 1.135 um is under the kit's least of 1.14 um"):
        parasitics.mim_lead(least - 0.005, 4.0)


@pytest.mark.parametrize("farads", [math.nan, -1e-12, 0.0, math.inf, "1p", None, True])
def test_resonance_refuses_a_capacitance_that_is_not_positive(farads):
    with pytest.raises(ParasiticError, match="^capacitance"):
        parasitics.resonance_hz(farads, Branch(0.5, 10e-12))


@pytest.mark.parametrize("branch", [Branch(0.5, 0.0), Branch(0.5, -1e-12), Branch(0.5, math.nan), 10e-12])
def test_resonance_refuses_a_lead_without_inductance(branch):
    with pytest.raises(ParasiticError, match="inductance|Branch"):
        parasitics.resonance_hz(1e-12, branch)
