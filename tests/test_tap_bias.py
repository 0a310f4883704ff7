from dataclasses import replace

import pytest

from runtap.cells import shared, tap_bias


def cell_rows(text):
    rows = text.splitlines()
    start = rows.index(".subckt tap_bias " + " ".join(tap_bias.PORTS))
    return rows[start + 1:rows.index(".ends", start)]


def instance(rows, name):
    return next(row for row in rows if row.split()[0] == name)


def value(row, key):
    return next(word.split("=")[1] for word in row.split() if word.startswith(key + "="))


def test_header_and_ports():
    rows = tap_bias.schematic().splitlines()
    assert rows[:2] == ["* tap_bias", shared.NOTICE]
    assert rows[2] == (".subckt tap_bias vcc bias1 bias2 tsink1 tsink2 tsink3 tsink4 "
                       "trim1 trim2 trim3 trim4 gnd")


def test_outputs_are_whole_units_of_the_master():
    parameters = tap_bias.DEFAULT
    rows = cell_rows(tap_bias.schematic())
    master = instance(rows, "xmmaster")
    assert master.split()[1:5] == ["master", "master", "gnd", "gnd"]
    for name, drain, gate, current in [("xmbias1", "bias1", "master", parameters.bias_ma[0]),
                                       ("xmbias2", "bias2", "master", parameters.bias_ma[1]),
                                       *[(f"xmtrim{tap}", f"tsink{tap}", f"trim{tap}", parameters.trim_ma[tap - 1])
                                         for tap in range(1, 5)]]:
        row = instance(rows, name)
        assert row.split()[1:3] == [drain, gate]
        units = int(value(row, "ng"))
        assert units * parameters.unit_ma == pytest.approx(current)
        assert value(row, "w") == f"{units * parameters.finger_um:g}u"
        assert float(value(row, "l").rstrip("u")) >= tap_bias.LEAST_MIRROR_LENGTH_UM


def test_each_trim_has_its_own_reference():
    parameters = tap_bias.DEFAULT
    rows = cell_rows(tap_bias.schematic())
    for tap in range(1, 5):
        resistor = instance(rows, f"xrtrim{tap}")
        assert resistor.split()[1:5] == ["vcc", f"trim{tap}", "gnd", "rppd"]
        reference = instance(rows, f"xmreference{tap}")
        assert reference.split()[1:5] == [f"trim{tap}", f"trim{tap}", "gnd", "gnd"]
        assert int(value(reference, "ng")) == parameters.trim_reference_units
    # the pin's gate reaches nothing but its own reference and sink
    for tap in range(1, 5):
        users = [row.split()[0] for row in rows if f"trim{tap}" in row.split()[1:5]]
        assert sorted(users) == sorted([f"xrtrim{tap}", f"xmreference{tap}", f"xmtrim{tap}"])
    assert all("master" not in row.split()[1:5] for row in rows if "trim" in row.split()[0])
    assert instance(rows, "xrmaster").split()[1:3] == ["vcc", "master"]


def test_trim_reference_runs_at_the_masters_current_per_finger():
    parameters = tap_bias.DEFAULT
    assert (parameters.trim_reference_ohm * parameters.trim_reference_units
            == pytest.approx(parameters.master_ohm * parameters.master_units))


def test_kit_devices_only():
    for row in cell_rows(tap_bias.schematic()):
        if not row.startswith("*"):
            assert row.startswith("x")
            assert [word for word in row.split() if "=" not in word][-1] in {"sg13_lv_nmos", "rppd"}


@pytest.mark.parametrize("change, message", [
    (dict(trim_reference_units=0), "trim_reference_units = 0"),
    (dict(trim_reference_units=True), "trim_reference_units = True"),
    (dict(trim_reference_ohm=60.0), "shorter than"),
    (dict(length_um=0.49), "matching"),
    (dict(trim_ma=(0.1, 0.25, 0.3, 0.17)), "whole number"),
    (dict(bias_ma=(0.1,)), "two bias currents"),
    (dict(master_units=0), "at least 1"),
    (dict(finger_um=0.14), "0.15"),
    (dict(master_ohm=100.0), "shorter than"),
])
def test_validate_refuses(change, message):
    with pytest.raises(ValueError, match=message):
        replace(tap_bias.DEFAULT, **change).validate()


def test_validate_takes_the_limits():
    replace(tap_bias.DEFAULT, trim_reference_units=1, length_um=0.5).validate()
