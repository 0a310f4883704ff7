from pathlib import Path

import pytest

from runtap.analysis import fir, reference
from runtap.models import spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "reference"
PRINTED = ROOT / "tests" / "fixtures" / "dissertation_chapter4.toml"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return {case.line: reference.simulate(case, DECKS, folder) for case in reference.CASES}


def test_committed_decks_are_current():
    for case in reference.CASES:
        assert (DECKS / f"{case.name}.sp").read_text() == reference.deck(case)


def test_committed_tables_are_current(tmp_path):
    committed = (ROOT / "doc" / "hand_analysis_tables.rst").read_text()
    assert reference.report(PRINTED, DECKS, tmp_path) == committed


@pytest.mark.parametrize("case", reference.CASES, ids=lambda case: case.line)
def test_output_noise_agrees_with_ngspice(case, simulated):
    assert reference.agrees(case.noise().v_out, simulated[case.line]["v_out"])


def test_termination_noise_at_every_tap_agrees_with_ngspice(simulated):
    values = simulated["constant"]["v_tap"]
    assert len(values) == 4
    assert reference.agrees(reference.CONSTANT.noise().v_tap, values)


@pytest.mark.parametrize("case", reference.CASES, ids=lambda case: case.line)
def test_every_noise_figure_agrees_with_ngspice(case, simulated):
    hand, figures = case.noise(), simulated[case.line]
    assert reference.agrees(abs(hand.v_be_own), figures["v_be_own"], 0.01)
    assert reference.agrees(abs(hand.v_be_other), figures["v_be_other"], 0.01)
    assert reference.agrees(hand.out_base, figures["out_base"], 0.01)
    assert reference.agrees(hand.out_shot, figures["out_shot"], 0.01)
    assert figures["correlation"] == pytest.approx(hand.correlation, abs=0.01)
    assert figures["noise_figure_db"] == pytest.approx(hand.noise_figure_db, abs=0.05)
    if case.line == "constant":
        assert reference.agrees(hand.v_be_termination, figures["v_be_termination"], 0.01)
        assert reference.agrees(hand.out_termination, figures["out_termination"], 0.01)


@pytest.mark.parametrize("values", [[1.0, 1.101], [1.101, 1.0], [0.899, 1.0], [1.0, 0.899]])
def test_just_past_the_bound_fails_in_either_order(values):
    assert not reference.agrees(1.0, values)
    assert reference.largest_difference(1.0, values)[1] in (1.101, 0.899)


@pytest.mark.parametrize("values", [[1.0, 1.099], [1.099, 1.0], [0.901, 1.0], [1.0, 0.901]])
def test_just_inside_the_bound_passes_in_either_order(values):
    assert reference.agrees(1.0, values)


def test_largest_difference_picks_the_worst_in_either_order():
    assert reference.largest_difference(2.0, [2.1, 1.7]) == (pytest.approx(0.15), 1.7)
    assert reference.largest_difference(2.0, [1.7, 2.1]) == (pytest.approx(0.15), 1.7)
    assert reference.largest_difference(2.0, [2.5, 1.7]) == (pytest.approx(0.25), 2.5)
    assert reference.largest_difference(2.0, [1.7, 2.5]) == (pytest.approx(0.25), 2.5)


@pytest.mark.parametrize("hand, values", [(1.0, []), (0.0, [1.0]), (float("nan"), [1.0])])
def test_no_reference_fails(hand, values):
    with pytest.raises(fir.AnalysisError):
        reference.largest_difference(hand, values)


def test_a_factor_of_two_is_caught(tmp_path):
    # shot noise resistor halved, so the dominant source doubles in power
    text = reference.deck(reference.CONSTANT)
    line = next(line for line in text.splitlines() if line.startswith("rshot"))
    value = float(line.split()[-1])
    (tmp_path / "noise_constant.sp").write_text(text.replace(line, f"rshot shot 0 {value / 2:.6g}"))
    figures = reference.simulate(reference.CONSTANT, tmp_path, tmp_path / "runs")
    assert not reference.agrees(reference.CONSTANT.noise().v_out, figures["v_out"])


def test_swapped_output_network_is_caught(tmp_path):
    # L_out in series and C_out in shunt, the two elements' places swapped
    text = reference.deck(reference.CONSTANT)
    text = text.replace("lout c 0", "lout c out").replace("cout c out", "cout c 0")
    (tmp_path / "noise_constant.sp").write_text(text)
    figures = reference.simulate(reference.CONSTANT, tmp_path, tmp_path / "runs")
    assert not reference.agrees(reference.CONSTANT.noise().v_out, figures["v_out"])


def test_a_termination_of_twice_z0_is_caught(tmp_path):
    text = reference.deck(reference.CONSTANT).replace("rterm tap4 0 50", "rterm tap4 0 100")
    (tmp_path / "noise_constant.sp").write_text(text)
    figures = reference.simulate(reference.CONSTANT, tmp_path, tmp_path / "runs")
    assert not reference.agrees(reference.CONSTANT.noise().v_tap, figures["v_tap"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        reference.simulate(reference.CONSTANT, tmp_path, tmp_path / "runs")


def test_deck_without_a_figure_fails(tmp_path):
    text = reference.deck(reference.SCALED).replace('echo "figure out_shot $&figure"\n', "")
    (tmp_path / "noise_scaled.sp").write_text(text)
    with pytest.raises(spice.SpiceError, match="out_shot"):
        reference.simulate(reference.SCALED, tmp_path, tmp_path / "runs")


def test_noise_under_the_source_share_fails(tmp_path):
    text = reference.deck(reference.SCALED).replace("let figure = onoise_spectrum", "let figure = onoise_rsource / 2")
    (tmp_path / "noise_scaled.sp").write_text(text)
    with pytest.raises(spice.SpiceError, match="source"):
        reference.simulate(reference.SCALED, tmp_path, tmp_path / "runs")


@pytest.mark.parametrize("text, message", [
    ("fig_4_5_gmax_db = 10\n[constant]\n[scaled]\n", "fig_4_5"),
    ("[[fig_4_5]]\nm = 1\n[constant]\n", "scaled"),
    ("fig_4_5 = [\n", "dissertation"),
])
def test_garbled_printed_figures_fail(tmp_path, text, message):
    path = tmp_path / "dissertation.toml"
    path.write_text(text)
    with pytest.raises(fir.AnalysisError, match=message):
        reference.load_printed(path)


def test_missing_printed_figures_fail(tmp_path):
    with pytest.raises(fir.AnalysisError, match="not found"):
        reference.load_printed(tmp_path / "absent.toml")


def test_combiner_needs_a_power_of_two():
    with pytest.raises(fir.AnalysisError, match="power of two"):
        reference.deck(reference.Case("three", "constant", reference.CONSTANT.wamp, 30.0, (50.0, 50.0), taps=3))


def test_sections_must_join_every_tap():
    with pytest.raises(fir.AnalysisError, match="3 sections for 4 taps"):
        reference.deck(reference.Case("short", "constant", reference.CONSTANT.wamp, 30.0, (50.0, 50.0)))


@pytest.mark.parametrize("case", reference.CASES, ids=lambda case: case.line)
def test_printed_source_is_the_model_source(case):
    assert case.noise().source_resistance == pytest.approx(case.source_resistance)
