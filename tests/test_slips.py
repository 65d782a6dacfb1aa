# ----------------------------------------------------------------------------
# test_slips.py  planted slips fail the tests that guard against them
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FOLDERS = ("python", "benches", "rtl", "model", "tests")

# patch in tests/cases, the test that must catch it, words of its failure
SLIPS = {
    "model_poles": ("swap_model_poles.patch", "tests/test_model_table.py::test_table_poles_are_d1_then_out",
                    "but its own elements put that pole"),
    "stub_corners": ("swap_stub_corners.patch", "tests/test_fsm_bench.py::test_clean_logic_passes",
                     "header '# code tt ff ss ff_low_vdd ff_high_rc'"),
    "stub_corners_testbench": ("swap_stub_corners.patch", "tests/test_fsm_bench.py::test_testbench_reads_the_committed_table",
                               "header names column 3 ff, not ss"),
    "step_tail": ("step_peak_skips_tail.patch", "tests/test_step_noise.py::test_step_post_peak_in_the_tail",
                  'assert found["overshoot_pct"] == pytest.approx(0.5, abs=0.01)'),
    "s21_sign": ("flip_s21_error_sign.patch", "tests/test_model_table.py::test_s21_error_sign",
                 'assert found["s21_signed_err_db"] == pytest.approx(offset_db, abs=0.005)'),
}


def copy_project(target):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))


def run_test(tree, test):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=tree, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_is_caught(tmp_path, slip):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    patch, test, failure = SLIPS[slip]
    straight, slipped = tmp_path / "straight", tmp_path / "slipped"
    copy_project(straight)
    copy_project(slipped)
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=slipped, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    clean = run_test(straight, test)
    assert clean.returncode == 0, clean.stdout[-3000:] + clean.stderr[-1000:]

    # exit status 1 is a failed test; a collection error or a crash of pytest is not a catch
    caught = run_test(slipped, test)
    assert caught.returncode == 1, caught.stdout[-3000:] + caught.stderr[-1000:]
    assert failure in caught.stdout, caught.stdout[-3000:]
