# ----------------------------------------------------------------------------
# test_mismatch_draw.py  a mismatch sample survives the search's steps
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def test_draw_is_kept(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    deck = (CASES / "mismatch_draw.cir").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "draw.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "draw.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    values = {name: float(value) for name, value in re.findall(r"(?m)^(drawn_\w+) = (\S+)", done.stdout)}
    assert set(values) == {"drawn_start", "drawn_after_alter", "drawn_after_reset", "drawn_other"}

    # the two equal devices drew differently, so mismatch is on
    assert values["drawn_start"] != values["drawn_other"]
    assert values["drawn_after_alter"] == values["drawn_start"]
    assert values["drawn_after_reset"] == values["drawn_start"]
