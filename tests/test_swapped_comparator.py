# ----------------------------------------------------------------------------
# test_swapped_comparator.py  swapped comparator inputs invert every decision
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = ["gotrim_core", "gotrim_dac", "gotrim_sensor", "gotrim_cmp"]


def copy_project(target):
    for folder in ("spice", "benches"):
        shutil.copytree(ROOT / folder, target / folder)
    (target / "tests" / "cases").mkdir(parents=True)
    shutil.copy(CASES / "decisions.sp", target / "tests" / "cases")


def decisions(tree):
    """{code: output level} from one comparator clock at each trial code, typical corner."""
    cells = []
    for cell in CELLS:
        path = ROOT / "build" / "netlists" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make netlists")
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells.append(text.replace("\n.end\n", "\n"))
    (tree / "cells.spice").write_text("\n".join(cells))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tree / "tests" / "cases" / "decisions.sp"
    lines = deck.read_text().split("\n")
    header = [f".lib {kit} tt", ".temp 27", ".option method=gear", f".include {tree / 'cells.spice'}"]
    deck.write_text("\n".join(lines[:1] + header + lines[1:]))
    (deck.parent / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=1200)
    assert done.returncode == 0, done.stdout[-2000:]
    found = {int(code): float(level) for code, level in re.findall(r"(?m)^decision at (\d+) = (\S+)", done.stdout)}
    assert sorted(found) == list(range(4, 13)), done.stdout[-2000:]
    return found


def test_swapped_inputs_invert_every_decision(tmp_path):
    if shutil.which("ngspice") is None or shutil.which("patch") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice, patch or PDK_ROOT is missing")
    straight, swapped = tmp_path / "straight", tmp_path / "swapped"
    copy_project(straight)
    copy_project(swapped)
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "swap_comparator_inputs.patch")], cwd=swapped,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    normal, inverted = decisions(straight), decisions(swapped)
    vdd = 1.8
    for levels in (normal, inverted):
        assert all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels.values())
    ones = {code for code, level in normal.items() if level > vdd / 2}
    # the trip lies inside the window, so both answers are seen
    assert ones and len(ones) < len(normal)
    assert ones == {code for code, level in inverted.items() if level < vdd / 2}
