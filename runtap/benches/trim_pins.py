import math
import os
import sys
from pathlib import Path

from runtap import design
from runtap.benches import decks, figures
from runtap.cells import tap_bias
from runtap.kit import inputs, rst

VARIANTS = ("lead", "bare")
LABELS = ("open", "sweep", "up", "down", "raise")
CURRENTS = ("tap1", "tap2", "tap3", "tap4", "stage1", "stage2", "icc")
# a current outside its span in mA is taken for a unit slip or a dead branch; a tap may be driven off
SPANS_MA = {"tap": (0.0, 20.0), "stage": (0.1, 20.0), "icc": (1.0, 100.0)}


LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "fir4.limits.toml"
# a pin may move any current that it is not meant to move by less than this
OTHERS_LIMIT_PCT = 1.0
# the raise at 0 V against the hand calculation of its sink, at typical, where the rppd sheet is nominal;
# the reference's end resistance and the sink's channel-length modulation account for about 10%
HAND_LIMIT_PCT = 15.0
CORNERS = ("typical", "slow", "fast")


class TrimError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} {text!r} is not a number")
    return value


def parse(text, taps=4):
    """the trim_point lines of a run's log, as {(variant, label, pin, volts): {current: mA}}, and its
    trim_open lines, as {variant: (vcc, pin voltages)}"""
    points, voltages = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"line {number}"
        if words and words[0] == "trim_open":
            if len(words) != 3 + taps or words[1] not in VARIANTS:
                raise TrimError(f"{where}: a trim_open line gives a variant, vcc and {taps} pin voltages")
            if words[1] in voltages:
                raise TrimError(f"{where}: the {words[1]} run's open pins are given twice")
            values = [_number(word, f"{where}: voltage") for word in words[2:]]
            if not all(0 < value <= values[0] for value in values):
                raise TrimError(f"{where}: the open pins {values[1:]} V do not lie between 0 and vcc {values[0]:g} V")
            voltages[words[1]] = (values[0], values[1:])
            continue
        if not words or words[0] != "trim_point":
            continue
        if len(words) != 5 + len(CURRENTS):
            raise TrimError(f"{where}: {len(words) - 1} fields, not {4 + len(CURRENTS)}")
        variant, label, pin = words[1], words[2], words[3]
        if variant not in VARIANTS or label not in LABELS:
            raise TrimError(f"{where}: {variant} {label} is not a variant and label of the bench")
        if pin not in {str(tap) for tap in range(taps + 1)} or (pin == "0") != (label in ("open", "raise")):
            raise TrimError(f"{where}: pin {pin!r} does not go with {label}")
        volts = round(_number(words[4], f"{where}: volts"), 6)
        currents = {name: _number(value, f"{where}: {name}") for name, value in zip(CURRENTS, words[5:])}
        for name, value in currents.items():
            least, greatest = SPANS_MA[name.rstrip("0123456789")]
            if not least <= value <= greatest:
                raise TrimError(f"{where}: {name} = {value:g} mA is outside {least:g} to {greatest:g} mA")
        key = (variant, label, int(pin), volts)
        if key in points:
            raise TrimError(f"{where}: {variant} {label} pin {pin} at {volts:g} V is given twice")
        points[key] = currents
    return points, voltages


def _one(points, variant, label, pin):
    found = [value for key, value in points.items() if key[:3] == (variant, label, pin)]
    if len(found) != 1:
        raise TrimError(f"{len(found)} {label} points for pin {pin} in the {variant} run, not one")
    return found[0]


def variant_figures(points, variant, taps=4, volts=decks.TRIM_VOLTS, step=decks.TRIM_STEP_V):
    open_point = _one(points, variant, "open", 0)
    for tap in range(1, taps + 1):
        if not open_point[f"tap{tap}"] > 0:
            raise TrimError(f"tap{tap} carries no current with its pin open in the {variant} run")
    result, others = {}, []
    for pin in range(1, taps + 1):
        own = f"tap{pin}"
        swept = {key[3]: value for key, value in points.items() if key[:3] == (variant, "sweep", pin)}
        if sorted(swept) != sorted(round(value, 6) for value in volts):
            raise TrimError(f"pin {pin} in the {variant} run was swept at {sorted(swept)} V, "
                            f"not at {list(volts)} V")
        up, down = _one(points, variant, "up", pin), _one(points, variant, "down", pin)
        change = {key: 100 * (value[own] / open_point[own] - 1) for key, value in swept.items()}
        result[f"trim{pin}_raise_pct"] = change[round(volts[0], 6)]
        result[f"trim{pin}_lower_pct"] = change[round(volts[-1], 6)]
        result[f"trim{pin}_step_pct_per_mv"] = abs(100 * (up[own] - down[own]) / open_point[own]) / (2000 * step)
        for value in [*swept.values(), up, down]:
            for name in CURRENTS[:-1]:
                if name != own:
                    others.append(abs(100 * (value[name] / open_point[name] - 1)))
    result["trim_others_pct"] = max(others)
    result["icc_open_ma"] = open_point["icc"]
    result["icc_raised_ma"] = _one(points, variant, "raise", 0)["icc"]
    return result


def _narrower(values):
    """of two ends of a range, the one nearer zero"""
    return min(values, key=abs)


# how the worse of the lead and bare runs is taken, by the figure's name
WORSE = {"raise_pct": _narrower, "lower_pct": _narrower, "step_pct_per_mv": max, "others_pct": max,
         "open_ma": max, "raised_ma": max}


def worse(measured):
    names = list(next(iter(measured.values())))
    result = {}
    for name in names:
        rule = next((rule for ending, rule in WORSE.items() if name.endswith(ending)), None)
        if rule is None:
            raise TrimError(f"no rule takes the worse of {name}")
        values = []
        for variant, figures in measured.items():
            if name not in figures:
                raise TrimError(f"{name} is missing from the {variant} run")
            values.append(figures[name])
        result[name] = rule(values)
    return result


def sink_estimates_ma(voltages, variant, parameters=None):
    """the hand calculation of each trim's nominal sink: its reference's rppd current from the open pin's
    voltage, times the sink's fingers over the reference's"""
    parameters = parameters or tap_bias.DEFAULT
    if variant not in voltages:
        raise TrimError(f"the {variant} run gives no trim_open line")
    supply, pins = voltages[variant]
    reference = parameters.trim_reference_ohm
    return [1000 * (supply - volts) / reference * parameters.units(current) / parameters.trim_reference_units
            for volts, current in zip(pins, parameters.trim_ma)]


def hand_error_pct(points, voltages, variant="lead", taps=4):
    """the largest gap between a pin's raise at 0 V, in mA, and the hand calculation of its sink; the error
    amplifier holds the sense current, so a sink that turns off hands its current to the collector"""
    open_point = _one(points, variant, "open", 0)
    estimates = sink_estimates_ma(voltages, variant)
    gaps = []
    for pin, estimate in zip(range(1, taps + 1), estimates):
        off = points.get((variant, "sweep", pin, 0.0))
        if off is None:
            raise TrimError(f"pin {pin} in the {variant} run has no point at 0 V")
        gaps.append(abs(100 * ((off[f"tap{pin}"] - open_point[f"tap{pin}"]) / estimate - 1)))
    return max(gaps)


def measure(text, taps=4):
    points, voltages = parse(text, taps)
    measured = {variant: variant_figures(points, variant, taps) for variant in VARIANTS}
    result = worse(measured)
    result["trim_hand_error_pct"] = max(hand_error_pct(points, voltages, variant, taps) for variant in VARIANTS)
    return measured, result


def supply_limit_ma(path=LIMITS):
    """the specification's supply current limit"""
    row = inputs.spec_row("limits", path, "supply_current", "mA", TrimError)
    return inputs.number("supply_current max", row.get("max"), "mA", TrimError)


def table(runs, taps=4, limit_ma=None):
    """the bench's figures at the three corners, as a list-table; runs.get(bench, corner, name) gives a figure"""
    limit_ma = supply_limit_ma() if limit_ma is None else limit_ma
    got = {corner: lambda name, corner=corner: runs.get("trim_pins", corner, name) for corner in CORNERS}
    for corner in CORNERS:
        others = got[corner]("trim_others_pct")
        if not others < OTHERS_LIMIT_PCT:
            raise TrimError(f"a trim pin moves another tap or output stage by {others:.3g}% at {corner}, "
                            f"not under {OTHERS_LIMIT_PCT:g}%")
        supply = got[corner]("icc_raised_ma")
        if supply > limit_ma:
            raise TrimError(f"the supply current with the trim pins at their raising ends is {supply:.2f} mA at "
                            f"{corner}, over the specification's {limit_ma:g} mA")
    hand = got["typical"]("trim_hand_error_pct")
    if not hand < HAND_LIMIT_PCT:
        raise TrimError(f"the trims' raise at 0 V lies {hand:.1f}% from the hand calculation of its sink at "
                        f"typical, not under {HAND_LIMIT_PCT:g}%")
    rows = []
    for label, name in [*[(f"tap {pin} with its pin at {decks.TRIM_VOLTS[end]:g} V (%)", f"trim{pin}_{kind}_pct")
                          for pin in range(1, taps + 1) for end, kind in ((0, "raise"), (-1, "lower"))],
                        *[(f"tap {pin} for 1 mV near the open pin (%)", f"trim{pin}_step_pct_per_mv")
                          for pin in range(1, taps + 1)],
                        ("largest change of another tap or output stage (%)", "trim_others_pct"),
                        ("supply current, every pin open (mA)", "icc_open_ma"),
                        ("supply current, every pin at its raising end (mA)", "icc_raised_ma"),
                        ("raise at 0 V against the hand calculation of its sink, largest gap (%)",
                         "trim_hand_error_pct")]:
        values = [got[corner](name) for corner in CORNERS]
        digits = 4 if name == "trim_others_pct" or "step" in name else 2
        rows.append([label, *[f"{value:.{digits}f}" for value in values]])
    return rst.list_table(["figure", *CORNERS], rows) + "\n"


def main(arguments):
    """python3 -m runtap.benches.trim_pins [FOLDER]: figures from FOLDER/run.log"""
    folder = inputs.path("folder", arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."), TrimError)
    measured, result = measure((Path(folder) / "run.log").read_text(), design.WEIGHTING.taps)
    for variant, values in measured.items():
        figures.show(values, f"_{variant}")
    figures.show(result)


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.trim_pins")
    main(sys.argv[1:])
