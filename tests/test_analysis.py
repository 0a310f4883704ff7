import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from runtap.analysis import fir, reference

PRINTED = tomllib.loads((Path(__file__).parent / "fixtures" / "dissertation_chapter4.toml").read_text())


def test_response_peaks_at_f0_and_nulls_the_image():
    assert abs(fir.fir_response(140e9)) == pytest.approx(4)
    assert abs(fir.fir_response(105e9)) < 1e-12
    assert fir.image_null(4, 140e9) == pytest.approx(105e9)
    assert fir.nulls(4, 140e9, 300e9) == pytest.approx([35e9, 70e9, 105e9, 175e9, 210e9, 245e9])
    assert fir.nulls(8, 140e9, 140e9)[-1] == pytest.approx(122.5e9)


def test_response_equals_a_sum_of_delayed_taps():
    frequency = np.array([20e9, 97e9, 123.4e9, 151e9, 280e9])
    for taps in (2, 4, 7):
        delayed = sum(np.exp(-2j * np.pi * frequency / 140e9 * k) for k in range(taps))
        assert np.allclose(fir.fir_response(frequency, taps), delayed, atol=1e-12)


@pytest.mark.parametrize("call, name", [
    (lambda: fir.fir_response(0.0), "frequency"),
    (lambda: fir.fir_response([1e9, -1e9]), "frequency"),
    (lambda: fir.fir_response(1e9, taps=1), "taps"),
    (lambda: fir.fir_response(1e9, taps=2.5), "taps"),
    (lambda: fir.fir_response(1e9, f0=0), "f0"),
    (lambda: fir.image_null(1, 140e9), "taps"),
    (lambda: fir.nulls(4, 140e9, 0), "highest"),
    (lambda: fir.constant_line(105e9, -4), "m"),
    (lambda: fir.constant_line(105e9, 0), "m"),
    (lambda: fir.constant_line(0, 4), "frequency"),
    (lambda: fir.scaled_line(105e9, taps=1), "taps"),
    (lambda: fir.transducer_gain(4, 4, -1), "gmax"),
])
def test_garbled_input_fails(call, name):
    with pytest.raises(fir.AnalysisError, match=name):
        call()


@pytest.mark.parametrize("m", [1, 3, 4, 5, 6, 7])
def test_line_at_the_null_matches_equations_4_3_to_4_6(m):
    solved = fir.constant_line(105e9, m).tap_voltages
    assert np.allclose(solved, fir.constant_line_closed_form(m), atol=1e-9)


@pytest.mark.parametrize("m", [1, 4, 6])
def test_section_impedances_match_fig_4_4(m):
    table = fir.constant_line_impedances(m)
    for point, frequency in (("f0", 140e9), ("null", 105e9)):
        solved = fir.constant_line(frequency, m)
        for section in (1, 2, 3):
            # the figure counts sections from the termination
            index = 3 - section
            expected_in, expected_out = table[(section, point)]
            assert solved.section_in[index] / 50 == pytest.approx(expected_in)
            assert solved.section_out[index] / 50 == pytest.approx(expected_out)


def test_taps_are_equal_at_f0():
    for solved in (fir.constant_line(140e9, 4), fir.scaled_line(140e9, z0=80)):
        assert np.allclose(solved.tap_voltages, 0.5)


def test_scaled_line_keeps_equal_taps_at_the_null():
    solved = fir.scaled_line(105e9, z0=80)
    assert np.allclose(abs(solved.tap_voltages), 0.5)
    steps = np.angle(solved.tap_voltages[1:] / solved.tap_voltages[:-1], deg=True)
    assert np.allclose(steps, 90)
    assert fir.filter_gain(solved, 10) < 1e-20
    assert fir.filter_gain(fir.scaled_line(140e9, z0=80), 10) == pytest.approx(10)


@pytest.mark.parametrize("m", [1, 3, 6])
def test_gain_at_f0_is_equation_4_2(m):
    solved = fir.constant_line(140e9, m)
    assert fir.filter_gain(solved, 10) == pytest.approx(fir.transducer_gain(m, 4, 10))


@pytest.mark.parametrize("row", PRINTED["fig_4_5"], ids=lambda row: f"M={row['m']}")
def test_fig_4_5_gain(row):
    gain, null, attenuation = fir.null_row(row["m"], gmax_db=PRINTED["fig_4_5_gmax_db"])
    assert gain == pytest.approx(row["gain_db"], abs=0.05)
    assert attenuation == pytest.approx(gain - null)


def test_fig_4_5_null_depth_from_the_closed_form():
    # a second calculation of the null depth, from equations (4.3) to (4.6) and (4.2)
    for m in (1, 3, 5, 7):
        closed = fir.constant_line_closed_form(m)
        gain = 4 * (m * 50 / (m + 4)) * 10 * abs(closed.sum()) ** 2 / (4 * m * 50)
        assert fir.null_row(m)[1] == pytest.approx(10 * np.log10(gain), abs=1e-9)
    assert fir.null_row(1)[1] == pytest.approx(-2.3, abs=0.1)


def test_input_match_gives_appendix_b_networks():
    l_in, c_in = fir.input_match(40, 50e-15, 300, 140e9)
    assert (l_in, c_in) == (pytest.approx(134e-12, rel=0.01), pytest.approx(14.3e-15, rel=0.01))
    l_in, c_in = fir.input_match(40, 50e-15, 80, 140e9)
    assert (l_in, c_in) == (pytest.approx(91e-12, rel=0.01), pytest.approx(65e-15, rel=0.02))
    wamp = replace(reference.CONSTANT.wamp, l_in=134e-12, c_in=14.3e-15)
    assert wamp.input_impedance(140e9) == pytest.approx(300, rel=0.01)


def test_output_match_gives_appendix_b_networks():
    l_out, c_out = fir.output_match(500, 15e-15, 50, 140e9)
    assert l_out == pytest.approx(59e-12, rel=0.01)
    # the appendix prints 7.7 fF, 1.6% above the exact match
    assert c_out == pytest.approx(7.58e-15, rel=0.002)


def test_match_limits():
    # a shunt L and series C reach r_b + (1/(omega C_be))^2 / r_b at the least, 52.93 ohm here
    least = 40 + (1 / (2 * np.pi * 140e9 * 50e-15)) ** 2 / 40
    assert least == pytest.approx(52.93, abs=0.01)
    fir.input_match(40, 50e-15, least * 1.001, 140e9)
    with pytest.raises(fir.AnalysisError, match="resistance"):
        fir.input_match(40, 50e-15, least * 0.999, 140e9)
    fir.output_match(500, 15e-15, 499.9, 140e9)
    with pytest.raises(fir.AnalysisError, match="load"):
        fir.output_match(500, 15e-15, 500.1, 140e9)


@pytest.mark.parametrize("call, name", [
    (lambda: fir.input_match(40, 50e-15, 40, 140e9), "resistance"),
    (lambda: fir.input_match(40, 50e-15, -300, 140e9), "resistance"),
    (lambda: fir.output_match(500, 15e-15, 500, 140e9), "load"),
    (lambda: fir.output_match(500, 15e-15, 50, 0), "frequency"),
])
def test_impossible_match_fails(call, name):
    with pytest.raises(fir.AnalysisError, match=name):
        call()


def test_gmax_does_not_depend_on_the_networks_or_the_size():
    wamp = reference.CONSTANT.wamp
    omega = 2 * np.pi * 140e9
    hand = wamp.g_m ** 2 * wamp.r_o / (4 * wamp.r_b * omega ** 2 * wamp.c_be ** 2)
    assert wamp.available_gain(140e9) == pytest.approx(hand)
    assert reference.SCALED.wamp.available_gain(140e9) == pytest.approx(hand)
    doubled = replace(wamp, g_m=2 * wamp.g_m, r_o=wamp.r_o / 2, r_b=wamp.r_b / 2, c_be=2 * wamp.c_be,
                      l_in=wamp.l_in / 2, c_in=2 * wamp.c_in)
    assert doubled.available_gain(140e9) == pytest.approx(hand)


NOISE_FIGURES = ["v_termination", "v_tap", "v_be_termination", "v_rb", "v_be_own", "v_be_other", "out_termination",
                 "out_base", "out_shot", "v_out"]


@pytest.mark.parametrize("case", reference.CASES, ids=lambda case: case.line)
def test_noise_model_reproduces_appendix_b(case):
    printed = PRINTED[case.line]
    hand = case.noise()
    for name in NOISE_FIGURES:
        if name in printed:
            # the appendix rounds to two figures and takes V_n,rb at 300 K
            assert abs(getattr(hand, name)) == pytest.approx(printed[name], rel=0.03), name
    assert hand.correlation == pytest.approx(complex(printed["correlation_real"], printed["correlation_imag"]),
                                             abs=0.002)
    assert hand.noise_figure_db == pytest.approx(printed["noise_figure_db"], abs=0.05)
    assert 10 * np.log10(hand.gmax) == pytest.approx(printed["gmax_db"], abs=0.05)


def test_noise_figure_by_equation_4_21():
    hand = reference.CONSTANT.noise()
    four_kt_z0 = 4 * fir.BOLTZMANN * 290 * 50
    factor = 1 + 4 * (6 + 4) * hand.v_out ** 2 / (4 * hand.gmax * four_kt_z0)
    assert hand.noise_figure_db == pytest.approx(10 * np.log10(factor))


def test_termination_noise_by_hand():
    # (B.1): sqrt(4 k 290 K 50 ohm) M/(2(M + N)) is 0.268 nV/sqrt(Hz)
    assert reference.CONSTANT.noise().v_tap == pytest.approx(0.8949e-9 * 6 / 20, rel=1e-3)
    assert reference.SCALED.noise().v_tap == 0


@pytest.mark.parametrize("change, name", [
    ({"r_b": -40.0}, "r_b"),
    ({"c_be": 0.0}, "c_be"),
    ({"i_c": float("nan")}, "i_c"),
])
def test_garbled_wamp_fails(change, name):
    with pytest.raises(fir.AnalysisError, match=name):
        fir.tap_noise(replace(reference.CONSTANT.wamp, **change))


@pytest.mark.parametrize("change, name", [
    ({"line": "tapered"}, "line"),
    ({"taps": 1}, "taps"),
    ({"m": -6.0}, "m"),
    ({"frequency": 0.0}, "frequency"),
    ({"temperature": 0.0}, "temperature"),
])
def test_garbled_noise_case_fails(change, name):
    with pytest.raises(fir.AnalysisError, match=name):
        fir.tap_noise(reference.CONSTANT.wamp, **change)


def test_null_weights_cancel_the_image_on_the_lossless_line():
    weights = fir.null_weights(4.0)
    assert weights == pytest.approx([4.0, 3.0, 5.05, 3.9375], rel=1e-9)
    assert fir.delay_rejection_db(weights, 4.0) > 200


@pytest.mark.parametrize("delay, rejection", [(0.0025, 40.9), (0.005, 34.8), (0.0125, 26.7)])
def test_delay_error_leaves_the_design_reviews_rejection(delay, rejection):
    # design review, third part: 0.25%, 0.5% and 1.25% of common delay leave 40.9, 34.9 and 26.7 dB
    weights = fir.null_weights(4.0)
    assert fir.delay_rejection_db(weights, 4.0, delay, delay) == pytest.approx(rejection, abs=0.1)


def test_delay_error_by_hand():
    # a second calculation: the taps' phasors at the image with every section longer by a fraction d
    # turn by k 270 d degrees, so the residual is about d times the sum of k w_k V_k in radians
    weights = fir.null_weights(4.0)
    voltages = fir.constant_line(105e9, 4.0).tap_voltages
    delay = 1e-4
    residual = abs(sum(weights[k] * voltages[k] * 1j * k * 1.5 * np.pi * delay for k in range(4)))
    signal = abs(weights @ fir.constant_line(140e9, 4.0).tap_voltages)
    hand = 20 * np.log10(signal / residual)
    assert fir.delay_rejection_db(weights, 4.0, delay, delay) == pytest.approx(hand, abs=0.5)


def test_recentred_weights_null_again_with_the_least_change():
    weights = fir.null_weights(4.0)
    recentred = fir.recentred_weights(weights, 4.0, 0.0125)
    assert fir.delay_rejection_db(recentred, 4.0, 0.0125, 0.0125) > 150
    # the change of the last two taps alone also nulls the image, at a larger relative change
    shifted = fir.constant_line(105e9, 4.0, f0=140e9 / 1.0125).tap_voltages
    residual = weights[:2] @ shifted[:2]
    matrix = np.array([shifted[2:].real, shifted[2:].imag])
    last = np.linalg.solve(matrix, -np.array([residual.real, residual.imag]))
    alone = np.concatenate([weights[:2], last])
    assert np.linalg.norm(recentred / weights - 1) < np.linalg.norm(alone / weights - 1)


def test_gain_falls_either_way_of_a_whole_wavelength():
    weights = fir.null_weights(4.0)
    assert fir.delay_gain_db(weights, 4.0, 0.01) < 0
    assert fir.delay_gain_db(weights, 4.0, -0.01) < 0


@pytest.mark.parametrize("call", [
    lambda: fir.delay_rejection_db([[4, 3], [5, 4]], 4.0),
    lambda: fir.delay_rejection_db([4], 4.0),
    lambda: fir.delay_rejection_db([4, 3, -5, 4], 4.0),
    lambda: fir.delay_rejection_db([4, 3, 5, 4], 4.0, np.nan),
    lambda: fir.delay_rejection_db([4, 3, 5, 4], 4.0, 0.5),
    lambda: fir.delay_rejection_db([4, 3, 5, 4], 4.0, 0.0, -0.5),
    lambda: fir.delayed_voltages(105e9, 4.0, True),
    lambda: fir.null_weights(4.0, leading=(4.0,)),
    lambda: fir.null_weights(4.0, leading=(4.0, 0.0)),
    lambda: fir.recentred_weights([4, 3, 5, 4], -4.0, 0.01),
])
def test_garbled_delay_study_fails(call):
    with pytest.raises(fir.AnalysisError):
        call()


def test_delay_just_under_half_a_section_runs():
    weights = fir.null_weights(4.0)
    assert np.isfinite(fir.delay_rejection_db(weights, 4.0, 0.4999, -0.4999))
