import pytest

from runtap.benches import report
from runtap.benches.report import ReportError


def run_folder(root, bench, point, text):
    folder = root / f"fir4.sim.{bench}" / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_come_from_the_run_and_the_post_script(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nicc_ma = 1.8e+01\nnoise = garbled\n")
    (tmp_path / "post.log").write_text("gain_db = 5.5\n")
    assert report.figures(tmp_path) == {"icc_ma": 18.0, "gain_db": 5.5}


def test_a_run_without_a_log_fails(tmp_path):
    with pytest.raises(ReportError, match="no run.log"):
        report.figures(tmp_path)


def test_a_figure_missing_from_the_run_fails(tmp_path):
    run_folder(tmp_path, "chain_sp", "slow", "icc_ma = 12.0\n")
    with pytest.raises(ReportError, match="no figure gain_db"):
        report.Runs(tmp_path).get("chain_sp", "slow", "gain_db")


def test_a_figure_that_is_not_finite_fails(tmp_path):
    run_folder(tmp_path, "chain_op", "fast", "icc_ma = nan\n")
    with pytest.raises(ReportError, match="icc_ma is nan"):
        report.Runs(tmp_path).get("chain_op", "fast", "icc_ma")


def test_the_monte_carlo_summary_counts_the_samples_at_the_limit(tmp_path):
    for sample, value in enumerate((29.99, 30.0, 45.0), start=1):
        run_folder(tmp_path, "chain_mc", f"typical_sample_{sample}", f"rejection_db = {value}\n")
    summary = report.mc_summary(report.Runs(tmp_path), 3)
    assert summary["held"] == 2
    assert summary["worst"] == 29.99
    assert summary["median"] == 30.0
    with pytest.raises(ReportError, match="no run.log"):
        report.mc_summary(report.Runs(tmp_path), 4)
