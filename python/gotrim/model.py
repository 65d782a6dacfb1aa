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

# nodes of the model, and the pairs of them that it joins by a capacitor
NODES = ("in", "d1", "out", "s2", "vb2", "x1", "a1", "a2")
COUPLINGS = {
    "cgd1": {"in", "x1"},
    "cdx1": {"d1", "x1"},
    "cda1": {"d1", "a1"},
    "cgs2": {"d1", "s2"},
    "cgd2": {"d1", "out"},
    "cds2": {"out", "s2"},
    "cda2": {"out", "a2"},
}

# Rf2's middle node is split evenly between D1 and OUT.
SPLIT = {"mf2": ("d1", "out")}

# the probe fingers' body nets
BODY = {"nfet": "vss", "pfet": "vdd"}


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


def instances(body):
    """{name: (model, instance parameters)} of every kit device, parameters as written."""
    found = {}
    for words in body:
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is not None:
            found[words[0].lower()] = (model, " ".join(words[words.index(model) + 1:]))
    return found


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
    body = subcircuit(text, "gotrim_core")
    mos, resistors, mims, wires = elements(body)
    kit = instances(body)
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

    # wiring: F1 to S2 adds to Cf1, a pair that the model joins keeps its
    # capacitor, and every other capacitor is taken to ground at its model nodes
    wire_c = {node: 0.0 for node in NODES}
    wire_pairs = {pair: 0.0 for pair in COUPLINGS}
    wire_cf1 = 0.0
    for a, b, value in wires.values():
        if {a, b} == {"f1", "s2"}:
            wire_cf1 += value
            continue
        pair = coupling(a, b)
        if pair:
            wire_pairs[pair] += value
            continue
        for net in (a, b):
            for node, share in shares(net):
                wire_c[node] += share * value

    # one finger of each role, of its most common size, for the terminal conductances
    probe = {}
    for role, members in roles.items():
        sizes = [kit[name] for name in members]
        probe[role] = max(sizes, key=sizes.count)

    # each resistor unit's kind, measured once as a copy
    unit_kinds = sorted({kit[name] for names in units.values() for name in names})
    unit_of = {name: unit_kinds.index(kit[name]) for names in units.values() for name in names}

    return {"mos": mos, "roles": roles, "units": units, "plates": plates, "peaking": peaking,
            "wire_c": wire_c, "wire_pairs": wire_pairs, "wire_cf1": wire_cf1, "probe": probe,
            "unit_kinds": unit_kinds, "unit_of": unit_of,
            "resistor_ends": {name: resistors[name] for names in units.values() for name in names}}


def coupling(a, b):
    """Name of the model's capacitor between nets a and b, or None."""
    return next((name for name, pair in COUPLINGS.items() if pair == {a, b}), None)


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


# Each quantity is a sum of vectors that the core-alone deck saves at every
# operating point and writes to a raw file; the sums are taken here. Reading
# some 4,700 device parameters one by one with let in the deck's loop took
# about 20 s a code on the extracted core in a CI run; the save and write add
# about 0.5 s a code.

def probe_sums(parts, path):
    """{quantity: [(weight, vector, absolute)]} for every quantity the row needs."""
    sums = {}

    def total(name, terms):
        sums[name] = list(terms)

    # small-signal parameters, summed over fingers
    for role, members in parts["roles"].items():
        kind = ROLES[role][0]
        for parameter in ("id", "gm", "gds", "gmbs"):
            total(f"{role}_{parameter}", [(1.0, mos_probe(path, name, kind, parameter), True) for name in members])

    # Device capacitance at each model node, intrinsic parts in the device's
    # own drain-source sense. A gate joined to its drain or source by a model
    # capacitor gives that pair the Meyer share of its gate row and the
    # overlap, which leave the nodes' own sums.
    terms = {node: [] for node in NODES}
    pairs = {pair: [] for pair in COUPLINGS}
    for role, members in parts["roles"].items():
        kind, gate, drain, source = ROLES[role]
        for name in members:
            physical_drain = parts["mos"][name][1]
            probe = lambda parameter: mos_probe(path, name, kind, parameter)
            if gate in NODES:
                terms[gate] += [(1.0, probe(parameter), False) for parameter in ("cgg", "cgdo", "cgso", "cgbo")]
            for net, intrinsic, overlap in ((drain, "cdd", "cgdo"), (source, "css", "cgso")):
                if net in NODES:
                    junction = "capbd" if physical_drain == net else "capbs"
                    terms[net] += [(1.0, probe(parameter), False) for parameter in (intrinsic, overlap, junction)]
            for net, intrinsic, overlap in ((drain, "cgd", "cgdo"), (source, "cgs", "cgso")):
                pair = coupling(gate, net)
                if pair:
                    share = [(1.0, probe(overlap), False), (-1.0, probe(intrinsic), False)]
                    pairs[pair] += share
                    leaving = [(-weight, vector, False) for weight, vector, _ in share]
                    terms[gate] += leaving
                    terms[net] += leaving
    for node in NODES:
        total(f"cdev_{node}", terms[node])
    for pair in COUPLINGS:
        total(f"cpair_{pair}", pairs[pair])

    # poly body capacitance at the resistors' ends
    poly = {node: [] for node in NODES}
    for role, members in parts["units"].items():
        for name in members:
            for end, net in zip(("xc0", "xc1"), parts["resistor_ends"][name]):
                for node, share in shares(net):
                    poly[node].append((share, f"@c.{path}.{name}.x0.{end}.c0[capacitance]", False))
    for node in NODES:
        total(f"cpoly_{node}", poly[node])
    total("cf1_mim", [(1.0, f"@c.{path}.{name}.c1[capacitance]", False) for name in parts["plates"]])
    total("cs2_mim", [(1.0, f"@c.{path}.{name}.c1[capacitance]", False) for name in parts["peaking"]])

    # every net of a role, to bias the probe fingers and confirm each drain
    for net in role_nets():
        total(f"v_{net}", [(1.0, f"v({net if net in PORTS + ('vdd',) else path + '.' + net})", False)])
    return sums


def save_lines(sums):
    """The deck's .save cards, each vector once, in the order first named."""
    vectors = dict.fromkeys(vector for terms in sums.values() for _, vector, _ in terms)
    return [f".save {vector}" for vector in vectors]


def summed(plots, sums):
    """{code: {quantity: value}} from the raw file's operating points, one plot a code in code order."""
    rows = {}
    for code, plot in enumerate(plots):
        row = {}
        for name, terms in sums.items():
            value = 0.0
            for weight, vector, absolute in terms:
                # ngspice writes a saved device current as i(@...[id])
                key = next((key for key in (vector.lower(), f"i({vector.lower()})") if key in plot.vectors), None)
                if key is None:
                    raise TableError(f"operating point {code} of the core-alone run saved no {vector}")
                reading = plot.vectors[key][0]
                value += weight * (abs(reading) if absolute else reading)
            row[name] = value
        rows[code] = row
    return rows


def role_nets():
    """Nets of the roles' terminals other than VSS, in a fixed order."""
    nets = []
    for kind, gate, drain, source in ROLES.values():
        for net in (gate, drain, source, BODY[kind]):
            if net != "vss" and net not in nets:
                nets.append(net)
    return nets


# ============================================================================
# Probe fingers and resistor units
# ============================================================================

# ngspice reports a kit fet's gm, gds and gmbs 2 to 3% above its terminal
# conductances for the nfets at L = 0.15 um, as if without a source resistance
# of about 17 Ohm a 4 um finger (the kit's rdsw is 66 Ohm um). Each role's
# values are therefore scaled by one finger of its own, biased from the same
# operating point, whose terminal conductances an AC run reads. ngspice also
# reports a poly resistor without its temperature coefficient, 2 to 3% off at
# -40 and 85 C, so each kind of resistor unit is measured as a copy on a source.

TERMINALS = (("g", "gm"), ("d", "gds"), ("b", "gmbs"))
UNIT_VOLT = 0.1


def finger_netlist(parts):
    """One probe finger for each role on its own four sources, and one copy of each resistor unit kind."""
    lines = []
    for role, (model, parameters) in parts["probe"].items():
        lines.append(f"xf_{role} fd_{role} fg_{role} fs_{role} fb_{role} {model} {parameters}")
        for terminal in "dgsb":
            lines.append(f"v{terminal}_{role} f{terminal}_{role} 0 0")
    for index, (model, parameters) in enumerate(parts["unit_kinds"]):
        lines.append(f"xu{index} u{index} 0 0 {model} {parameters}")
        lines.append(f"vu{index} u{index} 0 {UNIT_VOLT}")
    return lines


def finger_lines(parts, voltages, tag="finger"):
    """ngspice lines that bias the fingers at each code and echo their reported and terminal conductances."""
    codes = sorted(voltages)
    missing = [f"v_{net}" for net in role_nets() for code in codes if f"v_{net}" not in voltages[code]]
    if missing:
        raise TableError(f"the core-alone run printed no {missing[0]}")
    lines = [f"compose volts_{net} values " + " ".join(f"{voltages[code][f'v_{net}']:.9g}" for code in codes)
             for net in role_nets()]

    # resistor units, once
    lines.append("op")
    for index in range(len(parts["unit_kinds"])):
        lines.append(f"let ohm = -{UNIT_VOLT} / i(vu{index})")
        lines.append(f'echo "unit {index} ohm $&ohm"')

    lines += ["set code = 0", f"while $code < {len(codes)}"]
    for role, (kind, gate, drain, source) in ROLES.items():
        for terminal, net in zip("dgsb", (drain, gate, source, BODY[kind])):
            if net == "vss":
                continue
            lines += [f"  let level = volts_{net}[$code]", f"  alter v{terminal}_{role} dc = $&level"]
    lines.append("  op")
    for role, (kind, *_) in ROLES.items():
        for _, parameter in TERMINALS:
            lines.append(f'  echo "{tag} $code {role}_{parameter} $&@m.xf_{role}.msky130_fd_pr__{kind}_01v8[{parameter}]"')
    for terminal, parameter in TERMINALS:
        lines += [f"  alter @v{terminal}_{role}[acmag] = 1" for role in ROLES]
        lines.append("  ac lin 1 1k 1k")
        for role in ROLES:
            lines += [f"  let terminal = -real(vd_{role}#branch)",
                      f'  echo "{tag} $code {role}_{parameter}_terminal $&terminal"']
        lines += [f"  alter @v{terminal}_{role}[acmag] = 0" for role in ROLES]
    lines += ["  let code = $code + 1", '  set code = "$&code"', "end"]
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


def row(code, core, circuit, finger, ohms, parts):
    """One row of the table from the core-alone probes, the probe fingers, the resistor units and the whole circuit's bias."""
    needed = [f"{role}_{p}" for role in ROLES for p in ("id", "gm", "gds", "gmbs")]
    needed += [f"cdev_{node}" for node in NODES] + [f"cpoly_{node}" for node in NODES]
    needed += [f"cpair_{pair}" for pair in COUPLINGS] + ["cf1_mim", "cs2_mim"]
    if missing := [name for name in needed if name not in core]:
        raise TableError(f"code {code}: the core-alone run printed no {', '.join(missing[:4])}")
    needed = [f"{role}_{p}{end}" for role in ROLES for _, p in TERMINALS for end in ("", "_terminal")]
    if missing := [name for name in needed if name not in finger]:
        raise TableError(f"code {code}: the finger run printed no {', '.join(missing[:4])}")
    if missing := sorted(set(parts["unit_of"].values()) - set(ohms)):
        raise TableError(f"the finger run measured no resistor unit {missing[0]}")
    for name in ("ib_a", "sns_minus_tap_v"):
        if name not in circuit:
            raise TableError(f"code {code}: the whole-circuit run printed no {name}")

    # every role's drain must lie on the side its sense says
    for role, (kind, _, drain, source) in ROLES.items():
        if f"v_{drain}" in core and f"v_{source}" in core:
            high, low = (core[f"v_{drain}"], core[f"v_{source}"]) if kind == "nfet" else (core[f"v_{source}"], core[f"v_{drain}"])
            if high < low:
                raise TableError(f"code {code}: {role.upper()} conducts backwards ({drain} against {source})")

    def terminal(role, parameter):
        reported, measured = finger[f"{role}_{parameter}"], finger[f"{role}_{parameter}_terminal"]
        if not reported > 0 or not measured > 0:
            raise TableError(f"code {code}: the probe finger of {role.upper()} gives {parameter} {measured:g} "
                             f"against {reported:g} reported")
        return core[f"{role}_{parameter}"] * measured / reported

    def resistance(role):
        return 1 / sum(1 / ohms[parts["unit_of"][name]] for name in parts["units"][role])

    g = {(role, parameter): terminal(role, parameter) for role in ROLES for _, parameter in TERMINALS}
    upper = lambda role: g[role, "gm"] + g[role, "gmbs"]
    capacitance = {node: core[f"cdev_{node}"] + core[f"cpoly_{node}"] + parts["wire_c"][node] for node in NODES}
    pair = {name: core[f"cpair_{name}"] + parts["wire_pairs"][name] for name in COUPLINGS}
    gd1 = (cascode(g["m1", "gds"], g["mc1", "gm"], g["mc1", "gmbs"], g["mc1", "gds"])
           + cascode(g["mp1", "gds"], g["mpc1", "gm"], g["mpc1", "gmbs"], g["mpc1", "gds"]))
    gout = cascode(g["mp2", "gds"], g["mpc2", "gm"], g["mpc2", "gmbs"], g["mpc2", "gds"])
    gvb2 = (cascode_diode(g["mb2", "gm"], g["mb2", "gds"], g["mcb2", "gm"], g["mcb2", "gmbs"], g["mcb2", "gds"])
            + cascode(g["mp3", "gds"], g["mpc3", "gm"], g["mpc3", "gmbs"], g["mpc3", "gds"]))

    entry = {
        "code": code,
        "ib_ua": 1e6 * circuit["ib_a"],
        "sns_minus_tap_mv": 1e3 * circuit["sns_minus_tap_v"],
        "share1": cascode_share(g["m1", "gds"], g["mc1", "gm"], g["mc1", "gmbs"], g["mc1", "gds"]),
        "gd1_s": gd1,
        "gout_s": gout,
        "gm1_s": g["m1", "gm"],
        "go1_s": g["m1", "gds"],
        "gc1_s": upper("mc1"),
        "goc1_s": g["mc1", "gds"],
        "cx1_f": capacitance["x1"],
        "gm2_s": g["m2", "gm"],
        "gmb2_s": g["m2", "gmbs"],
        "go2_s": g["m2", "gds"],
        "gp1_s": g["mp1", "gds"],
        "gcp1_s": upper("mpc1"),
        "gocp1_s": g["mpc1", "gds"],
        "ca1_f": capacitance["a1"],
        "gp2_s": g["mp2", "gds"],
        "gcp2_s": upper("mpc2"),
        "gocp2_s": g["mpc2", "gds"],
        "ca2_f": capacitance["a2"],
        "cd1_f": capacitance["d1"],
        "cout_f": capacitance["out"],
        **{f"{name}_f": value for name, value in pair.items()},
        "rf1_ohm": resistance("rf1"),
        "cf1_f": core["cf1_mim"] + parts["wire_cf1"],
        "rf2_ohm": resistance("rf2a") + resistance("rf2b"),
        "rs2_ohm": resistance("rs2"),
        "cs2_f": core["cs2_mim"] + capacitance["s2"],
        "cs2_mim_f": core["cs2_mim"],
        "s2_wire_f": parts["wire_c"]["s2"],
        "cin_f": capacitance["in"],
        "rb_ohm": resistance("rb"),
        "gvb2_s": gvb2,
        "cvb2_f": capacitance["vb2"],
    }
    entry["fp1_hz"], entry["fp2_hz"] = open_loop_poles(entry)
    return entry


def open_loop_poles(entry, load=LOAD_OHM):
    """Poles of D1 and OUT with Rf2 loading each node and every other node held at ground, OUT loaded by the port."""
    d1 = entry["cd1_f"] + sum(entry[f"{name}_f"] for name, pair in COUPLINGS.items() if "d1" in pair)
    out = entry["cout_f"] + sum(entry[f"{name}_f"] for name, pair in COUPLINGS.items() if "out" in pair)
    return ((entry["gd1_s"] + 1 / entry["rf2_ohm"]) / (2 * math.pi * d1),
            (entry["gout_s"] + 1 / load + 1 / entry["rf2_ohm"]) / (2 * math.pi * out))


# ============================================================================
# Table file
# ============================================================================

# model parameter: table column
PARAMETERS = {
    "gm1": "gm1_s", "go1": "go1_s", "gc1": "gc1_s", "goc1": "goc1_s", "cx1": "cx1_f",
    "gm2": "gm2_s", "gmb2": "gmb2_s", "go2": "go2_s",
    "gp1": "gp1_s", "gcp1": "gcp1_s", "gocp1": "gocp1_s", "ca1": "ca1_f",
    "gp2": "gp2_s", "gcp2": "gcp2_s", "gocp2": "gocp2_s", "ca2": "ca2_f",
    "cd1": "cd1_f", "cout": "cout_f",
    **{name: f"{name}_f" for name in COUPLINGS},
    "rf1": "rf1_ohm", "cf1": "cf1_f", "rf2": "rf2_ohm", "rs2": "rs2_ohm", "cs2": "cs2_f",
    "cin": "cin_f", "rb": "rb_ohm", "gvb2": "gvb2_s", "cvb2": "cvb2_f",
}

# fp1_hz to gout_s describe the row and are not model parameters
COLUMNS = (["code", "ib_ua", "gm1_s", "gm2_s", "fp1_hz", "fp2_hz", "sns_minus_tap_mv", "share1", "gd1_s", "gout_s"]
           + [column for column in PARAMETERS.values() if column not in ("gm1_s", "gm2_s")])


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
    """S21 at 100 MHz, 3-dB bandwidth, S21 and S11 at 1 GHz of both, and the model's errors (model minus transistors)."""
    s21, s21_model = transistors[:, 1, 0], modelled[:, 1, 0]
    gain = benchpost.s21_db(frequency, transistors)
    gain_model = benchpost.s21_db(frequency, modelled)
    bandwidth = twoport.bandwidth(frequency, s21, benchpost.REFERENCE_HZ)
    bandwidth_model = twoport.bandwidth(frequency, s21_model, benchpost.REFERENCE_HZ)
    high = float(twoport.db(twoport.at(frequency, s21, HIGH_HZ)))
    high_model = float(twoport.db(twoport.at(frequency, s21_model, HIGH_HZ)))
    match = float(twoport.db(twoport.at(frequency, transistors[:, 0, 0], HIGH_HZ)))
    match_model = float(twoport.db(twoport.at(frequency, modelled[:, 0, 0], HIGH_HZ)))
    return {
        "s21_db": gain,
        "s21_model_db": gain_model,
        "s21_signed_err_db": gain_model - gain,
        "s21_err_db": abs(gain_model - gain),
        "bw_ghz": bandwidth / 1e9,
        "bw_model_ghz": bandwidth_model / 1e9,
        "bw_err_ghz": (bandwidth_model - bandwidth) / 1e9,
        "bw_err_pct": 100 * (bandwidth_model - bandwidth) / bandwidth,
        "s21_1ghz_db": high,
        "s21_1ghz_model_db": high_model,
        "s21_1ghz_err_db": high_model - high,
        "s11_1ghz_db": match,
        "s11_1ghz_model_db": match_model,
        "s11_err_1ghz_db": match_model - match,
    }
