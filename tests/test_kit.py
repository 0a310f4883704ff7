import os
import subprocess
import sys
from pathlib import Path

import pytest

from runtap.kit import inputs

ROOT = Path(__file__).resolve().parents[1]

LOAD = """
import os
removed = []
remove = os.remove


def record(path, *arguments, **options):
    removed.append(str(path))
    return remove(path, *arguments, **options)


os.remove = record
from runtap.kit import devices
devices.device_library()
print("\\n".join(removed))
"""


def test_kit_modules_are_preprocessed_in_a_folder_of_their_own(tmp_path):
    result = subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env={**os.environ, "TMPDIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    preprocessed = [Path(line) for line in result.stdout.splitlines() if line.endswith("_pre.py")]
    assert preprocessed
    for path in preprocessed:
        assert path.parent.parent == tmp_path and path.parent.name.startswith("runtap-kit-")
    assert list(tmp_path.iterdir()) == []


class InputError(ValueError):
    pass


@pytest.mark.parametrize("value", ["", None, 5, b"folder"])
def test_a_path_that_names_nothing_is_refused(value):
    with pytest.raises(InputError, match="^folder"):
        inputs.path("folder", value, InputError)


def test_a_path_is_taken_as_given(tmp_path):
    assert inputs.path("folder", " ", InputError) == Path(" ")
    assert inputs.path("folder", tmp_path, InputError) == tmp_path


def test_a_toml_file_is_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"typical\"\n")
    assert inputs.toml("limits", path, InputError) == {"corner": [{"name": "typical"}]}


@pytest.mark.parametrize("content, reason", [("[[corner]\n", "is not TOML"), (b"\xff\xfe[[corner]]\n", "is not TOML"),
                                             (None, "No such file")], ids=["garbled", "not text", "missing"])
def test_a_missing_or_garbled_toml_file_is_refused(tmp_path, content, reason):
    path = tmp_path / "limits.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(InputError, match=f"^limits {path}.*{reason}"):
        inputs.toml("limits", path, InputError)


@pytest.mark.parametrize("text", ["²", "٣", "4.0", "", "-1", " 4", None])
def test_count_takes_only_ascii_digits(text):
    with pytest.raises(ValueError, match="is not a whole number"):
        inputs.count("count", text, ValueError)


def test_count_reads_digits_and_holds_the_least():
    assert inputs.count("count", "40", ValueError) == 40
    with pytest.raises(ValueError, match="from 2 up"):
        inputs.count("count", "1", ValueError, least=2)


def test_spec_row_is_one_row_in_its_unit(tmp_path):
    path = tmp_path / "limits.toml"
    row = '[[spec]]\nname = "supply_current"\nmax = 24\nunit = "mA"\n'
    path.write_text(row)
    assert inputs.spec_row("limits", path, "supply_current", "mA", ValueError)["max"] == 24
    for text, message in ((row * 2, "holds 2"), ("", "holds 0"), (row.replace('"mA"', '"A"'), "not mA"),
                          ("[[spec]\n", "not TOML")):
        path.write_text(text)
        with pytest.raises(ValueError, match=message):
            inputs.spec_row("limits", path, "supply_current", "mA", ValueError)
