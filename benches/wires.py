#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wires.py  core with its estimated track resistance
# ----------------------------------------------------------------------------
# Capacitance-only extraction leaves the drawn tracks without resistance, so
# the layout script's estimates are inserted as series resistors, and the core
# is searched and swept both as handed over and with them.

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from gotrim import benchpost, rawfile, twoport, wires

ROOT = Path(__file__).resolve().parent.parent
ESTIMATES = ROOT / "build" / "layout" / "gotrim_core_wires.spice"
SCHEMATIC = ROOT / "build" / "netlists" / "gotrim_core.spice"

# budgets of the design, printed beside the figures (the last two are also rows)
BUDGETS = [
    ("s11_max_db",         -8.5, " dB"),
    ("s22_max_db",         -7.5, " dB"),
    ("path_share_max_pct",  1.0, "%"),
    ("density_max_ratio",   0.5, ""),
]

VIEWS = ("alone", "wired")

DECK = """\
* wires  calibration search and two-port AC, core {view}
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"

.control
set fwd_file = {view}_fwd.raw
set rev_file = {view}_rev.raw
.endc
.include "{root}/benches/include/twoport.ctl"
.end
"""


def fail(text):
    print(f"Error: {text}")
    sys.exit(1)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    started = time.monotonic()

    # ngspice's notes go to stderr, which would split the echoed lines in one stream
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=errors)
    output = log.read_text(errors="replace")
    everything = output + notes.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", everything):
        fail(f"ngspice run {name} failed; see {log} and {notes}")
    print(f"{name}: {time.monotonic() - started:.0f} s")
    return output


# ============================================================================
# Figures
# ============================================================================

def measure(folder, view, output):
    """Code and S-parameter figures of one view; a figure that cannot be measured is left out."""
    search = re.search(r"(?m)^code = (\d+)\s*$", output)
    if not search:
        fail(f"the {view} search printed no code")
    figures = {"code": float(search[1])}
    frequency, s = benchpost.sweep(folder, view)
    figures["s21_db"] = benchpost.s21_db(frequency, s)
    checks = {
        "bw_ghz": lambda: twoport.bandwidth(frequency, s[:, 1, 0], benchpost.REFERENCE_HZ) / 1e9,
        "s11_max_db": lambda: twoport.worst_db(frequency, s[:, 0, 0], *benchpost.MATCH_BAND_HZ)[0],
        "s22_max_db": lambda: twoport.worst_db(frequency, s[:, 1, 1], *benchpost.MATCH_BAND_HZ)[0],
    }
    for name, compute in checks.items():
        try:
            figures[name] = compute()
        except twoport.MeasureError as error:
            print(f"note: {name} of the {view} core not measured: {error}")
    return figures


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "vdd": float(os.environ["SIGNOFF_VDD"]), "root": ROOT}
        handed = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; this bench runs under signoff")
    source = Path(os.environ.get("GOTRIM_WIRES", ESTIMATES))
    if not source.is_absolute():
        source = ROOT / source
    if not source.is_file():
        fail(f"{source} is missing: make layout writes it")
    if not SCHEMATIC.is_file():
        fail(f"{SCHEMATIC} is missing: run make netlists")

    # wired netlist beside the one handed over
    try:
        core = wires.schematic(SCHEMATIC.read_text(errors="replace"))
        estimates = wires.parse(source.read_text(errors="replace"), core, source.name)
        if not estimates.resistors or not estimates.paths:
            raise wires.WiresError(f"{source.name} holds no resistor or no path")
        text, notes = wires.rewrite(handed.read_text(errors="replace"), estimates, core)
    except wires.WiresError as error:
        fail(str(error))
    wired = folder / "cells_wired.spice"
    wired.write_text(text)
    print(f"estimates: {source}, {len(estimates.resistors)} resistors, {len(estimates.paths)} paths")
    for note in notes:
        print(f"moved {note}")
    for name, path in estimates.paths.items():
        print(f"path {name}: {path['ohm']:g} ohm in {path['element']}, {path['share_pct']:g}% of it, {path['amps']:g} A, "
              f"density {path['density_ratio']:g} and vias {path['via_ratio']:g} of the limit")

    # each view searches its own code
    results = {}
    for view, netlist in zip(VIEWS, (handed, wired)):
        output = ngspice(folder, view, DECK.format(view=view, netlist=netlist, **settings))
        try:
            results[view] = measure(folder, view, output)
        except (rawfile.RawFileError, twoport.MeasureError) as error:
            fail(f"the {view} sweep cannot be read: {error}")
    alone, wired_figures = results["alone"], results["wired"]
    print("alone: " + ", ".join(f"{name} {value:.4g}" for name, value in alone.items()))

    figures = dict(wired_figures)
    shifts = {"code": "code_shift", "s21_db": "s21_shift_db", "bw_ghz": "bw_shift_ghz",
              "s11_max_db": "s11_shift_db", "s22_max_db": "s22_shift_db"}
    for name, shift in shifts.items():
        if name in alone and name in wired_figures:
            figures[shift] = wired_figures[name] - alone[name]
    figures["path_share_max_pct"] = estimates.share_max_pct()
    figures["density_max_ratio"] = estimates.density_max_ratio()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    for name, limit, unit in BUDGETS:
        if name in figures:
            verdict = "met" if figures[name] <= limit else "missed"
            print(f"budget {name}: {figures[name]:.3g}{unit} against {limit:g}{unit}, {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
