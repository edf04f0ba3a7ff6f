"""Flat netlist check"""

from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(ValueError):
    """A netlist that the check cannot read, which fails the check."""


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str | None


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple


def logical_lines(text: str) -> list:
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def element(line: str) -> Element:
    """Split an element line into its nodes and, for a subcircuit call, its model."""
    tokens = line.split()
    plain = [token for token in tokens[1:] if "=" not in token]
    if tokens[0][0].upper() != "X":
        return Element(tokens[0], tuple(plain[:2]), None)
    if len(plain) < 2:
        raise NetlistError(f"a subcircuit call with no nodes or no model: {line!r}")
    return Element(tokens[0], tuple(plain[:-1]), plain[-1])


def read_subcircuit(text: str, cell: str) -> Subcircuit:
    """Read one subcircuit of a SPICE netlist."""
    found = None
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line with no name: {line!r}")
            if body is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside another")
            body = []
            if words[1] == cell:
                if found is not None:
                    raise NetlistError(f"subcircuit {cell} is defined twice")
                ports = tuple(word for word in words[2:] if "=" not in word)
                found = (ports, body)
        elif keyword == ".ends":
            if body is None:
                raise NetlistError(".ends with no open subcircuit")
            body = None
        elif keyword.startswith("."):
            continue
        elif body is not None:
            body.append(element(line))
    if body is not None:
        raise NetlistError("the last subcircuit has no .ends")
    if found is None:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, elements = found
    if not elements:
        raise NetlistError(f"subcircuit {cell} holds no element")
    return Subcircuit(cell, ports, tuple(elements))


def lone_nets(subcircuit: Subcircuit) -> list:
    """Nets with a single connection, a port counting as one."""
    counts = Counter(node for item in subcircuit.elements for node in item.nodes)
    counts.update(subcircuit.ports)
    return sorted(net for net, count in counts.items() if count < 2)


def ideal_elements(subcircuit: Subcircuit) -> list:
    """Elements that are not calls of a kit device."""
    return [item.name for item in subcircuit.elements
            if item.model is None or not item.model.startswith(KIT_PREFIX)]


@dataclass(frozen=True)
class Result:
    cell: str
    passed: bool
    lines: list
    verdict: str


def check_file(path: Path) -> Result:
    path = Path(path)
    cell = path.stem
    try:
        text = path.read_text(encoding="utf-8")
        subcircuit = read_subcircuit(text, cell)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        return Result(cell, False, [], f"cannot be read: {error}")

    # report lone nets and ideal elements
    lines = [f"lone net {net}" for net in lone_nets(subcircuit)]
    lines += [f"{name} is not a kit device" for name in ideal_elements(subcircuit)]
    devices = len(subcircuit.elements)
    if lines:
        return Result(cell, False, lines, f"{len(lines)} problems in {devices} devices")
    return Result(cell, True, [], f"{devices} kit devices, every net joined at least twice")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.checks.netlist",
                                     description="Check that a flat netlist holds only kit devices and no lone net.")
    parser.add_argument("spice", nargs="+", type=Path, help="netlists, each holding a subcircuit named like the file")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.spice:
        result = check_file(path)
        for line in result.lines:
            print(f"  {line}", flush=True)
        print(f"netlist {'PASS' if result.passed else 'FAIL'} {result.cell}: {result.verdict}", flush=True)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
