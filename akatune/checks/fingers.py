"""Finger-centroid check of common-centroid transistor rows"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..geometry import GRID
from . import gds
from .gds import Result, number


@dataclass
class Finger:
    gate: db.Polygon
    sides: list            # nets of the diffusion on either side of the gate
    net: object = None     # net of the gate's poly


@dataclass
class Matched:
    name: str
    gates: list
    dx: Fraction           # nm
    dy: Fraction           # nm

    @property
    def offset(self) -> Fraction:
        return max(abs(self.dx), abs(self.dy))


def diffusion_nets(layout: db.Layout, cell: db.Cell) -> tuple:
    """Extract the nets of the source and drain diffusion, through the contacts and metal up to metal3.

    The diffusion under the gates is cut out, so that a channel does not join
    its source to its drain.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, layer in (("diff", gds.DIFF), ("tap", gds.TAP), ("poly", gds.POLY), ("licon", gds.LICON),
                        ("li", gds.LI), ("mcon", gds.MCON), ("met1", gds.MET1), ("via1", gds.VIA1),
                        ("met2", gds.MET2), ("via2", gds.VIA2), ("met3", gds.MET3)):
        layers[name] = l2n.make_layer(layout.layer(*layer), name)
    sides = layers["diff"] - layers["poly"]
    l2n.register(sides, "sides")

    # conductors and the cuts between them
    for lower in (sides, layers["tap"], layers["poly"]):
        l2n.connect(lower)
        l2n.connect(lower, layers["licon"])
    stack = [layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via1"],
             layers["met2"], layers["via2"], layers["met3"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])

    # net names from labels
    for conductor, label in gds.LABELS.items():
        name = {gds.LI: "li", gds.MET1: "met1", gds.MET2: "met2", gds.MET3: "met3"}[conductor]
        text = l2n.make_text_layer(layout.layer(*label), f"{name}_label")
        l2n.connect(layers[name], text)

    l2n.extract_netlist()
    return l2n, sides, layers["poly"]


def fingers_of(layout: db.Layout, l2n: db.LayoutToNetlist, sides: db.Region, poly: db.Region, gates: list) -> tuple:
    """Find the diffusion net on each side of every gate, probed one database unit past its edges, and its poly net."""
    fingers, problems = [], []
    for gate in gates:
        box = gate.bbox()
        cx, cy = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        nets = []
        for point in (db.Point(box.left - 1, cy), db.Point(box.right + 1, cy),
                      db.Point(cx, box.bottom - 1), db.Point(cx, box.top + 1)):
            net = l2n.probe_net(sides, point)
            if net is not None:
                nets.append(net)
        if len(nets) != 2:
            problems.append(f"the gate at {gds.where(layout, box)} has diffusion on "
                            f"{gds.plural(len(nets), 'side')}, not 2")
            continue
        fingers.append(Finger(gate, nets, l2n.probe_net(poly, db.Point(cx, cy))))
    return fingers, problems


def net_name(layout: db.Layout, net, finger: Finger, kind: str = "drain") -> str:
    label = net.expanded_name()
    if label.startswith("$"):
        return f"the {kind} net at {gds.where(layout, finger.gate.bbox())}"
    return label


def check_file(path: Path) -> Result:
    return gds.check_path(path, check_cell)


def check_cell(layout: db.Layout, cell: db.Cell) -> Result:
    scale = gds.nm_per_unit(layout)
    gates = gds.pieces(gds.region(layout, cell, gds.POLY) & gds.region(layout, cell, gds.DIFF))
    if not gates:
        return Result(cell.name, False, [], "no gates found (no poly over diffusion)", [])
    l2n, sides, poly = diffusion_nets(layout, cell)
    fingers, problems = fingers_of(layout, l2n, sides, poly, gates)
    if problems:
        return Result(cell.name, False, [], "; ".join(problems), [])

    # the source is the one net beside every gate
    shared = set.intersection(*({net.cluster_id for net in finger.sides} for finger in fingers))
    if len(shared) != 1:
        words = "no net is" if not shared else f"{len(shared)} nets are"
        return Result(cell.name, False, [], f"{words} beside every gate, so the common source is unknown", [])
    source = shared.pop()

    # devices by drain and gate net, dummies with both sides on the source
    groups, names, gate_names, dummies = {}, {}, {}, []
    for finger in fingers:
        drains = [net for net in finger.sides if net.cluster_id != source]
        if not drains:
            dummies.append(finger)
            continue
        if len(drains) == 2:
            problems.append(f"the gate at {gds.where(layout, finger.gate.bbox())} has no side on the source")
            continue
        if finger.net is None:
            problems.append(f"the gate at {gds.where(layout, finger.gate.bbox())} has no poly net")
            continue
        key = (drains[0].cluster_id, finger.net.cluster_id)
        groups.setdefault(key, []).append(finger)
        names.setdefault(key[0], net_name(layout, drains[0], finger))
        gate_names.setdefault(key[1], net_name(layout, finger.net, finger, "gate"))
    if problems:
        return Result(cell.name, False, [], "; ".join(problems), [])

    # one gate net for each drain
    split = {}
    for drain, gate in sorted(groups, key=lambda key: (names[key[0]], gate_names[key[1]])):
        split.setdefault(drain, []).append(gate)
    for drain, gate_nets in split.items():
        if len(gate_nets) > 1:
            counts = ", ".join(f"{gate_names[gate]} ({gds.plural(len(groups[drain, gate]), 'gate')})"
                               for gate in gate_nets)
            problems.append(f"the fingers on drain {names[drain]} have their gates on "
                            f"{len(gate_nets)} nets: {counts}")
    source_name = next(net for net in fingers[0].sides if net.cluster_id == source).expanded_name()
    if source_name.startswith("$"):
        source_name = "unlabelled"

    # centre of all gates, dummies included
    box = db.Box()
    for gate in gates:
        box += gate.bbox()
    centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))

    # area-weighted centroid of each device's gates
    devices = []
    for (drain, gate), members in sorted(groups.items(), key=lambda item: (names[item[0][0]],
                                                                           gate_names[item[0][1]])):
        area = sum(Fraction(finger.gate.area()) for finger in members)
        x = sum(Fraction(finger.gate.area()) * Fraction(finger.gate.bbox().left + finger.gate.bbox().right, 2)
                for finger in members) / area
        y = sum(Fraction(finger.gate.area()) * Fraction(finger.gate.bbox().bottom + finger.gate.bbox().top, 2)
                for finger in members) / area
        name = names[drain] if len(split[drain]) == 1 else f"{names[drain]} gated by {gate_names[gate]}"
        devices.append(Matched(name, members, (x - centre[0]) * scale, (y - centre[1]) * scale))

    lines = [f"{gds.plural(len(gates), 'gate')}, centre {gds.where(layout, box)} um, source {source_name}; "
             f"dummies: {gds.plural(len(dummies), 'gate')} with both sides on the source"]
    for device in devices:
        lines.append(f"device {device.name}: {gds.plural(len(device.gates), 'gate')}, "
                     f"dx = {number(device.dx)} nm, dy = {number(device.dy)} nm")
    if len(devices) < 2:
        problems.append(f"found {gds.plural(len(devices), 'device')}, a matched cell needs at least 2")
        return Result(cell.name, False, lines, "; ".join(problems), devices)

    # worst offset, ties to the first name
    worst = max(devices, key=lambda device: device.offset)
    verdict = f"worst offset {number(worst.offset)} nm ({worst.name})"
    if worst.offset > GRID:
        problems.append(f"{verdict} is more than one grid step of {GRID} nm")
    if problems:
        return Result(cell.name, False, lines, "; ".join(problems), devices)
    return Result(cell.name, True, lines, verdict, devices)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.checks.fingers",
                                     description="Check that every device of a common-centroid row is centred.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, each holding a cell named like the file")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        result = check_file(path)
        for line in result.lines:
            print(f"  {line}", flush=True)
        print(f"fingers {'PASS' if result.passed else 'FAIL'} {result.cell}: {result.verdict}", flush=True)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
