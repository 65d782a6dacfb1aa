#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_check.py  track estimates against Magic's resistance extraction
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from gotrim import model, wires  # noqa: E402

GDS = ROOT / "build" / "layout" / "gotrim_core.gds"
ESTIMATES = ROOT / "build" / "layout" / "gotrim_core_wires.spice"
SCHEMATIC = ROOT / "build" / "netlists" / "gotrim_core.spice"
WORK = ROOT / "build" / "wire_check"
DOC = ROOT / "doc" / "wire_check.md"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic"
COMMAND = "make wire-check"

# Magic gives no progress on a stuck run, so each one is cut off after this
MAGIC_SECONDS = 1800

# Contact and sheet types whose resistance each tech variant sets to 1 mOhm.
# The estimates stop at via1 on a device's strips, and the poly resistor's
# model holds its own head resistance (rcon), so "tracks" quiets both
# stacks and "contacts" only the resistor heads.
DEVICE_STACK = ("diff", "nsd", "psd", "allli", "ndc", "nsc", "pdc", "psc", "ndic", "pdic", "mcon")
RESISTOR_HEAD = ("xpc",)
VARIANTS = {"tracks": DEVICE_STACK + RESISTOR_HEAD, "contacts": RESISTOR_HEAD}

# Magic joins a via array into one contact and connects it at its centre
# only, which drops the spreading along a strap and forces the current of a
# long bus to its middle. Each cut of these types is read as a contact of
# its own instead.
VIAS = ("m2c", "m3c", "via3", "via4")
LICON = ("ndc", "nsc", "pdc", "psc", "ndic", "pdic", "mcon")
SINGLE_CUTS = {"tracks": VIAS, "contacts": VIAS + LICON}

# Left of Cf1's bar (x = 0) the VSS strap runs on under the MIM array to the
# core's edge and feeds nothing but the array's tap ring, so the VSS runs
# erase it. Read cut by cut, the whole 903 um strap kept Magic past 20 minutes
# in its sort of each tile's breakpoints.
VSS_CROP_UM = -2.0

# The startup device is off in operation, so its terminals join neither end
IDLE = {"xmsu"}


class CheckError(Exception):
    pass


# ============================================================================
# Resistor networks
# ============================================================================

@dataclass
class Device:
    name: str
    model: str
    nodes: list
    length: float = None
    line: int = 0

    @property
    def kind(self):
        for kind in ("nfet", "pfet", "res", "cap"):
            if self.model.startswith(f"sky130_fd_pr__{kind}"):
                return kind
        raise CheckError(f"line {self.line}: unknown device model {self.model}")

    def roles(self):
        """(role, node) of each terminal but the body or substrate."""
        kind = self.kind
        if kind in ("nfet", "pfet"):
            return [("channel", self.nodes[0]), ("gate", self.nodes[1]), ("channel", self.nodes[2])]
        if kind == "res":
            return [("end", self.nodes[0]), ("end", self.nodes[1])]
        return [("top", self.nodes[0]), ("bottom", self.nodes[1])]


@dataclass
class Netlist:
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    ports: list = field(default_factory=list)


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([kmu]?)", text.lower())
    if not match:
        raise CheckError(f"{where}: {text} is not a number")
    value = float(match[1]) * {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6}[match[2]]
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text} is not finite")
    return value


def read_netlist(text, source):
    """Kit devices and resistors of a flat netlist; any other line is an error."""
    found = Netlist()
    lines = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_of_line, line))
    for line_number, line in lines:
        where = f"{source}, line {line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            found.ports = [word for word in words[2:] if "=" not in word]
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "r":
            if len(words) != 4:
                raise CheckError(f"{where}: a resistor takes a name, two nodes and ohms: {line.strip()}")
            ohm = number(words[3], where)
            if ohm < 0:
                raise CheckError(f"{where}: {words[0]} has negative resistance")
            found.resistors.append((words[1], words[2], ohm))
        elif head[0] == "x":
            model_name = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model_name is None:
                raise CheckError(f"{where}: {words[0]} is no kit device")
            index = words.index(model_name)
            values = dict(word.lower().split("=", 1) for word in words[index + 1:] if "=" in word)
            length = number(values["l"], where) if "l" in values else None
            device = Device(words[0], model_name, words[1:index], length, line_number)
            if len(device.nodes) < len(device.roles()):
                raise CheckError(f"{where}: {words[0]} has too few nodes")
            found.devices.append(device)
        else:
            raise CheckError(f"{where}: cannot read {line.strip()}")
    return found


def resistance(resistors, near, far):
    """Effective resistance of a network between two groups of nodes, each group shorted together."""
    near, far = set(near), set(far)
    if not near or not far:
        raise CheckError("an end of the path holds no node")
    if near & far:
        raise CheckError(f"node {sorted(near & far)[0]} lies on both ends")

    # zero-ohm resistors join their nodes
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in resistors:
        if ohm == 0:
            parent[root(a)] = root(b)
    nodes = {node for a, b, _ in resistors for node in (a, b)}
    if missing := sorted((near | far) - nodes):
        raise CheckError(f"node {missing[0]} is in no resistor of the network")
    ends = {root(node): "near" for node in near}
    for node in far:
        if ends.get(root(node)) == "near":
            raise CheckError(f"node {node} is shorted to the other end")
        ends[root(node)] = "far"

    # conductance matrix with each end merged into one node
    index = {"near": 0, "far": 1}
    rows, columns, values = [], [], []
    for a, b, ohm in resistors:
        if ohm == 0:
            continue
        i = index.setdefault(ends.get(root(a), root(a)), len(index))
        j = index.setdefault(ends.get(root(b), root(b)), len(index))
        if i == j:
            continue
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [1 / ohm, 1 / ohm, -1 / ohm, -1 / ohm]
    size = len(index)
    matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(size, size))
    _, label = scipy.sparse.csgraph.connected_components(matrix, directed=False)
    if label[0] != label[1]:
        raise CheckError("the two ends of the path are not connected")

    # far end grounded, 1 A into the near end
    keep = np.flatnonzero((label == label[0]) & (np.arange(size) != 1))
    reduced = matrix[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[0] = 1.0
    voltage = scipy.sparse.linalg.spsolve(reduced, current)
    ohm = float(np.atleast_1d(voltage)[0])
    if not math.isfinite(ohm) or ohm <= 0:
        raise CheckError("the network could not be solved")
    return ohm


def pieces(resistors):
    """Number of separate pieces of a network."""
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    links = scipy.sparse.coo_matrix((np.ones(len(resistors)), ([index[a] for a, _, _ in resistors],
                                    [index[b] for _, b, _ in resistors])), shape=(len(index), len(index)))
    return scipy.sparse.csgraph.connected_components(links, directed=False)[0]


# ============================================================================
# Net names
# ============================================================================

def base(node):
    """Net of one of Magic's nodes: NET.nK and NET.tK are pieces of NET."""
    return re.sub(r"\.[nt]\d+$", "", node)


def graph(devices, net_of):
    """(label, [(role, net)]) of each device that joins more than one net."""
    found = []
    for device in devices:
        roles = [(role, net_of(node)) for role, node in device.roles()]
        if len({net for _, net in roles}) > 1:
            found.append(((device.kind, device.model, device.length and round(device.length, 2)), roles))
    return found


def name_nets(extracted, schematic, ports):
    """{extracted net: schematic net}, by refining net classes from the ports outwards."""
    graphs = [extracted, schematic]
    colours = [{net: ("port", net.lower()) if net.lower() in ports else ("net",) for _, roles in g for _, net in roles}
               for g in graphs]
    for _ in range(100):
        codes, refined = {}, []
        for g, colour in zip(graphs, colours):
            around = defaultdict(set)
            for label, roles in g:
                signature = (label, tuple(sorted((role, colour[net]) for role, net in roles)))
                for role, net in roles:
                    around[net].add((signature, role))
            refined.append({net: codes.setdefault((colour[net], frozenset(around[net])), len(codes)) for net in colour})
        settled = all(len(set(new.values())) == len(set(old.values())) for new, old in zip(refined, colours))
        colours = refined
        if settled:
            break
    members = [defaultdict(list) for _ in graphs]
    for side, colour in enumerate(colours):
        for net, code in colour.items():
            members[side][code].append(net)
    names, unmatched = {}, []
    for code, nets in members[1].items():
        found = members[0].get(code, [])
        if len(nets) == 1 and len(found) == 1:
            names[found[0]] = nets[0].lower()
        else:
            unmatched += nets
    return names, sorted(unmatched)


# ============================================================================
# Magic runs
# ============================================================================

DECK = """\
tech load {tech}
crashbackups stop
drc off
gds read {gds}
load gotrim_core
flatten gotrim_flat
load gotrim_flat
select top cell
{crop}extract no capacitance
extract no coupling
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist {nets}
extresist all
ext2spice lvs
ext2spice extresist on
ext2spice -o {name}.spice
quit -noprompt
"""


def build_tech(kit, quiet, single):
    """The kit's tech file with the quiet types at 1 mOhm, and the single-cut contact types read cut by cut."""
    value = re.compile(r"^(\s*(?:resist|contact)\s+)(\S+)(\s+)\d+(.*)$")
    lines, section, merging = [], None, False
    for line in kit.splitlines():
        words = line.split()
        if section is None and words and not line[0].isspace() and not line.startswith("#"):
            section = words[0]
        elif words == ["end"] and not line[0].isspace():
            section = None
        if section == "cifinput" and words[:1] == ["layer"]:
            merging = len(words) > 1 and words[1] in single
        elif not words or words[0] == "templayer":
            merging = False

        # grow and shrink pairs join neighbouring cuts into one region
        if merging and words[:1] in (["grow"], ["shrink"]):
            continue
        match = value.match(line) if section == "extract" else None
        if match and any(re.search(rf"(?<![a-z]){name}", match[2]) for name in quiet):
            line = f"{match[1]}{match[2]}{match[3]}1{match[4]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    variant: str
    nets: str
    folder: Path
    seconds: float = 0.0
    netlist: Netlist = None
    extracted: int = 0
    names: dict = field(default_factory=dict)
    networks: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.variant}_{'vss' if 'include' in self.nets else 'main'}"


def magic(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    for old in run.folder.glob("*"):
        old.unlink()
    tech = run.folder / "sky130A.tech"
    tech.write_text(build_tech((PDK / "sky130A.tech").read_text(), VARIANTS[run.variant], SINGLE_CUTS[run.variant]))
    deck = run.folder / "extract.tcl"
    crop = ""
    if "include" in run.nets:
        crop = (f"lassign [box values] left bottom\nbox values $left $bottom {VSS_CROP_UM}um 0um\n"
                "erase *\nselect top cell\n")
    deck.write_text(DECK.format(tech=tech, gds=GDS, nets=run.nets, name=run.name, crop=crop))
    log = run.folder / "magic.log"
    started = time.monotonic()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "sky130A.magicrc"), deck.name],
                                  cwd=run.folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"Magic run {run.name} did not finish in {MAGIC_SECONDS} s; see {log}") from None
    run.seconds = time.monotonic() - started
    text = log.read_text(errors="replace")
    extracted = re.search(r"Nets extracted: (\d+)", text)
    output = run.folder / f"{run.name}.spice"
    if done.returncode != 0 or "exttospice finished." not in text or not extracted or not output.is_file():
        raise CheckError(f"Magic run {run.name} failed (exit {done.returncode}); see {log}")
    if "No such file" in text or "nothing here to extract" in text:
        raise CheckError(f"Magic run {run.name} read no layout; see {log}")
    run.extracted = int(extracted[1])
    run.netlist = read_netlist(output.read_text(errors="replace"), output.name)
    if not run.netlist.resistors:
        raise CheckError(f"Magic run {run.name} wrote no resistor; see {log}")
    return run


# ============================================================================
# Ends of each path
# ============================================================================

@dataclass
class Route:
    name: str
    net: str
    node: str
    chain: list
    estimate: float = 0.0
    mos: bool = False
    near: str = ""
    far: str = ""
    ohm: dict = field(default_factory=dict)


def paths_of(estimates):
    """Each path's root net, node and chain of resistors, and {node: (root net, chain)}."""
    made = {}
    found = []
    for resistor in estimates.resistors:
        start, end = resistor.start, resistor.end
        before = made.get(start, (start, []))
        made[end] = (before[0], before[1] + [resistor])
        name = resistor.name[3:].lower() if resistor.name.lower().startswith("rw_") else resistor.name.lower()
        found.append(Route(name, made[end][0], end, [r.name for r in made[end][1]]))
    return found, made


def below(node, made):
    """node and every node made from it further down its chain."""
    return {other for other, (_, chain) in made.items() if node in {resistor.end for resistor in chain}}


def ends(run, names, core, estimates, path, made):
    """Near and far terminal nodes of one path in one run, and a description of each."""
    keys = {name: key for name, (key, _) in core.devices.items()}
    moved = {(keys[move.device], move.net): move.node for move in estimates.moves}
    idle = {keys[name] for name in IDLE if name in keys}
    by_key = defaultdict(list)
    for name, key in keys.items():
        by_key[key].append(name)
    far_nodes = below(path.node, made)
    near, far, far_bench = set(), set(), set()
    near_names, far_names = defaultdict(int), defaultdict(int)
    for device in run.netlist.devices:
        roles = [(role, node, names.get(base(node))) for role, node in device.roles()]
        nets = {role: net for role, _, net in roles}
        channel = [net for role, _, net in roles if role != "gate"]
        if None in nets.values():
            raise CheckError(f"{device.name} lies on a net that matches no schematic net")
        if len(set(channel)) < 2:
            continue
        if device.kind in ("nfet", "pfet"):
            key = (device.kind, nets["gate"], frozenset(channel))
        else:
            key = ("resistor" if device.kind == "res" else "mim", frozenset(channel))
        if key not in by_key:
            raise CheckError(f"{device.name} ({device.model} on {', '.join(sorted(set(channel)))}) "
                             f"has no schematic counterpart")
        if key in idle:
            continue
        label = group_name(by_key[key])
        for role, node, net in roles:
            if role == "gate":
                continue
            bench = moved.get((key, net), net)
            if bench == path.net:
                near.add(node)
                near_names[label] += 1
            elif bench in far_nodes:
                far.add(node)
                far_bench.add(bench)
                far_names[label] += 1
            else:
                continue
            path.mos |= device.kind in ("nfet", "pfet")
    ports = {port.lower(): port for port in run.netlist.ports}
    if path.net in ports:
        near.add(ports[path.net])
        near_names[f"port {ports[path.net]}"] += 1
    if not far:
        raise CheckError(f"no terminal lies on {path.node}")
    if not near:
        raise CheckError(f"no terminal is left on {path.net}")
    return near, far, far_bench, describe(near_names), describe(far_names)


def group_name(names):
    """Schematic devices that share one key: M2, or RS2_0 to RS2_9."""
    names = sorted(name.upper().removeprefix("X") for name in names)
    return names[0] if len(names) == 1 else " and ".join(names) if len(names) == 2 else f"{names[0]} to {names[-1]}"


def describe(counts):
    ordered = sorted(counts.items(), key=lambda item: (item[0].startswith("port"), item[0]))
    return ", ".join(name if name.startswith("port") else f"{name} ({count})" for name, count in ordered)


# ============================================================================
# Document
# ============================================================================

#   title  sentence that introduces the table  test on a path and its figures
GROUPS = [
    ("Feedback series paths",
     "The paths in series with Rf1, Rf2 and Rs2 compare as follows.",
     lambda path, figures: figures["element"] != "none"),
    ("VSS star and sources",
     "The star and the row sources behind it, and the bias nfets' sources, compare with their VSS paths as follows.",
     lambda path, figures: path.net == "vss"),
    ("VDD to the pfet sources",
     "The VDD strap's paths from the pin to each pfet source compare as follows.",
     lambda path, figures: path.net == "vdd"),
    ("Drain, cascode and bias paths",
     "The drain, cascode and bias paths compare as follows.",
     lambda path, figures: True),
]

# Rf1, Rf2 and Rs2 series paths, the star link, OUT, D1 and S2
KEY_PATHS = ("in", "f1", "s2_cf1", "s2", "rs2_vss", "mf2", "d1_rf2", "out_rf2", "star", "out", "d1")

# Causes of a ratio outside 0.5 to 2, printed only where it is outside
NOTES = {
    "d1_rf2": "The d1_rf2 estimate counts the D1 strap from Rf2's D1 contact to M2's gate column and its via1. The "
              "bench puts MC1's drains on the same node, and in the drawing they are reached from there only through "
              "the metal2 riser and the 0.6 µm metal3 reach to the D1 channel strap, which the layout script keeps "
              "narrow to hold down D1's capacitance, since it carries no bias current. Rf2's current and M2's gate "
              "both sit behind that reach.",
    "s2_cf1": "Cs2's top plate, which the bench leaves on S2 with M2's sources, is drawn against Cf1's plate, so "
              "the extraction sees Cf1 reach S2 within a few squares while the estimate follows the plate to M2's "
              "source.",
    "vcas": "The VCAS port lies in the middle of the channel strap, so the extraction reaches the pin and MVB at "
            "once while the estimate runs the whole strap from MP4 to MVB.",
    "in": "The in estimate counts only the via1 of Rf1's IN pad, while the extraction adds the pad's metal1 and "
          "the metal2 to the port and to RB's pad.",
    "vss_mva": "MVA's single finger reaches the VSS strap through one narrow metal3 strap, whose spreading into "
               "the finger's strips the estimate takes as half its length.",
}


def commit():
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CheckError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--", "layout", "python", "xschem", "Makefile")
    return head + (" with uncommitted changes to the layout, Python or schematic sources" if changed else "")


def write_doc(paths, runs, estimates, made_from, elapsed):
    ratio = {path.name: path.ohm["tracks"] / path.estimate for path in paths}
    low = [path.name for path in paths if ratio[path.name] > 2]
    low_key = [name for name in low if name in KEY_PATHS]
    noted = [name for name in NOTES if name in ratio and not 0.5 <= ratio[name] <= 2]

    text = [
        "# Track Resistance Check of the Core",
        "",
        "The core's layout script estimates the resistance of every current-carrying or feedback-series track "
        "from its drawn widths, and the wires bench inserts those estimates into the capacitance-only extraction. "
        "Here each estimate is set against a resistance extraction of the same GDS by Magic.",
        "",
        f"This file is generated by `layout/wire_check.py` (`{COMMAND}`, outside CI). Do not edit it. It was "
        f"written on {time.strftime('%Y-%m-%d %H:%M')} from commit {made_from}, and every figure comes from that "
        "one run.",
        "",
        "## 1. Method",
        "",
        "Magic extracts the flattened core from `build/layout/gotrim_core.gds` with resistance only "
        "(`extresist threshold 0`, `tolerance 1e-6`). For each path of `build/layout/gotrim_core_wires.spice` the "
        "resistance between its two ends is solved on the extracted network of its net, with the terminals of "
        "each end shorted together, and set against the estimated network's resistance between the same ends. "
        f"The check is run by `{COMMAND}`, which calls `build/venv/bin/python layout/wire_check.py`.",
        "",
        "Every net but VSS is extracted in one run (`extresist ignore VSS`) and VSS alone in another "
        "(`extresist include VSS`), so that no run holds the whole core. Each pair of runs is made with two copies "
        "of the kit's tech file, written into `build/wire_check/`:",
        "",
        "- **Tracks** sets the diffusion, local interconnect, licon and mcon of the devices and the heads of the "
        "poly resistors to 1 mΩ, which leaves metal1 to metal5, via1 to via4 and the MIM contacts. This is "
        "what the estimates count, and the ratio is taken against it.",
        "- **Contacts** keeps the kit's values but for the poly resistor heads, whose resistance the resistor "
        "model already holds (rcon). Its excess over the tracks column is the licon, local interconnect and mcon "
        "stack of the MOS terminals. Neither the estimates nor the capacitance-only extraction carry that stack, "
        "and how much of it the kit's MOS model takes in through its fit to measured devices is not known here.",
        "",
        "Magic's resistance extraction builds a chain of resistors along each tile in one direction and joins "
        "the layers of a contact at one point. It merges a via array into one contact on reading a GDS, which "
        "would connect a whole strap's stack at its centre only, so both copies read every via1 to via4 cut as a "
        "contact of its own (and the contacts copy every licon and mcon cut too). Read cut by cut, the whole VSS "
        f"strap did not finish in 20 minutes, so the VSS runs erase the strap left of x = {VSS_CROP_UM:g} µm, where it "
        "runs under the Cf1 array to the core's edge and feeds only the array's tap ring. That part carries no "
        "path's current.",
        "",
        "### 1.1 Ends of a Path",
        "",
        "Each path runs from a net (NET) to a node (NODE) of the estimates file. The far end is every terminal "
        "that the `*.move` lines put on NODE or on a node made from NODE further down its chain. The near end is "
        "every terminal that no move takes off NET, and the port's own node where NET is a port, which Magic "
        "places at its label. A path that starts from a chained node (a row source behind the star) is measured "
        "from NET.",
        "",
        "The groups are found by the devices' connections. Magic names each piece of a net NET.nK or NET.tK, "
        "which gives every terminal its extracted net. The extracted nets are named after the schematic's by "
        "refining classes of nets from the port names outwards through the devices around each net (kind, model, "
        "length, and gate or channel role), and every schematic net must match exactly one extracted net. An "
        "extracted device then belongs to the schematic device with the same kind, gate net and channel nets, as "
        "in the wires bench. Only terminals that carry current count: MOS drains and sources, resistor ends and "
        "MIM plates. Gates, bodies and substrate terminals are left out, as are devices whose drain and source "
        "share one net (dummies, decoupling MOS) and the startup device MSU, which is off in operation.",
        "",
        "## 2. Extraction",
        "",
        f"The four Magic runs, two at a time, gave these resistor counts and run times. The whole check took "
        f"{elapsed:.0f} s.",
        "",
        "| Run | Tech copy | Nets | Nets extracted | Resistors | Time (s) |",
        "|---|---|---|---:|---:|---:|",
    ]
    for run in runs:
        text.append(f"| {run.name} | {run.variant} | `extresist {run.nets}` | {run.extracted} | "
                    f"{len(run.netlist.resistors):,} | {run.seconds:.0f} |")
    text += [
        "",
        "## 3. Results",
        "",
        "Resistances are in Ω, the ratio is the extracted value over the estimate, and the counts in brackets "
        "are terminals. The estimate is the estimated network's resistance between the same ends. For the star "
        "that is Rw_star with the five row branches in parallel, and for a row source it is Rw_star plus its own "
        "branch (marked chain). Every other estimate is the path's own Rw.",
    ]
    grouped = defaultdict(list)
    for path in paths:
        grouped[next(title for title, _, test in GROUPS if test(path, estimates.paths[path.name]))].append(path)
    number_of_section = 0
    for title, sentence, _ in GROUPS:
        if not grouped[title]:
            continue
        number_of_section += 1
        text += [
            "",
            f"### 3.{number_of_section} {title}",
            "",
            sentence,
            "",
            "| Path | Net | Near end | Far end | Estimate (Ω) | Tracks (Ω) | Ratio | Contacts (Ω) | Ratio |",
            "|---|---|---|---|---:|---:|---:|---:|---:|",
        ]
        for path in grouped[title]:
            chain = " (chain)" if len(path.chain) > 1 else ""
            text.append(f"| {path.name}{chain} | {path.net.upper()} | {path.near} | {path.far} | {path.estimate:.4f} | "
                        f"{path.ohm['tracks']:.4f} | {ratio[path.name]:.2f} | {path.ohm['contacts']:.4f} | "
                        f"{path.ohm['contacts'] / path.estimate:.2f} |")

    text += ["", "## 4. Differences", ""]
    summary = (f"Over the {len(paths)} paths the extracted tracks run from {min(ratio.values()):.2f} to "
               f"{max(ratio.values()):.2f} times the estimate.")
    if low:
        summary += f" They exceed twice the estimate on {listed(low)}."
    if low_key:
        summary += (f" Of the paths that matter for the match and gain, {listed(low_key)} "
                    f"{'is' if len(low_key) == 1 else 'are'} estimated too low by more than a factor of 2.")
    else:
        summary += " No path that matters for the match and gain is estimated too low by a factor of 2."

    def span(names):
        values = [ratio[name] for name in names if name in ratio]
        return f"{min(values):.2f} to {max(values):.2f}"

    vdd = [path.name for path in paths if path.net == "vdd"]
    rows = [path.name for path in paths if len(path.chain) > 1]
    text += [
        summary,
        "",
        f"Along single straps ({listed([name for name in STRAPS if name in ratio])}) both count the same squares, "
        f"and the extraction gives {span(STRAPS)} of the estimate. Where an end is a wide device, the extraction "
        f"comes out lower: {span(vdd)} on the VDD paths, {span(rows)} on the row sources behind the star and "
        f"{span(['out', 'out_rf2'])} on OUT. The layout script takes such an end at the middle of its bus and "
        "charges the whole current to the longest run, while the extraction shorts every finger of the end "
        "together and spreads the current over each strip and cut.",
    ]
    for name in noted:
        text += ["", NOTES[name]]
    excess = {path.name: path.ohm["contacts"] - path.ohm["tracks"] for path in paths if path.mos}
    most = max(excess, key=excess.get)
    text += [
        "",
        f"The MOS contact stacks add {excess['out']:.2f} Ω to out, {excess['d1']:.2f} Ω to d1 and up to "
        f"{excess[most]:.1f} Ω to {most}, whose narrow fingers have few licon cuts a strip.",
        "",
        "## 5. Left Out",
        "",
        "Every path of the estimates file was compared at both tech copies. Left out of the extraction are the "
        f"VSS strap left of x = {VSS_CROP_UM:g} µm in the VSS runs, and left out of the ends are the gates, bodies, "
        "substrate terminals, the devices whose drain and source share a net, and MSU, as section 1.1 gives. "
        "The extraction is at the kit's typical sheet and contact values only, as are the estimates.",
    ]
    DOC.write_text("\n".join(text) + "\n")


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# paths that run along one long strap between two narrow ends
STRAPS = ("x1", "sa", "sb", "rdp", "rdn", "vb2", "vbn", "gp", "vcasp")


# ============================================================================
# Main
# ============================================================================

def schematic_devices(text):
    """Kit devices of the schematic core, in the form of the extracted ones."""
    body = model.subcircuit(re.sub(r"(?mi)^\*\*(\.subckt|\.ends)", r"\1", text), wires.CORE)
    found = []
    for words in body:
        model_name = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model_name:
            index = words.index(model_name)
            values = dict(word.lower().split("=", 1) for word in words[index + 1:] if "=" in word)
            length = number(values["l"], f"schematic {words[0]}") if "l" in values else None
            found.append(Device(words[0].lower(), model_name, [word.lower() for word in words[1:index]], length))
    return found


def main():
    for needed, hint in ((GDS, "make layout"), (ESTIMATES, "make layout"), (SCHEMATIC, "make netlists")):
        if not needed.is_file():
            raise CheckError(f"{needed.relative_to(ROOT)} is missing: {hint} writes it")
    made_from = commit()
    started = time.monotonic()

    # estimates and schematic
    core_text = SCHEMATIC.read_text(errors="replace")
    core = wires.schematic(core_text)
    estimates = wires.parse(ESTIMATES.read_text(errors="replace"), core, ESTIMATES.name)
    paths, made = paths_of(estimates)
    if not paths:
        raise CheckError(f"{ESTIMATES.name} holds no path")
    if missing := [path.name for path in paths if path.name not in estimates.paths]:
        raise CheckError(f"{ESTIMATES.name}: no *.path line for {', '.join(missing)}")
    schematic = schematic_devices(core_text)
    ports = {word.lower() for word in re.search(r"(?mi)^\*\*\.subckt\s+\S+\s+(.*)$", core_text)[1].split()}

    # Magic, two runs at a time
    runs = [Run(variant, nets, WORK / f"{variant}_{'vss' if 'include' in nets else 'main'}")
            for variant in VARIANTS for nets in ("ignore VSS", "include VSS")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(magic, runs))
    for run in runs:
        print(f"{run.name}: {len(run.netlist.resistors)} resistors, {run.extracted} nets, {run.seconds:.0f} s")
    if len({len(run.netlist.devices) for run in runs}) > 1:
        raise CheckError("the runs extracted different numbers of devices: "
                         + ", ".join(f"{run.name} {len(run.netlist.devices)}" for run in runs))

    # nets named and split into networks
    for run in runs:
        names, unmatched = name_nets(graph(run.netlist.devices, base), graph(schematic, lambda net: net), ports)
        if unmatched:
            raise CheckError(f"run {run.name}: no single extracted net matches {', '.join(unmatched)}")
        run.names = names
        for a, b, ohm in run.netlist.resistors:
            if base(a) != base(b):
                raise CheckError(f"run {run.name}: a resistor joins {base(a)} and {base(b)}")
            if base(a) not in names:
                raise CheckError(f"run {run.name}: a resistor lies on {base(a)}, which matches no schematic net")
            run.networks.setdefault(names[base(a)], []).append((a, b, ohm))
        wanted = {"vss"} if "include" in run.nets else {path.net for path in paths} - {"vss"}
        if missing := sorted(net for net in wanted if net not in run.networks):
            raise CheckError(f"run {run.name}: {', '.join(missing)} has no extracted resistance")

        # A shorted end would hide a terminal cut off from its net.
        for net, network in run.networks.items():
            if (count := pieces(network)) > 1:
                raise CheckError(f"run {run.name}: the extracted network of {net} falls into {count} pieces")

    # each path in each tech copy
    for path in paths:
        for run in runs:
            if ("include" in run.nets) != (path.net == "vss"):
                continue
            try:
                near, far, far_bench, path.near, path.far = ends(run, run.names, core, estimates, path, made)
                bench = [(r.start, r.end, r.ohm) for r in estimates.resistors if made[r.end][0] == path.net]
                path.estimate = resistance(bench, {path.net}, far_bench)
                path.ohm[run.variant] = resistance(run.networks[path.net], near, far)
            except CheckError as error:
                raise CheckError(f"run {run.name}, path {path.name}: {error}") from None
        print(f"path {path.name:9s} estimate {path.estimate:8.4f}  tracks {path.ohm['tracks']:8.4f}  "
              f"contacts {path.ohm['contacts']:8.4f}")

    write_doc(paths, runs, estimates, made_from, time.monotonic() - started)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, wires.WiresError, model.TableError) as error:
        print(f"wire_check: {error}", file=sys.stderr)
        sys.exit(1)
