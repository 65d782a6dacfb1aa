# ----------------------------------------------------------------------------
# test_search_bound.py  the calibration search's bound on time points
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def search(folder, points=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "search_standin.cir").read_text().replace("SEARCH", str(ROOT / "benches" / "include" / "search.ctl"))
    if points is not None:
        text = text.replace('.control\nset search_watch', f'.control\nset search_points = {points}\nset search_watch')
    (folder / "standin.cir").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "standin.cir"], cwd=folder, capture_output=True, text=True)


def test_search_settles(tmp_path):
    done = search(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "code = 10" in done.stdout
    assert "bound" not in done.stdout


def test_search_at_its_bound_fails(tmp_path):
    done = search(tmp_path, points=5)
    assert done.returncode != 0
    assert "Error: the decision transient at trial code 16 stopped at its bound of 5 time points" in done.stdout
    assert "code = " not in done.stdout
