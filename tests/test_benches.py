import math
import subprocess

import pytest

from runtap import design
from runtap.benches import decks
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
