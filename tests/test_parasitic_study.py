import os
import subprocess
import sys

import numpy as np
import pytest

from runtap import design
from runtap.benches import figures, parasitic_study


def test_the_variants_are_none_each_kind_alone_and_all():
    table = parasitic_study.variants()
    assert list(table) == ["none", *parasitic_study.KINDS, "all"]
    assert table["none"] == design.NONE and table["all"] == design.PARASITICS
    for kind in parasitic_study.KINDS:
        assert [getattr(table[kind], other) for other in parasitic_study.KINDS] == \
            [other == kind for other in parasitic_study.KINDS]


def test_the_deck_keeps_the_title_first_and_carries_the_header():
    text = parasitic_study.deck(design.WEIGHTING, "* corner header\n.param vdd=1.2", design.NONE, "* rterm")
    rows = text.splitlines()
    assert rows[0].startswith("chain_sp: ")
    assert rows[1] == "* corner header"
    assert ".subckt chain_lines " in text and ".control" in text


NAMES = " ".join(f"frequency {name} {name}" for name in figures.TWO_PORT.values())


def write_sweep(path, s21_db_at):
    frequency = np.linspace(0.5e9, 300e9, 600)
    s21 = 10 ** (np.array([s21_db_at(value) for value in frequency]) / 20)
    small = np.full_like(frequency, 0.1)
    # wrdata repeats the frequency before each vector's real and imaginary parts, under a line of their names
    rows = [" ".join(f"{f:.6e} {value:.6e} 0.000000e+00" for value in values)
            for f, *values in zip(frequency, small, small * 0.01, s21, small)]
    path.write_text("\n".join([NAMES, *rows]) + "\n")


def write_runs(folder, lead_peak_ghz, bare_peak_ghz):
    for variant, peak in (("lead", lead_peak_ghz), ("bare", bare_peak_ghz)):
        write_sweep(folder / f"s_{variant}.txt", lambda f, peak=peak: 10 - 0.01 * (f / 1e9 - peak) ** 2)
        low = folder / f"s_{variant}_low.txt"
        frequency = np.geomspace(0.1e9, 1e9, 11)
        rows = (" ".join(f"{f:.6e} {value:.6e} 0.000000e+00" for value in (0.1, 0.001, 0.01, 0.1)) for f in frequency)
        low.write_text("\n".join([NAMES, *rows]) + "\n")


@pytest.mark.parametrize("lead, bare", [(133.0, 137.0), (137.0, 133.0)])
def test_measure_takes_the_worse_run_in_either_order(tmp_path, lead, bare):
    write_runs(tmp_path, lead, bare)
    measured = parasitic_study.measure(tmp_path)
    assert measured["peak_ghz"] == pytest.approx(133.0, abs=0.5)
    assert measured["gain_db"] == pytest.approx(10 - 0.01 * 7 ** 2, abs=0.05)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, 136.0, 136.0)
    (tmp_path / "s_bare.txt").unlink()
    with pytest.raises((figures.FigureError, OSError)):
        parasitic_study.measure(tmp_path)


def test_a_garbled_run_fails(tmp_path):
    write_runs(tmp_path, 136.0, 136.0)
    (tmp_path / "s_lead.txt").write_text("1e9 garbled\n")
    with pytest.raises(figures.FigureError):
        parasitic_study.measure(tmp_path)


def test_outside_signoff_the_command_fails_with_one_line(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "runtap.benches.parasitic_study"], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
