import pytest

from runtap.benches import line_proofs
from runtap.models import line_model, spice

BOUNDS = line_proofs.BOUNDS


@pytest.fixture(scope="module")
def differences(tmp_path_factory):
    return line_proofs.run(tmp_path_factory.mktemp("line_proofs"))


def test_every_comparison_within_its_bounds(differences):
    assert {d.kind for d in differences} == {"ltra", "ladder", "meander"}
    assert len(differences) == 9
    for difference in differences:
        assert difference.passed, difference


def test_ltra_agrees_to_printed_precision(differences):
    for difference in differences:
        if difference.kind == "ltra":
            assert difference.largest < 1e-5


def test_committed_table_is_current(differences):
    from pathlib import Path
    committed = Path(__file__).parent.parent / "doc" / "line_proofs_table.rst"
    assert committed.read_text() == line_proofs.table(differences) + "\n"


def test_factor_of_two_in_r_l_or_c_breaks_the_ltra_bound():
    case = line_proofs.ltra_cases(15.58)[1]
    frequency, abcd = next(iter(case.abcd.items()))
    model = line_model.line(15.58e-6, frequency, tangent=0.0)
    for field in ("resistance", "inductance", "capacitance"):
        values = {name: getattr(model, name) for name in ("frequency", "resistance", "inductance", "conductance",
                                                          "capacitance")}
        values[field] *= 2
        wrong = line_model.Line(**values).abcd(1e-3)
        good, bad = line_model.scattering(abcd), line_model.scattering(wrong)
        assert max(abs(good[key] - bad[key]) for key in good) > 10 * BOUNDS["ltra"][0]


def _figures(case, values):
    figures = {}
    for frequency in case.abcd:
        for parameter in line_proofs.PARAMETERS:
            key = f"{case.name}_{frequency / 1e9:g}_{parameter}"
            value = values[parameter]
            figures[key + "_re"], figures[key + "_im"] = value.real, value.imag
    return figures


def _model(case):
    return line_model.scattering(next(iter(case.abcd.values())))


def test_just_past_each_bound_fails():
    case = line_proofs.ltra_cases(15.58)[0]
    magnitude, phase = BOUNDS["ltra"]
    model = _model(case)
    inside = dict(model, s11=model["s11"] + 0.99 * magnitude)
    outside = dict(model, s11=model["s11"] + 1.01 * magnitude)
    assert line_proofs.compare([case], _figures(case, inside))[0].passed
    assert not line_proofs.compare([case], _figures(case, outside))[0].passed
    import cmath
    import math
    turned = dict(model, s21=model["s21"] * cmath.exp(1j * math.radians(1.01 * phase)))
    difference = line_proofs.compare([case], _figures(case, turned))[0]
    assert difference.phase == pytest.approx(1.01 * phase, rel=1e-6)
    assert not difference.passed


def test_largest_is_taken_over_parameters_in_either_order():
    case = line_proofs.ltra_cases(15.58)[0]
    model = _model(case)
    first = dict(model, s11=model["s11"] + 0.02, s22=model["s22"] + 0.01)
    second = dict(model, s11=model["s11"] + 0.01, s22=model["s22"] + 0.02)
    for values in (first, second):
        assert line_proofs.compare([case], _figures(case, values))[0].largest == pytest.approx(0.02, rel=1e-6)


def test_missing_figure_fails():
    case = line_proofs.ltra_cases(15.58)[0]
    figures = _figures(case, _model(case))
    figures.pop(next(iter(figures)))
    with pytest.raises(line_proofs.ProofError, match="missing"):
        line_proofs.compare([case], figures)


def test_garbled_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse("figure ltra105_105_s11_re 0.1x\n", ["ltra105_105_s11_re"])


def test_deck_names_every_figure():
    cases = line_proofs.ltra_cases(15.58)
    text = line_proofs.deck(cases)
    for name in line_proofs.figure_names(cases):
        assert f"figure {name} " in text
