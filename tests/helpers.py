# ----------------------------------------------------------------------------
# helpers.py  shared test set-up
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(name, folder, edit=None):
    """Run tests/cases/NAME.cir in folder, optionally edited, and keep its output as run.log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / f"{name}.cir").read_text()
    if edit:
        text = edit(text)
    (folder / f"{name}.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "run.log").write_text(done.stdout)
    return folder


def printed(text):
    """name = number lines of a post script's output."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
