# ----------------------------------------------------------------------------
# benchpost.py  figures from the benches' raw files
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile, twoport

S21_WINDOW_DB = (11.0, 13.0)
REFERENCE_HZ = 100e6
MATCH_BAND_HZ = (10e6, 1e9)
STABILITY_BAND_HZ = (10e6, 10e9)
APPLICATION_HZ = 10e6
APPLICATION_S11_DB = -8.0
NOISE_HZ = 500e6
NOISE_ALSO_HZ = {"nf_100mhz_db": 100e6, "nf_1ghz_db": 1e9}
CONTRIBUTORS = 5


def say(name, value):
    print(f"{name} = {value:.6g}")


def attempt(name, compute):
    """Print one figure. One that cannot be measured is left unprinted, so its row fails alone."""
    try:
        say(name, compute())
        return True
    except (rawfile.RawFileError, twoport.MeasureError) as error:
        print(f"note: {name} not measured: {error}")
        return False


def sweep(folder, stem):
    """Frequency and S-matrix from the pair of AC runs stem_fwd.raw and stem_rev.raw."""
    forward = rawfile.read_plot(folder / f"{stem}_fwd.raw", "ac")
    reverse = rawfile.read_plot(folder / f"{stem}_rev.raw", "ac")
    frequency = forward.scale.real
    if not np.allclose(frequency, reverse.scale.real):
        raise twoport.MeasureError(f"{stem}: the two AC runs have different frequencies")
    s = twoport.s_matrix(frequency, (forward["v(p1)"], forward["v(p2)"]), (reverse["v(p1)"], reverse["v(p2)"]))
    return frequency, s


def s21_db(frequency, s):
    return float(twoport.db(twoport.at(frequency, s[:, 1, 0], REFERENCE_HZ)))


def log_values(folder):
    """name = number lines that the deck printed in its log."""
    path = folder / "run.log"
    if not path.is_file():
        raise twoport.MeasureError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace")):
        found[name.lower()] = float(value)
    return found


# ============================================================================
# Benches
# ============================================================================

def in_window(gain):
    return float(S21_WINDOW_DB[0] <= gain <= S21_WINDOW_DB[1])


def sparams(folder, window=False, touchstone=None):
    frequency, s = sweep(folder, "cal")
    gain = s21_db(frequency, s)
    if window:
        say("s21_in_window", in_window(gain))
        say("s21_db", gain)
        return
    say("s21_db", gain)
    attempt("bw_ghz", lambda: twoport.bandwidth(frequency, s[:, 1, 0], REFERENCE_HZ) / 1e9)
    attempt("s11_max_db", lambda: twoport.worst_db(frequency, s[:, 0, 0], *MATCH_BAND_HZ)[0])
    attempt("s22_max_db", lambda: twoport.worst_db(frequency, s[:, 1, 1], *MATCH_BAND_HZ)[0])
    attempt("k_min", lambda: twoport.least(frequency, twoport.stability(s)[0], *STABILITY_BAND_HZ)[0])
    attempt("delta_max", lambda: twoport.greatest(frequency, twoport.stability(s)[1], *STABILITY_BAND_HZ)[0])
    attempt("k_lf_min", lambda: twoport.least(frequency, twoport.stability(s)[0], frequency[0], STABILITY_BAND_HZ[1])[0])
    attempt("s21_uncal_db", lambda: s21_db(*sweep(folder, "mid")))
    target = Path(touchstone) if touchstone else folder / "gotrim.s2p"
    twoport.write_touchstone(target, frequency, s)


def step(folder):
    """Overshoot of the fast poles, with the slow creep apart."""
    plot = rawfile.read_plot(folder / "step.raw", "tran")
    values = log_values(folder)
    if "step_v" not in values:
        raise twoport.MeasureError("the deck printed no step_v")
    response = plot["v(p2)"].real - plot["v(p2)"].real[0]

    # The step is an open-circuit voltage behind 50 Ohm into a matched port.
    found = twoport.step_figures(plot.scale.real, response, values["step_v"] / 2)
    for name in ("overshoot_pct", "creep_pct_per_ns", "step_gain"):
        say(name, found[name])


def noise(folder, temp_c):
    plot = rawfile.read_plot(folder / "noise.raw", "noise")
    frequency = plot.scale.real
    density = np.abs(plot["inoise_spectrum"]) ** 2
    figure = twoport.noise_figure(density, 50.0, temp_c)
    say("nf_db", float(twoport.at(frequency, figure, NOISE_HZ).real))
    for name, where in NOISE_ALSO_HZ.items():
        say(name, float(twoport.at(frequency, figure, where).real))

    shares = contributions(plot, NOISE_HZ)
    for rank, (device, share) in enumerate(shares[:CONTRIBUTORS], 1):
        print(f"contributor {rank}: {device} {100 * share:.1f}% of output noise at {NOISE_HZ / 1e6:g} MHz")
        say("noise_pct_" + re.sub(r"\W", "_", device), 100 * share)


# ngspice names a device's output noise onoise_DEVICE or onoise.DEVICE, and
# each of its sources with one more suffix. The kit wraps every device in a
# subcircuit, whose inner names are dropped to give the schematic instance.
KIT_INNER = re.compile(r"^(msky130_\w+|rbody|rhead|x0)$")


def contributions(plot, where):
    """Each schematic instance's share of the output noise power at one frequency, largest first."""
    names = [name for name in plot.vectors if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    if not names:
        raise twoport.MeasureError("the noise plot holds no device contributions (pts_per_summary not set)")
    devices = [name for name in names
               if not any(other != name and name.startswith(other) and name[len(other)] in "._" for other in names)]
    frequency = plot.scale.real
    total = abs(twoport.at(frequency, plot["onoise_spectrum"], where)) ** 2
    shares = {}
    for name in devices:
        parts = name[len("onoise") + 1:].split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        while len(parts) > 1 and KIT_INNER.match(parts[-1]):
            parts = parts[:-1]
        if parts[0] == "xdut" and len(parts) > 1:
            parts = parts[1:]
        instance = ".".join(parts)
        shares[instance] = shares.get(instance, 0.0) + abs(twoport.at(frequency, plot[name], where)) ** 2 / total
    if abs(sum(shares.values()) - 1) > 0.01:
        raise twoport.MeasureError(f"device contributions add up to {100 * sum(shares.values()):.2f}% of the output noise")
    return sorted(shares.items(), key=lambda item: -item[1])


def core(folder):
    """The core alone, biased by the bench current that gives 12 dB."""
    frequency, s = sweep(folder, "cal")
    say("s21_db", s21_db(frequency, s))
    attempt("bw_ghz", lambda: twoport.bandwidth(frequency, s[:, 1, 0], REFERENCE_HZ) / 1e9)
    attempt("s11_max_db", lambda: twoport.worst_db(frequency, s[:, 0, 0], *MATCH_BAND_HZ)[0])
    attempt("s22_max_db", lambda: twoport.worst_db(frequency, s[:, 1, 1], *MATCH_BAND_HZ)[0])
    attempt("s11_10mhz_db", lambda: float(twoport.db(twoport.at(frequency, s[:, 0, 0], APPLICATION_HZ))))
    # least series coupling at IN for the application's S11 at 10 MHz, at any phase of the core's own
    attempt("coupling_min_nf", lambda: 1e9 * twoport.least_coupling(
        abs(twoport.at(frequency, s[:, 0, 0], APPLICATION_HZ)), APPLICATION_HZ, APPLICATION_S11_DB))


def drift(folder):
    frequency, s = sweep(folder, "cal")
    hot_frequency, hot = sweep(folder, "corner")
    say("s21_cal_db", s21_db(frequency, s))
    say("s21_drift_db", s21_db(hot_frequency, hot) - s21_db(frequency, s))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gotrim.benchpost")
    parser.add_argument("bench", choices=["sparams", "mc", "step", "noise", "drift", "core"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--touchstone")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    folder = Path(args.folder)
    try:
        if args.bench in ("sparams", "mc"):
            sparams(folder, window=args.bench == "mc", touchstone=args.touchstone)
        elif args.bench == "step":
            step(folder)
        elif args.bench == "noise":
            if "SIGNOFF_TEMP" not in os.environ:
                raise twoport.MeasureError("SIGNOFF_TEMP is not set, so the source temperature is unknown")
            noise(folder, float(os.environ["SIGNOFF_TEMP"]))
        elif args.bench == "core":
            core(folder)
        else:
            drift(folder)
    except (rawfile.RawFileError, twoport.MeasureError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
