import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runtap.benches import decks, report
from runtap.benches.report import ReportError


def run_folder(root, bench, point, text, log="run.log"):
    """a run's folder whose log holds the text; ngspice's echo writes a number as %G, figures.show as %.5e"""
    folder = root / f"fir4.sim.{bench}" / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def test_figures_come_from_the_run_and_the_post_script(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nicc_ma = 1.8e+01\nnoise = garbled\n")
    (tmp_path / "post.log").write_text("gain_db = 5.50000e+00\n")
    found = report.figures(tmp_path)
    assert found == {"icc_ma": [("run.log", "1.8e+01")], "noise": [("run.log", "garbled")],
                     "gain_db": [("post.log", "5.50000e+00")]}
    assert report.pick(found, "icc_ma", "here") == 18.0
    assert report.pick(found, "gain_db", "here") == 5.5
    with pytest.raises(ReportError, match="here: noise = garbled in run.log is not a number as ngspice prints it"):
        report.pick(found, "noise", "here")


def test_a_run_without_a_log_fails(tmp_path):
    with pytest.raises(ReportError, match="no run.log"):
        report.figures(tmp_path)


def test_a_figure_missing_from_the_run_fails(tmp_path):
    run_folder(tmp_path, "chain_sp", "slow", "icc_ma = 12.0\n")
    with pytest.raises(ReportError, match="no figure gain_db"):
        report.Runs(tmp_path).get("chain_sp", "slow", "gain_db")


def test_a_figure_that_is_not_finite_fails(tmp_path):
    run_folder(tmp_path, "chain_op", "fast", "icc_ma = nan\n")
    with pytest.raises(ReportError, match="chain_op at fast: icc_ma = nan in run.log is not a number as ngspice"):
        report.Runs(tmp_path).get("chain_op", "fast", "icc_ma")


def test_the_monte_carlo_summary_counts_the_samples_at_the_limit(tmp_path):
    for sample, value in enumerate((29.99, 30.0, 45.0), start=1):
        run_folder(tmp_path, "chain_mc", f"typical_sample_{sample}", f"rejection_db = {value:G}\n")
    summary = report.mc_summary(report.Runs(tmp_path), 3)
    assert summary["held"] == 2
    assert summary["worst"] == 29.99
    assert summary["median"] == 30.0
    with pytest.raises(ReportError, match="no run.log"):
        report.mc_summary(report.Runs(tmp_path), 4)


def filter_runs(root):
    figures_of = {"chain_sp": ("gain_db", "rejection_db", "mirrored_rejection_db", "s11_worst_db", "s22_worst_db",
                               "bw3db_ghz", "peak_ghz", "mu_min", "mu_min_low"),
                  "chain_noise": ("nf_db",), "chain_op": ("icc_ma",), "bias_startup": ("settle_us",),
                  **{f"wamp_sp_tap{tap}": ("mu_min",) for tap in range(1, 5)}}
    for number, corner in enumerate(report.CORNERS, start=1):
        for bench, names in figures_of.items():
            run_folder(root, bench, corner,
                       "".join(f"{name} = {number + index / 10:G}\n" for index, name in enumerate(names)))


def test_the_filter_table_has_a_column_for_each_corner(tmp_path):
    filter_runs(tmp_path)
    lines = report.filter_table(report.Runs(tmp_path)).splitlines()
    assert lines[3:8] == ["   * - figure", "     - typical", "     - slow", "     - fast", "     - run"]
    rows = {}
    for index, line in enumerate(lines):
        if line.startswith("   * - "):
            rows[line[7:]] = [cell[7:] for cell in lines[index + 1:index + 5]]
    assert rows["gain at 140 GHz (dB)"] == ["1.00", "2.00", "3.00", "chain_sp"]
    assert rows["supply current (mA)"] == ["1.00", "2.00", "3.00", "chain_op"]
    assert rows["least mu of the weighting amplifiers, 1 to 300 GHz"] == ["1.00", "2.00", "3.00", "wamp_sp_tap1 to 4"]
    assert rows["frequency of the S21 peak (GHz)"] == ["1.60", "2.60", "3.60", "chain_sp"]
    assert rows["least rejection, 135 to 145 GHz over its image at 110 to 100 GHz (dB)"] == [
        "1.20", "2.20", "3.20", "chain_sp"]


def test_weight_phases_on_both_sides_of_180_degrees(tmp_path):
    # chain_mc prints the phase as the centre plus the weight's angle from it, so 181 is not wrapped to -179
    for sample, value in enumerate((178.5, 180.0, 181.5, 175.0 + 90.0, 175.0 - 90.0), start=1):
        run_folder(tmp_path, "chain_mc", f"typical_sample_{sample}", f"weight2_deg = {value:G}\n")
    runs = report.Runs(tmp_path)
    centres = (-150.0, 175.0)
    assert report.weight_phases(runs, 2, 3, centres_deg=centres) == [178.5, 180.0, 181.5]
    assert report.weight_phases(runs, 2, 5, centres_deg=centres)[3:] == [265.0, 85.0]
    for value in (-179.0, 175.0 + 90.01, 175.0 - 90.01):
        run_folder(tmp_path, "chain_mc", "typical_sample_6", f"weight2_deg = {value:G}\n")
        with pytest.raises(ReportError, match=f"typical_sample_6: weight2_deg = {value:g} lies more than 90 degrees "
                                              "from the tap's centre, 175"):
            report.weight_phases(runs, 2, 6, centres_deg=centres)
        (tmp_path / "fir4.sim.chain_mc/spec/chain_mc/typical_sample_6/run.log").unlink()
        (tmp_path / "fir4.sim.chain_mc/spec/chain_mc/typical_sample_6").rmdir()
    with pytest.raises(ReportError, match="tap 3 has no weight centre"):
        report.weight_phases(runs, 3, 1, centres_deg=centres)


def test_the_report_holds_the_phases_to_the_decks_own_centres(tmp_path):
    deck = decks.chain_mc()
    centres = [float(line.split()[3]) for line in deck.splitlines() if line.startswith("let centre = ")]
    assert len(centres) == 4
    for tap, centre in enumerate(centres, start=1):
        run_folder(tmp_path, "chain_mc", "typical_sample_1", f"weight{tap}_deg = {centre + 90.5:G}\n")
        with pytest.raises(ReportError, match=f"from the tap's centre, {centre:g}"):
            report.weight_phases(report.Runs(tmp_path), tap, 1)
        (tmp_path / "fir4.sim.chain_mc/spec/chain_mc/typical_sample_1/run.log").write_text(
            f"weight{tap}_deg = {centre + 89.5:G}\n")
        assert report.weight_phases(report.Runs(tmp_path), tap, 1) == [centre + 89.5]
        (tmp_path / "fir4.sim.chain_mc/spec/chain_mc/typical_sample_1/run.log").unlink()
        (tmp_path / "fir4.sim.chain_mc/spec/chain_mc/typical_sample_1").rmdir()


def test_a_count_corner_or_path_of_the_wrong_type_fails(tmp_path):
    run_folder(tmp_path, "chain_mc", "typical_sample_1", "rejection_db = 40\n")
    runs = report.Runs(tmp_path)
    assert report.mc_summary(runs, np.int64(1))["worst"] == 40.0
    for count in ("1", 1.0, True, 0):
        with pytest.raises(ReportError, match="count .* is not a whole number"):
            report.mc_summary(runs, count)
    with pytest.raises(ReportError, match="corner 'nominal' is not one of typical, slow, fast"):
        report.mc_summary(runs, 1, "nominal")
    with pytest.raises(ReportError, match="root None is not a path"):
        report.Runs(None)
    with pytest.raises(ReportError, match="folder 3 is not a path"):
        report.figures(3)


def run_module(*arguments):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "runtap.benches.report", *arguments], capture_output=True,
                          text=True, cwd=root, env=environment, timeout=120)


def test_the_command_prints_one_line_for_a_refused_input(tmp_path):
    output = tmp_path / "tables.rst"
    for arguments, message in (([str(tmp_path), str(output), "40"], "no run.log"),
                               ([str(tmp_path), str(output), "forty"], "count 'forty' is not a whole number"),
                               ([str(tmp_path), str(output), "1"], "count 1 is not a whole number from 2 up")):
        result = run_module(*arguments)
        assert result.returncode != 0
        assert "Traceback" not in result.stderr
        assert len(result.stderr.splitlines()) == 1
        assert message in result.stderr
    assert not output.exists()


def test_the_monte_carlo_summary_counts_the_samples_at_the_target(tmp_path):
    for sample, value in enumerate((31.99, 32.0, 30.5), start=1):
        run_folder(tmp_path, "chain_mc", f"typical_sample_{sample}", f"rejection_db = {value:G}\n")
    summary = report.mc_summary(report.Runs(tmp_path), 3)
    assert summary["target"] == 1
    assert summary["held"] == 3


def rail_runs(root, nominal, half, long):
    for number, corner in enumerate(report.CORNERS):
        for bench, value in (("chain_sp", nominal), ("chain_sp_rail_half", half), ("chain_sp_rail_long", long)):
            run_folder(root, bench, corner, f"rejection_db = {value + number:G}\ngain_db = 5\n")


@pytest.mark.parametrize("half, long", [(40.5, 41.2), (41.2, 40.5)])
def test_the_rail_move_is_the_larger_change_in_either_order(tmp_path, half, long):
    rail_runs(tmp_path, 40.0, half, long)
    moves = report.rail_moves(report.Runs(tmp_path))
    assert moves == pytest.approx({corner: 1.2 for corner in report.CORNERS})


def test_the_rail_table_holds_the_move_under_one_decibel(tmp_path):
    rail_runs(tmp_path, 40.0, 40.99, 39.5)
    assert "largest change of the rejection (dB)" in report.rail_table(report.Runs(tmp_path))


@pytest.mark.parametrize("half, long", [(41.0, 40.2), (40.2, 39.0)])
def test_a_rail_move_of_one_decibel_fails(tmp_path, half, long):
    rail_runs(tmp_path, 40.0, half, long)
    with pytest.raises(ReportError, match="move the rejection at typical by 1.00 dB"):
        report.rail_table(report.Runs(tmp_path))


def test_a_rail_variant_below_the_nominal_counts_by_its_size(tmp_path):
    rail_runs(tmp_path, 40.0, 38.9, 40.0)
    assert report.rail_moves(report.Runs(tmp_path))["slow"] == pytest.approx(1.1)


def test_a_missing_rail_variant_fails(tmp_path):
    rail_runs(tmp_path, 40.0, 40.5, 40.5)
    (tmp_path / "fir4.sim.chain_sp_rail_long" / "spec" / "chain_sp_rail_long" / "fast" / "run.log").write_text("x\n")
    with pytest.raises(ReportError, match="no figure rejection_db"):
        report.rail_moves(report.Runs(tmp_path))


def share_runs(root, phases):
    """two samples for each tap; tap 2 spreads ten times more in phase than the others"""
    for sample in (1, 2):
        lines = []
        for tap, centre in enumerate(decks.WEIGHT_CENTRES_DEG, start=1):
            spread = phases[tap - 1] * (1 if sample == 1 else -1)
            lines += [f"weight{tap}_db = {-10 + 0.01 * (sample - 1):G}", f"weight{tap}_deg = {centre + spread:G}",
                      f"tap{tap}_db = -6"]
        run_folder(root, "chain_mc", f"typical_sample_{sample}", "\n".join(lines) + "\n")


@pytest.mark.parametrize("phases, largest", [((0.1, 1.0, 0.1, 0.1), 1), ((1.0, 0.1, 0.1, 0.1), 0)])
def test_the_largest_share_of_the_spread_follows_the_tap(tmp_path, phases, largest):
    share_runs(tmp_path, phases)
    shares = report.spread_shares(report.Runs(tmp_path), 2, "typical")
    values = [share for _, _, share in shares]
    assert sum(values) == pytest.approx(100)
    assert max(range(4), key=lambda index: values[index]) == largest
    assert values[largest] > 90


def test_weights_that_do_not_spread_fail(tmp_path):
    for sample in (1, 2):
        lines = []
        for tap, centre in enumerate(decks.WEIGHT_CENTRES_DEG, start=1):
            lines += [f"weight{tap}_db = -10", f"weight{tap}_deg = {centre}", f"tap{tap}_db = -6"]
        run_folder(tmp_path, "chain_mc", f"typical_sample_{sample}", "\n".join(lines) + "\n")
    with pytest.raises(ReportError, match="do not spread"):
        report.spread_shares(report.Runs(tmp_path), 2, "typical")


def test_the_parasitic_table_has_a_column_for_each_variant(tmp_path):
    from runtap.benches import parasitic_study
    for number, corner in enumerate(report.CORNERS):
        run_folder(tmp_path, "parasitic_study", corner, "".join(
            f"{figure}_{name} = {number + index / 10:.5e}\n" for figure in parasitic_study.FIGURES
            for index, name in enumerate(parasitic_study.variants())), "command.log")
    text = report.parasitic_table(report.Runs(tmp_path))
    assert "     - unit buses" in text and "     - all" in text
    rows = text.split("   * - ")
    row = next(row for row in rows if row.startswith("rejection at 105 GHz (dB), slow"))
    assert row.splitlines()[1:] == ["     - 1.00", "     - 1.10", "     - 1.20", "     - 1.30", "     - 1.40",
                                    "     - 1.50"]


def test_the_shares_match_a_hand_calculation(tmp_path):
    # equal levels and no magnitude spread, so each share is its phase variance over the sum: 4 / 7 for tap 2
    share_runs(tmp_path, (1.0, 2.0, 1.0, 1.0))
    shares = report.spread_shares(report.Runs(tmp_path), 2, "typical")
    assert [share for _, _, share in shares] == pytest.approx([100 / 7, 400 / 7, 100 / 7, 100 / 7], rel=1e-3)
    assert shares[1][1] == pytest.approx(2 * 2 ** 0.5)


def test_a_command_bench_gives_its_figures_from_its_log(tmp_path):
    (tmp_path / "command.log").write_text("rejection_db_all = 5.70000e+01\n")
    assert report.pick(report.figures(tmp_path), "rejection_db_all", "here") == 57.0


def test_a_post_script_figure_cut_anywhere_fails(tmp_path):
    whole = "mirrored_rejection_db = 2.53013e+01"
    folder = run_folder(tmp_path, "chain_sp", "typical", whole + "\n", "post.log")
    assert report.Runs(tmp_path).get("chain_sp", "typical", "mirrored_rejection_db") == 25.3013
    cut = [whole[:end] for end in range(whole.index("= ") + 3, len(whole))]
    # the post script's old %.6g, whole and cut
    for line in [*cut, "mirrored_rejection_db = 25.3013", "mirrored_rejection_db = 25"]:
        (folder / "post.log").write_text(line + "\n")
        with pytest.raises(ReportError, match="post.log: line 1 is not a figure as the post script writes it"):
            report.Runs(tmp_path).get("chain_sp", "typical", "mirrored_rejection_db")
    (folder / "post.log").write_text("gain_db = 1.12629e+01\n" + whole)
    with pytest.raises(ReportError, match="post.log: the last line is cut"):
        report.Runs(tmp_path).get("chain_sp", "typical", "gain_db")


def test_a_line_of_a_post_script_log_that_is_not_a_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "bias_startup", "typical", "settle_us = 2.27500e-01\n", "post.log")
    (folder / "post.log").write_text("settle_us = 2.27500e-01\nUserWarning: loadtxt: input contained no data\n")
    with pytest.raises(ReportError, match="post.log: line 2 is not a figure"):
        report.Runs(tmp_path).get("bias_startup", "typical", "settle_us")


@pytest.mark.parametrize("text, held", [("17.3387", True), ("1.7119637966e+01", True), ("1.73387E+01", True),
                                        ("17.0000", False), ("-1.316611000e+01", False), ("17.30", False),
                                        ("17.", False), ("1.73387E+0", False), ("1.7119637966e+0", False),
                                        ("1.7119637966e", False), ("17.3387x", False),
                                        # print's number cut before its exponent, with more digits than echo's six
                                        ("1.7119637", False)])
def test_an_ngspice_figure_must_be_in_a_form_that_ngspice_prints(tmp_path, text, held):
    run_folder(tmp_path, "chain_op", "typical", f"Doing analysis at TEMP = 27\nicc_ma = {text}\n")
    runs = report.Runs(tmp_path)
    if held:
        assert runs.get("chain_op", "typical", "icc_ma") == float(text)
    elif text.startswith("-"):
        with pytest.raises(ReportError, match="icc_ma = -13.1661 is outside 1 to 100 mA"):
            runs.get("chain_op", "typical", "icc_ma")
    else:
        with pytest.raises(ReportError, match=f"chain_op at typical: icc_ma = {re.escape(text)} in run.log is not a "
                                              "number as ngspice prints it"):
            runs.get("chain_op", "typical", "icc_ma")


def test_a_run_log_whose_last_line_is_cut_fails(tmp_path):
    run_folder(tmp_path, "chain_op", "typical", "icc_ma = 17.3387\ntap1_ic_ma_lead = 0.5")
    with pytest.raises(ReportError, match="run.log: the last line is cut"):
        report.Runs(tmp_path).get("chain_op", "typical", "icc_ma")


@pytest.mark.parametrize("first, second", [("62.0946", "25"), ("25", "62.0946")])
def test_a_figure_given_twice_fails_in_either_order(tmp_path, first, second):
    run_folder(tmp_path, "chain_mc", "typical_sample_1", f"rejection_db = {first}\nrejection_db = {second}\n")
    with pytest.raises(ReportError, match=f"rejection_db is given 2 times, in run.log as {first}, run.log as {second}"):
        report.Runs(tmp_path).get("chain_mc", "typical_sample_1", "rejection_db")


def test_a_figure_given_by_ngspice_and_by_the_post_script_fails(tmp_path):
    run_folder(tmp_path, "chain_sp", "typical", "gain_db = 11.2629\n")
    run_folder(tmp_path, "chain_sp", "typical", "gain_db = 1.12629e+01\n", "post.log")
    with pytest.raises(ReportError, match="gain_db is given 2 times, in run.log as 11.2629, post.log as 1.12629e"):
        report.Runs(tmp_path).get("chain_sp", "typical", "gain_db")


@pytest.mark.parametrize("bench, log, line, message", [
    # the supply current written in A, a collector current in uA, and settling from a time axis in us and in ms
    ("chain_op", "run.log", "icc_ma = 0.0173387", "icc_ma = 0.0173387 is outside 1 to 100 mA, the range of a supply"),
    ("chain_op", "run.log", "tap1_ic_ma_lead = 550.778", "tap1_ic_ma_lead = 550.778 is outside 0.1 to 100 mA"),
    ("bias_startup", "post.log", "settle_us = 2.27500e+05", "settle_us = 227500 is outside 0 to 20 us"),
    ("bias_startup", "post.log", "settle_us = 1.19900e+03", "settle_us = 1199 is outside 0 to 20 us")])
def test_a_figure_in_the_wrong_unit_fails(tmp_path, bench, log, line, message):
    run_folder(tmp_path, bench, "slow", line + "\n", log)
    with pytest.raises(ReportError, match=f"{bench} at slow: {message}"):
        report.Runs(tmp_path).get(bench, "slow", line.split(" = ")[0])


def test_a_reported_figure_of_no_kind_fails(tmp_path):
    run_folder(tmp_path, "wamp_forms", "typical", "a_overhead_ua = 2.81356\n")
    with pytest.raises(ReportError, match="a_overhead_ua is of no kind of figure"):
        report.Runs(tmp_path).get("wamp_forms", "typical", "a_overhead_ua")


def test_the_command_refuses_a_count_in_other_digits_and_a_figure_out_of_range_with_one_line(tmp_path):
    output = tmp_path / "tables.rst"
    for text in ("²", "٣"):
        result = run_module(str(tmp_path), str(output), text)
        assert result.returncode != 0
        assert result.stderr.splitlines() == [f"runtap.benches.report: count {text!r} is not a whole number"]
    run_folder(tmp_path, "wamp_forms", "typical", "a_ic_ma = 0.0034\n")
    result = run_module(str(tmp_path), str(output), "40")
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["runtap.benches.report: wamp_forms at typical: a_ic_ma = 0.0034 is outside "
                                          "0.1 to 100 mA, the range of a bias current"]
    assert not output.exists()


def test_echos_six_digits_do_not_count_leading_zeros(tmp_path):
    run_folder(tmp_path, "chain_mc", "typical_sample_1", "weight1_db = -0.000123457\ntap1_db = -1E+01\n")
    runs = report.Runs(tmp_path)
    assert runs.get("chain_mc", "typical_sample_1", "weight1_db") == -0.000123457
    assert runs.get("chain_mc", "typical_sample_1", "tap1_db") == -10.0
    run_folder(tmp_path, "chain_mc", "typical_sample_1", "weight1_db = -0.0001234567\n")
    with pytest.raises(ReportError, match="weight1_db = -0.0001234567 in run.log is not a number as ngspice prints"):
        runs.get("chain_mc", "typical_sample_1", "weight1_db")
