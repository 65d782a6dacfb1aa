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

# the sensor's replica pair and cascodes, biased only while the sensor runs
REPLICAS = {
    "mra":  ("nfet", "rgp",  {"sa", "vss"}),
    "mrca": ("nfet", "rcg",  {"rdp", "sa"}),
    "mrb":  ("nfet", "rgn",  {"sb", "vss"}),
    "mrcb": ("nfet", "rcg",  {"rdn", "sb"}),
}

# The start-up device is off once the bias stands, with VBN under VCAS.
STARTUP = ("nfet", "vbn", {"vdd", "vcas"})

# resistors by their two ends
RESISTORS = {"rf1": {"f1", "in"}, "rf2_unit": {"d1", "mf2"}, "rs2": {"s2", "vss"}, "rbias": {"in", "vb2"}}

DECK = """\
* oppoint  operating-point figures at the calibrated code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"

.control
alter ven dc = $supply
op
{replica_probes}
alter ven dc = 0
.endc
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

def total(role, names, kind, parameter):
    terms = " + ".join(f"abs({probe(name, kind, parameter)})" for name in names)
    return f"let {role}_{parameter} = {terms}"


def replica_probes(mos):
    lines = []
    for role, (kind, gate, channel) in REPLICAS.items():
        names = members(mos, kind, gate, channel)
        if not names:
            fail(f"no device of the core has the connections of {role.upper()}")
        for name in names:
            lines.append(f"let marg = abs({probe(name, kind, 'vds')}) - abs({probe(name, kind, 'vdsat')})")
            lines.append(f'echo "sat xdut.xcore.{name} $&marg"')
        lines += [total(role, names, kind, "id"), total(role, names, kind, "gm")]

    # secant gm of the pair against its own mean gm
    lines.append("let step_v = v(xdut.rgp) - v(xdut.rgn)")
    lines.append("let replica_gm_error_pct = 100 * ((mra_id - mrb_id) / step_v / ((mra_gm + mrb_gm) / 2) - 1)")

    # current delivered into R_sense against I_A - I_B
    lines.append("let i_sense = abs(@r.xdut.xsensor.xrs0.x0.rbody[i]) + abs(@r.xdut.xsensor.xrs2.x0.rbody[i])")
    lines.append("let sense_current_error_pct = 100 * (i_sense / (mra_id - mrb_id) - 1)")

    # the pair's mean drain against M1's drain, and its spread
    lines.append("let drain_mid_offset_mv = 1000 * ((v(xdut.xcore.sa) + v(xdut.xcore.sb)) / 2 - v(xdut.xcore.x1))")
    lines.append("let drain_pair_spread_mv = 1000 * (v(xdut.xcore.sa) - v(xdut.xcore.sb))")
    lines.append("print replica_gm_error_pct sense_current_error_pct drain_mid_offset_mv drain_pair_spread_mv")
    return "\n".join(lines)


def probes(mos, resistors):
    lines = []
    off = {name for kind, gate, channel in [*REPLICAS.values(), STARTUP] for name in members(mos, kind, gate, channel)}

    # every biased core device but capacitors, shorted dummies, triode ones
    # and those biased only during the search
    for name, (kind, d, g, s) in sorted(mos.items()):
        if d == s or name in off or any(kind == k and g == gate and {d, s} == channel for k, gate, channel in TRIODE):
            continue
        lines.append(f"let marg = abs({probe(name, kind, 'vds')}) - abs({probe(name, kind, 'vdsat')})")
        lines.append(f'echo "sat xdut.xcore.{name} $&marg"')

    # sums over the fingers of each schematic device
    for role, (kind, gate, channel) in ROLES.items():
        names = members(mos, kind, gate, channel)
        if not names:
            fail(f"no device of the core has the connections of {role.upper()}")
        lines += [total(role, names, kind, parameter) for parameter in ("id", "gm", "gds", "gmbs")]
        lines.append(f"print {role}_id {role}_gm {role}_gds {role}_gmbs")

    # current of the start-up device once the bias stands
    names = members(mos, *STARTUP)
    if not names:
        fail("no device of the core has the connections of the start-up device MSU")
    lines.append(total("msu", names, "nfet", "id"))
    lines.append("let startup_leak_na = 1e9 * msu_id")
    lines.append("let startup_off_mv = 1000 * (v(xdut.vcas) - v(xdut.vbn))")
    lines.append("print startup_leak_na startup_off_mv")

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
    deck.write_text(DECK.format(probes=probes(mos, resistors), replica_probes=replica_probes(mos), **settings))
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
              "replica_gm_error_pct", "sense_current_error_pct", "startup_leak_na", "startup_off_mv"]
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
        "startup_leak_na": found["startup_leak_na"],
        "startup_off_mv": found["startup_off_mv"],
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
