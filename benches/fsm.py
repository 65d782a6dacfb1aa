#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fsm.py  logic search bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TABLE = ROOT / "tests" / "cases" / "sensor_table.txt"

CORNERS = ("tt", "ss", "ff", "ff_low_vdd", "ff_high_rc")
CODES = 32

# Counts come from one summary line a bench. The search bench must run one
# case per target, 31 between adjacent codes and two beyond the span, at
# every corner.
SEARCH = "gotrim_fsm_tb"
RESET = "gotrim_fsm_reset_tb"
SUMMARIES = {
    SEARCH: ("cases", "checks", "failures"),
    RESET: ("checks", "failures", "unknown_outputs"),
}
SEARCH_CASES = len(CORNERS) * (CODES + 1)

# A backstop only. Both benches end after a fixed number of clock cycles,
# and the search bench stops itself without a summary if it runs longer.
RUN_LIMIT_S = 300
SHOWN_LINES = 20


class BenchError(Exception):
    pass


# ============================================================================
# Sensor table
# ============================================================================

HEADER = ["#", "code", *CORNERS]


def read_table(path):
    """Rows of SNS - TAP in mV, one per code, columns in CORNERS order as the header names them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the sensor table {path} is missing")

    rows, data_started, header = [], False, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("#"):
            if data_started:
                raise BenchError(f"{path}:{number}: comment after the first row")
            if line.split()[:2] == HEADER[:2]:
                if header or line.split() != HEADER:
                    raise BenchError(f"{path}:{number}: header '{line.strip()}', expected '{' '.join(HEADER)}' once")
                header = True
            continue
        if not line.strip():
            continue
        if not header:
            raise BenchError(f"{path}:{number}: no '{' '.join(HEADER)}' header ahead of the first row")
        data_started = True
        words = line.split()
        if len(words) != 1 + len(CORNERS):
            raise BenchError(f"{path}:{number}: {len(words)} fields, expected code and {len(CORNERS)} corners")
        try:
            code = int(words[0])
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if code != len(rows):
            raise BenchError(f"{path}:{number}: code {code} where code {len(rows)} was expected")
        if not all(abs(value) < 1e4 for value in values):
            raise BenchError(f"{path}:{number}: a value is not a finite number of mV")
        rows.append(values)

    if len(rows) != CODES:
        raise BenchError(f"{path} holds {len(rows)} codes, not {CODES}")
    return rows


# ============================================================================
# Icarus
# ============================================================================

def compile_bench(folder, name, rtl):
    sources = [rtl / "gotrim_fsm.sv", rtl / f"{name}.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, sources)],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name}:\n{done.stdout}{done.stderr}")
    return image


def run_bench(folder, image, table):
    try:
        done = subprocess.run(["vvp", "-n", image.name, f"+table={table}"], cwd=folder,
                              capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.name} ran past {RUN_LIMIT_S} s") from None
    output = done.stdout + done.stderr
    (folder / f"{image.stem}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp {image.name} exited with {done.returncode}")
    errors = re.findall(r"(?m)^(?:Error|ERROR|VVP error).*$", output)
    if errors:
        raise BenchError(f"{image.name}: {errors[0]}")
    return output


def summary(output, name):
    """Counts from the bench's summary line, which must be there exactly once."""
    keys = SUMMARIES[name]
    pattern = rf"(?m)^{name}: " + " ".join(rf"{key} (\d+)" for key in keys) + r"\s*$"
    found = re.findall(pattern, output)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} summary lines, expected one")
    counts = dict(zip(keys, map(int, found[0])))
    if counts["checks"] == 0:
        raise BenchError(f"{name} made no checks")
    return counts


# ============================================================================
# Bench
# ============================================================================

def run(folder, table=TABLE, rtl=RTL):
    folder, rtl = Path(folder), Path(rtl)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    read_table(table)
    table = Path(table).resolve()

    counts = {}
    for name in SUMMARIES:
        image = compile_bench(folder, name, rtl)
        output = run_bench(folder, image, table)
        counts[name] = summary(output, name)
        shown = re.findall(r"(?m)^(?:FAIL|UNKNOWN|note:) .*$", output)
        for line in shown[:SHOWN_LINES]:
            print(f"{name}: {line}")
        if len(shown) > SHOWN_LINES:
            print(f"{name}: {len(shown) - SHOWN_LINES} more lines in {image.stem}.log")

    if counts[SEARCH]["cases"] != SEARCH_CASES:
        raise BenchError(f"{SEARCH} ran {counts[SEARCH]['cases']} cases, not {SEARCH_CASES}")

    return {
        "failures": counts[SEARCH]["failures"] + counts[RESET]["failures"],
        "unknown_outputs": counts[RESET]["unknown_outputs"],
        "checks": counts[SEARCH]["checks"],
        "reset_checks": counts[RESET]["checks"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set; this bench runs under signoff")
        return 1
    try:
        figures = run(folder)
    except BenchError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
