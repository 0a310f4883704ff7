import math
import os
import sys
from pathlib import Path

import numpy as np

SIGNAL_HZ = 140e9
IMAGE_HZ = 105e9
MATCH_BAND_HZ = (135e9, 145e9)
STABILITY_BAND_HZ = (1e9, 300e9)
LOWEST_HZ = 0.1e9
# the figures of each variant of a bench, and whether the worse is the least or the greatest
WORSE = {"gain_db": min, "rejection_db": min, "s11_worst_db": max, "s22_worst_db": max,
         "bw3db_ghz": min, "mu_min": min, "mu_min_low": min, "settle_us": max, "icc_final_ma": max,
         "icc_peak_ma": max}


class FigureError(ValueError):
    pass


def load(path, columns):
    """the numbers of an ngspice wrdata file, which must have that many columns and all finite"""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path}: unparsed line ({error})") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise FigureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, not {columns} columns")
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: a value is not finite")
    return table


def read(path, names):
    """complex vectors from an ngspice wrdata file: a frequency, real and imaginary column per vector"""
    table = load(path, 3 * len(names))
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequencies do not rise")
    return frequency, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
                       for index, name in enumerate(names)}


def index_at(frequency, target):
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FigureError(f"{target / 1e9:g} GHz is not a point of the sweep")
    return index


def decibels(values):
    return 20 * np.log10(np.maximum(abs(values), 1e-30))


def gain_db(frequency, s21, at=SIGNAL_HZ):
    return float(decibels(s21[index_at(frequency, at)]))


def rejection_db(frequency, s21):
    return gain_db(frequency, s21, SIGNAL_HZ) - gain_db(frequency, s21, IMAGE_HZ)


def worst_in_band(frequency, values, band=MATCH_BAND_HZ):
    inside = (frequency >= band[0] - 1) & (frequency <= band[1] + 1)
    if frequency[0] > band[0] + 1 or frequency[-1] < band[1] - 1:
        raise FigureError(f"the sweep does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return float(decibels(values[inside]).max())


def bandwidth_ghz(frequency, s21, at=SIGNAL_HZ, drop_db=3.0):
    """the contiguous band around the signal within drop_db of its gain, edges interpolated"""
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
    inside = (frequency >= band[0] - 1) & (frequency <= band[1] + 1)
    if frequency[0] > band[0] + 1 or frequency[-1] < band[1] - 1:
        raise FigureError(f"the sweep does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    values = mu(*parameters)[inside]
    return float(values.min()), float(frequency[inside][np.argmin(values)])


def two_port(path):
    frequency, vectors = read(path, ["s11", "s12", "s21", "s22"])
    return frequency, [vectors[name] for name in ("s11", "s12", "s21", "s22")]


def lowest_mu(path):
    """the least mu of the low sweep, from 0.1 GHz up"""
    frequency, parameters = two_port(path)
    if frequency[0] > LOWEST_HZ * (1 + 1e-6):
        raise FigureError(f"{path}: the low sweep starts above {LOWEST_HZ / 1e9:g} GHz")
    return float(mu(*parameters).min())


def filter_figures(path, low_path):
    frequency, (s11, s12, s21, s22) = two_port(path)
    least, where = mu_min(frequency, (s11, s12, s21, s22))
    low = min(least, lowest_mu(low_path))
    return {"gain_db": gain_db(frequency, s21), "rejection_db": rejection_db(frequency, s21),
            "s11_worst_db": worst_in_band(frequency, s11), "s22_worst_db": worst_in_band(frequency, s22),
            "bw3db_ghz": bandwidth_ghz(frequency, s21), "mu_min": least, "mu_min_ghz": where / 1e9,
            "mu_min_low": low}


def worse(variants):
    """each figure's worse value over the variants (name to figures)"""
    names = set.intersection(*(set(figures) for figures in variants.values()))
    result = {}
    for name, pick in WORSE.items():
        if name in names:
            result[name] = pick(figures[name] for figures in variants.values())
    return result


def show(figures, suffix=""):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is {value}")
        print(f"{name}{suffix} = {value:.6g}")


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
    figures = {}
    for stem, name in (("area", ""), ("weight", "weight_")):
        frequency, nominal = read(folder / f"{stem}{tap}_nominal_{variant}.txt", ["s21"])
        for state in ("plus", "minus"):
            moved_frequency, moved = read(folder / f"{stem}{tap}_{state}_{variant}.txt", ["s21"])
            if len(moved_frequency) != len(frequency) or np.any(moved_frequency != frequency):
                raise FigureError(f"{stem}{tap}_{state}_{variant}.txt has other frequencies than the nominal run")
            for label, at in (("image", IMAGE_HZ), ("signal", SIGNAL_HZ)):
                index = index_at(frequency, at)
                ratio = moved["s21"][index] / nominal["s21"][index]
                figures[f"tap{tap}_{state}_{name}{label}_db"] = float(20 * np.log10(abs(ratio)))
                figures[f"tap{tap}_{state}_{name}{label}_deg"] = float(np.degrees(np.angle(ratio)))
    return figures


def area_main(folder, taps):
    measured = {variant: {} for variant in ("lead", "bare")}
    for variant in measured:
        for tap in range(1, taps + 1):
            measured[variant].update(area_figures(folder, tap, variant))
        show(measured[variant], f"_{variant}")
    show({name: max((figures[name] for figures in measured.values()), key=abs) for name in measured["lead"]})


def settle_us(time, current, ramp_end=1e-6, band=0.01):
    """time after the ramp's end until the current stays within band of its final value; the last
    fifth of the run must hold a tenth of the band, or the final value is not known"""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise FigureError("the transient has too few points or its time does not rise")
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
    table = load(path, 2)
    time, current = table[:, 0], table[:, 1]
    return {"settle_us": settle_us(time, current), "icc_final_ma": 1000 * current[-1],
            "icc_peak_ma": 1000 * current.max()}


def startup_main(folder):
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
        area_main(folder, int(arguments[2]) if len(arguments) > 2 else 4)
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


if __name__ == "__main__":
    main(sys.argv[1:])
