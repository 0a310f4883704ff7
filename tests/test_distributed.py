import math
import re
import tomllib
from pathlib import Path

import pytest

from runtap.analysis import distributed
from runtap.models import spice

EXAMPLE = tomllib.loads((Path(__file__).parent / "fixtures" / "distributed_amplifier_example.toml").read_text())
PRINTED = EXAMPLE["design"]


@pytest.fixture(scope="module")
def amplifier():
    return distributed.design()


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return distributed.simulate(tmp_path_factory.mktemp("distributed"))


def close_to_printed(value, printed):
    """half a unit in the last printed digit or 0.2 %, since the example carried C~gs as 50.5 fF"""
    decimals = len(repr(float(printed)).split(".")[1].rstrip("0"))
    return abs(value - printed) <= max(0.5 * 10**-decimals, 2e-3 * abs(printed))


def test_transit_frequency_follows_from_the_printed_ratio():
    assert distributed.transit_frequency(c_gs_over_c_s=PRINTED["c_gs_over_c_s"]) == pytest.approx(200e9, rel=1e-6)


@pytest.mark.parametrize("name, scale, key", [
    ("c_gs_over_c_s", 1, "c_gs_over_c_s"),
    ("c_s_over_c_gs", 1, "c_s_over_c_gs"),
    ("c_gs_tilde", 1e15, "c_gs_tilde_ff"),
    ("c_gs", 1e15, "c_gs_ff"),
    ("alpha", 1, "alpha"),
    ("g_m", 1, "g_m_s"),
    ("r_ds", 1, "r_ds_ohm"),
    ("g_m_tilde", 1, "g_m_tilde_s"),
    ("r_ds_tilde", 1, "r_ds_tilde_ohm"),
    ("r_i", 1, "r_i_ohm"),
    ("c_s", 1e15, "c_s_ff"),
    ("r_s", 1, "r_s_ohm"),
])
def test_design_matches_the_example(amplifier, name, scale, key):
    assert close_to_printed(getattr(amplifier, name) * scale, PRINTED[key])


def test_losses_match_the_example(amplifier):
    assert close_to_printed(distributed.gate_attenuation(amplifier, frequency=126e9), PRINTED["a_g"])
    assert close_to_printed(distributed.drain_attenuation(amplifier), PRINTED["a_d"])

    # the example's g~m of 0.063 S puts its printed gain 0.07 dB low
    assert distributed.s21_low_db(amplifier) == pytest.approx(PRINTED["s21_low_db"], abs=0.1)


def test_printed_sections_and_bandwidth_deviate(amplifier):
    sections = distributed.sections_needed(amplifier, f_3db=126e9)
    assert sections == pytest.approx(1.741, abs=5e-4)
    assert not close_to_printed(sections, PRINTED["sections"])
    assert math.ceil(sections) == 2

    # 119 GHz needs 50 fF in place of 50.5 fF
    assert distributed.gate_bandwidth(amplifier, sections=2) / 1e9 == pytest.approx(117.55, abs=0.01)
    assert close_to_printed(distributed.gate_bandwidth(amplifier, sections=2, c_line=50e-15) / 1e9,
                            PRINTED["f_3db_ghz"])


def test_approximate_crossing_is_the_bragg_frequency(amplifier):
    assert distributed.approximate_crossing(amplifier) == pytest.approx(126e9, rel=1e-9)


@pytest.mark.parametrize("givens, match", [
    (dict(f_bragg=0), "f_bragg"),
    (dict(z0=-50), "z0"),
    (dict(f_t=0), "f_t"),
    (dict(f_t=252e9), "below 2 f_bragg"),
])
def test_impossible_design_fails(givens, match):
    with pytest.raises(ValueError, match=match):
        distributed.design(**givens)


def test_impossible_requests_fail(amplifier):
    with pytest.raises(ValueError, match="f_bragg"):
        distributed.transit_frequency(f_bragg=-1)
    with pytest.raises(ValueError, match="c_gs_over_c_s"):
        distributed.transit_frequency(c_gs_over_c_s=0)
    for function in (distributed.gate_bandwidth, distributed.s21_low_db, distributed.s21_lumped_db):
        with pytest.raises(ValueError, match="sections = 0"):
            function(amplifier, sections=0)
    with pytest.raises(ValueError, match="sections = 0"):
        distributed.s21(amplifier, frequency=1e9, sections=0)
    with pytest.raises(ValueError, match="frequency"):
        distributed.s21(amplifier, frequency=0)
    with pytest.raises(ValueError, match="frequency"):
        distributed.sections_needed(amplifier, f_3db=0)
    with pytest.raises(ValueError, match="c_line"):
        distributed.gate_attenuation(amplifier, frequency=1e9, c_line=0)
    with pytest.raises(ValueError, match="no crossing"):
        distributed.conductance_crossing(amplifier, stop=100e9)


def test_deck_givens_are_the_design_defaults(amplifier):
    text = distributed.DECK.read_text()
    givens = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param f_bragg=.*$", text, re.MULTILINE).group()))
    assert float(givens["f_bragg"]) == amplifier.f_bragg
    assert float(givens["z0"]) == amplifier.z0
    assert float(givens["f_t"]) == amplifier.f_t


def test_ngspice_conductances_match_the_exact_model(amplifier, figures):
    y11, y22 = distributed.admittances(amplifier, frequency=126e9)
    assert figures["g11_bragg"] == pytest.approx(y11.real[0], rel=0.02)
    assert figures["g22_bragg"] == pytest.approx(y22.real[0], rel=0.02)
    assert figures["c22_bragg"] == pytest.approx(y22.imag[0] / (2 * math.pi * 126e9), rel=0.02)
    assert figures["f_cross"] == pytest.approx(distributed.conductance_crossing(amplifier), rel=0.005)


def test_ngspice_gain_matches_the_closed_form(amplifier, figures):
    assert figures["s21_low_db"] == pytest.approx(distributed.s21_lumped_db(amplifier), abs=0.2)
    assert figures["f_3db"] == pytest.approx(distributed.bandwidth(amplifier), rel=0.005)


def test_unfound_figure_fails(tmp_path):
    deck = tmp_path / "short_sweep.sp"
    deck.write_text(distributed.DECK.read_text().replace("ac lin 2491 1G 250G", "ac lin 100 1G 100G"))
    with pytest.raises(spice.SpiceError):
        distributed.simulate(tmp_path / "run", deck=deck)


@pytest.mark.parametrize("text, match", [
    ("figure f_cross 1.36E+11\nfigure g11_bragg 0.0083\n", "missing"),
    ("figure f_cross\n", "unparsed"),
    ("figure f_cross 1.36E+11x\n", "not a number"),
    ("figure f_cross nan\n", "nan"),
])
def test_garbled_or_missing_figure_fails(text, match):
    with pytest.raises(spice.SpiceError, match=match):
        spice.parse(text, distributed.FIGURES)


def test_document_holds_the_current_tables(tmp_path):
    document = (Path(__file__).resolve().parents[1] / "doc" / "distributed_amplifier.rst").read_text()
    for table in distributed.tables(tmp_path).split("\n\n"):
        assert table in document
