import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

from runtap.kit import inputs

SIGNAL_HZ = 140e9
IMAGE_HZ = 105e9
MATCH_BAND_HZ = (135e9, 145e9)
STABILITY_BAND_HZ = (1e9, 300e9)
LOWEST_HZ = 0.1e9
LOW_TOP_HZ = 1e9
# the image of a signal frequency f is SIGNAL_HZ + IMAGE_HZ - f
MIRROR_HZ = SIGNAL_HZ + IMAGE_HZ
# the vectors that the decks' wrdata lines write, in their order; with wr_vecnames set, ngspice heads each
# vector's columns with its scale's name and then its own, once for a real vector and twice for a complex one,
# whose real part comes before its imaginary part
TWO_PORT = {"s11": "s_1_1", "s12": "s_1_2", "s21": "s_2_1", "s22": "s_2_2"}
AREA_VECTOR = "v(out{tap})"
WEIGHT_VECTOR = "weight"
STARTUP_VECTOR = "icc"
# wrdata writes every number as printf's "% .Ne", with N from ngspice's numdgt (signoff sets 10), the same N for
# every number of a file
WRDATA_NUMBER = re.compile(r"-?\d\.(\d+)e[+-]\d{2,3}")
# the start-up bench's transient: 1 us ramp of vcc, then the run to 20 us
RAMP_END_S = 1e-6
STARTUP_STOP_S = 20e-6
# show writes every figure in this form, whose six digits are those of %.6g; a figure cut anywhere leaves a number
# that is not in it
SHOWN = re.compile(r"-?\d\.\d{5}e[+-]\d{2,3}")
# each kind of figure: the words of a figure's name that make it of that kind (the first kind that matches
# counts), its unit, the least and greatest value that a 1.2 V D-band filter can give, and why. doc/wamp.rst
# gives the same table under "Figure ranges", and a test holds the two equal
RANGES = (
    ("supply current", ("icc",), "mA", 1.0, 100.0,
     "the filter draws 15 to 20 mA and a form 3 mA, so A or uA fall outside"),
    ("bias current", ("ma",), "mA", 0.1, 100.0, "a tap draws 0.5 to 4.4 mA, so A or uA fall outside"),
    ("time", ("us",), "us", 0.0, 20.0,
     "start-up runs last 20 us or less, and an axis in ms or us reads 1,000 or a million times more"),
    ("frequency", ("ghz",), "GHz", 0.0, 300.0, "the sweeps end at 300 GHz, so Hz or MHz fall outside"),
    ("level", ("db",), "dB", -150.0, 150.0, "an amplitude ratio of 3e-8 to 3e7, where a zero vector reads -600 dB"),
    ("phase", ("deg",), "deg", -360.0, 360.0,
     "an angle, and a weight turned about its centre stays within 270 degrees"),
    ("change", ("pct",), "%", -100.0, 100.0,
     "no current falls by more than all of it, and no trim or step doubles one"),
    ("voltage", ("vce",), "V", 0.0, 1.26, "a DC node between ground and the 1.2 V supply plus 5%, so mV fall outside"),
    ("mu-factor", ("mu",), "1", -10.0, 10.0, "the least over the sweep, near 1 where a series MIM blocks"),
    ("ratio", ("ratio",), "1", 0.0, 10.0, "the VBE shift of 10% more area over the ideal one, 1.8 here"),
)
# the figures of each variant of a bench, and whether the worse is the least or the greatest
WORSE = {"gain_db": min, "rejection_db": min, "s11_worst_db": max, "s22_worst_db": max,
         "bw3db_ghz": min, "mu_min": min, "mu_min_low": min, "settle_us": max, "icc_final_ma": max,
         "icc_peak_ma": max}


class FigureError(ValueError):
    pass


def _shown(value):
    text = " ".join(repr(value).split())
    return text if len(text) <= 60 else text[:57] + "..."


def _vector(name, value, length=None):
    """value as a one-dimensional array of finite numbers, of that length if given"""
    try:
        array = np.asarray(value)
    except (TypeError, ValueError):
        array = None
    if array is None or array.ndim != 1 or array.dtype.kind not in "iufc" or len(array) < 2:
        raise FigureError(f"{name} is not a vector of numbers: {_shown(value)}")
    if length is not None and len(array) != length:
        raise FigureError(f"{name} has {len(array)} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{name} holds a value that is not finite: {_shown(value)}")
    return array


def _sweep(frequency, **vectors):
    """the frequency, which must rise, and each named vector at its points"""
    frequency = _vector("frequency", frequency)
    if frequency.dtype.kind == "c":
        raise FigureError(f"frequency is complex: {_shown(frequency)}")
    falls = np.nonzero(np.diff(frequency) <= 0)[0]
    if len(falls):
        raise FigureError(f"frequency {frequency[falls[0] + 1]:g} Hz does not rise above {frequency[falls[0]]:g} Hz")
    return frequency, *[_vector(name, value, len(frequency)) for name, value in vectors.items()]


def _band(band):
    if not isinstance(band, (tuple, list)) or len(band) != 2:
        raise FigureError(f"band is not a pair of frequencies: {_shown(band)}")
    low, high = (inputs.number("band", edge, "", FigureError) for edge in band)
    if not low < high:
        raise FigureError(f"band {_shown(band)} does not rise")
    return low, high


def _inside(frequency, band):
    """the points of the sweep in the band, which the sweep must cover and which must hold one point or more"""
    low, high = _band(band)
    if frequency[0] > low + 1 or frequency[-1] < high - 1:
        raise FigureError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low - 1) & (frequency <= high + 1)
    if not np.any(inside):
        raise FigureError(f"the band {low / 1e9:.10g} to {high / 1e9:.10g} GHz holds no point of the sweep")
    return inside


def load(path, names):
    """the numbers of an ngspice wrdata file written with wr_vecnames: a first line of column names, which must
    be these, then rows of numbers in wrdata's form, the last row ended as the others"""
    path = inputs.path("path", path, FigureError)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text:
        raise FigureError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise FigureError(f"{path}: the last line is cut, it has no line end")
    lines = text[:-1].split("\n")
    header = lines[0].split()
    if header and WRDATA_NUMBER.fullmatch(header[0]):
        raise FigureError(f"{path}: no line of column names; the deck must set wr_vecnames before wrdata")
    for column, (found, wanted) in enumerate(zip(header, names), start=1):
        if found != wanted:
            raise FigureError(f"{path}: column {column} is {found}, not {wanted}")
    if len(header) != len(names):
        raise FigureError(f"{path}: {len(header)} column names, not the {len(names)} of {' '.join(names)}")
    digits, rows = None, []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FigureError(f"{path}: line {number} has {len(fields)} numbers, not {len(names)}")
        for field in fields:
            match = WRDATA_NUMBER.fullmatch(field)
            if match is None or len(match[1]) != (digits or len(match[1])):
                raise FigureError(f"{path}: line {number}: {_shown(field)} is not a number as wrdata writes it"
                                  + ("" if digits is None else f", with {digits} digits after the point"))
            digits = len(match[1])
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise FigureError(f"{path}: {len(rows)} rows of numbers, fewer than 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: a value is not finite")
    return table


def read(path, names):
    """complex vectors by their names in ngspice from an ngspice wrdata file: the frequency, the real and the
    imaginary column of each vector"""
    table = load(path, [column for name in names for column in ("frequency", name, name)])
    frequency = table[:, 0]
    for index, name in enumerate(names[1:], start=1):
        differs = np.nonzero(table[:, 3 * index] != frequency)[0]
        if len(differs):
            raise FigureError(f"{path}: the frequency column of {name} (column {3 * index + 1}) differs from the "
                              f"first in row {differs[0] + 1}, {table[differs[0], 3 * index]:g} Hz")
    falls = np.nonzero(np.diff(frequency) <= 0)[0]
    if len(falls):
        raise FigureError(f"{path}: the frequency of row {falls[0] + 2}, {frequency[falls[0] + 1]:g} Hz, does not "
                          f"rise above {frequency[falls[0]]:g} Hz")
    return frequency, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
                       for index, name in enumerate(names)}


def index_at(frequency, target):
    frequency, = _sweep(frequency)
    target = inputs.number("target", target, "", FigureError)
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FigureError(f"{target / 1e9:g} GHz is not a point of the sweep")
    return index


def decibels(values):
    return 20 * np.log10(np.maximum(abs(values), 1e-30))


def gain_db(frequency, s21, at=SIGNAL_HZ):
    frequency, s21 = _sweep(frequency, s21=s21)
    return float(decibels(s21[index_at(frequency, at)]))


def rejection_db(frequency, s21):
    return gain_db(frequency, s21, SIGNAL_HZ) - gain_db(frequency, s21, IMAGE_HZ)


def worst_in_band(frequency, values, band=MATCH_BAND_HZ):
    frequency, values = _sweep(frequency, values=values)
    return float(decibels(values[_inside(frequency, band)]).max())


def bandwidth_ghz(frequency, s21, at=SIGNAL_HZ, drop_db=3.0):
    """the contiguous band around the signal within drop_db of its gain, edges interpolated"""
    frequency, s21 = _sweep(frequency, s21=s21)
    drop_db = inputs.number("drop_db", drop_db, "", FigureError)
    if not drop_db > 0:
        raise FigureError(f"drop_db {drop_db:g} dB is not positive")
    centre = index_at(frequency, at)
    level = decibels(s21)
    floor = level[centre] - drop_db
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(frequency) and level[index + direction] >= floor:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(frequency):
            raise FigureError("the band reaches the end of the sweep")
        fraction = (level[index] - floor) / (level[index] - level[outside])
        edges.append(frequency[index] + fraction * (frequency[outside] - frequency[index]))
    return float((edges[1] - edges[0]) / 1e9)


def mu(s11, s12, s21, s22):
    """the least mu-factor of a two-port (Edwards and Sinsky)"""
    determinant = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * determinant) + abs(s12 * s21))


def mu_min(frequency, parameters, band=STABILITY_BAND_HZ):
    if not isinstance(parameters, (tuple, list)) or len(parameters) != 4:
        raise FigureError(f"parameters are not s11, s12, s21 and s22: {_shown(parameters)}")
    frequency, *parameters = _sweep(frequency, s11=parameters[0], s12=parameters[1], s21=parameters[2],
                                    s22=parameters[3])
    inside = _inside(frequency, band)
    values = mu(*parameters)[inside]
    return float(values.min()), float(frequency[inside][np.argmin(values)])


def peak_ghz(frequency, s21):
    """the frequency of the greatest |S21|, at the top of a parabola through it and its neighbours in dB"""
    frequency, s21 = _sweep(frequency, s21=s21)
    level = decibels(s21)
    top = np.nonzero(level == level.max())[0]
    if top[0] == 0 or top[-1] == len(frequency) - 1:
        raise FigureError(f"the greatest S21 lies at the sweep's end, {frequency[top[-1]] / 1e9:g} GHz")
    if top[-1] - top[0] != len(top) - 1:
        raise FigureError(f"S21 has two separate greatest points, {frequency[top[0]] / 1e9:g} and "
                          f"{frequency[top[-1]] / 1e9:g} GHz")
    if len(top) > 1:
        return float((frequency[top[0]] + frequency[top[-1]]) / 2e9)
    index = top[0]
    before, after = frequency[index - 1] - frequency[index], frequency[index + 1] - frequency[index]
    fall_before, fall_after = level[index] - level[index - 1], level[index] - level[index + 1]
    offset = (after ** 2 * fall_before - before ** 2 * fall_after) / (2 * (after * fall_before - before * fall_after))
    return float((frequency[index] + offset) / 1e9)


def mirrored_rejection_db(frequency, s21, band=MATCH_BAND_HZ):
    """the least |S21(f)| / |S21(MIRROR_HZ - f)| in dB over the signal band, whose ends are points of the sweep"""
    frequency, s21 = _sweep(frequency, s21=s21)
    low, high = _band(band)
    if frequency[0] > MIRROR_HZ - high + 1 or frequency[-1] < high - 1:
        raise FigureError(f"the sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz and does not "
                          f"cover {(MIRROR_HZ - high) / 1e9:g} to {high / 1e9:g} GHz")
    for edge in (low, high):
        index_at(frequency, edge)
    level = decibels(s21)
    inside = np.nonzero((frequency >= low - 1) & (frequency <= high + 1))[0]
    return float(min(level[index] - level[index_at(frequency, MIRROR_HZ - frequency[index])] for index in inside))


def two_port(path):
    """s11, s12, s21 and s22 of a file of the decks' S-parameter runs"""
    frequency, vectors = read(path, list(TWO_PORT.values()))
    return frequency, [vectors[TWO_PORT[name]] for name in ("s11", "s12", "s21", "s22")]


def lowest_mu(path):
    """the least mu of the low sweep, which must cover 0.1 to 1 GHz"""
    frequency, parameters = two_port(path)
    if frequency[0] > LOWEST_HZ * (1 + 1e-6) or frequency[-1] < LOW_TOP_HZ * (1 - 1e-6):
        raise FigureError(f"{path}: the low sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                          f"and does not cover {LOWEST_HZ / 1e9:g} to {LOW_TOP_HZ / 1e9:g} GHz")
    return float(mu(*parameters).min())


def filter_figures(path, low_path):
    frequency, (s11, s12, s21, s22) = two_port(path)
    least, where = mu_min(frequency, (s11, s12, s21, s22))
    low = min(least, lowest_mu(low_path))
    return {"gain_db": gain_db(frequency, s21), "rejection_db": rejection_db(frequency, s21),
            "s11_worst_db": worst_in_band(frequency, s11), "s22_worst_db": worst_in_band(frequency, s22),
            "bw3db_ghz": bandwidth_ghz(frequency, s21), "mu_min": least, "mu_min_ghz": where / 1e9,
            "mu_min_low": low}


def band_figures(path):
    frequency, (s11, s12, s21, s22) = two_port(path)
    return {"peak_ghz": peak_ghz(frequency, s21), "mirrored_rejection_db": mirrored_rejection_db(frequency, s21)}


def _farthest_from_signal(values):
    # where two peaks lie as far below the signal as above it the higher is taken, so that order does not matter
    return max(values, key=lambda value: (abs(value - SIGNAL_HZ / 1e9), value))


BAND_WORSE = {"peak_ghz": _farthest_from_signal, "mirrored_rejection_db": min}


def worse(variants, rules=WORSE):
    """each figure's worse value over the variants (name to figures)"""
    if not isinstance(variants, dict) or not variants \
            or not all(isinstance(figures, dict) for figures in variants.values()):
        raise FigureError(f"variants are not figures by variant: {_shown(variants)}")
    result = {}
    for name, pick in rules.items():
        given = [variant for variant, figures in variants.items() if name in figures]
        if not given:
            continue
        if len(given) < len(variants):
            missing = next(variant for variant in variants if variant not in given)
            raise FigureError(f"{name} is missing from the variant {missing}")
        values = [_finite(name, figures[name], f"the variant {variant}") for variant, figures in variants.items()]
        result[name] = pick(values)
    return result


def _finite(name, value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FigureError(f"{name} of {where} is not a number: {_shown(value)}")
    if not math.isfinite(value):
        raise FigureError(f"{name} of {where} is {value}")
    return float(value)


def kind(name, error=FigureError):
    """the row of RANGES for a figure's name"""
    if not isinstance(name, str):
        raise error(f"figure name {_shown(name)} is not text")
    words = name.split("_")
    for row in RANGES:
        if any(word in words for word in row[1]):
            return row
    raise error(f"{name} is of no kind of figure in the figure ranges")


def held(name, value, where="", error=FigureError):
    """value, which must lie in the range of the figure's kind"""
    label, _, unit, least, greatest, _ = kind(name, error)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{where}{': ' if where else ''}{name} is not a number: {_shown(value)}")
    if not least <= value <= greatest:
        raise error(f"{where}{': ' if where else ''}{name} = {value:g} is outside {least:g} to {greatest:g} {unit}, "
                    f"the range of a {label}")
    return float(value)


def show(figures, suffix=""):
    """print each figure as 'name = value', the value in the form SHOWN, after holding it to its kind's range"""
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise FigureError(f"{name} is not a number: {_shown(value)}")
        if not math.isfinite(value):
            raise FigureError(f"{name} is {value}")
        held(name + suffix, value)
    for name, value in figures.items():
        print(f"{name}{suffix} = {value:.5e}")


def amplifier_figures(path, low_path):
    frequency, (s11, s12, s21, s22) = two_port(path)
    least, where = mu_min(frequency, (s11, s12, s21, s22))
    low = min(least, lowest_mu(low_path))
    signal, image = index_at(frequency, SIGNAL_HZ), index_at(frequency, IMAGE_HZ)
    return {"gain_db": gain_db(frequency, s21), "image_gain_db": gain_db(frequency, s21, IMAGE_HZ),
            "phase_deg": float(np.degrees(np.angle(s21[signal]))),
            "image_phase_deg": float(np.degrees(np.angle(s21[image]))),
            "s11_worst_db": worst_in_band(frequency, s11), "s22_worst_db": worst_in_band(frequency, s22),
            "mu_min": least, "mu_min_ghz": where / 1e9, "mu_min_low": low}


def area_figures(folder, tap, variant):
    """change of S21 (file areaN) and of the weight (file weightN) at the image and the signal for one
    unit's area moved up and down"""
    folder, tap = inputs.path("folder", folder, FigureError), inputs.whole("tap", tap, FigureError, least=1)
    figures = {}
    for stem, name, vector in (("area", "", AREA_VECTOR.format(tap=tap)), ("weight", "weight_", WEIGHT_VECTOR)):
        frequency, nominal = read(folder / f"{stem}{tap}_nominal_{variant}.txt", [vector])
        for state in ("plus", "minus"):
            moved_frequency, moved = read(folder / f"{stem}{tap}_{state}_{variant}.txt", [vector])
            if len(moved_frequency) != len(frequency) or np.any(moved_frequency != frequency):
                raise FigureError(f"{stem}{tap}_{state}_{variant}.txt has other frequencies than the nominal run")
            for label, at in (("image", IMAGE_HZ), ("signal", SIGNAL_HZ)):
                index = index_at(frequency, at)
                ratio = moved[vector][index] / nominal[vector][index]
                figures[f"tap{tap}_{state}_{name}{label}_db"] = float(20 * np.log10(abs(ratio)))
                figures[f"tap{tap}_{state}_{name}{label}_deg"] = float(np.degrees(np.angle(ratio)))
    return figures


def area_main(folder, taps):
    folder, taps = inputs.path("folder", folder, FigureError), inputs.whole("taps", taps, FigureError, least=1)
    measured = {variant: {} for variant in ("lead", "bare")}
    for variant in measured:
        for tap in range(1, taps + 1):
            measured[variant].update(area_figures(folder, tap, variant))
        show(measured[variant], f"_{variant}")
    show({name: larger_change(figures[name] for figures in measured.values()) for name in measured["lead"]})


def larger_change(values):
    """the change of the largest size, the rise where a rise and a fall are as large, so that order does not matter"""
    return max(values, key=lambda value: (abs(value), value))


def settle_us(time, current, ramp_end=RAMP_END_S, band=0.01):
    """time after the ramp's end until the current stays within band of its final value; the last
    fifth of the run must hold a tenth of the band, or the final value is not known"""
    time = _vector("time", time)
    current = _vector("current", current, len(time))
    ramp_end, band = inputs.number("ramp_end", ramp_end, "", FigureError), inputs.number("band", band, "", FigureError)
    if len(time) < 10:
        raise FigureError(f"the transient has {len(time)} points, fewer than 10")
    falls = np.nonzero(np.diff(time) <= 0)[0]
    if len(falls):
        raise FigureError(f"the transient's time {time[falls[0] + 1]:g} s does not rise above {time[falls[0]]:g} s")
    final = current[-1]
    if not final > 0:
        raise FigureError(f"the final supply current {final:g} A is not positive")
    tail = time >= time[-1] - 0.2 * (time[-1] - time[0])
    if np.any(abs(current[tail] / final - 1) > band / 10):
        raise FigureError("the supply current still moves in the last fifth of the run")
    outside = np.nonzero(abs(current / final - 1) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return float(max(time[min(last + 1, len(time) - 1)] - ramp_end, 0.0) * 1e6)


def startup_figures(path):
    """the settling and the supply current of a start-up run, whose time must end at the deck's STARTUP_STOP_S"""
    table = load(path, ["time", STARTUP_VECTOR])
    time, current = table[:, 0], table[:, 1]
    if abs(time[-1] - STARTUP_STOP_S) > 1e-6 * STARTUP_STOP_S:
        raise FigureError(f"{path}: the transient ends at {time[-1]:g} s, not at the deck's {STARTUP_STOP_S:g} s")
    figures = {"icc_final_ma": 1000 * current[-1], "icc_peak_ma": 1000 * current.max()}
    for name, value in figures.items():
        held(name, value, str(path))
    return {"settle_us": held("settle_us", settle_us(time, current), str(path)), **figures}


def startup_main(folder):
    folder = inputs.path("folder", folder, FigureError)
    measured = {variant: startup_figures(folder / f"startup_{variant}.txt") for variant in ("lead", "bare")}
    for variant, figures in measured.items():
        show(figures, f"_{variant}")
    show(worse(measured))


KINDS = {"filter": filter_figures, "amplifier": amplifier_figures, "area": None, "startup": None}


def main(arguments):
    """python3 -m runtap.benches.figures KIND [FOLDER [NAME ...]]: figures of NAME_lead.txt and NAME_bare.txt
    (NAME s unless given), each with its low sweep NAME_VARIANT_low.txt"""
    if not arguments or arguments[0] not in KINDS:
        raise SystemExit(f"usage: python3 -m runtap.benches.figures {'|'.join(KINDS)} [FOLDER [NAME ...]]")
    measure = KINDS[arguments[0]]
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    if arguments[0] == "area":
        area_main(folder, inputs.count("taps", arguments[2], FigureError, least=1) if len(arguments) > 2 else 4)
        return
    if arguments[0] == "startup":
        startup_main(folder)
        return
    for name in arguments[2:] or ["s"]:
        measured = {variant: measure(folder / f"{name}_{variant}.txt", folder / f"{name}_{variant}_low.txt")
                    for variant in ("lead", "bare")}
        prefix = "" if name == "s" else f"{name}_"
        for variant, figures in measured.items():
            show({prefix + key: value for key, value in figures.items()}, f"_{variant}")
        show({prefix + key: value for key, value in worse(measured).items()})
        if arguments[0] == "filter":
            bands = {variant: band_figures(folder / f"{name}_{variant}.txt") for variant in ("lead", "bare")}
            for variant, figures in bands.items():
                show({prefix + key: value for key, value in figures.items()}, f"_{variant}")
            show({prefix + key: value for key, value in worse(bands, BAND_WORSE).items()})


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.figures")
    main(sys.argv[1:])
