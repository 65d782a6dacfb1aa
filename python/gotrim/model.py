# ----------------------------------------------------------------------------
# model.py  two-pole model table of the extracted core
# ----------------------------------------------------------------------------

import csv
import math
import re
from pathlib import Path

from . import benchpost, twoport

CODES = range(32)
LOAD_OHM = 50.0
HIGH_HZ = 1e9


class TableError(ValueError):
    pass


# ============================================================================
# Netlist of the core
# ============================================================================

# schematic device: kind, gate, drain net, source net
ROLES = {
    "m1":   ("nfet", "in",    "x1",  "vss"),
    "mc1":  ("nfet", "vcas",  "d1",  "x1"),
    "m2":   ("nfet", "d1",    "out", "s2"),
    "mp1":  ("pfet", "gp",    "a1",  "vdd"),
    "mpc1": ("pfet", "vcasp", "d1",  "a1"),
    "mp2":  ("pfet", "gp",    "a2",  "vdd"),
    "mpc2": ("pfet", "vcasp", "out", "a2"),
    "mb":   ("nfet", "vbn",   "xb",  "vss"),
    "mb2":  ("nfet", "vb2",   "xb2", "vss"),
    "mcb2": ("nfet", "vcas",  "vb2", "xb2"),
    "mp3":  ("pfet", "gp",    "a3",  "vdd"),
    "mpc3": ("pfet", "vcasp", "vb2", "a3"),
}

# resistors by their two ends; parallel units are summed as conductances
RESISTORS = {
    "rf1":  {"in", "f1"},
    "rf2a": {"d1", "mf2"},
    "rf2b": {"mf2", "out"},
    "rs2":  {"s2", "vss"},
    "rb":   {"in", "vb2"},
}

# the bench names its own nets after the core's ports
PORTS = ("in", "out", "vbn", "vcas")

# nodes of the model that carry a capacitance to ground
NODES = ("in", "d1", "out", "s2", "vb2")

# A capacitor across a cascode returns its current through the cascode to
# the node it left, so wiring from a cascode's drain to its own source is
# left out. Taken to ground, the pieces at D1 and OUT cut the model's
# bandwidth at tt by about a quarter.
BOOTSTRAPPED = [{ROLES[role][2], ROLES[role][3]} for role in ("mc1", "mpc1", "mpc2", "mcb2", "mpc3")]

# Rf2's middle node is split evenly between D1 and OUT.
SPLIT = {"mf2": ("d1", "out")}


def subcircuit(text, name):
    """Element lines of one subcircuit as word lists, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and head == ".ends":
            return body
        elif inside and head[0] in "xc":
            body.append(words)
    raise TableError(f"the netlist has no subcircuit {name}")


def elements(body):
    """MOS {name: (kind, d, g, s)}, kit resistors and MIMs {name: (a, b)}, other capacitors {name: (a, b, farad)}."""
    mos, resistors, mims, wires = {}, {}, {}, {}
    for words in body:
        name = words[0].lower()
        if name[0] == "c":
            if len(words) < 4:
                raise TableError(f"capacitor {words[0]} has no value")
            wires[name] = (words[1].lower(), words[2].lower(), farad(words[3]))
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nets = [word.lower() for word in words[1:words.index(model)]]
        if model.startswith(("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")):
            mos[name] = (model[14:18], nets[0], nets[1], nets[2])
        elif model.startswith("sky130_fd_pr__res_high_po"):
            resistors[name] = (nets[0], nets[1])
        elif model.startswith("sky130_fd_pr__cap_mim"):
            mims[name] = (nets[0], nets[1])
    return mos, resistors, mims, wires


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farad(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)f?", text.lower())
    if not match:
        raise TableError(f"cannot read the capacitance {text}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def fingers(mos, role):
    kind, gate, drain, source = ROLES[role]
    found = [name for name, (k, d, g, s) in mos.items() if k == kind and g == gate and {d, s} == {drain, source}]
    if not found:
        raise TableError(f"no device of the core has the connections of {role.upper()}")
    return found


def core_parts(text):
    """Fingers of each role, resistor units of each role, MIM units and wire capacitance at the model's nodes."""
    mos, resistors, mims, wires = elements(subcircuit(text, "gotrim_core"))
    roles = {role: fingers(mos, role) for role in ROLES}

    # every device at a model node must have a role, or its capacitance would be lost
    placed = {name for names in roles.values() for name in names}
    for name, (kind, d, g, s) in mos.items():
        if name not in placed and {d, g, s} & set(NODES) and d != s:
            raise TableError(f"device {name} ({kind}, {d} {g} {s}) sits at a node of the model but has no role")

    units = {}
    for role, ends in RESISTORS.items():
        units[role] = [name for name, nets in resistors.items() if set(nets) == ends]
        if not units[role]:
            raise TableError(f"no resistor of the core joins {' and '.join(sorted(ends))}")
    plates = [name for name, nets in mims.items() if set(nets) == {"f1", "s2"}]
    if not plates:
        raise TableError("no MIM of the core joins F1 and S2")
    peaking = [name for name, nets in mims.items() if set(nets) == {"s2", "vss"}]
    if not peaking:
        raise TableError("no MIM of the core joins S2 and VSS (Cs2)")

    # wiring: F1 to S2 adds to Cf1, every other capacitor is taken to ground at its model nodes
    wire_c = {node: 0.0 for node in NODES}
    wire_cf1 = 0.0
    for a, b, value in wires.values():
        if {a, b} == {"f1", "s2"}:
            wire_cf1 += value
            continue
        if {a, b} in BOOTSTRAPPED:
            continue
        for net in (a, b):
            for node, share in shares(net):
                wire_c[node] += share * value
    return {"mos": mos, "roles": roles, "units": units, "plates": plates, "peaking": peaking, "wire_c": wire_c, "wire_cf1": wire_cf1,
            "resistor_ends": {name: resistors[name] for names in units.values() for name in names}}


def shares(net):
    if net in NODES:
        return [(net, 1.0)]
    if net in SPLIT:
        return [(node, 0.5) for node in SPLIT[net]]
    return []


# ============================================================================
# Probes of the core-alone operating point
# ============================================================================

def mos_probe(path, name, kind, parameter):
    return f"@m.{path}.{name}.msky130_fd_pr__{kind}_01v8[{parameter}]"


def probe_lines(parts, path, tag="core"):
    """ngspice lines that echo 'TAG CODE NAME VALUE' for every quantity the row needs."""
    lines = []
    names = []

    def total(name, terms):
        lines.append(f"let {name} = 0")
        for term in terms:
            lines.append(f"let {name} = {name} + {term}")
        names.append(name)

    # small-signal parameters, summed over fingers
    for role, members in parts["roles"].items():
        kind = ROLES[role][0]
        for parameter in ("id", "gm", "gds", "gmbs"):
            total(f"{role}_{parameter}", [f"abs({mos_probe(path, name, kind, parameter)})" for name in members])

    # device capacitance at each model node, intrinsic parts in the device's own drain-source sense
    terms = {node: [] for node in NODES}
    for role, members in parts["roles"].items():
        kind, gate, drain, source = ROLES[role]
        for name in members:
            physical_drain = parts["mos"][name][1]
            probe = lambda parameter: mos_probe(path, name, kind, parameter)
            if gate in NODES:
                terms[gate].append(f"{probe('cgg')} + {probe('cgdo')} + {probe('cgso')} + {probe('cgbo')}")
            for net, intrinsic, overlap in ((drain, "cdd", "cgdo"), (source, "css", "cgso")):
                if net in NODES:
                    junction = "capbd" if physical_drain == net else "capbs"
                    terms[net].append(f"{probe(intrinsic)} + {probe(overlap)} + {probe(junction)}")
    for node in NODES:
        total(f"cdev_{node}", terms[node])

    # resistors and the poly body capacitance at their ends
    poly = {node: [] for node in NODES}
    for role, members in parts["units"].items():
        total(f"{role}_g", [f"1 / (@r.{path}.{name}.x0.rbody[resistance] + @r.{path}.{name}.x0.rhead[resistance])"
                            for name in members])
        for name in members:
            for end, net in zip(("xc0", "xc1"), parts["resistor_ends"][name]):
                for node, share in shares(net):
                    poly[node].append(f"{share} * @c.{path}.{name}.x0.{end}.c0[capacitance]")
    for node in NODES:
        total(f"cpoly_{node}", poly[node])
    total("cf1_mim", [f"@c.{path}.{name}.c1[capacitance]" for name in parts["plates"]])
    total("cs2_mim", [f"@c.{path}.{name}.c1[capacitance]" for name in parts["peaking"]])

    # node voltages, to confirm each device's drain
    for node in ("in", "d1", "out", "s2", "vb2", "x1", "a1", "a2", "a3", "xb2"):
        lines.append(f"let v_{node} = v({node if node in PORTS else path + '.' + node})")
        names.append(f"v_{node}")

    lines += [f'echo "{tag} $code {name} $&{name}"' for name in names]
    return lines


def printed(output, tag):
    """{code: {name: value}} from 'TAG CODE NAME VALUE' lines."""
    rows = {}
    for code, name, value in re.findall(rf"(?m)^{tag} (\d+) (\w+) (\S+)\s*$", output):
        try:
            rows.setdefault(int(code), {})[name] = float(value)
        except ValueError:
            raise TableError(f"{tag} {code} {name} printed {value}, not a number") from None
    return rows


# ============================================================================
# Rows
# ============================================================================

def cascode(lower_gds, upper_gm, upper_gmbs, upper_gds):
    """Output conductance of a device under a cascode."""
    return lower_gds * upper_gds / (upper_gm + upper_gmbs + upper_gds + lower_gds)


def cascode_share(lower_gds, upper_gm, upper_gmbs, upper_gds):
    """Part of the lower device's small-signal current that a cascode passes on, its drain held."""
    upper = upper_gm + upper_gmbs + upper_gds
    return upper / (upper + lower_gds)


def cascode_diode(lower_gm, lower_gds, upper_gm, upper_gmbs, upper_gds):
    """Conductance of a cascoded diode whose lower gate sits on the upper drain."""
    ratio = (upper_gm + upper_gmbs + upper_gds) / lower_gds
    return (upper_gds + ratio * lower_gm) / (1 + ratio)


def row(code, core, circuit, parts):
    """One row of the table from the core-alone probes and the whole circuit's bias at that code."""
    needed = [f"{role}_{p}" for role in ROLES for p in ("id", "gm", "gds", "gmbs")]
    needed += [f"cdev_{node}" for node in NODES] + [f"cpoly_{node}" for node in NODES]
    needed += [f"{role}_g" for role in RESISTORS] + ["cf1_mim", "cs2_mim"]
    if missing := [name for name in needed if name not in core]:
        raise TableError(f"code {code}: the core-alone run printed no {', '.join(missing[:4])}")
    for name in ("ib_a", "sns_minus_tap_v"):
        if name not in circuit:
            raise TableError(f"code {code}: the whole-circuit run printed no {name}")

    # every role's drain must lie on the side its sense says
    for role, (kind, _, drain, source) in ROLES.items():
        if f"v_{drain}" in core and f"v_{source}" in core:
            high, low = (core[f"v_{drain}"], core[f"v_{source}"]) if kind == "nfet" else (core[f"v_{source}"], core[f"v_{drain}"])
            if high < low:
                raise TableError(f"code {code}: {role.upper()} conducts backwards ({drain} against {source})")

    value = lambda name: core[name]
    capacitance = {node: value(f"cdev_{node}") + value(f"cpoly_{node}") + parts["wire_c"][node] for node in NODES}
    rf2 = 1 / value("rf2a_g") + 1 / value("rf2b_g")
    gd1 = (cascode(value("m1_gds"), value("mc1_gm"), value("mc1_gmbs"), value("mc1_gds"))
           + cascode(value("mp1_gds"), value("mpc1_gm"), value("mpc1_gmbs"), value("mpc1_gds")))
    gout = cascode(value("mp2_gds"), value("mpc2_gm"), value("mpc2_gmbs"), value("mpc2_gds"))
    gvb2 = (cascode_diode(value("mb2_gm"), value("mb2_gds"), value("mcb2_gm"), value("mcb2_gmbs"), value("mcb2_gds"))
            + cascode(value("mp3_gds"), value("mpc3_gm"), value("mpc3_gmbs"), value("mpc3_gds")))

    entry = {
        "code": code,
        "ib_ua": 1e6 * circuit["ib_a"],
        "gm1_s": value("m1_gm"),
        "share1": cascode_share(value("m1_gds"), value("mc1_gm"), value("mc1_gmbs"), value("mc1_gds")),
        "gm2_s": value("m2_gm"),
        "gmb2_s": value("m2_gmbs"),
        "go2_s": value("m2_gds"),
        "gd1_s": gd1,
        "gout_s": gout,
        "cd1_f": capacitance["d1"],
        "cout_f": capacitance["out"],
        "rf1_ohm": 1 / value("rf1_g"),
        "cf1_f": value("cf1_mim") + parts["wire_cf1"],
        "rf2_ohm": rf2,
        "rs2_ohm": 1 / value("rs2_g"),
        "cs2_f": value("cs2_mim") + capacitance["s2"],
        "cs2_mim_f": value("cs2_mim"),
        "s2_wire_f": parts["wire_c"]["s2"],
        "cin_f": capacitance["in"],
        "rb_ohm": 1 / value("rb_g"),
        "gvb2_s": gvb2,
        "cvb2_f": capacitance["vb2"],
        "sns_minus_tap_mv": 1e3 * circuit["sns_minus_tap_v"],
    }
    poles = open_loop_poles(entry)
    entry["fp1_hz"], entry["fp2_hz"] = poles
    return entry


def open_loop_poles(entry, load=LOAD_OHM):
    """Poles of D1 and OUT with Rf2 loading each node and the other held at ground, OUT loaded by the port."""
    d1 = (entry["gd1_s"] + 1 / entry["rf2_ohm"]) / (2 * math.pi * entry["cd1_f"])
    out = (entry["gout_s"] + 1 / load + 1 / entry["rf2_ohm"]) / (2 * math.pi * entry["cout_f"])
    return d1, out


# ============================================================================
# Table file
# ============================================================================

COLUMNS = ["code", "ib_ua", "gm1_s", "gm2_s", "fp1_hz", "fp2_hz", "sns_minus_tap_mv",
           "share1", "gmb2_s", "go2_s", "gd1_s", "cd1_f", "gout_s", "cout_f",
           "rf1_ohm", "cf1_f", "rf2_ohm", "rs2_ohm", "cs2_f", "cin_f", "rb_ohm", "gvb2_s", "cvb2_f"]

# model parameter: table column
PARAMETERS = {
    "gm1": "gm1_s", "share1": "share1", "gm2": "gm2_s", "gmb2": "gmb2_s", "go2": "go2_s",
    "gd1": "gd1_s", "cd1": "cd1_f", "gout": "gout_s", "cout": "cout_f",
    "rf1": "rf1_ohm", "cf1": "cf1_f", "rf2": "rf2_ohm", "rs2": "rs2_ohm", "cs2": "cs2_f",
    "cin": "cin_f", "rb": "rb_ohm", "gvb2": "gvb2_s", "cvb2": "cvb2_f",
}


def write_table(path, rows, heading):
    path = Path(path)
    with open(path, "w", newline="") as stream:
        for line in heading:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for entry in rows:
            writer.writerow([entry["code"]] + [f"{entry[name]:.6g}" for name in COLUMNS[1:]])


def read_table(path):
    """{code: row} of a table written by write_table; every code 0 to 31 must be present."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path} holds no table")
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise TableError(f"{path} has the columns {reader.fieldnames}, not {COLUMNS}")
    rows = {}
    for entry in reader:
        try:
            values = {name: float(entry[name]) for name in COLUMNS}
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {entry} is not all numbers") from None
        if not all(math.isfinite(v) for v in values.values()):
            raise TableError(f"{path}: row {entry['code']} holds a value that is not finite")
        check_poles(path, values)
        rows[int(values["code"])] = values
    if sorted(rows) != list(CODES):
        raise TableError(f"{path} holds codes {sorted(rows)}, not 0 to 31")
    return rows


# Six digits are written, so a pole recomputed from its row's rounded
# conductances and capacitances agrees to well within this.
POLE_TOLERANCE = 1e-4


def check_poles(path, entry):
    """fp1_hz must be D1's pole and fp2_hz OUT's, as the row's own elements give them."""
    for column, pole in zip(("fp1_hz", "fp2_hz"), open_loop_poles(entry)):
        if not math.isclose(entry[column], pole, rel_tol=POLE_TOLERANCE):
            raise TableError(f"{path}: row {entry['code']:.0f} gives {column} {entry[column]:.6g} Hz, "
                             f"but its own elements put that pole at {pole:.6g} Hz")


def model_card(name, entry):
    """.model line of the Verilog-A model for one row."""
    settings = " ".join(f"{parameter}={entry[column]:.6g}" for parameter, column in PARAMETERS.items())
    return f".model {name} gotrim_model {settings}"


# ============================================================================
# Model against transistors
# ============================================================================

def figures(frequency, transistors, modelled):
    """S21 at 100 MHz, 3-dB bandwidth and S21 at 1 GHz of both, and the model's errors (model minus transistors)."""
    s21, s21_model = transistors[:, 1, 0], modelled[:, 1, 0]
    gain = benchpost.s21_db(frequency, transistors)
    gain_model = benchpost.s21_db(frequency, modelled)
    bandwidth = twoport.bandwidth(frequency, s21, benchpost.REFERENCE_HZ)
    bandwidth_model = twoport.bandwidth(frequency, s21_model, benchpost.REFERENCE_HZ)
    high = float(twoport.db(twoport.at(frequency, s21, HIGH_HZ)))
    high_model = float(twoport.db(twoport.at(frequency, s21_model, HIGH_HZ)))
    return {
        "s21_db": gain,
        "s21_model_db": gain_model,
        "s21_signed_err_db": gain_model - gain,
        "s21_err_db": abs(gain_model - gain),
        "bw_ghz": bandwidth / 1e9,
        "bw_model_ghz": bandwidth_model / 1e9,
        "bw_err_ghz": (bandwidth_model - bandwidth) / 1e9,
        "s21_1ghz_db": high,
        "s21_1ghz_model_db": high_model,
        "s21_1ghz_err_db": high_model - high,
    }
