import pytest

from runtap import design
from runtap.benches import decks, trim_pins
from runtap.cells import tap_bias

OPEN = {"tap1": 0.5, "tap2": 3.0, "tap3": 4.0, "tap4": 0.75, "stage1": 2.6, "stage2": 2.6, "icc": 17.2}
SINK = {1: 0.1, 2: 0.3, 3: 0.35, 4: 0.15}
# the open pins' voltages that give each sink in a hand calculation through the 29.8 kohm reference and its mirror
OPEN_VOLTS = {pin: 1.2 - SINK[pin] / 1000 * 29800 / tap_bias.DEFAULT.units(current)
              for pin, current in zip(range(1, 5), tap_bias.DEFAULT.trim_ma)}


def point(variant, label, pin, volts, **moved):
    currents = dict(OPEN, **moved)
    return f"trim_point {variant} {label} {pin} {volts:g} " + " ".join(f"{currents[name]:g}"
                                                                       for name in trim_pins.CURRENTS)


def own(pin, volts):
    """a sink that is off at 0 V and grows past its nominal above the open pin's 0.5 V"""
    return OPEN[f"tap{pin}"] + SINK[pin] * (1 - (volts / 0.5) ** 2)


def log(leak=None, skip=None, extra=()):
    lines = ["Circuit: trim_pins"]
    for variant in trim_pins.VARIANTS:
        lines.append(point(variant, "open", 0, 0))
        lines.append(f"trim_open {variant} 1.2 " + " ".join(f"{OPEN_VOLTS[pin]:g}" for pin in range(1, 5)))
        for pin in range(1, 5):
            for volts in decks.TRIM_VOLTS:
                if (variant, pin, volts) == skip:
                    continue
                moved = {f"tap{pin}": own(pin, volts)}
                if leak and leak[:3] == (variant, pin, volts):
                    moved[leak[3]] = OPEN[leak[3]] * (1 + leak[4] / 100)
                lines.append(point(variant, "sweep", pin, volts, **moved, icc=OPEN["icc"] - 0.01 * volts))
            for label, volts in (("up", 0.505), ("down", 0.495)):
                lines.append(point(variant, label, pin, volts, **{f"tap{pin}": own(pin, volts)}))
        lines.append(point(variant, "raise", 0, 0, icc=17.3 if variant == "lead" else 17.25))
    return "\n".join(lines + list(extra)) + "\n"


def test_figures_of_a_clean_log():
    measured, result = trim_pins.measure(log())
    assert result["trim1_raise_pct"] == pytest.approx(100 * 0.1 / 0.5)
    assert result["trim3_lower_pct"] == pytest.approx(100 * 0.35 * (1 - 1.6 ** 2) / 4.0)
    # the slope of own() at 0.5 V is 2 * sink / 0.5 per volt
    assert result["trim2_step_pct_per_mv"] == pytest.approx(100 * 4 * 0.3 / 3.0 / 1000, rel=1e-3)
    assert result["trim_others_pct"] == pytest.approx(0, abs=1e-9)
    assert result["icc_raised_ma"] == 17.3
    assert measured["bare"]["icc_raised_ma"] == 17.25


@pytest.mark.parametrize("name", ["tap2", "stage1"])
def test_a_change_just_past_one_percent_on_another_branch_is_reported(name):
    _, result = trim_pins.measure(log(leak=("bare", 1, 0.3, name, 1.01)))
    assert result["trim_others_pct"] == pytest.approx(1.01, rel=1e-4)


def test_others_take_the_largest_change_in_either_order():
    for first, second in ((0.4, 0.7), (0.7, 0.4)):
        text = log(leak=("lead", 2, 0.2, "tap1", first))
        text = text.replace(point("lead", "sweep", 3, 0.6, tap3=own(3, 0.6), icc=OPEN["icc"] - 0.006),
                            point("lead", "sweep", 3, 0.6, tap3=own(3, 0.6), tap4=OPEN["tap4"] * (1 + second / 100),
                                  icc=OPEN["icc"] - 0.006))
        assert trim_pins.measure(text)[1]["trim_others_pct"] == pytest.approx(0.7, rel=1e-4)


@pytest.mark.parametrize("rule, values, expected", [
    ("raise_pct", (12.0, 11.0), 11.0), ("raise_pct", (11.0, 12.0), 11.0),
    ("lower_pct", (-30.0, -28.0), -28.0), ("lower_pct", (-28.0, -30.0), -28.0),
    ("step_pct_per_mv", (0.1, 0.2), 0.2), ("step_pct_per_mv", (0.2, 0.1), 0.2),
    ("raised_ma", (17.2, 17.3), 17.3), ("raised_ma", (17.3, 17.2), 17.3),
])
def test_worse_of_the_two_runs(rule, values, expected):
    name = f"trim1_{rule}" if rule.endswith("pct") or "mv" in rule else f"icc_{rule}"
    measured = {"lead": {name: values[0]}, "bare": {name: values[1]}}
    assert trim_pins.worse(measured)[name] == expected


def test_a_figure_missing_from_one_run_is_refused():
    with pytest.raises(trim_pins.TrimError, match="missing from the bare run"):
        trim_pins.worse({"lead": {"trim_others_pct": 0.1}, "bare": {}})
    with pytest.raises(trim_pins.TrimError, match="no rule"):
        trim_pins.worse({"lead": {"gain_db": 1.0}, "bare": {"gain_db": 1.0}})


@pytest.mark.parametrize("text, message", [
    (log(extra=["trim_point lead sweep 1 0.3 0.5 3 4"]), "fields"),
    (log(extra=[point("lead", "sweep", 1, 0.35).replace(" 3 4 ", " 3 x ")]), "not a number"),
    (log(extra=[point("lead", "sweep", 1, 0.35).replace(" 3 4 ", " 3 nan ")]), "not a number"),
    (log(extra=[point("lead", "warm", 1, 0.35)]), "variant and label"),
    (log(extra=[point("hot", "sweep", 1, 0.35)]), "variant and label"),
    (log(extra=[point("lead", "sweep", 0, 0.35)]), "does not go with sweep"),
    (log(extra=[point("lead", "open", 2, 0)]), "does not go with open"),
    (log(extra=[point("lead", "sweep", 5, 0.35)]), "does not go with sweep"),
    (log(extra=[point("lead", "sweep", 1, 0.3)]), "given twice"),
    (log(extra=[point("lead", "sweep", 1, 0.35, icc=0.0172)]), "icc = 0.0172 mA is outside"),
    (log(extra=[point("lead", "sweep", 1, 0.35, stage1=2600)]), "stage1 = 2600 mA is outside"),
    (log(extra=[point("lead", "sweep", 1, 0.35, tap2=-0.1)]), "tap2 = -0.1 mA is outside"),
    (log(skip=("bare", 3, 0.8)), "pin 3 in the bare run was swept"),
    (log(extra=[point("lead", "sweep", 2, 0.35)]), "pin 2 in the lead run was swept"),
    (log().replace(point("bare", "raise", 0, 0, icc=17.25) + "\n", ""), "0 raise points"),
    (log().replace(point("lead", "up", 4, 0.505, tap4=own(4, 0.505)) + "\n", ""), "0 up points for pin 4"),
    ("", "0 open points"),
])
def test_garbled_logs_are_refused(text, message):
    with pytest.raises(trim_pins.TrimError, match=message):
        trim_pins.measure(text)


def test_a_dead_tap_with_its_pin_open_is_refused():
    text = log().replace(point("lead", "open", 0, 0), point("lead", "open", 0, 0, tap3=0))
    with pytest.raises(trim_pins.TrimError, match="tap3 carries no current"):
        trim_pins.measure(text)


def test_main_reads_the_run_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    trim_pins.main([str(tmp_path)])
    shown = capsys.readouterr().out.splitlines()
    assert "trim_others_pct = 0.00000e+00" in shown
    assert "icc_raised_ma_bare = 1.72500e+01" in shown
    with pytest.raises(FileNotFoundError):
        trim_pins.main([str(tmp_path / "missing")])


def test_deck_drives_every_pin_over_its_range():
    text = decks.trim_pins()
    lines = text.splitlines()
    assert lines[0].startswith("trim_pins:")
    for pin in range(1, design.WEIGHTING.taps + 1):
        for volts in decks.TRIM_VOLTS:
            assert f"alter vpin{pin} dc = {volts:g}" in lines
            assert any(line.startswith(f"echo trim_point lead sweep {pin} {volts:g} ") for line in lines)
            assert any(line.startswith(f"echo trim_point bare sweep {pin} {volts:g} ") for line in lines)
        assert f"rpin{pin} trim{pin} pin{pin} 1e12" in lines
    assert decks.TRIM_VOLTS[0] == 0 and decks.TRIM_VOLTS[-1] == 0.8
    assert lines.count("alterparam lead = 0") == 1
    assert sum(line.startswith("echo trim_point") and " raise " in line for line in lines) == 2


def test_raise_agrees_with_the_sink_by_hand():
    _, result = trim_pins.measure(log())
    assert result["trim_hand_error_pct"] == pytest.approx(0, abs=1e-6)
    estimates = trim_pins.sink_estimates_ma(trim_pins.parse(log())[1], "lead")
    assert estimates == pytest.approx([SINK[pin] for pin in range(1, 5)])


@pytest.mark.parametrize("factor", [0.5, 2.0, -1.0])
def test_a_sink_off_by_a_factor_or_sense_shows_in_the_hand_error(factor):
    text = log().replace(point("bare", "sweep", 2, 0, tap2=own(2, 0), icc=OPEN["icc"]),
                         point("bare", "sweep", 2, 0, tap2=OPEN["tap2"] + factor * SINK[2], icc=OPEN["icc"]))
    _, result = trim_pins.measure(text)
    assert result["trim_hand_error_pct"] == pytest.approx(100 * abs(factor - 1), rel=1e-6)


@pytest.mark.parametrize("line, message", [
    ("trim_open lead 1.2 0.5 0.5 0.5", "a variant, vcc and 4 pin voltages"),
    ("trim_open warm 1.2 0.5 0.5 0.5 0.5", "a variant, vcc and 4 pin voltages"),
    ("trim_open lead 1.2 0.5 1.3 0.5 0.5", "do not lie between 0 and vcc"),
    ("trim_open lead 1.2 0.5 0.5 -0.1 0.5", "do not lie between 0 and vcc"),
    ("trim_open lead 1.2 0.5 0.5 x 0.5", "not a number"),
])
def test_garbled_open_lines_are_refused(line, message):
    with pytest.raises(trim_pins.TrimError, match=message):
        trim_pins.measure(log().replace(next(row for row in log().splitlines() if row.startswith("trim_open lead")),
                                        line))


def test_open_pins_given_twice_or_not_at_all_are_refused():
    row = next(row for row in log().splitlines() if row.startswith("trim_open bare"))
    with pytest.raises(trim_pins.TrimError, match="given twice"):
        trim_pins.measure(log(extra=[row]))
    with pytest.raises(trim_pins.TrimError, match="no trim_open line"):
        trim_pins.measure(log().replace(row + "\n", ""))


class Runs:
    def __init__(self, changes=None):
        self.values = {}
        for corner in trim_pins.CORNERS:
            _, result = trim_pins.measure(log())
            self.values[corner] = dict(result, trim_hand_error_pct=10.0)
        for (corner, name), value in (changes or {}).items():
            self.values[corner][name] = value

    def get(self, bench, corner, name):
        assert bench == "trim_pins"
        if name not in self.values[corner]:
            raise KeyError(f"{corner}: no figure {name}")
        return self.values[corner][name]


def test_table_gives_every_pin_at_every_corner():
    text = trim_pins.table(Runs(), limit_ma=24.0)
    assert text.startswith(".. list-table::")
    for pin in range(1, 5):
        assert f"tap {pin} with its pin at 0 V (%)" in text
        assert f"tap {pin} with its pin at 0.8 V (%)" in text
    assert text.count("   * - ") == 1 + 3 * 4 + 4


@pytest.mark.parametrize("corner, name, value, message", [
    ("slow", "trim_others_pct", 1.0, "by 1% at slow"),
    ("fast", "trim_others_pct", 1.001, "by 1% at fast"),
    ("fast", "icc_raised_ma", 24.01, "24.01 mA at fast"),
    ("typical", "trim_hand_error_pct", 15.0, "15.0% from the hand calculation"),
])
def test_table_refuses_a_figure_just_past_its_limit(corner, name, value, message):
    with pytest.raises(trim_pins.TrimError, match=message):
        trim_pins.table(Runs({(corner, name): value}), limit_ma=24.0)


@pytest.mark.parametrize("corner, name, value", [
    ("slow", "trim_others_pct", 0.999), ("fast", "icc_raised_ma", 24.0),
    ("typical", "trim_hand_error_pct", 14.9), ("fast", "trim_hand_error_pct", 23.0),
])
def test_table_takes_a_figure_just_inside_its_limit(corner, name, value):
    trim_pins.table(Runs({(corner, name): value}), limit_ma=24.0)


def test_table_with_a_missing_figure_fails():
    runs = Runs()
    del runs.values["slow"]["trim3_step_pct_per_mv"]
    with pytest.raises(KeyError, match="trim3_step_pct_per_mv"):
        trim_pins.table(runs, limit_ma=24.0)


def test_supply_limit_comes_from_the_specification(tmp_path):
    assert trim_pins.supply_limit_ma() == 24.0
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = 'supply_current'\n")
    with pytest.raises(trim_pins.TrimError):
        trim_pins.supply_limit_ma(garbled)
    other = tmp_path / "other.toml"
    other.write_text("[[spec]]\nname = 'supply_current'\nmax = 24\nunit = 'A'\n")
    with pytest.raises(trim_pins.TrimError, match="supply_current is in 'A', not mA"):
        trim_pins.supply_limit_ma(other)
    with pytest.raises(trim_pins.TrimError):
        trim_pins.supply_limit_ma(tmp_path / "missing.toml")
