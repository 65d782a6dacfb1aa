# ----------------------------------------------------------------------------
# test_fsm_bench.py  the logic bench fails on anything it cannot read
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "sensor_table.txt"
FAULT = ROOT / "tests" / "faults" / "inverted_decision.patch"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fsm = load("fsm")


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


def copy_rtl(target):
    rtl = target / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def table_rows(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("#")]


# ============================================================================
# Sensor table
# ============================================================================

def test_committed_table_reads():
    rows = fsm.read_table(TABLE)
    assert len(rows) == fsm.CODES
    assert all(len(row) == len(fsm.CORNERS) for row in rows)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fsm.BenchError, match="missing"):
        fsm.read_table(tmp_path / "sensor_table.txt")


@pytest.mark.parametrize("garble", ["short", "field", "word", "order", "comment"])
def test_garbled_table_fails(tmp_path, garble):
    lines = TABLE.read_text().splitlines()
    first = next(n for n, line in enumerate(lines) if not line.startswith("#"))
    if garble == "short":
        lines = lines[:-1]
    elif garble == "field":
        lines[first + 3] = " ".join(lines[first + 3].split()[:-1])
    elif garble == "word":
        lines[first + 3] = lines[first + 3].replace(lines[first + 3].split()[2], "nan?")
    elif garble == "order":
        lines[first + 3], lines[first + 4] = lines[first + 4], lines[first + 3]
    elif garble == "comment":
        lines.insert(first + 5, "# stray")
    path = tmp_path / "sensor_table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fsm.BenchError):
        fsm.read_table(path)


# The columns are taken by position, so the header must name the corners in
# the bench's order. A table written in another order, header and rows
# alike, must be refused by the Python reader and by the testbench itself.
def reordered_table(path, columns=("tt", "ff", "ss", "ff_low_vdd", "ff_high_rc")):
    order = [0] + [1 + fsm.CORNERS.index(corner) for corner in columns]
    lines = []
    for line in TABLE.read_text().splitlines():
        words = line.split()
        if line.startswith("# code"):
            line = " ".join(["#", "code", *columns])
        elif not line.startswith("#"):
            line = " ".join(words[n] for n in order)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def headless_table(path):
    path.write_text("\n".join(line for line in TABLE.read_text().splitlines() if not line.startswith("# code")) + "\n")
    return path


def test_reordered_table_fails(tmp_path):
    with pytest.raises(fsm.BenchError, match="header '# code tt ff ss"):
        fsm.read_table(reordered_table(tmp_path / "sensor_table.txt"))


def test_table_without_header_fails(tmp_path):
    with pytest.raises(fsm.BenchError, match="no '# code tt ss ff ff_low_vdd ff_high_rc' header"):
        fsm.read_table(headless_table(tmp_path / "sensor_table.txt"))


@pytest.mark.parametrize("table, message", [
    (reordered_table, "header names column 3 ff, not ss"),
    (headless_table, "no '# code' header line"),
])
def test_testbench_checks_the_header(tmp_path, table, message):
    need_icarus()
    image = fsm.compile_bench(tmp_path, fsm.SEARCH, fsm.RTL)
    with pytest.raises(fsm.BenchError, match=message):
        fsm.run_bench(tmp_path, image, table(tmp_path / "sensor_table.txt"))


# ============================================================================
# Summary lines
# ============================================================================

def test_summary_reads_counts():
    text = "note: x\ngotrim_fsm_reset_tb: checks 74 failures 1 unknown_outputs 3\n"
    assert fsm.summary(text, fsm.RESET) == {"checks": 74, "failures": 1, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "gotrim_fsm_tb: cases 165 checks 100\n",
    "gotrim_fsm_tb: cases 165 checks 0 failures 0\n",
    "gotrim_fsm_tb: cases 165 checks 9 failures 0\ngotrim_fsm_tb: cases 165 checks 9 failures 0\n",
])
def test_missing_or_odd_summary_fails(text):
    with pytest.raises(fsm.BenchError):
        fsm.summary(text, fsm.SEARCH)


# ============================================================================
# Whole bench
# ============================================================================

def test_clean_logic_passes(tmp_path):
    need_icarus()
    figures = fsm.run(tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 10000


def test_testbench_reads_the_committed_table(tmp_path):
    # the testbench alone, past the Python reader
    need_icarus()
    image = fsm.compile_bench(tmp_path, fsm.SEARCH, fsm.RTL)
    counts = fsm.summary(fsm.run_bench(tmp_path, image, TABLE), fsm.SEARCH)
    assert counts["cases"] == fsm.SEARCH_CASES
    assert counts["failures"] == 0


def test_compile_error_fails(tmp_path):
    need_icarus()
    rtl = copy_rtl(tmp_path)
    source = rtl / "gotrim_fsm.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(fsm.BenchError, match="iverilog"):
        fsm.run(tmp_path, rtl=rtl)


def test_bench_without_summary_fails(tmp_path):
    need_icarus()
    rtl = copy_rtl(tmp_path)
    bench = rtl / "gotrim_fsm_reset_tb.sv"
    text = bench.read_text()
    start = text.index('    $display("gotrim_fsm_reset_tb:')
    end = text.index(";", text.index("unknown_outputs);", start)) + 1
    bench.write_text(text[:start] + text[end:])
    with pytest.raises(fsm.BenchError, match="summary"):
        fsm.run(tmp_path, rtl=rtl)


def test_planted_fault_is_caught(tmp_path):
    need_icarus()
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    rtl = copy_rtl(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = fsm.run(tmp_path, rtl=rtl)
    assert figures["failures"] > 0


def test_unknown_outputs_are_counted(tmp_path):
    need_icarus()
    rtl = copy_rtl(tmp_path)
    source = rtl / "gotrim_fsm.sv"
    text = source.read_text()
    reset_line = "      done       <= 1'b0;\n"
    assert reset_line in text
    source.write_text(text.replace(reset_line, "", 1))
    figures = fsm.run(tmp_path, rtl=rtl)
    assert figures["unknown_outputs"] > 0


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fsm.main() == 1
    assert " = " not in capsys.readouterr().out
