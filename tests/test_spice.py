import pytest

from runtap.models import spice

DECK = """spice test
vsource in 0 dc 1
rone in out 1k
rtwo out 0 1k
.control
op
let half = v(out)
echo "figure half $&half"
.endc
.end
"""


def test_parse_reads_figures():
    text = "note: something\nfigure gain 1.5E-10\nfigure phase -3\n"
    assert spice.parse(text, ["gain", "phase"]) == {"gain": 1.5e-10, "phase": -3.0}


@pytest.mark.parametrize("text, message", [
    ("figure gain 1.5\n", "phase"),
    ("", "gain"),
    ("figure gain abc\nfigure phase 1\n", "not a number"),
    ("figure gain nan\nfigure phase 1\n", "nan"),
    ("figure gain inf\nfigure phase 1\n", "inf"),
    ("figure gain 1 2\nfigure phase 1\n", "unparsed"),
    ("figure gain 1\nfigure gain 2\nfigure phase 1\n", "twice"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, ["gain", "phase"])


def test_run_gives_the_printed_figures(tmp_path):
    (tmp_path / "divider.sp").write_text(DECK)
    figures = spice.run(tmp_path / "divider.sp", tmp_path / "run", ["half"])
    assert figures["half"] == pytest.approx(0.5)
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(tmp_path / "absent.sp", tmp_path / "run", [])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "divider.sp").write_text(DECK)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(tmp_path / "divider.sp", tmp_path / "run", ["half"])


def test_deck_error_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(DECK.replace("rtwo out 0 1k", "xtwo out 0 nosuchcell"))
    with pytest.raises(spice.SpiceError, match="exited with"):
        spice.run(tmp_path / "broken.sp", tmp_path / "run", ["half"])


def test_missing_vector_fails(tmp_path):
    (tmp_path / "wrong.sp").write_text(DECK.replace("v(out)", "v(nowhere)"))
    with pytest.raises(spice.SpiceError, match="invalid"):
        spice.run(tmp_path / "wrong.sp", tmp_path / "run", ["half"])


def test_time_out_fails(tmp_path):
    slow = DECK.replace("op\n", "tran 1p 10u\n")
    (tmp_path / "slow.sp").write_text(slow)
    with pytest.raises(spice.SpiceError, match="no answer"):
        spice.run(tmp_path / "slow.sp", tmp_path / "run", ["half"], timeout_s=0.5)


def test_subcircuit_name_is_the_last():
    netlist = ".subckt part a b\n.ends\n.SUBCKT whole a b c\nxpart a b part\n.ends\n"
    assert spice.subcircuit_name(netlist) == "whole"
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        spice.subcircuit_name("r1 a b 50\n")


def test_subcircuit_line_without_a_name_fails():
    with pytest.raises(spice.SpiceError, match="without a name"):
        spice.subcircuit_name(".subckt part a b\n.ends\n.subckt \n.ends\n")


@pytest.mark.parametrize("netlist", [None, b".subckt part a b\n"])
def test_netlist_other_than_text_fails(netlist):
    with pytest.raises(spice.SpiceError, match="^netlist .* is not text"):
        spice.subcircuit_name(netlist)
    with pytest.raises(spice.SpiceError, match="^output .* is not text"):
        spice.parse(netlist, ["gain"])


@pytest.mark.parametrize("timeout_s", [0, -1.0, float("nan"), float("inf"), "300", None])
def test_garbled_timeout_fails(tmp_path, timeout_s):
    (tmp_path / "divider.sp").write_text(DECK)
    with pytest.raises(spice.SpiceError, match="^timeout"):
        spice.run(tmp_path / "divider.sp", tmp_path / "run", ["half"], timeout_s=timeout_s)
    assert not (tmp_path / "run").exists()
