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

SHOWN = 5          # site positions printed in one line before "and N more"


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


def bands(spans: list) -> list:
    """Group (low, high) spans that overlap, touching ends apart, and return each group's span indices."""
    groups = []
    for index in sorted(range(len(spans)), key=lambda index: spans[index]):
        if groups and spans[index][0] < groups[-1][0]:
            groups[-1][0] = max(groups[-1][0], spans[index][1])
            groups[-1][1].append(index)
        else:
            groups.append([spans[index][1], [index]])
    return [members for _, members in groups]


def median(values: list) -> Fraction:
    ordered = sorted(values)
    middle = len(ordered) // 2
    return Fraction(ordered[middle] + ordered[~middle], 2)


def sites(layout: db.Layout, cell: db.Cell, plates: list, dummies: list) -> tuple:
    """Check that every site of the array holds one plate, and that every dummy sits on its site.

    The sites are the crossings of the array's columns and rows, each column
    and row being the plates whose extents overlap along it. Stacked capm
    shapes merge into one plate, so the depth of a stack is counted from the
    shapes as drawn.
    """
    scale = gds.nm_per_unit(layout)
    boxes = [plate.bbox() for plate in plates]
    columns = bands([(box.left, box.right) for box in boxes])
    rows = bands([(box.bottom, box.top) for box in boxes])
    column_of = {index: number for number, members in enumerate(columns) for index in members}
    row_of = {index: number for number, members in enumerate(rows) for index in members}
    centre_x = [median([boxes[index].left + boxes[index].right for index in members]) / 2 for members in columns]
    centre_y = [median([boxes[index].bottom + boxes[index].top for index in members]) / 2 for members in rows]

    def at(site: tuple) -> str:
        return f"({gds.um(layout, centre_x[site[0]])}, {gds.um(layout, centre_y[site[1]])})"

    # plates on each site, stacks counted
    drawn = gds.region(layout, cell, gds.CAPM)
    held = {}
    for index, plate in enumerate(plates):
        depth = 1
        while drawn.merged(False, depth + 1).interacting(db.Region(plate)).count() > 0:
            depth += 1
        site = (column_of[index], row_of[index])
        held[site] = held.get(site, 0) + depth
    problems = []
    empty = [(column, row) for row in range(len(rows)) for column in range(len(columns)) if (column, row) not in held]
    if empty:
        shown = ", ".join(at(site) for site in empty[:SHOWN])
        if len(empty) > SHOWN:
            shown += f" and {len(empty) - SHOWN} more"
        problems.append(f"no plate on {gds.plural(len(empty), 'site')} at {shown}")
    for site, count in sorted(held.items(), key=lambda item: (item[0][1], item[0][0])):
        if count > 1:
            problems.append(f"{count} plates on the site at {at(site)}")

    # dummies on their sites
    for index in sorted(dummies, key=lambda index: (row_of[index], column_of[index])):
        box = boxes[index]
        dx = (Fraction(box.left + box.right, 2) - centre_x[column_of[index]]) * scale
        dy = (Fraction(box.bottom + box.top, 2) - centre_y[row_of[index]]) * scale
        if max(abs(dx), abs(dy)) > GRID:
            problems.append(f"the dummy plate at {gds.where(layout, box)} is off its site by dx = {number(dx)} nm, "
                            f"dy = {number(dy)} nm, more than one grid step of {GRID} nm")
    return f"sites: {len(columns)} columns by {len(rows)} rows", problems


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
    nets, names, ring_nets, net_of = {}, {}, set(), []
    for plate in plates:
        box = plate.bbox()
        net = l2n.probe_net(met3, box.center())
        if net is None:
            return Result(cell.name, False, [], f"the capm plate at {gds.where(layout, box)} has no metal3 "
                                                f"under its centre", [])
        key = net.cluster_id
        net_of.append(key)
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

    # one plate on each site of the array and its dummies
    found_sites, site_problems = sites(layout, cell, plates,
                                       [index for index, key in enumerate(net_of) if key in ring_nets])
    lines.append(found_sites)
    problems.extend(site_problems)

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
