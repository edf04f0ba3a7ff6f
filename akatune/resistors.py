"""Poly resistor strings"""

from __future__ import annotations

import ast
import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from numbers import Integral, Real
from pathlib import Path

from .devices import ring_around
from .geometry import GRID, Layout, LayoutError, nm
from .schematic import Device, Port, Schematic

# Widths of the kit's fixed res_xhigh_po devices, in um, with their name suffix.
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MODEL = "sky130_fd_pr__res_xhigh_po"

# Smallest segment L, in um. Magic's PCells start at l = 0.50 um, but that
# body of 0.34 um fails Magic's 0.35 um uhrpoly width rule (P+ poly.1a).
MIN_LENGTH = 0.51

# Geometry in nm, as Magic's res_xhigh_po PCells draw it. Magic extracts
# l as the uhrpoly body plus 0.08 um into each contact, so a segment of
# length L has a body of L - LENGTH_DELTA.
LENGTH_DELTA = 160
TERMINAL = 2160            # xpc past each body end (licon.1c + li.5)
SEGMENT_SPACE = 480        # poly.9
CUT_INSET = 80             # mcon inside the xpc edge
METAL_SIDE = 30            # metal1 round mcon, sides
METAL_END = 60             # metal1 round mcon, ends
STRAP_OVERLAP = 50

CORNERS_FILE = Path("sky130A/libs.tech/combined/sky130.lib.spice")


class KitError(RuntimeError):
    """The kit's model files are missing or hold something this reader does not parse."""


@dataclass(frozen=True)
class StringPlan:
    width: float
    suffix: str
    length: int            # nm, the L of each segment
    segments: int
    taps: tuple
    dummies: int

    @property
    def device(self) -> str:
        return f"res_xhigh_po_{self.suffix}"

    def nets(self) -> list:
        """Name the nodes from A through the taps to B; the others are internal."""
        names = [f"N{node}" for node in range(self.segments + 1)]
        names[0], names[-1] = "A", "B"
        for index, node in enumerate(self.taps, start=1):
            names[node] = f"T{index}"
        return names


# Input checks

def check_width(width) -> str:
    if isinstance(width, bool) or not isinstance(width, Real):
        raise LayoutError(f"res_xhigh_po width must be a number in um, got {width!r}")
    for offered, suffix in WIDTHS.items():
        if abs(width - offered) < 1e-9:
            return suffix
    offered = ", ".join(f"{value}" for value in WIDTHS)
    raise LayoutError(f"res_xhigh_po width {width} um is not one the kit offers ({offered} um)")


def check_length(length) -> int:
    if isinstance(length, bool) or not isinstance(length, Real):
        raise LayoutError(f"segment length must be a number in um, got {length!r}")
    if length < MIN_LENGTH - 1e-9:
        raise LayoutError(f"segment length {length} um is below the kit's minimum of {MIN_LENGTH} um")
    if abs(nm(length) - length * 1000.0) > 1e-6:
        raise LayoutError(f"segment length {length} um is off the {GRID} nm grid")
    return nm(length)


def check_count(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        kind = "a positive integer" if least > 0 else "a non-negative integer"
        raise LayoutError(f"{name} must be {kind}, got {value!r}")
    return int(value)


def check_string(name, width, segment_length, segments, taps, dummies) -> StringPlan:
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LayoutError(f"cell name {name!r} is not a plain identifier")
    suffix = check_width(width)
    length = check_length(segment_length)
    segments = check_count("segments", segments, 1)
    dummies = check_count("dummies", dummies, 0)
    if isinstance(taps, (str, bytes)) or not hasattr(taps, "__iter__"):
        raise LayoutError(f"taps must be a list of node positions, got {taps!r}")
    nodes = []
    for tap in taps:
        node = check_count("each tap position", tap, 1)
        if node >= segments:
            raise LayoutError(f"tap position {node} is outside the string: a string of {segments} "
                              f"segments has tap positions 1 to {segments - 1}")
        if node in nodes:
            raise LayoutError(f"tap position {node} is given twice")
        nodes.append(node)
    return StringPlan(float(width), suffix, length, segments, tuple(sorted(nodes)), dummies)


# Layout

def resistor_string(name: str, width: float, segment_length: float, segments: int, taps=(),
                    dummies: int = 1, name_nodes: bool = False) -> Layout:
    """Draw a meander of equal res_xhigh_po segments inside a p-tap ring.

    Segments stand side by side and metal1 joins their ends, so no poly bends.
    Tap position k is the node after k segments from A. Dummy segments at both
    ends have both terminals on VSS. With name_nodes, each inner node that is
    not a tap carries a label N1 and up, as the schematic names it.
    """
    plan = check_string(name, width, segment_length, segments, taps, dummies)
    cell = Layout(name)
    width_nm = nm(plan.width)
    pitch = width_nm + SEGMENT_SPACE
    body = plan.length - LENGTH_DELTA
    upper = TERMINAL + body

    # segments with their terminal pads
    pads = []
    for position in range(plan.segments + 2 * plan.dummies):
        x0, x1 = position * pitch, position * pitch + width_nm
        ends = []
        for y0 in (0, upper):
            cell.add("xpc", x0, y0, x1, y0 + TERMINAL)
            cut = cell.add("mcon", x0 + CUT_INSET, y0 + CUT_INSET, x1 - CUT_INSET, y0 + TERMINAL - CUT_INSET)
            ends.append(cell.add_rect(cut.on("metal1").grown(METAL_SIDE, METAL_END)))
        cell.add("uhrpoly", x0, TERMINAL, x1, upper)
        pads.append(ends)

    # joints between segments
    # Segment k runs from node k to node k + 1, upward when k is even.
    first = plan.dummies
    nets = plan.nets()
    shapes = {"A": pads[first][0]}
    for node in range(1, plan.segments):
        end = node % 2
        left, right = pads[first + node - 1][end], pads[first + node][end]
        shapes[nets[node]] = cell.add("metal1", left.x0, left.y0, right.x1, left.y1)
    shapes["B"] = pads[first + plan.segments - 1][plan.segments % 2]

    # dummy ends joined
    groups = [pads[:first], pads[first + plan.segments:]]
    bars = [[cell.add("metal1", group[0][end].x0, group[0][end].y0, group[-1][end].x1, group[0][end].y1)
             for end in (0, 1)] if group else [] for group in groups]

    # tap ring and dummy straps
    ring = ring_around(cell)
    cell.place(ring.layout, 0, 0)
    left, right = ring.terminals["left"], ring.terminals["right"]
    for bar in bars[0]:
        cell.add("metal1", left.x1 - STRAP_OVERLAP, bar.y0, bar.x0 + STRAP_OVERLAP, bar.y1)
    for bar in bars[1]:
        cell.add("metal1", bar.x1 - STRAP_OVERLAP, bar.y0, right.x0 + STRAP_OVERLAP, bar.y1)

    # ports
    cell.port("A", shapes["A"])
    cell.port("B", shapes["B"])
    for index in range(1, len(plan.taps) + 1):
        cell.port(f"T{index}", shapes[f"T{index}"])
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    if name_nodes:
        for node in range(1, plan.segments):
            if node not in plan.taps:
                cell.label(nets[node], shapes[nets[node]])
    x0, y0, _, _ = cell.bbox()
    return cell.moved(-x0, -y0)


# Schematic

def resistor_string_schematic(name: str, width: float, segment_length: float, segments: int, taps=(),
                              dummies: int = 1) -> Schematic:
    """One kit res_xhigh_po device for each segment, in series from A to B; dummies are left out."""
    plan = check_string(name, width, segment_length, segments, taps, dummies)
    nets = plan.nets()
    length = f"{plan.length / 1000.0:g}"
    devices = tuple(
        Device(name=f"R{segment + 1}", symbol=f"sky130_fd_pr/{plan.device}.sym",
               params=(("L", length), ("model", plan.device), ("spiceprefix", "X"), ("mult", "1")),
               pins=(("M", nets[segment]), ("P", nets[segment + 1]), ("B", "VSS")))
        for segment in range(plan.segments))
    ports = ((Port("A", "inout"), Port("B", "inout"))
             + tuple(Port(f"T{index}", "inout") for index in range(1, len(plan.taps) + 1))
             + (Port("VSS", "inout"),))
    return Schematic(cell=name, ports=ports, devices=devices)


# Resistance from the kit's model

def string_resistance(width: float, segment_length: float, segments: int, corner: str = "tt",
                      temperature: float = 27.0) -> float:
    """Return the resistance in ohms of segments in series, at zero bias, from the kit's model.

    Each segment is the series path of the model subcircuit from r0 to r1 (two
    heads and the body), with every mismatch and Monte Carlo term at its mean
    and the temperature coefficients that ngspice applies. 27 C is ngspice's
    default.
    """
    check_width(width)
    length = check_length(segment_length) / 1000.0
    segments = check_count("segments", segments, 1)
    if isinstance(temperature, bool) or not isinstance(temperature, Real):
        raise LayoutError(f"temperature must be a number in degrees C, got {temperature!r}")
    if not isinstance(corner, str):
        raise LayoutError(f"corner must be the name of a section of the kit's library, got {corner!r}")
    model = corner_model(kit_root(), corner.lower())
    return segments * model.segment(float(width), length, float(temperature))


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    value: str


@dataclass
class SubcircuitModel:
    ports: tuple
    defaults: dict
    params: list               # (name, expression) in order
    elements: list
    models: dict               # model name: {tc1, tc2, tnom expressions}
    kit_parameters: dict

    def segment(self, width: float, length: float, temperature: float) -> float:
        scope = dict(self.defaults, w=width, l=length)
        names = Names(self.kit_parameters, scope)
        for name, expression in self.params:
            scope[name] = evaluate(expression, names)
        total = 0.0
        for element in self.series_path():
            value = evaluate(element.value, names)
            card = self.models.get(element.model)
            if card is None:
                raise KitError(f"{MODEL}: model {element.model} of {element.name} is not in the subcircuit")

            # ngspice runs a resistor whose value reads node voltages as a
            # behavioural source, which drops its .model tc1 and tc2, so the
            # body keeps its tnom value at every temperature.
            if BIAS_DEPENDENT.search(element.value):
                total += value
                continue
            coefficients = {key: evaluate(card.get(key, "0"), names) for key in ("tc1", "tc2")}
            rise = temperature - evaluate(card.get("tnom", "27"), names)
            total += value * (1 + coefficients["tc1"] * rise + coefficients["tc2"] * rise ** 2)
        return total

    def series_path(self) -> list:
        """Follow the resistors from the first port to the second, refusing anything but one chain."""
        start, finish = self.ports[0], self.ports[1]
        resistors = [element for element in self.elements if element.name.startswith("r")]
        path, node, left = [], start, list(resistors)
        while node != finish:
            touching = [element for element in left if node in element.nodes]
            if len(touching) != 1:
                raise KitError(f"{MODEL}: node {node} meets {len(touching)} resistors, not one series chain")
            element = touching[0]
            left.remove(element)
            path.append(element)
            node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
        if left:
            raise KitError(f"{MODEL}: resistors {', '.join(e.name for e in left)} are off the r0 to r1 chain")
        return path


class Names:
    """Look names up in the subcircuit first, then evaluate kit parameters as they are needed."""

    def __init__(self, kit_parameters: dict, scope: dict):
        self.kit_parameters = kit_parameters
        self.scope = scope
        self.values = {}

    def __getitem__(self, name: str) -> float:
        if name in self.scope:
            return self.scope[name]
        if name in self.values:
            return self.values[name]
        if name not in self.kit_parameters:
            raise KitError(f"parameter {name} is not defined in the kit's library section")
        self.values[name] = None
        self.values[name] = evaluate(self.kit_parameters[name], self)
        return self.values[name]


def mean_of_random(nominal, *spread) -> float:
    return nominal


FUNCTIONS = {
    "min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "log": math.log, "exp": math.exp,
    "tanh": math.tanh, "agauss": mean_of_random, "gauss": mean_of_random,
}
BIAS_DEPENDENT = re.compile(r"\bv\s*\(")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(expression: str, names) -> float:
    """Evaluate one SPICE parameter expression of plain numbers, names, arithmetic and functions."""
    text = expression.replace("{", "(").replace("}", ")").replace("'", "").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise KitError(f"cannot parse the kit expression {expression!r}") from error

    def value(node) -> float:
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            found = names[node.id]
            if found is None:
                raise KitError(f"parameter {node.id} is defined in terms of itself")
            return found
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:

            # node voltages, at zero bias
            if node.func.id == "v":
                return 0.0
            if node.func.id in FUNCTIONS:
                return float(FUNCTIONS[node.func.id](*(value(argument) for argument in node.args)))
        raise KitError(f"the kit expression {expression!r} holds {ast.dump(node)[:60]}, which this reader "
                       f"does not evaluate")

    return value(tree)


# Kit files

def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's res_xhigh_po model cannot be read")
    return Path(root)


def statements(path: Path) -> list:
    """Return the lines of a SPICE file with comments dropped and continuations joined, lower case."""
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise KitError(f"{path} cannot be read: {error.strerror}") from error
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise KitError(f"{path} begins with a continuation line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def assignments(text: str, where: str) -> list:
    """Split 'a = 1 b = {x+y}' into its (name, expression) pairs, outside brackets only."""
    starts = []
    depth = 0
    for match in re.finditer(r"[{(]|[})]|([a-z_][a-z0-9_]*)\s*=(?!=)", text):
        token = match.group(0)
        if token in "{(":
            depth += 1
        elif token in "})":
            depth -= 1
        elif depth == 0:
            starts.append(match)
    pairs = []
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        expression = text[match.end():end].strip()
        if not expression:
            raise KitError(f"{where}: parameter {match.group(1)} has no value")
        pairs.append((match.group(1), expression))
    if starts and text[:starts[0].start()].strip():
        raise KitError(f"{where}: cannot read {text[:starts[0].start()].strip()!r} before the parameters")
    return pairs


@lru_cache(maxsize=None)
def corner_model(root: Path, corner: str) -> SubcircuitModel:
    """Read one section of the kit's library: its parameters and the res_xhigh_po subcircuit."""
    library = root / CORNERS_FILE
    lines = statements(library)
    try:
        begin = lines.index(f".lib {corner}")
    except ValueError:
        sections = sorted({line.split()[1] for line in lines if line.startswith(".lib ")})
        raise KitError(f"{library} has no section {corner!r}; it has {', '.join(sections)}") from None
    section = []
    for line in lines[begin + 1:]:
        if line.split()[0] == ".endl":
            break
        section.append(line)
    else:
        raise KitError(f"{library}: section {corner} has no .endl")

    # section parameters, then each file it includes
    parameters = {}
    subcircuit = None
    for line in section:
        if line.startswith(".param"):
            parameters.update(assignments(line[len(".param"):], f"{library} section {corner}"))
        elif line.startswith(".include"):
            path = library.parent / line.split(None, 1)[1].strip().strip("\"'")
            found = read_models(path, parameters)
            if found is not None:
                if subcircuit is not None:
                    raise KitError(f"{MODEL} is defined twice in section {corner} of {library}")
                subcircuit = found
    if subcircuit is None:
        raise KitError(f"no file of section {corner} of {library} defines the subcircuit {MODEL}")
    subcircuit.kit_parameters = parameters
    return subcircuit


def read_models(path: Path, parameters: dict) -> SubcircuitModel | None:
    """Add a file's top-level parameters, and return the res_xhigh_po subcircuit if the file has it."""
    found = None
    inside = None
    for line in statements(path):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1]
            if inside == MODEL:
                found = subcircuit_header(words[2:], path)
        elif words[0] == ".ends":
            inside = None
        elif inside is None and words[0] == ".param":
            parameters.update(assignments(line[len(".param"):], str(path)))
        elif inside == MODEL:
            subcircuit_line(found, line, path)
    return found


def subcircuit_header(words: list, path: Path) -> SubcircuitModel:
    ports = []
    for index, word in enumerate(words):
        if "=" in word:
            defaults = {name: evaluate(value, Names({}, {}))
                        for name, value in assignments(" ".join(words[index:]), str(path))}
            break
        ports.append(word)
    else:
        defaults = {}
    if len(ports) < 2:
        raise KitError(f"{path}: {MODEL} has fewer than two terminals")
    return SubcircuitModel(tuple(ports), defaults, [], [], {}, {})


def subcircuit_line(model: SubcircuitModel, line: str, path: Path) -> None:
    words = line.split()
    if words[0] == ".param":
        model.params.extend(assignments(line[len(".param"):], f"{path} {MODEL}"))
    elif words[0] == ".model":
        if len(words) < 3:
            raise KitError(f"{path}: cannot read {line!r} in {MODEL}")
        model.models[words[1]] = dict(assignments(" ".join(words[3:]), f"{path} model {words[1]}"))
    elif words[0].startswith("r"):
        match = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+r\s*=\s*(.+)", line)
        if not match:
            raise KitError(f"{path}: cannot read the resistor {line!r} in {MODEL}")
        name, first, second, card, value = match.groups()
        model.elements.append(Element(name, (first, second), card, value))
    elif words[0].startswith(("x", "c")):
        model.elements.append(Element(words[0], tuple(words[1:3]), "", ""))
    else:
        raise KitError(f"{path}: cannot read {line!r} in {MODEL}")


# Catalogue

INJECTION = dict(width=0.35, segment_length=6.8, segments=10, taps=())
LADDER = dict(width=0.69, segment_length=2.0, segments=4, taps=(1, 2, 3))
SIZED = Path(__file__).with_name("sized.toml")


def sized_injection() -> dict:
    """The injection resistor as the oscillator's sizing gives it in sized.toml."""
    try:
        injection = tomllib.loads(SIZED.read_text())["injection"]
        return dict(width=injection["width"]["value"], segment_length=injection["segment_length"]["value"],
                    segments=injection["segments"]["value"], taps=())
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{SIZED} has no readable [injection] string: {error}") from error


def resinject_layout() -> Layout:
    return resistor_string("resinject", **INJECTION)


def resinject_schematic() -> Schematic:
    return resistor_string_schematic("resinject", **INJECTION)


def resinject_sized_layout() -> Layout:
    return resistor_string("resinject_sized", **sized_injection())


def resinject_sized_schematic() -> Schematic:
    return resistor_string_schematic("resinject_sized", **sized_injection())


def resladder_layout() -> Layout:
    return resistor_string("resladder", **LADDER)


def resladder_schematic() -> Schematic:
    return resistor_string_schematic("resladder", **LADDER)


CATALOGUE_CELLS = {
    "resinject": (resinject_layout, resinject_schematic,
                  "the plan's first injection resistor, 10 segments of 0.35 x 6.8 um res_xhigh_po "
                  "between two dummies, 499.4 kohm at tt"),
    "resinject_sized": (resinject_sized_layout, resinject_sized_schematic,
                        "the oscillator's injection resistor as sized, 7 segments of 0.35 x 8.015 um "
                        "res_xhigh_po between two dummies, 412.3 kohm at tt"),
    "resladder": (resladder_layout, resladder_schematic,
                  "a tapped string, 4 segments of 0.69 x 2 um res_xhigh_po with taps T1 to T3 "
                  "between two dummies, 25.2 kohm at tt"),
}
