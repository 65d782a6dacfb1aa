# ----------------------------------------------------------------------------
# wires.py  estimated track resistance inserted into the core
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

from . import model

CORE = "gotrim_core"
PATH_KEYS = ("element", "ohm", "share_pct", "amps", "density_ratio", "via_ratio")
ELEMENTS = ("rf1", "rf2", "rs2", "rsense", "none")


class WiresError(ValueError):
    pass


@dataclass
class Resistor:
    name: str
    start: str
    end: str
    ohm: float
    line: int


@dataclass
class Move:
    device: str
    net: str
    node: str
    line: int


@dataclass
class Estimates:
    resistors: list = field(default_factory=list)
    moves: list = field(default_factory=list)
    paths: dict = field(default_factory=dict)
    source: str = "estimates"

    def share_max_pct(self):
        return max(path["share_pct"] for path in self.paths.values())

    def density_max_ratio(self):
        return max(max(path["density_ratio"], path["via_ratio"]) for path in self.paths.values())


# ============================================================================
# Netlist of the core
# ============================================================================

def logical_lines(lines):
    """(first, last, words) of each line with its continuations, blank and comment lines as they are."""
    grouped = []
    for index, line in enumerate(lines):
        if line.startswith("+") and grouped:
            first, _, words = grouped[-1]
            grouped[-1] = (first, index, words + line[1:].split())
        else:
            grouped.append((index, index, line.split()))
    return grouped


def core_block(grouped):
    """Positions of the .subckt gotrim_core line and of its .ends among logical lines."""
    start = None
    for position, (_, _, words) in enumerate(grouped):
        words = [word.lower() for word in words[:2]]
        if start is None and len(words) > 1 and words[0] == ".subckt" and words[1] == CORE:
            start = position
        elif start is not None and words and words[0] == ".ends":
            return start, position
    if start is None:
        raise WiresError(f"the netlist has no subcircuit {CORE}")
    raise WiresError(f"the subcircuit {CORE} has no .ends")


def devices(body):
    """Kit devices as {name: (key, movable nets)}: kind, gate and channel of a MOS, ends of a resistor, plates of a MIM."""
    mos, resistors, mims, _ = model.elements(body)
    found = {}
    for name, (kind, drain, gate, source) in mos.items():
        found[name] = ((kind, gate, frozenset((drain, source))), (drain, gate, source))
    for name, ends in resistors.items():
        found[name] = (("resistor", frozenset(ends)), ends)
    for name, plates in mims.items():
        found[name] = (("mim", frozenset(plates)), plates)
    return found


def describe(key):
    kind, *rest = key
    if kind in ("nfet", "pfet"):
        return f"{kind}, gate {rest[0]}, channel {' and '.join(sorted(rest[1]))}"
    return f"{kind} between {' and '.join(sorted(rest[0]))}"


@dataclass
class Schematic:
    nets: set
    devices: dict


def schematic(text):
    """Nets and kit devices of the core in a schematic netlist (xschem writes its .subckt line as a comment)."""
    text = re.sub(r"(?mi)^\*\*(\.subckt|\.ends)", r"\1", text)
    try:
        body = model.subcircuit(text, CORE)
        found = devices(body)
    except model.TableError as error:
        raise WiresError(str(error)) from None
    nets = {word.lower() for words in body for word in element_nets(words)}
    return Schematic(nets, found)


def element_nets(words):
    """Nets of one element line: those before the kit model of an instance, the two ends of a two-terminal element."""
    model_name = next((word for word in words if word.lower().startswith("sky130_fd_pr__")), None)
    if words[0][0].lower() == "x":
        if model_name:
            return words[1:words.index(model_name)]
        return [word for word in words[1:-1] if "=" not in word]
    return words[1:3]


# ============================================================================
# Estimates file
# ============================================================================

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def value_of(text, where):
    if not NUMBER.fullmatch(text):
        raise WiresError(f"{where}: {text} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise WiresError(f"{where}: {text} is not finite")
    return value


def parse(text, core, source="estimates"):
    """Resistors, moves and paths of an estimates file, checked against the schematic core."""
    estimates = Estimates(source=source)
    made = {}
    names = set()
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{source}, line {line_number}"
        words = line.split()
        if not words:
            continue
        head = words[0].lower()

        # resistor splitting a net
        if head[0] == "r":
            if len(words) != 4:
                raise WiresError(f"{where}: a resistor takes a name, two nodes and ohms: {line.strip()}")
            name, start, end = head, words[1].lower(), words[2].lower()
            ohm = value_of(words[3], where)
            if ohm <= 0:
                raise WiresError(f"{where}: {words[0]} has {words[3]} ohm, which must be positive")
            if name in names:
                raise WiresError(f"{where}: resistor {words[0]} is named twice")
            if start not in core.nets and start not in made:
                raise WiresError(f"{where}: node {start} is used before it is made")
            if end in core.nets:
                raise WiresError(f"{where}: node {end} is a net of the core, so it cannot be made")
            if end in made:
                raise WiresError(f"{where}: node {end} is made twice (first on line {made[end][1]})")
            made[end] = (made[start][0] if start in made else start, line_number)
            names.add(name)
            estimates.resistors.append(Resistor(words[0], start, end, ohm, line_number))

        # terminal of a schematic device moved onto a new node
        elif head == "*.move":
            if len(words) != 4:
                raise WiresError(f"{where}: *.move takes a device, a net and a node: {line.strip()}")
            device, net, node = (word.lower() for word in words[1:])
            if device not in core.devices:
                raise WiresError(f"{where}: the schematic core has no device {device}")
            if net not in core.devices[device][1]:
                raise WiresError(f"{where}: {device} has no terminal on {net}")
            estimates.moves.append(Move(device, net, node, line_number))

        # budget figures of one path
        elif head == "*.path":
            if len(words) < 2:
                raise WiresError(f"{where}: *.path has no name")
            name = words[1].lower()
            if name in estimates.paths:
                raise WiresError(f"{where}: path {name} is given twice")
            figures = {}
            for word in words[2:]:
                key, equals, value = word.partition("=")
                key = key.lower()
                if not equals or not value:
                    raise WiresError(f"{where}: {word} is not key=value")
                if key not in PATH_KEYS:
                    raise WiresError(f"{where}: unknown key {key}")
                if key in figures:
                    raise WiresError(f"{where}: key {key} is given twice")
                if key == "element":
                    if value.lower() not in ELEMENTS:
                        raise WiresError(f"{where}: element {value} is not one of {', '.join(ELEMENTS)}")
                    figures[key] = value.lower()
                else:
                    figures[key] = value_of(value, where)
                    if figures[key] < 0:
                        raise WiresError(f"{where}: {key} is negative")
            if missing := [key for key in PATH_KEYS if key not in figures]:
                raise WiresError(f"{where}: path {name} lacks {', '.join(missing)}")
            estimates.paths[name] = figures

        elif head.startswith("*."):
            raise WiresError(f"{where}: unknown directive {words[0]}")
        elif head.startswith("*"):
            continue
        else:
            raise WiresError(f"{where}: cannot read {line.strip()}")

    # A move may name a node made further down, but never one from another net.
    for move in estimates.moves:
        where = f"{source}, line {move.line}"
        if move.node not in made:
            raise WiresError(f"{where}: no resistor makes node {move.node}")
        if made[move.node][0] != move.net:
            raise WiresError(f"{where}: node {move.node} is made from {made[move.node][0]}, not from {move.net}")
    return estimates


# ============================================================================
# Rewrite
# ============================================================================

def rewrite(text, estimates, core):
    """Netlist text with the resistors in gotrim_core and the moved terminals on their nodes, and a note of each move."""
    lines = text.splitlines()
    grouped = logical_lines(lines)
    start, end = core_block(grouped)

    instances = {}
    nets = {word.lower() for word in grouped[start][2][2:] if "=" not in word}
    names = set()
    for position in range(start + 1, end):
        words = grouped[position][2]
        if not words or words[0][0] in "*.":
            continue
        names.add(words[0].lower())
        nets.update(word.lower() for word in element_nets(words))
        if words[0][0].lower() == "x":
            instances[words[0].lower()] = position
    try:
        handed = devices([grouped[position][2] for position in instances.values()])
    except model.TableError as error:
        raise WiresError(str(error)) from None

    # new nodes and names must not exist in the handed-over core
    for resistor in estimates.resistors:
        if resistor.name.lower() in names:
            raise WiresError(f"{estimates.source}, line {resistor.line}: the core already has an element {resistor.name}")
        if resistor.end in nets:
            raise WiresError(f"{estimates.source}, line {resistor.line}: the core already has a net {resistor.end}")
        if resistor.start not in nets and resistor.start not in {other.end for other in estimates.resistors}:
            raise WiresError(f"{estimates.source}, line {resistor.line}: the core's netlist has no net {resistor.start}")

    # Every device with the schematic device's connections moves. A MOS body
    # and a resistor's substrate terminal stay on their nets, since they carry
    # no current along the track.
    edited = {}
    moved_by = {}
    notes = []
    for move in estimates.moves:
        key, _ = core.devices[move.device]
        members = [name for name, (found, _) in handed.items() if found == key]
        if not members:
            raise WiresError(f"{estimates.source}, line {move.line}: no device of the core has the connections of {move.device} ({describe(key)})")
        terminals = 3 if key[0] in ("nfet", "pfet") else 2
        for name in members:
            position = instances[name]
            words = edited.setdefault(position, list(grouped[position][2]))
            for index in range(1, terminals + 1):
                if grouped[position][2][index].lower() != move.net:
                    continue
                earlier = moved_by.get((name, index))
                if earlier and earlier.node != move.node:
                    raise WiresError(f"{estimates.source}, line {move.line}: {name}'s terminal on {move.net} was moved to {earlier.node} "
                                     f"on line {earlier.line}")
                moved_by[(name, index)] = move
                words[index] = move.node
        notes.append(f"{move.device} {move.net} to {move.node}: {len(members)} device{'s' if len(members) > 1 else ''}")

    # inserted resistors go first in the subcircuit
    output = []
    for position, (first, last, words) in enumerate(grouped):
        if position in edited:
            output.append(" ".join(edited[position]))
        else:
            output += lines[first:last + 1]
        if position == start:
            output += [f"{resistor.name} {resistor.start} {resistor.end} {resistor.ohm:.6g}" for resistor in estimates.resistors]
    return "\n".join(output) + "\n", notes
