"""Common-centroid check of a binary-weighted capacitor array"""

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
class Weight:
    bit: int
    plates: list
    net: str
    dx: Fraction          # nm
    dy: Fraction          # nm

    @property
    def offset(self) -> Fraction:
        return max(abs(self.dx), abs(self.dy))




def bottom_plate_nets(layout: db.Layout, cell: db.Cell) -> tuple:
    """Extract the nets of metal3 and everything below it down to the taps.

    Via3 and metal4 are left out on purpose: a via3 on a capm reaches the top
    plate, and joining it to the metal3 beneath would short the two plates.
    Diffusion is left out too, so that a switch's channel does not join its
    drain to its source.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, layer in (("tap", gds.TAP), ("psdm", gds.PSDM), ("licon", gds.LICON), ("li", gds.LI),
                        ("mcon", gds.MCON), ("met1", gds.MET1), ("via1", gds.VIA1), ("met2", gds.MET2),
                        ("via2", gds.VIA2), ("met3", gds.MET3)):
        layers[name] = l2n.make_layer(layout.layer(*layer), name)
    ptap = layers["tap"] & layers["psdm"]
    l2n.register(ptap, "ptap")

    # conductors and the cuts between them
    stack = [ptap, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via1"],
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
    return l2n, layers["met3"], ptap


def check_file(path: Path, bits: int) -> Result:
    return gds.check_path(path, check_cell, bits)


def check_cell(layout: db.Layout, cell: db.Cell, bits: int) -> Result:
    scale = gds.nm_per_unit(layout)
    plates = gds.pieces(gds.region(layout, cell, gds.CAPM))
    if not plates:
        return Result(cell.name, False, [], "no capm plates found", [])

    # bottom-plate net of each plate
    l2n, met3, ptap = bottom_plate_nets(layout, cell)
    nets, names, ring_nets = {}, {}, set()
    for plate in plates:
        box = plate.bbox()
        net = l2n.probe_net(met3, box.center())
        if net is None:
            return Result(cell.name, False, [], f"the capm plate at {gds.where(layout, box)} has no metal3 "
                                                f"under its centre", [])
        key = net.cluster_id
        nets.setdefault(key, []).append(plate)
        if key not in names:
            label = net.expanded_name()
            names[key] = label if not label.startswith("$") else f"the net of the plate at {gds.where(layout, box)}"
            if l2n.shapes_of_net(net, ptap, True).count() > 0:
                ring_nets.add(key)

    # array centre, dummies included
    box = db.Box()
    for plate in plates:
        box += plate.bbox()
    centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))

    # weights by plate count
    lines, problems, weights = [], [], []
    dummies = sum(len(nets[key]) for key in ring_nets)
    ring_names = ", ".join(sorted(names[key] for key in ring_nets))
    lines.append(f"{gds.plural(len(plates), 'capm plate')}, array centre {gds.where(layout, box)} um; dummies: "
                 + (f"{gds.plural(dummies, 'plate')} on {ring_names}, the ring's net" if ring_nets else "none on the ring's net"))
    for key, members in sorted(nets.items(), key=lambda item: len(item[1])):
        if key in ring_nets:
            continue
        count = len(members)
        if count & (count - 1):
            problems.append(f"{names[key]} has {count} plates, not a power of two")
            continue
        bit = count.bit_length() - 1
        if any(weight.bit == bit for weight in weights):
            problems.append(f"two nets have {count} plates each")
            continue
        xs = [Fraction(plate.bbox().left + plate.bbox().right, 2) for plate in members]
        ys = [Fraction(plate.bbox().bottom + plate.bbox().top, 2) for plate in members]
        dx = (sum(xs) / count - centre[0]) * scale
        dy = (sum(ys) / count - centre[1]) * scale
        weights.append(Weight(bit, members, names[key], dx, dy))
    for weight in weights:
        lines.append(f"weight {weight.bit}: {gds.plural(len(weight.plates), 'plate')} on {weight.net}, "
                     f"dx = {number(weight.dx)} nm, dy = {number(weight.dy)} nm")

    # weights against --bits
    found = sorted(weight.bit for weight in weights)
    if found != list(range(bits)):
        counts = ", ".join(str(2 ** bit) for bit in found) or "none"
        wanted = ", ".join(str(2 ** bit) for bit in range(bits))
        problems.append(f"found weights of {counts} plates, --bits {bits} needs {wanted}")

    # worst offset, ties to the lower weight
    worst = max(weights, key=lambda weight: (weight.offset, -weight.bit), default=None)
    if worst is not None and worst.offset > GRID:
        problems.insert(0, f"worst offset {number(worst.offset)} nm (weight {worst.bit}) "
                           f"is more than one grid step of {GRID} nm")
    if problems:
        return Result(cell.name, False, lines, "; ".join(problems), weights)
    return Result(cell.name, True, lines, f"worst offset {number(worst.offset)} nm (weight {worst.bit})", weights)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.checks.centroid",
                                     description="Check that every binary weight of a MIM array is centred.")
    parser.add_argument("--bits", type=int, required=True, help="the number of binary weights the array must have")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, each holding a cell named like the file")
    arguments = parser.parse_args(argv)
    if arguments.bits < 1:
        parser.error(f"--bits must be at least 1, got {arguments.bits}")

    failed = 0
    for path in arguments.gds:
        result = check_file(path, arguments.bits)
        for line in result.lines:
            print(f"  {line}", flush=True)
        print(f"centroid {'PASS' if result.passed else 'FAIL'} {result.cell}: {result.verdict}", flush=True)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
