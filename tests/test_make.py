import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV = Path(sys.executable).parents[1]


def kit_without_itf(folder):
    """a kit folder that links every part of the installed kit but the parasitics, which hold the ITF"""
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    kit = folder / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)
    for entry in real.iterdir():
        if entry.name != "libs.tech":
            (kit / entry.name).symlink_to(entry)
    for entry in (real / "libs.tech").iterdir():
        if entry.name != "parasitics":
            (kit / "libs.tech" / entry.name).symlink_to(entry)
    return folder


def tree(folder):
    for name in ("Makefile", "pyproject.toml", "constraints.txt"):
        shutil.copy(ROOT / name, folder / name)
    shutil.copytree(ROOT / "runtap", folder / "runtap", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def make(folder, *arguments, **environment):
    return subprocess.run(["make", *arguments, f"VENV={VENV}"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, **environment))


def test_failed_layout_build_leaves_nothing_trusted(tmp_path):
    copy = tmp_path / "tree"
    copy.mkdir()
    tree(copy)
    kit = kit_without_itf(tmp_path / "pdk")
    result = make(copy, "-B", "gds", PDK_ROOT=str(kit))
    assert result.returncode != 0
    assert "ITF of kit 'ihp-sg13g2'" in result.stderr
    assert list((copy / "build").rglob("*.gds*")) == []
    assert not (copy / "build" / "stamps" / "gds").exists()
    assert "runtap.cells.build" in make(copy, "-n", "gds").stdout


def test_every_output_of_a_failed_recipe_is_deleted():
    assert ".DELETE_ON_ERROR:" in (ROOT / "Makefile").read_text().splitlines()
