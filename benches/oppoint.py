#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# oppoint.py  operating-point figures at the calibrated code
# ----------------------------------------------------------------------------
# The extracted core numbers its devices afresh and splits them by finger, so
# the core's devices are found here by their connections in the netlist that
# signoff hands over, and summed where one schematic device became several.

import os
import re
import subprocess
import sys
from pathlib import Path

from gotrim import hand, model

ROOT = Path(__file__).resolve().parent.parent

# schematic device: kind, gate, the two channel nets
ROLES = {
    "m1":   ("nfet", "in",    {"x1", "vss"}),
    "mb":   ("nfet", "vbn",   {"xb", "vss"}),
    "mb2":  ("nfet", "vb2",   {"xb2", "vss"}),
    "m2":   ("nfet", "d1",    {"out", "s2"}),
    "mpc1": ("pfet", "vcasp", {"d1", "a1"}),
}

# MVA and MPVA run in triode by design: their Vds sets the Vds of the nfet
# and pfet sources in the VCAS and VCASP stacks.
TRIODE = [("nfet", "vcas", {"yv", "vss"}), ("pfet", "vcasp", {"yp", "vdd"})]

# resistors by their two ends
RESISTORS = {"rf1": {"f1", "in"}, "rf2_unit": {"d1", "mf2"}, "rs2": {"s2", "vss"}, "rbias": {"in", "vb2"}}

DECK = """\
* oppoint  operating-point figures at the calibrated code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
set search_watch = "@m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"
.include "{root}/benches/include/oppoint.ctl"

.control
op
{probes}
.endc
.end
"""


def fail(text):
    print(f"Error: {text}")
    sys.exit(1)


def members(mos, kind, gate, channel):
    return [name for name, (k, d, g, s) in mos.items() if k == kind and g == gate and {d, s} == channel]


def probe(name, kind, parameter):
    return model.mos_probe("xdut.xcore", name, kind, parameter)


# ============================================================================
# Deck
# ============================================================================

def probes(mos, resistors):
    lines = []

    # every biased core device but capacitors, shorted dummies and triode ones
    for name, (kind, d, g, s) in sorted(mos.items()):
        if d == s or any(kind == k and g == gate and {d, s} == channel for k, gate, channel in TRIODE):
            continue
        lines.append(f"let marg = abs({probe(name, kind, 'vds')}) - abs({probe(name, kind, 'vdsat')})")
        lines.append(f'echo "sat xdut.xcore.{name} $&marg"')

    # sums over the fingers of each schematic device
    for role, (kind, gate, channel) in ROLES.items():
        names = members(mos, kind, gate, channel)
        if not names:
            fail(f"no device of the core has the connections of {role.upper()}")
        for parameter in ("id", "gm", "gds", "gmbs"):
            total = " + ".join(f"abs({probe(name, kind, parameter)})" for name in names)
            lines.append(f"let {role}_{parameter} = {total}")
        lines.append(f"print {role}_id {role}_gm {role}_gds {role}_gmbs")

    # conductance of each resistor role
    for role, ends in RESISTORS.items():
        names = [name for name, nets in resistors.items() if set(nets) == ends]
        if not names:
            fail(f"no resistor of the core joins {' and '.join(sorted(ends))}")
        parts = " + ".join(f"1 / (@r.xdut.xcore.{name}.x0.rbody[resistance] + @r.xdut.xcore.{name}.x0.rhead[resistance])"
                           for name in names)
        lines.append(f"let {role}_ohm = 1 / ({parts})")
        lines.append(f"print {role}_ohm")
    return "\n".join(lines)


def values(output):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        found[name.lower()] = float(value)
    return found


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                    "vdd": float(os.environ["SIGNOFF_VDD"]), "root": ROOT}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; this bench runs under signoff")

    try:
        mos, resistors, _, _ = model.elements(model.subcircuit(Path(settings["netlist"]).read_text(errors="replace"), "gotrim_core"))
    except model.TableError as error:
        fail(str(error))
    deck = folder / "oppoint.sp"
    deck.write_text(DECK.format(probes=probes(mos, resistors), **settings))
    log = folder / "oppoint.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", output):
        fail(f"ngspice failed; see {log}")
    found = values(output)

    # saturation over the sensor running and calibration done
    margins = [(float(value), name) for name, value in re.findall(r"(?m)^sat (\S+) ([-+0-9.eE]+)\s*$", output)]
    if not margins or not any("xcore" in name for _, name in margins):
        fail("the deck echoed no saturation margins of the core")
    least, worst = min(margins)
    print(f"least saturation margin: {worst}")

    needed = ["m1_id", "mb_id", "mpc1_id", "m1_gm", "m2_gm", "m2_gmbs", "m2_gds",
              "rf1_ohm", "rf2_unit_ohm", "rs2_ohm", "rbias_ohm", "drain_mid_offset_mv",
              "replica_gm_error_pct", "sense_current_error_pct"]
    if missing := [name for name in needed if name not in found]:
        fail(f"the deck printed no {', '.join(missing)}")

    rf2 = 1.5 * found["rf2_unit_ohm"]
    figures = {
        "code": found["code"] if "code" in found else float("nan"),
        "m1_mirror_ratio": found["m1_id"] / (10 * found["mb_id"]),
        "rf2_current_pct": 100 * (found["mpc1_id"] - found["m1_id"]) / found["m1_id"],
        "sat_margin_mv": 1000 * least,
        "drain_mid_offset_mv": found["drain_mid_offset_mv"],
        "replica_gm_error_pct": found["replica_gm_error_pct"],
        "sense_current_error_pct": found["sense_current_error_pct"],
        "gm1_s": found["m1_gm"], "gm2_s": found["m2_gm"], "gmb2_s": found["m2_gmbs"], "go2_s": found["m2_gds"],
        "rf1_ohm": found["rf1_ohm"], "rf2_ohm": rf2, "rs2_ohm": found["rs2_ohm"], "rbias_ohm": found["rbias_ohm"],
    }
    figures.update(hand.figures(found["m1_gm"], found["m2_gm"], found["rf1_ohm"], rf2, found["rs2_ohm"],
                                gmb2=found["m2_gmbs"], go2=found["m2_gds"], rbias=found["rbias_ohm"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
