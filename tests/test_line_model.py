import math
from dataclasses import replace

import numpy as np
import pytest
import skrf
from skrf.media import MLine

from runtap.kit import stack
from runtap.models import line_model

UNCOVERED = line_model.cross_section().uncovered()
WIDTHS = (2e-6, 6.38e-6, 15.58e-6, 40e-6)


def mline(width, frequencies):
    section = UNCOVERED
    return MLine(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), w=width, h=section.height,
                 t=section.thickness, ep_r=section.substrate_permittivity, rho=section.strip_sheet_ohm * section.thickness,
                 tand=0, rough=0, model="hammerstadjensen", disp="kirschningjansen", diel="frequencyinvariant",
                 compatibility_mode="qucs")


@pytest.mark.parametrize("width", WIDTHS)
def test_uncovered_line_against_mline(width):
    frequencies = np.array([105e9, 140e9, 200e9])
    reference = mline(width, frequencies)
    ours = [line_model.dispersed_permittivity(width, UNCOVERED, frequency) for frequency in frequencies]
    assert np.allclose(ours, reference.ep_reff_f, rtol=0.02)
    static = line_model.quasi_static(width, UNCOVERED)
    assert static.impedance == pytest.approx(float(np.real(reference.z0[1])), rel=0.02)


def test_cover_raises_permittivity_and_lowers_impedance():
    covered = line_model.quasi_static(15.58e-6, line_model.cross_section())
    bare = line_model.quasi_static(15.58e-6, UNCOVERED)
    assert covered.permittivity > bare.permittivity + 0.3
    assert covered.impedance < bare.impedance


def test_stack_is_read_from_the_kit():
    section = line_model.cross_section()
    assert section.height == pytest.approx(9.73e-6)
    assert section.thickness == pytest.approx(3.0e-6)
    assert section.substrate_permittivity == pytest.approx(4.1)
    assert len(section.cover) == 1
    assert section.cover[0] == pytest.approx((0.0, 0.4e-6, 6.6))


def test_wide_strip_resistance_by_hand():
    # a second calculation: Wheeler's rule on a wide strip's L = mu0 h / (W + h k(u)) with the
    # fringe term k of the parallel-plate limit, surfaces receding by dn
    section = line_model.cross_section()
    width, height, frequency = 60 * section.height, section.height, 140e9
    model = line_model.line(width, frequency, section)

    def surface(sheet, thickness, sides):
        conductivity = 1 / (sheet * thickness)
        depth = 1 / math.sqrt(math.pi * frequency * line_model.MU0 * conductivity)
        k = (1 + 1j) / depth
        return (k / conductivity / np.tanh(k * thickness / sides)).real

    def inductance(w, h):
        u = w / h
        return line_model.MU0 * h / (w + h * (1.393 + 0.667 * math.log(u + 1.444)))

    step = 1e-4 * height
    strip = (inductance(width - 2 * step, height + step) - inductance(width, height)) / step / line_model.MU0
    ground = (inductance(width, height + step) - inductance(width, height)) / step / line_model.MU0
    hand = (surface(section.strip_sheet_ohm, section.thickness, 2) * strip
            + surface(section.ground_sheet_ohm, section.ground_thickness, 1) * ground)
    assert model.resistance == pytest.approx(hand, rel=0.03)


def test_skin_depth_of_metal1_by_hand():
    # Metal1 is 0.42 um at 0.110 ohm/sq, about 1.45 skin depths at 140 GHz
    conductivity = 1 / (0.110 * 0.42e-6)
    depth = 1 / math.sqrt(math.pi * 140e9 * 4e-7 * math.pi * conductivity)
    assert 0.42e-6 / depth == pytest.approx(1.45, abs=0.02)


def test_dielectric_loss_by_hand():
    section = line_model.cross_section()
    width, frequency = 15.58e-6, 140e9
    model = line_model.line(width, frequency, section)
    lossless = line_model.line(width, frequency, section, tangent=0.0)
    alpha = (model.propagation.real - lossless.propagation.real)
    permittivity = line_model.dispersed_permittivity(width, section, frequency)
    er = section.substrate_permittivity
    hand = (math.pi * frequency / line_model.C0 * er * (permittivity - 1) * section.loss_tangent
            / (math.sqrt(permittivity) * (er - 1)))
    assert alpha == pytest.approx(hand, rel=0.05)


def test_widths_for_50_and_70_ohm():
    fifty, seventy = line_model.width_for(50.0), line_model.width_for(70.7)
    assert 14.0e-6 < fifty < 17.0e-6
    assert 5.0e-6 < seventy < 7.0e-6
    assert abs(line_model.line(fifty, 140e9).impedance) == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("frequency", [105e9, 140e9])
@pytest.mark.parametrize("impedance", [10.0, 125.0])
def test_width_for_reaches_both_ends_of_its_range(impedance, frequency):
    width = line_model.width_for(impedance, frequency)
    assert abs(line_model.line(width, frequency).impedance) == pytest.approx(impedance, rel=1e-6)


@pytest.mark.parametrize("frequency", [105e9, 140e9])
@pytest.mark.parametrize("impedance", [9.0, 126.0])
def test_width_for_refuses_one_ohm_past_its_range(impedance, frequency):
    with pytest.raises(line_model.ModelError, match="outside 10 to 125 ohm"):
        line_model.width_for(impedance, frequency)


def test_width_for_without_a_width_names_impedance_and_frequency():
    # at 0.1 GHz the widest width searched gives 14.1 ohm
    with pytest.raises(line_model.ModelError, match="10 ohm at 0.1 GHz"):
        line_model.width_for(10.0, 0.1e9)


def test_open_end_against_hammerstad():
    # Hammerstad's simpler open-end formula as a second calculation
    section = line_model.cross_section()
    width = 15.58e-6
    u = width / section.height
    permittivity = line_model.dispersed_permittivity(width, section, 140e9)
    simple = 0.412 * section.height * (permittivity + 0.3) * (u + 0.264) / ((permittivity - 0.258) * (u + 0.8))
    assert line_model.open_end(width, 140e9, section) == pytest.approx(simple, rel=0.15)


def test_bend_by_hand():
    # W/h = 1 on er 4.1: C = W (10.35 * 4.1 + 2.5 + 2.6 * 4.1 + 5.64) pF/m, L = 220 h (1 - 1.35 exp(-0.18)) nH/m
    section = line_model.cross_section()
    width = section.height
    corner = line_model.bend(width, section)
    assert corner.capacitance == pytest.approx(width * 61.235e-12, rel=1e-3)
    assert corner.inductance == pytest.approx(section.height * 220e-9 * (1 - 1.35 * 0.835270), rel=1e-3)


def test_tee_is_a_plain_junction_at_low_frequency():
    junction = line_model.tee(15.58e-6, 15.58e-6, 15.58e-6, 1e9)
    assert junction.ratios == pytest.approx((1.0, 1.0), abs=1e-3)
    assert abs(junction.susceptance) * 50 < 1e-3
    scattering = junction.scattering(50.0)
    assert scattering[0, 0] == pytest.approx(-1 / 3, abs=2e-3)
    assert scattering[2, 0] == pytest.approx(2 / 3, abs=2e-3)
    assert np.allclose(scattering, scattering.T)


def test_ladder_fit_follows_the_model_in_the_band():
    ladder = line_model.ladder(15.58e-6)
    for frequency in (90e9, 140e9, 200e9):
        model, fitted = line_model.line(15.58e-6, frequency), ladder.line(frequency)
        assert fitted.resistance == pytest.approx(model.resistance, rel=0.02)
        assert fitted.inductance == pytest.approx(model.inductance, rel=0.002)
        assert fitted.capacitance == pytest.approx(model.capacitance, rel=0.002)
        assert fitted.conductance == pytest.approx(model.conductance, rel=0.06)


def test_resistance_follows_square_root_of_frequency():
    low, high = (line_model.line(15.58e-6, frequency).resistance for frequency in (90e9, 200e9))
    assert 1.25 < high / low < math.sqrt(200 / 90) * 1.05


def test_sections_per_wavelength():
    width, length = 15.58e-6, 1e-3
    wavelength = line_model.guided_wavelength(width, 200e9)
    count = line_model.sections(length, width)
    assert count >= 40 * length / wavelength
    assert count - 1 < 40 * length / wavelength
    text = line_model.subcircuit("piece", width, length)
    assert text.count("\nc") >= count
    with pytest.raises(line_model.ModelError, match="fewer than"):
        line_model.subcircuit("piece", width, length, count=count - 1)


def test_subcircuit_states_no_field_solver():
    assert "no field solver was used" in line_model.subcircuit("piece", 15.58e-6, 100e-6)


@pytest.mark.parametrize("width", [0.0, -1e-6, float("nan"), "15u", 1e-3])
def test_bad_width_fails(width):
    with pytest.raises(line_model.ModelError, match="width"):
        line_model.quasi_static(width, line_model.cross_section())


def test_bad_length_and_frequency_fail():
    with pytest.raises(line_model.ModelError, match="length"):
        line_model.subcircuit("piece", 15.58e-6, 0.0)
    with pytest.raises(line_model.ModelError, match="frequency"):
        line_model.line(15.58e-6, 0.0)


def test_bend_outside_its_range_fails():
    with pytest.raises(line_model.ModelError, match="0.2 to 6"):
        line_model.bend(70 * line_model.cross_section().height)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(stack.KitError):
        line_model.cross_section("nokit")


def test_covered_line_against_the_quasi_static_solve():
    import quasistatic
    solve = quasistatic.converged(15.0, covered=True)
    model = line_model.quasi_static(15e-6, line_model.cross_section())
    assert solve.worst_change < 0.005
    assert model.impedance == pytest.approx(solve.solution.z0_ohm, rel=0.01)
    assert model.permittivity == pytest.approx(solve.solution.eps_eff, rel=0.01)


@pytest.mark.parametrize("frequency", [140.0, 0.0999e9, 300.1e9, math.nan, "140e9", None, True])
def test_frequency_outside_the_band_fails(frequency):
    # 140 taken as Hz gave |Z0| of 173 kOhm
    for call in (lambda: line_model.line(15.58e-6, frequency), lambda: line_model.width_for(50.0, frequency),
                 lambda: line_model.open_end(15.58e-6, frequency),
                 lambda: line_model.dispersed_permittivity(15.58e-6, UNCOVERED, frequency)):
        with pytest.raises(line_model.ModelError, match="^frequency"):
            call()


@pytest.mark.parametrize("frequency", [0.1e9, 300e9, np.float32(140e9)])
def test_frequency_at_the_band_edges_is_taken(frequency):
    assert line_model.line(15.58e-6, frequency).frequency == float(frequency)


@pytest.mark.parametrize("tangent", [-1e-4, 1.01, math.nan, math.inf, "0.005", True])
def test_garbled_loss_tangent_fails(tangent):
    # a tangent of nan dropped the ladder's loss branch and wrote "loss tangent nan" into the deck
    with pytest.raises(line_model.ModelError, match="^loss tangent"):
        line_model.line(15.58e-6, 140e9, tangent=tangent)
    with pytest.raises(line_model.ModelError, match="^loss tangent"):
        line_model.subcircuit("piece", 15.58e-6, 100e-6, tangent=tangent)


def test_loss_tangent_of_the_section_is_checked():
    section = line_model.cross_section()
    with pytest.raises(line_model.ModelError, match="^loss tangent nan"):
        line_model.line(15.58e-6, 140e9, replace(section, loss_tangent=math.nan))


def test_loss_tangent_at_its_limits_is_taken():
    assert line_model.line(15.58e-6, 140e9, tangent=0.0).conductance == 0.0
    lossy = line_model.line(15.58e-6, 140e9, tangent=1.0)
    assert lossy.conductance > line_model.line(15.58e-6, 140e9).conductance


@pytest.mark.parametrize("name", ["a b", "", "Piece", "1piece", "piece$1", None, 5])
def test_bad_subcircuit_name_fails(name):
    # 'a b' wrote .subckt a b a b g
    with pytest.raises(line_model.ModelError, match="^subcircuit name"):
        line_model.subcircuit(name, 15.58e-6, 100e-6)


def test_length_past_the_longest_fails():
    # 100 um given as 100 m built a string of gigabytes
    longest = 10e-3
    assert line_model.subcircuit("piece", 15.58e-6, longest).startswith(".subckt piece a b g")
    for length in (longest * (1 + 1e-9), 100.0):
        with pytest.raises(line_model.ModelError, match="at most 0.01 m"):
            line_model.subcircuit("piece", 15.58e-6, length)
    with pytest.raises(line_model.ModelError, match="length '100u' m is not a number"):
        line_model.subcircuit("piece", 15.58e-6, "100u")


@pytest.mark.parametrize("count", [2.5, "9", True])
def test_garbled_section_count_fails(count):
    with pytest.raises(line_model.ModelError, match="section count"):
        line_model.subcircuit("piece", 15.58e-6, 100e-6, count=count)


@pytest.mark.parametrize("impedance", ["50", None, math.nan])
def test_garbled_impedance_fails(impedance):
    with pytest.raises(line_model.ModelError, match="^impedance"):
        line_model.width_for(impedance)


def test_numpy_scalars_are_taken_as_numbers():
    width = line_model.width_for(np.float64(50.0), np.float64(140e9))
    assert width == line_model.width_for(50.0, 140e9)
    assert line_model.quasi_static(np.float32(15.5e-6), UNCOVERED).impedance == pytest.approx(
        line_model.quasi_static(15.5e-6, UNCOVERED).impedance)
    text = line_model.subcircuit("piece", 15.58e-6, np.float64(100e-6), count=np.int64(9))
    assert text == line_model.subcircuit("piece", 15.58e-6, 100e-6, count=9)


@pytest.mark.parametrize("model, values", [
    (line_model._series_model, [math.log(v) for v in (5.5e3, 3.5e-7, 1.0e4, 7.5e-9)]),
    (line_model._shunt_model, [math.log(v) for v in (1.08e-10, 1.13, 1.03e-12)]),
])
def test_polish_derivatives_match_differences(model, values):
    omega = 2 * math.pi * 140e9
    _, derivatives = model(values, omega)
    for index, derivative in enumerate(derivatives):
        step = 1e-6
        up = model([v + (step if i == index else 0) for i, v in enumerate(values)], omega)[0]
        down = model([v - (step if i == index else 0) for i, v in enumerate(values)], omega)[0]
        assert abs((up - down) / (2 * step) - derivative) <= 1e-6 * abs(derivative)


def _series_targets(width=11.632e-6):
    return [(2 * math.pi * frequency, complex(line_model.line(width, frequency).series))
            for frequency in line_model._band()]


def test_polish_reaches_one_point_from_nearby_starts():
    # each machine's BLAS leaves least_squares at a slightly different point; the polish must not
    elements = line_model.ladder(11.632e-6)
    start = [math.log(v) for v in (elements.resistance, elements.inductance,
                                   elements.skin_resistance, elements.skin_inductance)]
    reached = [line_model.polish(line_model._series_model, _series_targets(), [v + shift for v in start])
               for shift in (0.0, 1e-6, -3e-6)]
    for values in reached[1:]:
        assert values == pytest.approx(reached[0], rel=0, abs=1e-12)
    assert reached[0] == pytest.approx(start, rel=0, abs=1e-12)


def test_polish_that_does_not_settle_is_refused():
    elements = line_model.ladder(11.632e-6)
    start = [math.log(v) + 0.3 for v in (elements.resistance, elements.inductance,
                                         elements.skin_resistance, elements.skin_inductance)]
    with pytest.raises(line_model.ModelError, match="did not settle in 2"):
        line_model.polish(line_model._series_model, _series_targets(), start, steps=2)


def test_polish_refuses_a_start_off_the_numbers():
    with pytest.raises(line_model.ModelError, match="finite"):
        line_model.polish(line_model._series_model, _series_targets(), [math.nan, 0.0, 0.0, 0.0])


def test_singular_normal_equations_are_refused():
    with pytest.raises(line_model.ModelError, match="singular"):
        line_model._solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])
    assert line_model._solve([[2.0, 1.0], [1.0, 3.0]], [3.0, 5.0]) == pytest.approx([0.8, 1.4])
