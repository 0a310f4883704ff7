import os
import subprocess
import sys
from pathlib import Path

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
