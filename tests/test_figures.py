import math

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
