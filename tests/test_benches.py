import math
import subprocess

import pytest

from runtap import design
from runtap.benches import decks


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
