# ----------------------------------------------------------------------------
# datasheet.py  writes doc/datasheet.md from the last sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from gotrim import hand, rawfile, twoport  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "ff_low_vdd", "ff_high_rc"]
FIGURE_LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$")
LOGS = ("run.log", "post.log", "command.log")
TARGET_DB = 12.0


class DatasheetError(Exception):
    pass


# ============================================================================
# Run data
# ============================================================================

class Run:
    """One whole sign-off run: its report, its rows and its benches' printed figures."""

    def __init__(self, folder):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report} is missing; run 'signoff run' on the configuration first")
        self.report = json.loads(report.read_text())
        if self.report.get("not_run"):
            raise DatasheetError(f"{report} is not a whole run: {', '.join(self.report['not_run'])} not run")
        if "PARTIAL" in str(self.report.get("verdict", "")).upper():
            raise DatasheetError(f"{report} is a partial run")
        self.finished = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.rows = {}
        values = self.folder / "spec" / "values.csv"
        if values.is_file():
            with open(values, newline="") as stream:
                for line in csv.DictReader(stream):
                    self.rows.setdefault(line["row"], {})[line["where"]] = float(line["value"])
        self._benches = {}

    @property
    def verdict(self):
        return self.report.get("verdict", "unknown")

    def bench(self, name):
        """{corner folder: {figure: value}} as the bench printed them."""
        if name not in self._benches:
            found = {}
            folder = self.folder / "spec" / name
            for corner in sorted(folder.iterdir()) if folder.is_dir() else []:
                values = {}
                for log in LOGS:
                    path = corner / log
                    if path.is_file():
                        for figure, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
                            values[figure.lower()] = float(value)
                found[corner.name] = values
            self._benches[name] = found
        return self._benches[name]

    def core_view(self, bench="sparams", corner="tt"):
        """The core's view in one bench run, from the netlist that signoff handed it."""
        cells = self.folder / "spec" / bench / corner / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells} is missing")
        return "extracted layout" if "gotrim_core, extracted by Magic" in cells.read_text(errors="replace") else "schematic"

    def figure(self, bench, name, corner):
        return self.bench(bench).get(corner, {}).get(name)

    def row(self, name, where):
        return self.rows.get(name, {}).get(where)


def corners_of(config):
    """Corner conditions from the locked limits that a configuration includes."""
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


# ============================================================================
# Formatting
# ============================================================================

def number(value, digits=2):
    if value is None or (isinstance(value, float) and np.isnan(value)):
        return "n/m"
    text = f"{value:.{digits}f}"
    if float(text) == 0:
        text = text.lstrip("-")
    return text.replace("-", "−")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def corner_line(label, values, digits=2, limit=""):
    return [label, limit] + [number(value, digits) for value in values]


# ============================================================================
# Plots
# ============================================================================

def sparams_plot(run, target):
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 2.8), dpi=90)
    for corner in CORNERS:
        path = run.folder / "spec" / "sparams" / corner / "gotrim.s2p"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        network = skrf.Network(str(path))
        frequency = network.f
        chosen = (frequency >= 10e6) & (frequency <= 10e9)
        for axis, (i, j) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.semilogx(frequency[chosen], twoport.db(network.s[chosen, i, j]), label=corner, linewidth=1)
    for axis, title in zip(axes, ["S21 (dB)", "S11 (dB)", "S22 (dB)"]):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def noise_plot(run, temp_c, target):
    path = run.folder / "spec" / "noise" / "tt" / "noise.raw"
    plot = rawfile.read_plot(path, "noise")
    frequency = plot.scale.real
    figure_db = twoport.noise_figure(np.abs(plot["inoise_spectrum"]) ** 2, 50.0, temp_c)
    figure, axis = plt.subplots(figsize=(4.0, 2.8), dpi=90)
    axis.semilogx(frequency, figure_db, linewidth=1)
    axis.set_title("noise figure at tt (dB)", fontsize=9)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# ============================================================================
# Sections
# ============================================================================

DIAGRAM = """\
```
            IREF (20 uA)
              |
     +--------+-----------------+
     | gotrim_dac  5-bit binary |<------------------ code[4:0] -----------+
     +----+---------------+-----+                                         |
          | IB(code)      | IDIV                                          |
   +------v------------+  |   +------------------+    +-------------+     |
IN-| gotrim_core       |  +-->| gotrim_sensor    |SNS | gotrim_cmp  | CMP | gotrim_fsm
   | M1 -> M2, Rf2,    |<-RG--| gate string on   |--->| preamp,     |---->| (SAR,
   | Rs2 || Cs2,       |      | VBN, R_sense,    |TAP | StrongARM,  |     |  10 MHz)
   | Rf1 + Cf1,        |--RD->| TAP              |--->| SR latch    |     |
   | replica pair,     |-OUT  +--------^---------+    +------^------+     |
   | pfet sources      |               +------------ EN -----+-----------+
   +-------------------+
```"""

PINS = [
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "ground", ""),
    ("IN", "analog input", "50 Ω, DC-coupled at its bias, AC-coupled in the application"),
    ("OUT", "analog output", "50 Ω, DC-coupled at its bias, AC-coupled in the application"),
    ("IREF", "bias input", "20 µA reference current into the DAC, standing before RST_N is released"),
    ("CLK", "digital input", "10 MHz calibration clock"),
    ("RST_N", "digital input", "low resets the calibration; the search starts on release"),
    ("DONE", "digital output", "high once the code is settled and held"),
    ("CODE[4:0]", "digital output", "settled bias code, for test"),
]


def section_results(run, view):
    lines = []
    spec = [
        ("S21 at 100 MHz (dB)", "s21", "11 to 13", 2),
        ("3-dB bandwidth (GHz)", "bw", "≥ 1.0", 2),
        ("Worst S11, 10 MHz to 1 GHz (dB)", "s11", "≤ −8", 2),
        ("Worst S22, 10 MHz to 1 GHz (dB)", "s22", "≤ −7", 2),
        ("Least Rollett K, 10 MHz to 10 GHz", "k", "> 1", 2),
        ("Greatest abs(Δ), 10 MHz to 10 GHz", "delta", "< 1", 2),
        ("S21 at the logic's code (dB)", "function", "11 to 13", 2),
        ("Model S21 error at 100 MHz (dB)", "model", "≤ 0.5", 2),
    ]
    for label, row, limit, digits in spec:
        lines.append(corner_line(label, [run.row(row, corner) for corner in CORNERS], digits, limit))
    lines.append(corner_line("Power, calibration done (mW)", [run.figure("cal", "power_mw", c) for c in CORNERS], 1, "≤ 20 at tt"))
    lines.append(corner_line("Bias settled after VDD reaches 1.62 V (µs)", [run.row("startup_time", c) for c in CORNERS], 2, "≤ 0.5"))
    lines.append(corner_line("Bias error after a supply ramp (%)", [run.row("startup", c) for c in CORNERS], 2, "≤ 2"))
    lines.append(corner_line("Replica current after done (µA)", [run.row("replica_idle", c) for c in CORNERS], 3, "≤ 1"))
    return (f"The table below gives the calibrated block's figures at the five corners, from {view}. "
            "Every figure is taken after the calibration at the corner's own temperature. "
            "Power is a row of the specification at tt only, and is printed at the other corners.\n\n"
            + table(["Figure", "Limit"] + CORNERS, lines))


def section_calibration(run):
    lines = [
        corner_line("Code of the operating-point search", [run.figure("sparams", "code", c) for c in CORNERS], 0),
        corner_line("Code of the logic, 6.8 nF coupling", [run.figure("cal", "code", c) for c in CORNERS], 0),
        corner_line("Code of the logic, 1 nF coupling", [run.figure("cal", "code_1n", c) for c in CORNERS], 0),
        corner_line("Code of the logic, 100 pF coupling", [run.figure("cal", "code_100p", c) for c in CORNERS], 0),
        corner_line("S21 at code 16, not calibrated (dB)", [run.row("s21_uncal", c) for c in CORNERS]),
        corner_line("S21 after calibration (dB)", [run.row("s21", c) for c in CORNERS], 2, "11 to 13"),
        corner_line("S21 drift after a 27 °C calibration (dB)", [run.row("s21_drift", c) for c in CORNERS]),
    ]
    return ("The calibration sets the bias code at power-up. The table below gives the code that the operating-point "
            "search and the logic find at each corner, S21 at mid-scale code 16 before calibration and at the "
            "settled code after it, and the drift of S21 when the block is calibrated at 27 °C and then run at "
            "the corner's temperature, from the same run on the extracted core.\n\n" + table(["Figure", "Limit"] + CORNERS, lines))


SETTLE_COUNT = re.compile(r"parameter\s+int\s+SETTLE_COUNT\s*=\s*(\d+)")


def settle_count():
    found = SETTLE_COUNT.search((ROOT / "rtl" / "gotrim_fsm.sv").read_text())
    if not found:
        raise DatasheetError("rtl/gotrim_fsm.sv gives no SETTLE_COUNT")
    return int(found[1])


def section_timing(run):
    count = settle_count()
    lines = [
        corner_line("Bias settled after VDD reaches 1.62 V (µs)", [run.row("startup_time", c) for c in CORNERS], 2, "≤ 0.5"),
        corner_line("Logic done after reset release (µs)", [run.figure("cal", "done_after_release_us", c) for c in CORNERS]),
        corner_line("IN within 1 mV after done, 6.8 nF coupling (µs)", [run.figure("cal", "in_settle_us", c) for c in CORNERS], 0),
    ]
    return ("RST_N may be released once VDD is within its range and IREF stands at its 20 µA. The calibration "
            "trims the bias against IREF, so a reference still settling at the release sets a wrong code. After "
            "the release the logic raises EN and "
            f"waits a settle count of {count} clocks ({count * 0.1:.1f} µs at 10 MHz), at least twice the slowest "
            "start-up of the bias at any corner, before its first trial, and each of the five bits then takes two "
            "clocks. The code is held and done asserted until the next reset. With the stated 6.8 nF coupling, IN "
            "then settles through M1's gate bias resistor. The table below gives the bias start-up from the start-up "
            "bench, and the done time after a release at the end of a 1 µs supply ramp and IN's settling from the cal "
            "bench, of the same run on the extracted core.\n\n" + table(["Figure", "Limit"] + CORNERS, lines))


def mismatch_summary(samples):
    gains = [values["s21_db"] for values in samples if "s21_db" in values]
    inside = sum(1 for gain in gains if 11.0 <= gain <= 13.0)
    return len(gains), inside, gains


def section_mismatch(run, long_run):
    samples = [values for name, values in run.bench("mc").items() if name.startswith("ss_sample_")]
    count, inside, gains = mismatch_summary(samples)
    codes = [values["code"] for name, values in run.bench("mc").items()
             if name.startswith("ff_low_vdd_sample_") and "code" in values]
    lines = []
    if gains:
        lines.append(["ss, 1.62 V, −40 °C", "30", f"{count}", f"{inside} of {count}", number(statistics.mean(gains)),
                      number(statistics.stdev(gains)), number(min(gains)), number(max(gains))])
    text = ("Mismatch is drawn with fixed seeds. Each sample finds its own code from the sensor's and the "
            "comparator's operating points and is then measured by AC at that code. The table below gives the "
            "calibrated S21 of the sign-off run's samples at ss (the mismatch row), with the core extracted and the "
            "other cells as schematics.\n\n"
            + table(["Corner", "Samples drawn", "Samples measured", "S21 from 11 to 13 dB", "Mean (dB)",
                     "Sigma (dB)", "Least (dB)", "Greatest (dB)"], lines))
    if codes:
        text += (f"\n\nAt ff_low_vdd the {len(codes)} samples settle on codes {min(codes):.0f} to {max(codes):.0f}, "
                 "inside the span of 2 to 29 that the DAC's budget keeps.")
    text += "\n\n" + long_run_text(long_run)
    return text


def long_run_text(folder):
    mc = Path(folder) / "spec" / "mc" if folder else None
    if not mc or not mc.is_dir():
        return ("The 300-sample run at ss (`make mc300`) is not in this build, "
                "so no figure of it is given here.")
    samples = []
    for sample in sorted(mc.glob("ss_sample_*")):
        values = {}
        for log in LOGS:
            if (sample / log).is_file():
                values.update({k.lower(): float(v) for k, v in FIGURE_LINE.findall((sample / log).read_text(errors="replace"))})
        samples.append(values)
    count, inside, gains = mismatch_summary(samples)
    if count < 2:
        return f"The 300-sample run in {folder} has fewer than two measured samples, so no figure of it is given."
    shown = Path(folder).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    cells = next(mc.glob("ss_sample_*/cells.spice"), None)
    extracted = cells is not None and "gotrim_core, extracted by Magic" in cells.read_text(errors="replace")
    view = "the core as its extracted layout" if extracted else "every cell as its schematic"
    return (f"A longer run at ss with {view} (`make mc300`, in `{shown}`, outside CI) drew "
            f"{len(samples)} samples, of which "
            f"{count} finished and {inside} lie from 11 to 13 dB (mean {number(statistics.mean(gains))} dB, "
            f"sigma {number(statistics.stdev(gains))} dB, least {number(min(gains))} dB)."
            + ("" if count == len(samples) else
               f" The other {len(samples) - count} gave no figure and count as failed "
               f"samples here, which leaves {inside} of {len(samples)} in the window."))


def section_stability(run):
    lines = [
        corner_line("Least Rollett K, 10 MHz to 10 GHz", [run.row("k", c) for c in CORNERS], 2, "> 1"),
        corner_line("Greatest abs(Δ), 10 MHz to 10 GHz", [run.row("delta", c) for c in CORNERS], 2, "< 1"),
        corner_line("Step overshoot (%)", [run.row("stability", c) for c in CORNERS], 2, "≤ 25"),
        corner_line("Bias error after a supply ramp (%)", [run.row("startup", c) for c in CORNERS], 2, "≤ 2"),
    ]
    return ("The block is unconditionally stable over the whole band at every corner, its small-signal step "
            "settles without ringing, and its bias starts from a supply ramp to the operating point. The table "
            "below gives these figures from the same run, on the extracted core.\n\n" + table(["Figure", "Limit"] + CORNERS, lines))


def section_noise(run):
    names = [("nf_100mhz_db", "100 MHz"), ("nf_db", "500 MHz"), ("nf_1ghz_db", "1 GHz")]
    lines = [[where, number(run.figure("noise", name, "tt"))] for name, where in names]
    contributors = []
    log = run.folder / "spec" / "noise" / "tt" / "post.log"
    if log.is_file():
        contributors = re.findall(r"(?m)^contributor \d+: (\S+) ([0-9.]+)% ", log.read_text(errors="replace"))
    at_500 = run.figure("noise", "nf_db", "tt")
    verdict = "is not measured" if at_500 is None else ("is met" if at_500 <= 5.0 else "is missed")
    text = ("The noise figure comes from .noise at tt on the extracted core after calibration. ngspice has no "
            "periodic noise analysis, so the figure is that of the calibrated, static circuit. The stretch goal "
            f"of 5 dB at 500 MHz {verdict}. The table below gives the noise figure at three frequencies.\n\n"
            + table(["Frequency", "Noise figure (dB)"], lines))
    if contributors:
        text += ("\n\nThe largest single contributors to the output noise at 500 MHz are listed below. The "
                 "extracted core splits each transistor into its fingers, so a transistor's share is spread "
                 "over many entries.\n\n" + table(["Device", "Share of output noise (%)"], contributors))
    return text


def section_resistors(run):
    values = run.bench("oppoint").get("tt", {})
    needed = ["gm1_s", "gm2_s", "gmb2_s", "go2_s", "rf1_ohm", "rf2_ohm", "rs2_ohm", "rbias_ohm"]
    if any(name not in values for name in needed):
        return "The oppoint bench printed no device values at tt, so the hand values are not given."
    options = dict(gmb2=values["gmb2_s"], go2=values["go2_s"], rbias=values["rbias_ohm"])
    try:
        rf2_nodal = hand.rf2_for_gain(TARGET_DB, values["gm1_s"], values["gm2_s"], values["rf1_ohm"], values["rs2_ohm"], **options)
        rf1_nodal = hand.rf1_for_match(values["gm1_s"], values["gm2_s"], values["rf2_ohm"], values["rs2_ohm"], **options)
    except ValueError as error:
        return f"The nodal values could not be solved at tt: {error}."
    gm2_degenerated = values["gm2_s"] / (1 + (values["gm2_s"] + values["gmb2_s"]) * values["rs2_ohm"])
    ratio = values["rf2_ohm"] / hand.rf2_equation()
    lines = [
        ["Rf2", number(hand.rf2_equation(), 0), number(rf2_nodal, 0), number(values["rf2_ohm"], 0)],
        ["Rf1", number(values.get("rf1_equation_ohm"), 0), number(rf1_nodal, 0), number(values["rf1_ohm"], 0)],
    ]
    return ("The design equations of the feedback pair give Rf2 = sqrt(2·Avsf·Rs·(RL‖Rcc)) with Rcc open and "
            "Rf1 ≈ (1 + Av·βv)·Rs. The table below sets them beside the nodal values, which solve the pair's "
            "low-frequency nodal equations with the simulated gm, gmb and gds of M1 and M2 and the bias "
            "resistor at tt for 12 dB of S21 (Rf2) and for the least S11 (Rf1), and the drawn values at tt. The "
            "device values come from the oppoint bench of the same run, on the extracted core.\n\n"
            + table(["Resistor", "Equation (Ω)", "Nodal (Ω)", "Drawn, simulated (Ω)"], lines)
            + "\n\nThe equations assume a resistive drain load on M1 and G'm2·RL ≫ 1. Here M1's drain load is a "
            "cascoded current source, so its voltage gain is set by Rf2 itself, and M2 with its source "
            f"degeneration gives G'm2·RL = {number(gm2_degenerated * hand.LOAD_OHM)} at tt. The drawn Rf2 is "
            f"{number(ratio, 1)} times the equation's value for that reason. The nodal values leave out the device "
            "capacitances, which lower the gain at 100 MHz, and the calibration sets the bias for 12 dB at the "
            "transistors, so the drawn Rf2 differs from the nodal one by that loss. Rf1 is drawn where S11 holds at "
            "every corner with the extracted input capacitance, rather than at its nodal best at tt.")


def section_peaking(run):
    lines = [
        corner_line("Cs2, MIM (pF)", [run.figure("model", "s2_cs2_pf", c) for c in CORNERS]),
        corner_line("Plate and wiring on S2 (pF)", [run.figure("model", "s2_plate_pf", c) for c in CORNERS]),
        corner_line("S2 to ground, devices included (pF)", [run.figure("model", "s2_total_pf", c) for c in CORNERS]),
    ]
    caps = {name: corners_of("signoff/gotrim.toml")[name].get("cap", "typical") for name in CORNERS}
    return ("Cs2 on M2's source lifts the pair's overdamped poles, which is the peaking of the design. It is a "
            "cap_mim_m3_1 of its own, beside the bottom plate of Cf1 on cap_mim_m3_2, whose metal4 lies over the "
            "substrate on S2. The table below gives Cs2 at the corner's cap corner, the extracted capacitance "
            "from S2 to ground other than Cs2 (the plate and the tracks), and the whole node with the devices' own "
            "capacitance, from the model bench of the same run on the extracted core. The cap corners are "
            + ", ".join(f"{caps[name]} at {name}" for name in CORNERS) + ".\n\n"
            + table(["Figure", "Limit"] + CORNERS, lines))


PATH_LINE = re.compile(r"(?m)^path (\w+): ([-+0-9.eE]+) ohm in (\w+), ([-+0-9.eE]+)% of it, ([-+0-9.eE]+) A, "
                       r"density ([-+0-9.eE]+) and vias ([-+0-9.eE]+) of the limit\s*$")


def section_wiring(run):
    log = run.folder / "spec" / "wires" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    paths = PATH_LINE.findall(log.read_text(errors="replace"))
    if not paths:
        raise DatasheetError(f"{log} lists no path")
    path_lines = [[name, element, number(float(ohm), 3), number(float(share), 2), number(1e3 * float(amps), 2),
                   number(float(density), 2), number(float(via), 2)]
                  for name, ohm, element, share, amps, density, via in paths if element != "none" or float(amps) > 1e-4]
    figure_lines = [
        corner_line("Code with the track estimates", [run.figure("wires", "code", c) for c in CORNERS], 0),
        corner_line("S21 at 100 MHz (dB)", [run.row("wires_s21", c) for c in CORNERS], 2, "11 to 13"),
        corner_line("Worst S11, 10 MHz to 1 GHz (dB)", [run.row("wires_s11", c) for c in CORNERS], 2, "≤ −8"),
        corner_line("Worst S22, 10 MHz to 1 GHz (dB)", [run.row("wires_s22", c) for c in CORNERS], 2, "≤ −7"),
        corner_line("Shift of S21 (dB)", [run.figure("wires", "s21_shift_db", c) for c in CORNERS], 2),
        corner_line("Shift of S11 (dB)", [run.figure("wires", "s11_shift_db", c) for c in CORNERS], 2),
        corner_line("Shift of S22 (dB)", [run.figure("wires", "s22_shift_db", c) for c in CORNERS], 2),
    ]
    return ("Capacitance-only extraction leaves out the resistance of the drawn tracks, so the layout script "
            "estimates it from the drawn widths at the kit's typical sheet resistances and the `wires` bench "
            "inserts the estimates into the extracted core as series resistors. The first table below lists each "
            "path in series with a feedback element or carrying more than 0.1 mA, with its share of that element "
            "and its current density and via current against the kit's average limits, at the highest code at "
            "ff, 1.98 V and 85 °C. The budgets are 1% of the element and half of each limit.\n\n"
            + table(["Path", "In series with", "Resistance (Ω)", "Share (%)", "Current (mA)", "Density / limit",
                     "Via / limit"], path_lines)
            + "\n\nThe second table gives the calibrated figures of the extracted core with the estimates inserted, "
            "from the same run, and their shift against the extracted core alone.\n\n"
            + table(["Figure", "Limit"] + CORNERS, figure_lines))


def section_model(run):
    names = [("code", "Code compared", ""),
             ("s21_db", "S21 at 100 MHz, transistors (dB)", ""), ("s21_model_db", "S21 at 100 MHz, model (dB)", ""),
             ("s21_err_db", "S21 error at 100 MHz (dB)", "≤ 0.2"),
             ("bw_ghz", "Bandwidth, transistors (GHz)", ""), ("bw_model_ghz", "Bandwidth, model (GHz)", ""),
             ("bw_err_pct", "Bandwidth error, model − transistors (%)", "−10 to 10"),
             ("s21_1ghz_err_db", "S21 error at 1 GHz, model − transistors (dB)", ""),
             ("s11_err_1ghz_db", "S11 error at 1 GHz, model − transistors (dB)", "")]
    lines = [corner_line(label, [run.figure("model", name, c) for c in CORNERS], 0 if name == "code" else 2, limit)
             for name, label, limit in names]
    match = {c: v for c in CORNERS if (v := run.figure("model", "s11_err_1ghz_db", c)) is not None}
    note = ""
    if match:
        worst = max(match, key=lambda c: abs(match[c]))
        note = (f"\n\nThe model's S11 at 1 GHz differs from the transistors' by up to {number(match[worst])} dB "
                f"(at {worst}), which no row judges.")
    return ("The two-pole Verilog-A model (`model/gotrim.va`) carries Gm1 and Gm2, the cascodes with their source "
            "nodes, the capacitance of each node and between the nodes that a device or a track joins, and the "
            "feedback network. It takes them from a table that the model bench builds at each corner from the "
            "extracted core alone, biased with the DAC's current at every code. Each device's conductances are "
            "read on one finger of its own at the same bias, because ngspice reports them without the kit's source "
            "and drain resistance, and each resistor unit is measured at the corner's temperature. The table below "
            "compares the model with the extracted transistors at the code that the operating-point search settles "
            "on, in the model bench of the same run. Nothing in the table is fitted to the run that it is compared "
            "with.\n\n" + table(["Figure", "Limit"] + CORNERS, lines) + note)


def section_logic(run):
    fsm = run.bench("fsm").get("tt", {})
    flow = run.bench("flow").get("tt", {})
    lines = [
        ["Checks made by the logic testbench", "", number(fsm.get("checks"), 0)],
        ["Failed checks of the logic testbench", "0", number(fsm.get("failures"), 0)],
        ["Unknown outputs in the reset test", "0", number(fsm.get("unknown_outputs"), 0)],
        ["Routing violations", "0", number(flow.get("route_violations"), 0)],
        ["Worst setup slack, slow and fast corners (ns)", "≥ 0", number(flow.get("setup_slack_ns"), 2)],
        ["Worst hold slack, slow and fast corners (ns)", "≥ 0", number(flow.get("hold_slack_ns"), 3)],
        ["Standard cells, taps and buffers included", "", number(flow.get("cell_count"), 0)],
        ["Standard-cell area (µm²)", "", number(flow.get("cell_area_um2"), 0)],
        ["Core area (µm²)", "", number(flow.get("core_area_um2"), 0)],
    ]
    return ("The calibration FSM is checked by a self-checking Icarus testbench on a real-number stub of the "
            "sensor, built from the model's table at the five corners, and by a reset test that fails on any "
            "unknown output. It is placed and routed by the stock OpenROAD flow on the sky130hd cells at 10 MHz, "
            "timed at the slow and fast corners with a 5% derate. The table below gives the results of the fsm and flow "
            "benches of the same run.\n\n"
            + table(["Figure", "Limit", "Value"], lines))


def section_layout(core):
    if core is None:
        return "The drawn core's sign-off run is not in this build, so its figures are not given."
    area = core.report.get("figures", {}).get("gotrim_core.area_um2")
    statuses = {name: check.get("status") for name, check in core.report.get("checks", {}).items()}
    lines = [corner_line("Core alone, bandwidth at 12 dB (GHz)", [core.row("core_bw", c) for c in CORNERS], 2, "≥ 1.0")]
    return (f"The core is drawn by one Magic script with the kit's device generators. Its sign-off run "
            f"(`signoff run signoff/gotrim_core.toml`, {core.finished:%Y-%m-%d %H:%M} UTC, verdict {core.verdict}) "
            f"gives DRC {statuses.get('drc', 'n/m')}, LVS {statuses.get('lvs', 'n/m')} and extraction "
            f"{statuses.get('pex', 'n/m')}, and an area of {number(area / 1e6 if area else None, 3)} mm². "
            "The table below gives the bandwidth of the extracted core alone, biased for 12 dB.\n\n"
            + table(["Figure", "Limit"] + CORNERS, lines)
            + "\n\n![Layout of the core](gotrim_core_layout.png)")


# ============================================================================
# Document
# ============================================================================

def write(run, core, long_run, output, plots):
    corners = corners_of("signoff/gotrim.toml")
    views = {run.core_view(bench, "tt") for bench in ("sparams", "cal", "model", "noise")}
    if len(views) != 1:
        raise DatasheetError(f"the benches of {run.folder} simulated the core in different views: {sorted(views)}")
    view = (f"`signoff run signoff/gotrim.toml` ({run.finished:%Y-%m-%d %H:%M} UTC, verdict {run.verdict}), with "
            f"the core as its {views.pop()} and the DAC, sensor and comparator as schematics")
    sparams_plot(run, plots / "datasheet_sparams.png")
    noise_plot(run, float(corners["tt"]["temp"]), plots / "datasheet_nf.png")

    condition_lines = []
    for name in CORNERS:
        corner = corners[name]
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        condition_lines.append([name, corner["process"], f"{corner['vdd']:.2f}", number(float(corner["temp"]), 0), passives,
                                number(run.figure("cal", "s11_app_worst_10mhz_db", name), 1),
                                number(run.figure("cal", "in_settle_us", name), 0)])

    parts = [
        "# gotrim-wideband-gain datasheet",
        f"Generated by `make datasheet` (`doc/datasheet.py`) from {view}. Do not edit by hand.",
        "## 1. Description",
        "gotrim-wideband-gain is a 50 Ω matched wideband gain block for the receive chain of a radio transceiver "
        "on SKY130 at 1.8 V. It gives 12 dB of S21 from 10 MHz to past 1 GHz. The amplifier is the Kukielka "
        "multiple-feedback pair with source capacitive peaking. Its gain follows M1's transconductance against "
        "the resistor type of Rf2, so a 5-bit successive-approximation calibration at power-up sets the bias "
        "current until a replica of M1 shows the transconductance that gives 12 dB. The gain then holds across "
        "process, supply and temperature. The block diagram is shown below.",
        DIAGRAM,
        "## 2. Pins",
        "The pins of the block are listed below.",
        table(["Pin", "Type", "Description"], PINS),
        "## 3. Operating conditions",
        "The block is specified from 1.62 to 1.98 V and from −40 to 85 °C with a 20 µA reference current and a "
        "10 MHz calibration clock. IN and OUT are coupled through 6.8 nF in the application, which keeps S11 at "
        "10 MHz below −8 dB at any phase of the pin's own match. IN settles through its bias resistor after "
        "done. The table below gives the five corners at which the block is signed off, with S11 at 10 MHz "
        "through the 6.8 nF coupling at the worst phase of the pin's own S11, and the time after "
        "done in which IN settles within 1 mV through it.",
        table(["Corner", "Process", "VDD (V)", "Temperature (°C)", "Passives",
               "S11 at 10 MHz through 6.8 nF, worst phase (dB)", "IN settled after done (µs)"],
              condition_lines),
        "## 4. Results",
        section_results(run, view),
        "## 5. Calibration",
        section_calibration(run),
        "## 6. Start-up and timing",
        section_timing(run),
        "## 7. Mismatch",
        section_mismatch(run, long_run),
        "## 8. Curves",
        "The S-parameters at the five corners after calibration, from the same run's Touchstone files, and the "
        "noise figure at tt are plotted below.",
        "![S-parameters at five corners](datasheet_sparams.png)",
        "![Noise figure at tt](datasheet_nf.png)",
        "## 9. Stability",
        section_stability(run),
        "## 10. Noise",
        section_noise(run),
        "## 11. Feedback resistors",
        section_resistors(run),
        "## 12. Peaking capacitance",
        section_peaking(run),
        "## 13. Model",
        section_model(run),
        "## 14. Logic",
        section_logic(run),
        "## 15. Layout",
        section_layout(core),
        "## 16. Track resistance",
        section_wiring(run),
    ]
    output.write_text("\n\n".join(parts) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description="Writes the datasheet from the last sign-off run.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "gotrim"))
    parser.add_argument("--core", default=str(ROOT / "build" / "signoff" / "gotrim_core"))
    parser.add_argument("--long-run", default=str(ROOT / "build" / "mc300"), help="folder of make mc300")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        run = Run(args.run)
        core = Run(args.core) if (Path(args.core) / "report.json").is_file() else None
        output = Path(args.output)
        write(run, core, args.long_run, output, output.parent)
    except (DatasheetError, rawfile.RawFileError, twoport.MeasureError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
