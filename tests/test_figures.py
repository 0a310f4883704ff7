import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runtap.benches import figures
from runtap.benches.figures import FigureError
from runtap.kit import rst


def sweep(step_ghz=0.1, top_ghz=300.0):
    return np.arange(1, round(top_ghz / step_ghz) + 1) * step_ghz * 1e9


def wrdata(path, names, columns):
    """a file as ngspice's wrdata writes it with wr_vecnames and signoff's numdgt of 10"""
    lines = ["".join(f" {name:<16s}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write(path, frequency, vectors, names=tuple(figures.TWO_PORT.values())):
    """complex vectors, each after its own frequency column, under the S-parameters' names unless given"""
    columns, headers = [], []
    for name, values in zip(names, vectors, strict=True):
        columns += [frequency, np.real(values), np.imag(values)]
        headers += ["frequency", name, name]
    return wrdata(path, headers, columns)


def vector(stem, tap=1):
    return figures.AREA_VECTOR.format(tap=tap) if stem == "area" else figures.WEIGHT_VECTOR


# the 3 dB band of band_pass in units of half_width
THREE_DB = 2 * math.sqrt(10 ** 0.3 - 1)


def band_pass(frequency, centre=140e9, half_width=10e9, peak_db=6.0):
    detuning = (frequency - centre) / half_width
    return 10 ** (peak_db / 20) / np.sqrt(1 + detuning ** 2)


def test_gain_and_rejection_read_the_grid_points():
    frequency = sweep()
    s21 = np.where(abs(frequency - 105e9) < 1, 10 ** (-30 / 20), 10 ** (6 / 20)).astype(complex)
    assert figures.gain_db(frequency, s21) == pytest.approx(6.0)
    assert figures.rejection_db(frequency, s21) == pytest.approx(36.0)


def test_a_frequency_off_the_grid_fails():
    frequency = sweep(step_ghz=0.3)
    with pytest.raises(FigureError, match="not a point"):
        figures.gain_db(frequency, np.ones(len(frequency)), 140.05e9)


def test_bandwidth_against_the_closed_form():
    frequency = sweep(0.1)
    assert figures.bandwidth_ghz(frequency, band_pass(frequency)) == pytest.approx(10 * THREE_DB, abs=0.01)
    narrow = band_pass(frequency, half_width=4.95e9)
    assert figures.bandwidth_ghz(frequency, narrow) == pytest.approx(4.95 * THREE_DB, abs=0.01)


def test_a_band_that_reaches_the_sweep_end_fails():
    frequency = sweep(0.1, top_ghz=145.0)
    with pytest.raises(FigureError, match="end of the sweep"):
        figures.bandwidth_ghz(frequency, band_pass(frequency))


def test_worst_match_picks_the_greatest_in_either_order():
    frequency = sweep()
    for first, second in ((-12.0, -9.0), (-9.0, -12.0)):
        s11 = np.full(len(frequency), 10 ** (-20 / 20), dtype=complex)
        s11[figures.index_at(frequency, 136e9)] = 10 ** (first / 20)
        s11[figures.index_at(frequency, 144e9)] = 10 ** (second / 20)
        # outside the band, larger still
        s11[figures.index_at(frequency, 150e9)] = 1.0
        assert figures.worst_in_band(frequency, s11) == pytest.approx(-9.0)


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    frequency = sweep()
    zero = np.zeros(len(frequency), dtype=complex)
    s22 = np.full(len(frequency), 0.8 + 0.3j)
    least, _ = figures.mu_min(frequency, (zero + 0.5, zero, zero + 3.0, s22))
    assert least == pytest.approx(1 / abs(0.8 + 0.3j))


def test_mu_min_picks_the_least_in_either_order():
    frequency = sweep()
    zero = np.zeros(len(frequency), dtype=complex)
    for low, high in ((1.1, 0.9), (0.9, 1.1)):
        s22 = np.full(len(frequency), 0.5, dtype=complex)
        s22[figures.index_at(frequency, 50e9)] = 1 / low
        s22[figures.index_at(frequency, 200e9)] = 1 / high
        least, where = figures.mu_min(frequency, (zero, zero, zero + 2, s22))
        assert least == pytest.approx(0.9)
        assert where == pytest.approx(50e9 if low < high else 200e9)


def test_a_stability_band_outside_the_sweep_fails():
    frequency = sweep(0.1, top_ghz=200.0)
    zero = np.zeros(len(frequency), dtype=complex)
    with pytest.raises(FigureError, match="does not cover"):
        figures.mu_min(frequency, (zero, zero, zero, zero))


def test_worse_takes_the_least_gain_and_the_greatest_match_in_either_order():
    lead = {"gain_db": 5.0, "s11_worst_db": -12.0, "mu_min": 1.2}
    bare = {"gain_db": 6.0, "s11_worst_db": -11.0, "mu_min": 1.1}
    for variants in ({"lead": lead, "bare": bare}, {"bare": bare, "lead": lead}):
        assert figures.worse(variants) == {"gain_db": 5.0, "s11_worst_db": -11.0, "mu_min": 1.1}


def test_filter_figures_from_a_file(tmp_path):
    frequency = sweep()
    s21 = band_pass(frequency).astype(complex)
    s21[figures.index_at(frequency, 105e9)] *= 10 ** (-40 / 20)
    flat = np.full(len(frequency), 0.1, dtype=complex)
    path = write(tmp_path / "s_lead.txt", frequency, [flat, flat * 0.01, s21, flat])
    low = np.geomspace(0.1e9, 1e9, 11)
    low_path = write(tmp_path / "s_lead_low.txt", low, [np.full(len(low), 0.9 + 0j)] * 2
                     + [np.zeros(len(low), dtype=complex)] + [np.full(len(low), 0.5 + 0j)])
    measured = figures.filter_figures(path, low_path)
    assert measured["gain_db"] == pytest.approx(6.0)
    assert measured["rejection_db"] > 40
    assert measured["s11_worst_db"] == pytest.approx(-20.0)
    assert measured["bw3db_ghz"] == pytest.approx(10 * THREE_DB, abs=0.01)
    assert measured["mu_min_low"] == pytest.approx(1 / 0.5)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        figures.two_port(tmp_path / "s_lead.txt")


def test_a_garbled_file_fails(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "s_lead.txt", frequency, [np.ones(len(frequency))] * 4)
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("1.0000000000e+00", "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match=r"s_lead.txt: line 3: 'nan\?' is not a number as wrdata writes it"):
        figures.two_port(path)


def test_a_file_with_too_few_vectors_fails(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "s_lead.txt", frequency, [np.ones(len(frequency))] * 3, list(figures.TWO_PORT.values())[:3])
    with pytest.raises(FigureError, match="9 column names, not the 12 of frequency s_1_1 s_1_1"):
        figures.two_port(path)


def test_area_figures_give_the_ratio_to_the_nominal_run(tmp_path):
    frequency = np.linspace(105e9, 140e9, 36)
    nominal = np.full(len(frequency), 2.0 + 0j)
    for stem in ("area", "weight"):
        names = [vector(stem)]
        write(tmp_path / f"{stem}1_nominal_lead.txt", frequency, [nominal], names)
        write(tmp_path / f"{stem}1_plus_lead.txt", frequency, [nominal * 1.01 * np.exp(1j * math.radians(2))], names)
        write(tmp_path / f"{stem}1_minus_lead.txt", frequency, [nominal / 1.01 * np.exp(-1j * math.radians(3))], names)
    measured = figures.area_figures(tmp_path, 1, "lead")
    assert measured["tap1_plus_weight_image_deg"] == pytest.approx(2.0)
    assert measured["tap1_plus_signal_db"] == pytest.approx(20 * math.log10(1.01))
    assert measured["tap1_plus_image_deg"] == pytest.approx(2.0)
    assert measured["tap1_minus_signal_deg"] == pytest.approx(-3.0)


def test_the_command_refuses_an_unknown_kind():
    with pytest.raises(SystemExit, match="usage"):
        figures.main(["noise"])


def ramp(overshoot_until_us, final=0.02):
    time = np.linspace(0, 20e-6, 4001)
    current = np.minimum(time / 1e-6, 1.0) * final
    current[(time > 1e-6) & (time < overshoot_until_us * 1e-6)] = final * 1.5
    return time, current


def test_settle_time_is_counted_from_the_ramps_end():
    time, current = ramp(3.0)
    assert figures.settle_us(time, current) == pytest.approx(2.0, abs=0.01)


def test_settle_time_just_inside_and_outside_the_band():
    time, current = ramp(0.0)
    inside, outside = current.copy(), current.copy()
    window = (time > 4e-6) & (time < 5e-6)
    inside[window] *= 1.0099
    outside[window] *= 1.0101
    assert figures.settle_us(time, inside) == pytest.approx(0.0, abs=0.01)
    assert figures.settle_us(time, outside) == pytest.approx(4.0, abs=0.01)


def test_a_current_still_moving_at_the_end_fails():
    time, current = ramp(0.0)
    current = current * (1 + 0.01 * time / time[-1])
    with pytest.raises(FigureError, match="still moves"):
        figures.settle_us(time, current)


def test_a_missing_startup_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        figures.startup_main(tmp_path)


def test_area_figures_keep_the_larger_change_of_the_two_variants_in_either_order(tmp_path, capsys):
    frequency = np.linspace(105e9, 140e9, 36)
    nominal = np.full(len(frequency), 1.0 + 0j)
    for first, second in ((1.02, 1.01), (1.01, 1.02)):
        for variant, gain in (("lead", first), ("bare", second)):
            for stem in ("area", "weight"):
                names = [vector(stem)]
                write(tmp_path / f"{stem}1_nominal_{variant}.txt", frequency, [nominal], names)
                write(tmp_path / f"{stem}1_plus_{variant}.txt", frequency, [nominal * gain], names)
                write(tmp_path / f"{stem}1_minus_{variant}.txt", frequency, [nominal / gain], names)
        figures.area_main(tmp_path, 1)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["tap1_plus_image_db"]) == pytest.approx(20 * math.log10(1.02), rel=1e-5)
        assert float(printed["tap1_minus_image_db"]) == pytest.approx(-20 * math.log10(1.02), rel=1e-5)


def low_sweep_file(path, start_ghz=0.1, stop_ghz=1.0):
    low = np.geomspace(start_ghz * 1e9, stop_ghz * 1e9, 11)
    return write(path, low, [np.full(len(low), 0.9 + 0j)] * 2 + [np.zeros(len(low), dtype=complex)]
                 + [np.full(len(low), 0.5 + 0j)])


def test_a_vector_with_frequencies_of_its_own_fails(tmp_path):
    frequency = sweep(0.5)
    vectors = [np.full(len(frequency), 0.1 + 0j)] * 4
    columns, names = [], []
    for index, (name, values) in enumerate(zip(figures.TWO_PORT.values(), vectors)):
        # s21's rows moved down by one
        shifted = frequency + 0.5e9 if index == 2 else frequency
        columns += [shifted, np.real(values), np.imag(values)]
        names += ["frequency", name, name]
    path = wrdata(tmp_path / "s_lead.txt", names, columns)
    with pytest.raises(FigureError, match=r"s_lead.txt: the frequency column of s_2_1 \(column 7\) differs"):
        figures.two_port(path)


def test_equal_neighbouring_frequencies_fail(tmp_path):
    frequency = sweep(0.5)
    frequency[100] = frequency[99]
    path = write(tmp_path / "s_lead.txt", frequency, [np.full(len(frequency), 0.1 + 0j)] * 4)
    with pytest.raises(FigureError, match=r"s_lead.txt: the frequency of row 101, 5e\+10 Hz, does not rise"):
        figures.two_port(path)
    with pytest.raises(FigureError, match="does not rise"):
        figures.gain_db(frequency, np.ones(len(frequency)))


def test_a_low_sweep_that_does_not_cover_a_tenth_to_one_gigahertz_fails(tmp_path):
    assert figures.lowest_mu(low_sweep_file(tmp_path / "full.txt")) == pytest.approx(1 / 0.5)
    for start, stop in ((0.11, 1.0), (0.1, 0.99)):
        path = low_sweep_file(tmp_path / f"low_{start}_{stop}.txt", start, stop)
        with pytest.raises(FigureError, match=f"runs from {start:g} to {stop:g} GHz and does not cover 0.1 to 1"):
            figures.lowest_mu(path)


def test_a_transient_with_too_few_points_or_falling_time_fails():
    time = np.linspace(0, 20e-6, 10)
    current = np.full(10, 0.02)
    assert figures.settle_us(time, current) == 0.0
    with pytest.raises(FigureError, match="9 points, fewer than 10"):
        figures.settle_us(time[:9], current[:9])
    for swapped in (time[[0, 1, 2, 4, 3, 5, 6, 7, 8, 9]], time[[0, 1, 2, 3, 3, 5, 6, 7, 8, 9]]):
        with pytest.raises(FigureError, match="time .* does not rise"):
            figures.settle_us(swapped, current)


def test_an_area_run_with_other_frequencies_than_the_nominal_fails(tmp_path):
    frequency = np.linspace(105e9, 140e9, 36)
    values = np.full(len(frequency), 1.0 + 0j)
    for state, shift in (("nominal", 0.0), ("plus", 0.0), ("minus", 1e9)):
        for stem in ("area", "weight"):
            write(tmp_path / f"{stem}1_{state}_lead.txt", frequency + shift, [values], [vector(stem)])
    with pytest.raises(FigureError, match="area1_minus_lead.txt has other frequencies"):
        figures.area_figures(tmp_path, 1, "lead")
    frequency_short = frequency[:-1]
    for stem in ("area", "weight"):
        write(tmp_path / f"{stem}1_minus_lead.txt", frequency_short, [values[:-1]], [vector(stem)])
    with pytest.raises(FigureError, match="area1_minus_lead.txt has other frequencies"):
        figures.area_figures(tmp_path, 1, "lead")


def startup_file(path, final_a, peak_a=None):
    time, current = ramp(0.0, final_a)
    if peak_a is not None:
        current[(time > 1e-6) & (time < 2e-6)] = peak_a
    return wrdata(path, ["time", figures.STARTUP_VECTOR], [time, current])


def test_supply_currents_at_the_ends_of_the_range_pass(tmp_path):
    for final in (1.0e-3, 0.1):
        measured = figures.startup_figures(startup_file(tmp_path / "startup_lead.txt", final))
        assert measured["icc_final_ma"] == pytest.approx(final * 1000)
        assert measured["icc_peak_ma"] == pytest.approx(final * 1000)


def test_a_supply_current_outside_the_range_fails(tmp_path):
    cases = (("icc_final_ma", 0.99e-3, None), ("icc_final_ma", 0.1001, None),
             # a file in mA read as A
             ("icc_final_ma", 16.823, None),
             ("icc_peak_ma", 0.019, 0.1001))
    for name, final, peak in cases:
        path = startup_file(tmp_path / "startup_lead.txt", final, peak)
        with pytest.raises(FigureError, match=f"startup_lead.txt: {name} = .* is outside 1 to 100 mA"):
            figures.startup_figures(path)


def test_peak_frequency_of_a_parabola_between_grid_points():
    frequency = sweep(0.5)
    level = 10 - 0.01 * (frequency / 1e9 - 133.3) ** 2
    assert figures.peak_ghz(frequency, 10 ** (level / 20)) == pytest.approx(133.3, abs=1e-6)
    # a flat top of three points
    flat = np.where(abs(frequency - 133.5e9) < 0.6e9, 2.0, 1.0)
    assert figures.peak_ghz(frequency, flat) == pytest.approx(133.5)
    flat[figures.index_at(frequency, 150e9)] = 2.0
    with pytest.raises(FigureError, match="two separate greatest points, 133 and 150 GHz"):
        figures.peak_ghz(frequency, flat)


def test_peak_frequency_follows_the_greater_of_two_peaks_in_either_order():
    frequency = sweep(0.5)
    for first, second, where in ((2.0, 3.0, 150.0), (3.0, 2.0, 130.0)):
        s21 = np.ones(len(frequency), dtype=complex)
        s21[figures.index_at(frequency, 130e9)] = first
        s21[figures.index_at(frequency, 150e9)] = second
        assert figures.peak_ghz(frequency, s21) == pytest.approx(where)


def test_peak_frequency_of_a_sweep_that_stops_below_the_band_fails():
    frequency = sweep(0.5, top_ghz=120.0)
    with pytest.raises(FigureError, match="greatest S21 lies at the sweep's end, 120 GHz"):
        figures.peak_ghz(frequency, band_pass(frequency))


def mirrored_case(frequency, signal_db):
    """S21 of 1 outside the two bands, 40 dB down in 100 to 110 GHz, and the given dB at signal points"""
    s21 = np.ones(len(frequency), dtype=complex)
    s21[(frequency >= 100e9 - 1) & (frequency <= 110e9 + 1)] = 0.01
    for ghz, level in signal_db.items():
        s21[figures.index_at(frequency, ghz * 1e9)] = 10 ** (level / 20)
    return s21


def test_mirrored_rejection_by_hand():
    frequency = sweep(0.5)
    assert figures.mirrored_rejection_db(frequency, mirrored_case(frequency, {})) == pytest.approx(40.0)
    # each end of the band against its own image: 135 against 110 GHz, 145 against 100 GHz
    for ghz, image_ghz in ((135.0, 110.0), (145.0, 100.0), (137.5, 107.5)):
        s21 = mirrored_case(frequency, {})
        s21[figures.index_at(frequency, image_ghz * 1e9)] = 0.1
        assert figures.mirrored_rejection_db(frequency, s21) == pytest.approx(20.0)
    # a signal point outside the band is not counted
    s21 = mirrored_case(frequency, {134.5: -30.0, 145.5: -30.0})
    assert figures.mirrored_rejection_db(frequency, s21) == pytest.approx(40.0)


def test_mirrored_rejection_takes_the_least_in_either_order():
    frequency = sweep(0.5)
    for first, second in ((-20.0, -14.0), (-14.0, -20.0)):
        s21 = mirrored_case(frequency, {136.0: first, 144.0: second})
        assert figures.mirrored_rejection_db(frequency, s21) == pytest.approx(20.0)


def test_mirrored_rejection_of_a_sweep_that_misses_a_band_fails():
    for start, stop in ((100.5, 300.0), (0.5, 144.5)):
        frequency = np.arange(round(start * 2), round(stop * 2) + 1) * 0.5e9
        with pytest.raises(FigureError, match=f"runs from {start:g} to {stop:g} GHz and does not cover 100 to 145"):
            figures.mirrored_rejection_db(frequency, np.ones(len(frequency)))
    frequency = sweep(0.7)
    with pytest.raises(FigureError, match="135 GHz is not a point"):
        figures.mirrored_rejection_db(frequency, np.ones(len(frequency)))


def test_the_filter_post_prints_the_band_figures_after_the_others(tmp_path, capsys):
    frequency = sweep(0.5)
    flat = np.full(len(frequency), 0.1, dtype=complex)
    peaks = {"lead": 133.0, "bare": 136.0}
    for variant, centre in peaks.items():
        s21 = band_pass(frequency, centre=centre * 1e9).astype(complex)
        write(tmp_path / f"s_{variant}.txt", frequency, [flat, flat * 0.01, s21, flat])
        low_sweep_file(tmp_path / f"s_{variant}_low.txt")
    figures.main(["filter", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:8] == ["gain_db_lead", "rejection_db_lead", "s11_worst_db_lead", "s22_worst_db_lead",
                         "bw3db_ghz_lead", "mu_min_lead", "mu_min_ghz_lead", "mu_min_low_lead"]
    assert names[-6:] == ["peak_ghz_lead", "mirrored_rejection_db_lead", "peak_ghz_bare",
                          "mirrored_rejection_db_bare", "peak_ghz", "mirrored_rejection_db"]
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert printed["peak_ghz_lead"] == pytest.approx(133.0)
    # the worse peak is the one farther from 140 GHz
    assert printed["peak_ghz"] == pytest.approx(133.0)
    assert printed["mirrored_rejection_db"] == min(printed["mirrored_rejection_db_lead"],
                                                   printed["mirrored_rejection_db_bare"])
    for lead, bare in ((146.5, 134.0), (134.0, 146.5)):
        assert figures.worse({"lead": {"peak_ghz": lead, "mirrored_rejection_db": lead - 120},
                              "bare": {"peak_ghz": bare, "mirrored_rejection_db": bare - 120}},
                             figures.BAND_WORSE) == {"peak_ghz": 146.5, "mirrored_rejection_db": 14.0}


def test_a_wrong_type_or_a_numpy_scalar_gets_a_figure_error(tmp_path):
    frequency = sweep()
    cases = [lambda: figures.gain_db(np.float64(140e9), np.float64(1.0)),
             lambda: figures.gain_db(frequency, np.ones(len(frequency) - 1)),
             lambda: figures.gain_db(frequency, np.full(len(frequency), "1")),
             lambda: figures.index_at(frequency, "140e9"),
             lambda: figures.worst_in_band(frequency, np.ones(len(frequency)), band=None),
             lambda: figures.mu_min(frequency, np.float64(1.0)),
             lambda: figures.bandwidth_ghz(frequency, np.ones(len(frequency)), drop_db="3"),
             lambda: figures.peak_ghz([1e9, 2e9, 3e9], [1.0, float("nan"), 1.0]),
             lambda: figures.settle_us(np.float64(1.0), np.float64(0.02)),
             lambda: figures.show({"gain_db": "5.5"}),
             lambda: figures.show({"gain_db": np.complex128(1j)}),
             lambda: figures.worse({}),
             lambda: figures.area_main(tmp_path, 1.5),
             lambda: figures.area_figures(None, 1, "lead"),
             lambda: figures.two_port(None)]
    for case in cases:
        with pytest.raises(FigureError):
            case()
    figures.show({"gain_db": np.float64(5.5)})


def run_module(module, *arguments):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", module, *arguments], capture_output=True, text=True,
                          cwd=root, env=environment, timeout=120)


def test_the_command_prints_one_line_for_a_refused_input(tmp_path):
    for arguments, message in ((["filter", str(tmp_path)], "s_lead.txt: no such file"),
                               (["area", str(tmp_path), "four"], "taps 'four' is not a whole number"),
                               (["startup", str(tmp_path)], "startup_lead.txt: no such file")):
        result = run_module("runtap.benches.figures", *arguments)
        assert result.returncode != 0
        assert "Traceback" not in result.stderr
        assert len(result.stderr.splitlines()) == 1
        assert message in result.stderr


def test_the_command_refuses_a_count_in_other_digits_with_one_line(tmp_path):
    # str.isdigit takes a superscript two, and int takes an Arabic-Indic three
    for text in ("²", "٣", "4.0"):
        result = run_module("runtap.benches.figures", "area", str(tmp_path), text)
        assert result.returncode != 0
        assert result.stderr.splitlines() == [f"runtap.benches.figures: taps {text!r} is not a whole number"]
    for arguments, message in ((["4"], "area1_nominal_lead.txt: no such file"),
                               (["0"], "taps 0 is not a whole number")):
        result = run_module("runtap.benches.figures", "area", str(tmp_path), *arguments)
        assert len(result.stderr.splitlines()) == 1 and message in result.stderr


def test_an_empty_startup_file_fails_with_one_line(tmp_path):
    (tmp_path / "startup_lead.txt").write_text("")
    result = run_module("runtap.benches.figures", "startup", str(tmp_path))
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"runtap.benches.figures: {tmp_path / 'startup_lead.txt'}: the file is empty"]
    assert result.stdout == ""


def two_port_file(path, last=-0.39375260691):
    """flat S-parameters whose last number, the imaginary part of s22 at 300 GHz, is given"""
    frequency = sweep(0.5)
    flat = np.full(len(frequency), 0.1 + 0.05j)
    s22 = np.full(len(frequency), 0.55 + 0.05j)
    s22[-1] = 0.55 + 1j * last
    return write(path, frequency, [flat, flat * 0.01, band_pass(frequency).astype(complex), s22])


def test_a_number_cut_at_the_end_of_the_file_fails(tmp_path):
    path = two_port_file(tmp_path / "s_lead.txt")
    text = path.read_text()
    assert text.endswith(" -3.9375260691e-01 \n")
    assert figures.two_port(path)[1][3][-1] == pytest.approx(0.55 - 0.39375260691j)
    whole = text[:-len("-3.9375260691e-01 \n")]
    cases = (("-3.937526", "the last line is cut"), ("-3.937526\n", "'-3.937526' is not a number as wrdata writes it"),
             ("-3.9375260691e-0\n", "'-3.9375260691e-0' is not a number as wrdata writes it"),
             ("-3.9375260691e\n", "'-3.9375260691e' is not a number as wrdata writes it"),
             # whole in form, but with fewer digits than every other number of the file
             ("-3.937526069e-01\n", "'-3.937526069e-01' is not a number as wrdata writes it, with 10 digits"))
    for end, message in cases:
        path.write_text(whole + end)
        with pytest.raises(FigureError, match=re.escape(message)):
            figures.two_port(path)


def test_a_file_without_its_column_names_fails(tmp_path):
    path = two_port_file(tmp_path / "s_lead.txt")
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(FigureError, match="no line of column names; the deck must set wr_vecnames"):
        figures.two_port(path)


@pytest.mark.parametrize("names, column, found, wanted", [
    (("s_2_2", "s_1_2", "s_2_1", "s_1_1"), 2, "s_2_2", "s_1_1"),
    (("s_1_1", "s_2_1", "s_1_2", "s_2_2"), 5, "s_2_1", "s_1_2"),
    # ngspice's j() turns S21 by 90 degrees, so that its real column holds S21's imaginary part
    (("s_1_1", "s_1_2", "j(s_2_1)", "s_2_2"), 8, "j(s_2_1)", "s_2_1")])
def test_columns_under_other_names_fail(tmp_path, names, column, found, wanted):
    frequency = sweep(0.5)
    path = write(tmp_path / "s_lead.txt", frequency, [np.full(len(frequency), 0.5 + 0.1j)] * 4, names)
    with pytest.raises(FigureError, match=re.escape(f"s_lead.txt: column {column} is {found}, not {wanted}")):
        figures.two_port(path)


def test_a_bandwidth_drop_that_is_not_positive_fails():
    frequency = sweep(0.1)
    s21 = band_pass(frequency)
    assert 0 < figures.bandwidth_ghz(frequency, s21, drop_db=1e-6) < 0.2
    for drop in (0.0, -3.0):
        with pytest.raises(FigureError, match=f"drop_db {drop:g} dB is not positive"):
            figures.bandwidth_ghz(frequency, s21, drop_db=drop)


def test_worse_refuses_a_figure_missing_from_one_variant_in_either_order():
    full, short = {"gain_db": 5.0, "mu_min": 1.1}, {"gain_db": 6.0}
    for variants in ({"lead": full, "bare": short}, {"bare": short, "lead": full}):
        with pytest.raises(FigureError, match="mu_min is missing from the variant bare"):
            figures.worse(variants)


def test_worse_refuses_a_figure_that_is_not_a_number_in_either_order():
    for lead, bare in ((math.nan, 5.0), (5.0, math.nan)):
        variant = "lead" if math.isnan(lead) else "bare"
        with pytest.raises(FigureError, match=f"gain_db of the variant {variant} is nan"):
            figures.worse({"lead": {"gain_db": lead}, "bare": {"gain_db": bare}})
        with pytest.raises(FigureError, match=f"peak_ghz of the variant {variant} is nan"):
            figures.worse({"lead": {"peak_ghz": lead}, "bare": {"peak_ghz": bare}}, figures.BAND_WORSE)


def test_two_peaks_as_far_from_the_signal_give_the_higher_in_either_order():
    for lead, bare in ((134.0, 146.0), (146.0, 134.0)):
        assert figures.worse({"lead": {"peak_ghz": lead}, "bare": {"peak_ghz": bare}}, figures.BAND_WORSE) == {
            "peak_ghz": 146.0}


def test_a_rise_and_a_fall_as_large_give_the_rise_in_either_order():
    for values in ((0.172, -0.172), (-0.172, 0.172)):
        assert figures.larger_change(values) == 0.172
    for values in ((0.1, -0.2), (-0.2, 0.1)):
        assert figures.larger_change(values) == -0.2


def test_a_band_without_a_point_of_the_sweep_fails():
    frequency = sweep(0.1)
    ones, zero = np.ones(len(frequency), dtype=complex), np.zeros(len(frequency), dtype=complex)
    # 140 GHz counts 0.5 Hz outside the band, and not 2 Hz outside
    holding, empty = (140e9 + 0.5, 140.1e9 - 2), (140e9 + 2, 140.1e9 - 2)
    assert figures.worst_in_band(frequency, ones, holding) == pytest.approx(0.0)
    assert figures.mu_min(frequency, (zero, zero, zero + 2, zero + 0.5), holding) == pytest.approx((2.0, 140e9))
    with pytest.raises(FigureError, match="the band 140 to 140.1 GHz holds no point of the sweep"):
        figures.worst_in_band(frequency, ones, empty)
    with pytest.raises(FigureError, match="the band 140 to 140.1 GHz holds no point of the sweep"):
        figures.mu_min(frequency, (zero, zero, zero + 2, zero + 0.5), empty)


@pytest.mark.parametrize("row", figures.RANGES, ids=lambda row: row[0])
def test_each_kind_of_figure_holds_its_ends_and_refuses_a_value_just_past_them(row):
    label, words, unit, least, greatest, _ = row
    name = f"x_{words[0]}"
    assert figures.kind(name) == row
    step = 1e-9 * max(1.0, abs(least), abs(greatest))
    assert figures.held(name, least) == least
    assert figures.held(name, greatest) == greatest
    for value in (least - step, greatest + step):
        with pytest.raises(FigureError, match=re.escape(f"is outside {least:g} to {greatest:g} {unit}, the range of "
                                                        f"a {label}")):
            figures.held(name, value)


def test_a_figure_is_of_the_first_kind_that_its_name_holds():
    assert figures.kind("icc_final_ma_lead")[0] == "supply current"
    assert figures.kind("tap1_ic_ma_lead")[0] == "bias current"
    assert figures.kind("mu_min_ghz_lead")[0] == "frequency"
    assert figures.kind("bw3db_ghz")[0] == "frequency"
    assert figures.kind("mu_min_low")[0] == "mu-factor"
    with pytest.raises(FigureError, match="a_overhead_ua is of no kind of figure"):
        figures.kind("a_overhead_ua")


def test_the_document_gives_the_codes_figure_ranges_before_its_limitations():
    text = (Path(__file__).resolve().parents[1] / "doc" / "wamp.rst").read_text()
    rows = [[f"{label} (``{'``, ``'.join(words)}``)", unit, f"{least:g}", f"{greatest:g}", reason]
            for label, words, unit, least, greatest, reason in figures.RANGES]
    assert rst.list_table(["figure kind", "unit", "least", "greatest", "reason"], rows) in text
    headings = re.findall(r"^(.+)\n-+\n", text, re.M)
    assert headings[headings.index("Figure ranges") + 1] == "Limitations"


def test_show_gives_the_six_digits_of_g_in_a_form_that_no_cut_keeps(capsys):
    values = {"gain_db": 25.3013, "rejection_db": 25.0, "s11_worst_db": -11.370751, "mu_min": 1.0512649,
              "peak_ghz": 136.2312, "settle_us": 0.0}
    figures.show(values)
    for line, value in zip(capsys.readouterr().out.splitlines(), values.values(), strict=True):
        text = line.split(" = ")[1]
        assert figures.SHOWN.fullmatch(text)
        assert float(text) == float(f"{value:.6g}")
        assert not any(figures.SHOWN.fullmatch(text[:end]) for end in range(1, len(text)))


def test_show_refuses_a_figure_outside_its_range_and_prints_nothing(capsys):
    with pytest.raises(FigureError, match="settle_us_lead = 1199 is outside 0 to 20 us, the range of a time"):
        figures.show({"icc_final_ma": 17.3, "settle_us": 1199.0}, "_lead")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("scale", [1e6, 1e3])
def test_a_startup_time_axis_in_us_or_ms_fails(tmp_path, scale):
    time, current = ramp(3.0)
    path = wrdata(tmp_path / "startup_lead.txt", ["time", figures.STARTUP_VECTOR], [time * scale, current])
    with pytest.raises(FigureError, match=f"the transient ends at {20e-6 * scale:g} s, not at the deck's 2e-05 s"):
        figures.startup_figures(path)
    # were the axis taken, the settling would fall outside its range
    with pytest.raises(FigureError, match="settle_us = .* is outside 0 to 20 us"):
        figures.held("settle_us", figures.settle_us(time * scale, current))


def test_a_startup_run_ends_at_the_decks_stop_time(tmp_path):
    time, current = ramp(0.0)
    for stretch in (1 + 0.5e-6, 1 - 0.5e-6):
        path = wrdata(tmp_path / "startup_lead.txt", ["time", figures.STARTUP_VECTOR], [time * stretch, current])
        assert figures.startup_figures(path)["icc_final_ma"] == pytest.approx(20.0)
    for stretch in (1 + 2e-6, 1 - 2e-6):
        path = wrdata(tmp_path / "startup_lead.txt", ["time", figures.STARTUP_VECTOR], [time * stretch, current])
        with pytest.raises(FigureError, match="the transient ends at .* s, not at the deck's 2e-05 s"):
            figures.startup_figures(path)
