# ----------------------------------------------------------------------------
# test_datasheet.py  the datasheet refuses a missing or partial run
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def report(folder, **fields):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "not_run": [], **fields}))
    return folder


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.Run(tmp_path / "none")


def test_partial_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a whole run"):
        datasheet.Run(report(tmp_path / "run", not_run=["faults"]))


def test_figures_read_from_logs(tmp_path):
    run = report(tmp_path / "run")
    log = run / "spec" / "cal" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("code = 8\npower_mw = 15.3\nnote: power_mw = 99\n")
    figures = datasheet.Run(run)
    assert figures.figure("cal", "code", "tt") == 8
    assert figures.figure("cal", "power_mw", "tt") == pytest.approx(15.3)
    assert figures.figure("cal", "power_mw", "ss") is None


def test_main_without_run_fails(tmp_path):
    assert datasheet.main(["--run", str(tmp_path / "none"), "--output", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_core_view_from_cells(tmp_path):
    run = report(tmp_path / "run")
    cells = run / "spec" / "sparams" / "tt" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* gotrim_core, extracted by Magic\n")
    assert datasheet.Run(run).core_view() == "extracted layout"
    cells.write_text("* gotrim_core\n")
    assert datasheet.Run(run).core_view() == "schematic"


def test_wiring_table_from_the_wires_log(tmp_path):
    run = report(tmp_path / "run")
    log = run / "spec" / "wires" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("path f1: 0.6682 ohm in rf1, 0.41% of it, 0 A, density 0 and vias 0 of the limit\n"
                   "path xb: 4.69 ohm in none, 0% of it, 0.000507 A, density 0.23 and vias 0.49 of the limit\n"
                   "path yp: 0.43 ohm in none, 0% of it, 5e-05 A, density 0.1 and vias 0.1 of the limit\n")
    text = datasheet.section_wiring(datasheet.Run(run))
    assert "| f1 | rf1 | 0.668 | 0.41 |" in text
    assert "| xb | none | 4.690 | 0.00 | 0.51 | 0.23 | 0.49 |" in text
    assert "| yp |" not in text


def test_wiring_table_without_paths_fails(tmp_path):
    run = report(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.section_wiring(datasheet.Run(run))
    log = run / "spec" / "wires" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("code = 8\n")
    with pytest.raises(datasheet.DatasheetError, match="no path"):
        datasheet.section_wiring(datasheet.Run(run))


def test_model_table_from_the_model_log(tmp_path):
    run = report(tmp_path / "run")
    log = run / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("code = 9\ns21_err_db = 0.03\nbw_err_pct = -1.2\ns11_err_1ghz_db = -0.21\n")
    text = datasheet.section_model(datasheet.Run(run))
    assert "| S21 error at 100 MHz (dB) | ≤ 0.2 | 0.03 | n/m |" in text
    assert "| Bandwidth error, model − transistors (%) | −10 to 10 | −1.20 | n/m |" in text
    assert "| S11 error at 1 GHz, model − transistors (dB) |  | −0.21 | n/m |" in text
    assert "up to −0.21 dB (at tt)" in text
