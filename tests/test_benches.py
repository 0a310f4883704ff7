import math
import subprocess

import numpy as np
import pytest

from runtap import design
from runtap.benches import decks, figures
from runtap.cells import chain


def control_block(deck):
    return deck[deck.index(".control"):]


def test_noise_figure_of_a_matched_pad_against_the_closed_form(tmp_path):
    """a matched resistive pad of loss L at 27 C has F = 1 + (L - 1) T / 290 K"""
    series, shunt = 8.549, 141.9
    deck = "\n".join([
        "pad", ".param lead=1", ".param vdd=1.2",
        "vin source 0 dc 0 ac 1", "rsource source rf_in 50", "rload rf_out 0 50 noisy=0",
        f"ra rf_in middle {series}", f"rb middle 0 {shunt}", f"rc middle rf_out {series}",
        ".temp 27", control_block(decks.chain_noise())])
    (tmp_path / "pad.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()
               if line.startswith("nf_")}
    # loss of the pad between 50 ohm ends
    parallel = 1 / (1 / shunt + 1 / (series + 50))
    gain = (parallel / (parallel + series + 50)) * (50 / (series + 50))
    loss = 1 / (4 * gain ** 2)
    expected = 10 * math.log10(1 + (loss - 1) * 300.15 / 290)
    assert printed["nf_db"] == pytest.approx(expected, abs=0.02)
    assert printed["nf_lead_db"] == pytest.approx(printed["nf_bare_db"])


def test_every_generated_deck_has_its_title_first():
    for name, generate in decks.GENERATED.items():
        assert generate().splitlines()[0].startswith(f"{name}: ")
    for tap in range(1, design.WEIGHTING.taps + 1):
        assert decks.wamp_sp(design.WEIGHTING, tap).startswith(f"wamp_sp_tap{tap}: ")


def test_the_driven_tap_is_the_only_port_pair():
    deck = decks.wamp_sp(design.WEIGHTING, 3)
    ports = [line for line in deck.splitlines() if line.startswith("vport")]
    assert ports == [f"vport1 tap3 0 dc 0 ac 1 portnum 1 z0 {design.WEIGHTING.load_ohm(2):.6g}",
                     "vport2 out3 0 dc 0 ac 0 portnum 2 z0 50"]


def phase_network(tap, phase_deg, hertz=105e9):
    """an ideal buffer and a 1 ohm RC section whose transfer from tap to out has that phase at hertz, and
    the transfer's magnitude in dB"""
    if 0 < phase_deg < 90:
        sign, high_pass, shift = 1, True, 90 - phase_deg
    elif -90 < phase_deg < 0:
        sign, high_pass, shift = 1, False, -phase_deg
    elif 90 < phase_deg < 180:
        sign, high_pass, shift = -1, False, 180 - phase_deg
    else:
        sign, high_pass, shift = -1, True, -90 - phase_deg
    farad = math.tan(math.radians(shift)) / (2 * math.pi * hertz)
    if high_pass:
        section = [f"c{tap} buffer{tap} out{tap} {farad:.9g}", f"r{tap} out{tap} 0 1"]
        magnitude = math.sin(math.radians(shift))
    else:
        section = [f"r{tap} buffer{tap} out{tap} 1", f"c{tap} out{tap} 0 {farad:.9g}"]
        magnitude = math.cos(math.radians(shift))
    lines = [f"rfeed{tap} rf_in tap{tap} 1", f"e{tap} buffer{tap} 0 tap{tap} 0 {sign}", *section]
    return lines, 20 * math.log10(magnitude)


def test_weight_phases_near_180_degrees_keep_to_their_centres(tmp_path):
    # taps 2 and 4 lie across 180 degrees from their centres, -170 and 165
    phases = (-140.0, 178.0, -155.0, -176.0)
    lines = ["weights", ".param lead=1", "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
             "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50", "rthrough rf_in rf_out 50"]
    magnitudes = []
    for tap, phase in enumerate(phases, start=1):
        network, magnitude = phase_network(tap, phase)
        lines += network
        magnitudes.append(magnitude)
    deck = decks.chain_mc(centres_deg=(-150, -170, -162, 165))
    (tmp_path / "weights.sp").write_text("\n".join(lines + [control_block(deck)]))
    result = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()
               if line.startswith("weight")}
    assert printed["weight1_deg"] == pytest.approx(-140.0, abs=0.01)
    assert printed["weight2_deg"] == pytest.approx(-182.0, abs=0.01)
    assert printed["weight3_deg"] == pytest.approx(-155.0, abs=0.01)
    assert printed["weight4_deg"] == pytest.approx(184.0, abs=0.01)
    for tap, magnitude in enumerate(magnitudes, start=1):
        assert printed[f"weight{tap}_db"] == pytest.approx(magnitude, abs=0.01)


def test_chain_mc_refuses_centres_that_do_not_match_the_taps():
    with pytest.raises(ValueError, match=r"centres_deg \(-150, 10\)"):
        decks.chain_mc(centres_deg=(-150, 10))


def test_the_rail_variants_scale_the_rail_alone():
    nominal = decks.chain_sp()
    for name, scale in decks.RAILS.items():
        variant = decks.chain_sp(rail=scale)
        assert variant.splitlines()[0].startswith(f"{name}: ")
        assert variant.splitlines()[1:] != nominal.splitlines()[1:]
        rail = [row for row in variant.splitlines() if row.startswith("* 20.000 um x ")]
        assert [float(row.split(" x ")[1].split(" um")[0]) for row in rail] == pytest.approx(
            [chain.RAIL_FEED_UM * scale, chain.RAIL_PITCH_UM * scale])
    with pytest.raises(ValueError, match="rail 2.0"):
        decks.chain_sp(rail=2.0)


def generated_decks():
    yield from ((name, generate()) for name, generate in decks.GENERATED.items())
    taps = range(1, design.WEIGHTING.taps + 1)
    yield from ((f"wamp_sp_tap{tap}", decks.wamp_sp(design.WEIGHTING, tap)) for tap in taps)
    yield from ((name, decks.chain_sp(rail=scale)) for name, scale in decks.RAILS.items())


def test_every_control_block_that_writes_with_wrdata_names_the_vectors_first():
    writers = []
    for name, deck in generated_decks():
        lines = control_block(deck).splitlines()
        if any(line.startswith("wrdata ") for line in lines):
            writers.append(name)
            assert lines[1] == "set wr_vecnames", name
    assert sorted(writers) == sorted(["wamp_area", "chain_sp", "bias_startup", *decks.RAILS,
                                      *[f"wamp_sp_tap{tap}" for tap in range(1, 5)]])


def two_port_abcd(hertz, series_ohm, series_farad, shunt_ohm):
    """S-parameters in 50 ohm of a series R and C from port 1 to port 2 and a shunt R at port 2"""
    series = series_ohm + 1 / (2j * math.pi * hertz * series_farad)
    a, b, c, d = 1 + series / shunt_ohm, series, 1 / shunt_ohm, 1.0
    den = a + b / 50 + c * 50 + d
    return ((a + b / 50 - c * 50 - d) / den, 2 * (a * d - b * c) / den, 2 / den, (-a + b / 50 - c * 50 + d) / den)


def test_the_sp_benches_files_read_back_in_order_with_real_before_imaginary(tmp_path):
    """ngspice runs the sp bench's own control block on a network of known, unequal S11 and S22 with S21 off
    the real axis, and the reader gives them back"""
    lines = ["two-port", ".param lead=1", "vsupply supply 0 1.2", "rsupply supply 0 1k",
             "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
             "rseries rf_in middle 20", "cseries middle rf_out 20f", "rshunt rf_out 0 100",
             control_block(decks.chain_sp())]
    (tmp_path / "sp.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "sp.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    for name in ("s_lead.txt", "s_bare.txt", "s_lead_low.txt", "s_bare_low.txt"):
        frequency, measured = figures.two_port(tmp_path / name)
        expected = two_port_abcd(frequency, 20.0, 20e-15, 100.0)
        for values, wanted in zip(measured, expected, strict=True):
            assert values == pytest.approx(wanted, rel=1e-6, abs=1e-9)
    frequency, (s11, _, s21, s22) = figures.two_port(tmp_path / "s_lead.txt")
    signal = figures.index_at(frequency, figures.SIGNAL_HZ)
    assert abs(s11[signal] - s22[signal]) > 0.1 and abs(s21[signal].imag) > 0.1


def test_the_startup_benches_files_read_back(tmp_path):
    lines = ["startup", ".param lead=1 vdd=1.2", *decks.lead(source="pwl(0 0 1u {vdd})"), "rload vcc 0 100",
             control_block(decks.bias_startup())]
    (tmp_path / "startup.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    for variant in ("lead", "bare"):
        measured = figures.startup_figures(tmp_path / f"startup_{variant}.txt")
        assert measured["icc_final_ma"] == pytest.approx(1200 / (100 + (0.5 if variant == "lead" else 1e-6)), rel=1e-6)
        assert measured["settle_us"] == pytest.approx(0.0, abs=0.01)


def test_chain_mc_refuses_a_centre_that_is_not_a_number():
    for centre in (math.nan, math.inf, "-150", None):
        with pytest.raises(decks.DeckError, match=r"the centre of tap 2 .* is not a number"):
            decks.chain_mc(centres_deg=(-150, centre, -155, -142))
    assert "let centre = -150 * pi / 180" in decks.chain_mc(centres_deg=(-150, -151.0, -155, -142))


def test_chain_sp_refuses_a_rail_scale_that_is_not_a_number():
    for rail in ("1.5", "half", None, True):
        with pytest.raises(decks.DeckError, match=f"rail {rail!r} is not a number"):
            decks.chain_sp(rail=rail)
    assert decks.chain_sp(rail=np.float64(1.5)) == decks.chain_sp(rail=1.5)
