import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runtap.benches import figures
from runtap.benches.figures import FigureError


def sweep(step_ghz=0.1, top_ghz=300.0):
    return np.arange(1, round(top_ghz / step_ghz) + 1) * step_ghz * 1e9


def write(path, frequency, vectors):
    columns = []
    for values in vectors:
        columns += [frequency, np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(columns))
    return path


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
    path = tmp_path / "s_lead.txt"
    path.write_text("1e9 0.1 0.0 1e9 0.1 0.0 1e9 nan? 0.0 1e9 0.1 0.0\n2e9 0.1 0 2e9 0.1 0 2e9 0.1 0 2e9 0.1 0\n")
    with pytest.raises(FigureError, match="unparsed"):
        figures.two_port(path)


def test_a_file_with_too_few_vectors_fails(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "s_lead.txt", frequency, [np.ones(len(frequency))] * 3)
    with pytest.raises(FigureError, match="columns"):
        figures.two_port(path)


def test_area_figures_give_the_ratio_to_the_nominal_run(tmp_path):
    frequency = np.linspace(105e9, 140e9, 36)
    nominal = np.full(len(frequency), 2.0 + 0j)
    for stem in ("area", "weight"):
        write(tmp_path / f"{stem}1_nominal_lead.txt", frequency, [nominal])
        write(tmp_path / f"{stem}1_plus_lead.txt", frequency, [nominal * 1.01 * np.exp(1j * math.radians(2))])
        write(tmp_path / f"{stem}1_minus_lead.txt", frequency, [nominal / 1.01 * np.exp(-1j * math.radians(3))])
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
                write(tmp_path / f"{stem}1_nominal_{variant}.txt", frequency, [nominal])
                write(tmp_path / f"{stem}1_plus_{variant}.txt", frequency, [nominal * gain])
                write(tmp_path / f"{stem}1_minus_{variant}.txt", frequency, [nominal / gain])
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
    columns = []
    for index, values in enumerate(vectors):
        # s21's rows moved down by one
        shifted = frequency + 0.5e9 if index == 2 else frequency
        columns += [shifted, np.real(values), np.imag(values)]
    path = tmp_path / "s_lead.txt"
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(FigureError, match=r"s_lead.txt: the frequency column of s21 \(column 7\) differs"):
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
            write(tmp_path / f"{stem}1_{state}_lead.txt", frequency + shift, [values])
    with pytest.raises(FigureError, match="area1_minus_lead.txt has other frequencies"):
        figures.area_figures(tmp_path, 1, "lead")
    frequency_short = frequency[:-1]
    for stem in ("area", "weight"):
        write(tmp_path / f"{stem}1_minus_lead.txt", frequency_short, [values[:-1]])
    with pytest.raises(FigureError, match="area1_minus_lead.txt has other frequencies"):
        figures.area_figures(tmp_path, 1, "lead")


def startup_file(path, final_a, peak_a=None):
    time, current = ramp(0.0, final_a)
    if peak_a is not None:
        current[(time > 1e-6) & (time < 2e-6)] = peak_a
    return write_columns(path, time, current)


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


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
