from dataclasses import replace

import pytest

from runtap.cells import out_amp, shared


def cell_rows(text):
    rows = text.splitlines()
    start = rows.index(".subckt out_amp " + " ".join(out_amp.PORTS))
    return rows[start + 1:rows.index(".ends", start)]


def test_header_and_ports():
    text = out_amp.schematic()
    rows = text.splitlines()
    assert rows[0] == "* out_amp"
    assert rows[1] == shared.NOTICE
    assert out_amp.PORTS == ("in", "out", "vcc", "bias1", "bias2", "gnd")
    assert [row for row in rows if row.startswith(".subckt ")][-1] == ".subckt out_amp in out vcc bias1 bias2 gnd"


def test_one_instance_per_unit():
    parameters = out_amp.DEFAULT
    rows = cell_rows(out_amp.schematic())
    for stage, units in enumerate(parameters.units, start=1):
        stage_rows = [row for row in rows if row.startswith(f"xq{stage}_") and " npn13G2 " in row]
        assert len(stage_rows) == units
        assert all(row.endswith(" npn13G2 Nx=1 le=0.9u we=0.07u") for row in stage_rows)
        assert len([row for row in rows if row.startswith(f"xqreference{stage}_")]) == parameters.reference_units


def test_kit_devices_and_own_lines_only():
    text = out_amp.schematic()
    defined = {row.split()[1] for row in text.splitlines() if row.startswith(".subckt ")}
    kit = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    for row in cell_rows(text):
        if row.startswith("*"):
            continue
        # the planned leads of stacks, emitters and bypasses are the only lumped elements
        if row[0] in "rl":
            assert row.split()[0].endswith(("_lead", "_collector", "_base", "_emitter")), row
            continue
        assert row.startswith("x"), row
        model = [word for word in row.split() if "=" not in word][-1]
        assert model in kit | defined, row
    for name in defined - {"out_amp"}:
        body = text.split(f".subckt {name} a b g")[1].split(".ends")[0]
        assert all(row[0] in "*rlc" for row in body.strip().splitlines()), name


def bypassed(node, rows):
    """a cap_cmim from the node to gnd, directly or through its series lead"""
    ends = {node}
    for kind in "rl":
        ends |= {row.split()[2] for row in rows if row[0] == kind and row.split()[1] in ends}
    return any(row.split()[1] in ends and row.split()[2] == "gnd" and "cap_cmim" in row for row in rows)


def test_stubs_to_vcc_end_on_a_bypass():
    rows = cell_rows(out_amp.schematic())
    for row in rows:
        if row.startswith("xlcollector"):
            end = row.split()[2]
            assert end == "vcc" or bypassed(end, rows)
    assert bypassed("vcc", rows)
    assert not bypassed("in", rows)


def test_stage_and_reference_feeds_scale_with_units():
    parameters = out_amp.DEFAULT
    for units in parameters.units:
        assert parameters.feed_ohm(units) * units == pytest.approx(parameters.feed_ohm(parameters.reference_units)
                                                                  * parameters.reference_units)
    assert parameters.feed_ohm(max(parameters.units)) >= out_amp.LEAST_FEED_OHM


LARGEST = max(out_amp.DEFAULT.units)


@pytest.mark.parametrize("change, message", [
    (dict(input_mim_um=1.13), "MIM side"),
    (dict(bypass_mim_um=75.1), "MIM side"),
    (dict(unit_feed_ohm=2000.0 * LARGEST - 1), "base feed"),
    (dict(collector_stub_ohm=(70.7, 92.0)), "TopMetal2"),
    (dict(units=(2, 0)), "at least one unit"),
    (dict(units=(2,)), "two"),
    (dict(base_stub_um=(80.0,)), "one value per stage"),
    (dict(collector_feed_ohm=(-1.0, 20.0)), "negative"),
    (dict(base_series_ohm=(4.9, 0.0)), "below"),
    (dict(collector_feed_ohm=(20.0, 4.9)), "below"),
    (dict(diode_fingers=0), "at least 1"),
])
def test_validate_refuses(change, message):
    with pytest.raises(ValueError, match=message):
        replace(out_amp.DEFAULT, **change).validate()


def test_validate_takes_the_limits():
    replace(out_amp.DEFAULT, input_mim_um=1.14, bypass_mim_um=75.0, unit_feed_ohm=2000.0 * LARGEST,
            collector_stub_ohm=(70.7, 85.0), base_series_ohm=(5.1, 0.0)).validate()


def test_rppd_length_gives_the_value():
    assert out_amp.rppd_length_um(2000.0, 0.5) == pytest.approx((2000 - 140) * 0.512 / 260, abs=0.005)
