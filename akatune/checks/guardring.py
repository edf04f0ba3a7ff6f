"""Guard-ring check"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds
from .gds import CheckError

SHOWN = 5          # device positions printed in one line before "and N more"
WELL_PAST_TAP = 180    # nm, difftap.10, the n-well's enclosure of its n-tap ring as the library draws it
GROUND = "VSS"
POWER = "VDD"


@dataclass
class Devices:
    gates: db.Region
    plates: db.Region
    resistors: db.Region

    def items(self) -> list:
        """Each device shape with its kind: a transistor gate, a MIM plate or a resistor body."""
        found = []
        for kind, shapes in (("gate", self.gates), ("MIM plate", self.plates), ("resistor body", self.resistors)):
            found.extend((kind, polygon) for polygon in gds.pieces(shapes))
        return found


def find_devices(layout: db.Layout, cell: db.Cell) -> Devices:
    poly = gds.region(layout, cell, gds.POLY)
    markers = (gds.region(layout, cell, gds.POLY_RES) + gds.region(layout, cell, gds.RPM)
               + gds.region(layout, cell, gds.URPM))
    return Devices(gates=poly & gds.region(layout, cell, gds.DIFF),
                   plates=gds.region(layout, cell, gds.CAPM) + gds.region(layout, cell, gds.CAPM2),
                   resistors=poly & markers)


def holes(ring: db.Polygon) -> list:
    return [db.Polygon(list(ring.each_point_hole(hole))) for hole in range(ring.holes())]


def interior(ring: db.Polygon) -> db.Region:
    """The area that a ring polygon closes round: the union of its holes."""
    return db.Region(holes(ring))


def best_ring(taps: list, items: list) -> tuple:
    """Pick the closed ring that holds the most devices, returning it and the devices left outside."""
    best = None
    for ring in taps:
        if ring.holes() == 0:
            continue
        inside = interior(ring)
        outside = [(kind, polygon) for kind, polygon in items
                   if db.Region(polygon).not_inside(inside).count() > 0]
        rank = (len(items) - len(outside), ring.area())
        if best is None or rank > best[0]:
            best = (rank, ring, outside)
    if best is None:
        return None, items
    return best[1], best[2]


def positions(layout: db.Layout, items: list) -> str:
    shown = ", ".join(gds.where(layout, polygon.bbox()) for _, polygon in items[:SHOWN])
    if len(items) > SHOWN:
        shown += f" and {len(items) - SHOWN} more"
    return shown


def places(layout: db.Layout, boxes: list) -> str:
    shown = " and ".join(gds.where(layout, box) for box in boxes[:SHOWN])
    if len(boxes) > SHOWN:
        shown += f" and {len(boxes) - SHOWN} more"
    return shown


def summary(items: list) -> str:
    kinds = {}
    for kind, _ in items:
        kinds[kind] = kinds.get(kind, 0) + 1
    return ", ".join(gds.plural(count, kind) for kind, count in kinds.items())


# broken sides

def side_ends(hole: db.Polygon) -> list:
    """Edges of a hole whose two corners both turn into the hole: the ends of a side that stops inside it."""
    points = list(hole.each_point_hull())
    reflex = []
    for index, here in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
        reflex.append(turn > 0)          # a left turn on the clockwise hull
    ends = [db.Box(here, points[(index + 1) % len(points)]) for index, here in enumerate(points)
            if reflex[index] and reflex[(index + 1) % len(points)]]
    return sorted(ends, key=lambda box: (box.left, box.bottom))


def broken_sides(layout: db.Layout, ring: db.Polygon, what: str) -> list:
    """Name every hole of a ring that is not a rectangle.

    The library draws a ring as a frame round a rectangle, and an abutment as
    two frames sharing one side, so every hole is a rectangle. A gap in the
    shared side merges the two holes into one that is not, while the outer loop
    still holds every device.
    """
    problems = []
    for hole in holes(ring):
        if hole.is_box():
            continue
        ends = side_ends(hole)
        if ends:
            problems.append(f"the {what} has a broken side inside it, ending at {places(layout, ends)}")
        else:
            problems.append(f"the {what} has a hole at {gds.where(layout, hole.bbox())} that is not a rectangle")
    return problems


# metal1 straps

def read_labels(layout: db.Layout, cell: db.Cell, layer: tuple) -> list:
    """Every text on the label layer of a metal, as its string and position."""
    index = layout.find_layer(*gds.LABELS[layer])
    if index is None:
        return []
    found = []
    for item in cell.begin_shapes_rec(index):
        shape = item.shape()
        if shape.is_text():
            text = shape.text.transformed(item.trans())
            found.append((text.string, text.trans.disp.to_p()))
    return found


def distance(at: db.Point, edge: db.Edge) -> float:
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    step = 0.0 if length == 0 else ((at.x - edge.p1.x) * dx + (at.y - edge.p1.y) * dy) / length
    step = min(1.0, max(0.0, step))
    return math.hypot(at.x - edge.p1.x - step * dx, at.y - edge.p1.y - step * dy)


def strap_ends(ring: db.Polygon, straps: list) -> list:
    """Edges of the metal over a ring that run across the ring's band, from one of its edges to another.

    Each corner of a strap is nearest one outline of the ring, its outer edge
    or the edge of one hole. An edge whose two corners are nearest different
    outlines crosses the band, and so is an end of an open strap.
    """
    outlines = [list(ring.each_edge(contour)) for contour in range(ring.holes() + 1)]

    def nearest(at):
        return min(range(len(outlines)), key=lambda index: min(distance(at, edge) for edge in outlines[index]))

    ends = []
    for strap in straps:
        for contour in range(strap.holes() + 1):
            for edge in strap.each_edge(contour):
                if nearest(edge.p1) != nearest(edge.p2):
                    ends.append(db.Box(edge.p1, edge.p2))
    return sorted(ends, key=lambda box: (box.left, box.bottom))


def closes(strap: db.Polygon, hole: db.Polygon, others: list) -> bool:
    """Whether one hole of the strap holds this hole of the ring and no other."""
    for around in holes(strap):
        region = db.Region(around)
        if (db.Region(hole) - region).is_empty():
            return not any((db.Region(other) - region).is_empty() for other in others)
    return False


def label_faults(names: list, net: str, what: str, others: tuple = ()) -> list:
    """The library labels a p-tap strap VSS and an n-tap strap VDD, the latter with an abutment's L_ or R_.

    others are further nets that the strap may carry instead, such as the
    source of a device whose n-well is tied to it.
    """
    def matches(name):
        return name == net or name in others or (net == POWER and name in (f"L_{net}", f"R_{net}"))

    right = [name for name in names if matches(name)]
    wrong = [name for name in names if not matches(name)]
    wanted = " or ".join((net, *others))
    if not names:
        return [f"the metal1 strap over the {what} carries no {wanted} label"]
    if not right:
        return [f"the metal1 strap over the {what} is labelled {', '.join(wrong)}, not {wanted}"]
    if wrong or len(right) > 1:
        return [f"the metal1 strap over the {what} carries labels of {len(names)} nets ({', '.join(names)})"]
    return []


def strap_faults(layout: db.Layout, ring: db.Polygon, metal: db.Region, labels: list, what: str, net: str,
                 others: tuple = ()) -> list:
    """Hold the metal1 over a ring to one loop round each of the ring's holes, labelled with the ring's net.

    Holes that are not rectangles are named by broken_sides and left out here.
    """
    straps = gds.pieces(metal & db.Region(ring))
    if not straps:
        return [f"there is no metal1 strap over the {what}"]
    problems = []

    # one loop round each hole
    rings = [hole for hole in holes(ring) if hole.is_box()]

    def closed(strap):
        return [hole for index, hole in enumerate(rings) if closes(strap, hole, rings[:index] + rings[index + 1:])]

    strap = max(straps, key=lambda piece: (len(closed(piece)), piece.area()))
    left_open = [hole for hole in rings if hole not in closed(strap)]
    if left_open:
        ends = strap_ends(ring, straps)
        if ends:
            problems.append(f"the metal1 strap over the {what} is open, ending at {places(layout, ends)}")
        else:
            at = places(layout, [hole.bbox() for hole in left_open])
            problems.append(f"the metal1 strap over the {what} does not close round its hole at {at}")

    # net label on the strap or the metal1 joined to it
    wires = [piece for piece in gds.pieces(metal)
             if db.Region(piece).interacting(db.Region(straps)).count() > 0]
    names = sorted({name for name, at in labels if any(wire.inside(at) for wire in wires)})
    problems.extend(label_faults(names, net, what, others))
    return problems


# the cell

def shared_side(ring: db.Polygon, items: list) -> list:
    """Hold an abutment of two ringed cells to one hole of its p-tap ring for each cell."""
    filled = [hole for hole in holes(ring)
              if any(db.Region(polygon).inside(db.Region(hole)).count() > 0 for _, polygon in items)]
    if len(filled) < 2:
        return [f"the abutment's p-tap ring has {gds.plural(len(filled), 'hole')} holding devices, "
                f"so its shared side is missing"]
    if len(filled) > 2:
        return [f"the abutment's p-tap ring has {len(filled)} holes holding devices, not one for each of its 2 cells"]
    return []


def check_cell(layout: db.Layout, cell: db.Cell, ring_only: bool = False, abutment: bool = False,
               well_nets: tuple = ()) -> tuple:
    """Return what is wrong with the cell's guard rings, and what was found when nothing is.

    A ring-only cell is a guard ring drawn alone: it must hold no device, and
    its rings must still be closed. An abutment is two ringed cells on one
    shared ring side, and each must keep a hole of the ring to itself.
    well_nets are nets other than VDD that an n-tap strap may be labelled with.
    """
    items = find_devices(layout, cell).items()
    if ring_only and items:
        return [f"a ring-only cell holds {gds.plural(len(items), 'device')}"], ""
    if not items and not ring_only:
        return ["no devices found (no gate, MIM plate or resistor body)"], ""
    problems = []
    tap = gds.region(layout, cell, gds.TAP)
    nwell = gds.region(layout, cell, gds.NWELL)
    metal = gds.region(layout, cell, gds.MET1)
    labels = read_labels(layout, cell, gds.MET1)

    # p-tap ring round every device, the n-wells left in it so that a well across the ring is named as such
    drawn = tap & gds.region(layout, cell, gds.PSDM)
    ptap = gds.pieces(drawn)
    substrate, outside = best_ring(ptap, items)
    if not ptap:
        problems.append("there is no p-tap (tap under psdm)")
    elif substrate is None:
        problems.append(f"the p-tap ring is not closed ({gds.plural(len(ptap), 'p-tap piece')}, none forms a loop)")
    else:
        broken = broken_sides(layout, substrate, "p-tap ring")
        problems.extend(broken)
        if abutment and not broken:
            problems.extend(shared_side(substrate, items))
        if outside:
            problems.append(f"{gds.plural(len(outside), 'device')} outside the ring at {positions(layout, outside)}")
        problems.extend(strap_faults(layout, substrate, metal, labels, "p-tap ring", GROUND))

    # n-tap ring of each n-well, the well within it and inside the p-tap ring
    nsdm = gds.region(layout, cell, gds.NSDM)
    well_items = [(kind, polygon) for kind, polygon in items if kind != "MIM plate"]
    wells = gds.pieces(nwell)
    for well in wells:
        shapes = db.Region(well)
        at = gds.where(layout, well.bbox())
        inside = [(kind, polygon) for kind, polygon in well_items
                  if db.Region(polygon).interacting(shapes).count() > 0]
        ring, outside = best_ring(gds.pieces(tap & nsdm & shapes), inside)
        what = f"n-tap ring of the n-well at {at}"
        if ring is None:
            problems.append(f"n-well at {at} has no n-tap ring")
        else:
            problems.extend(broken_sides(layout, ring, what))
            if outside:
                problems.append(f"n-well at {at} has {gds.plural(len(outside), 'device')} outside its n-tap ring "
                                f"at {positions(layout, outside)}")
            hull = db.Region(db.Polygon(list(ring.each_point_hull())))
            past = gds.pieces(shapes - hull.sized(round(WELL_PAST_TAP / gds.nm_per_unit(layout))))
            if past:
                problems.append(f"n-well at {at} reaches more than {WELL_PAST_TAP / 1000:.3f} um past its n-tap ring "
                                f"at {places(layout, [piece.bbox() for piece in past])}")
            problems.extend(strap_faults(layout, ring, metal, labels, what, POWER, well_nets))
        across = gds.pieces(shapes & drawn)
        if across:
            problems.append(f"n-well at {at} reaches over the p-tap ring at "
                            f"{places(layout, [piece.bbox() for piece in across])}")
        elif substrate is not None and shapes.not_inside(interior(substrate)).count() > 0:
            problems.append(f"n-well at {at} lies outside the p-tap ring")

    wells_found = f"{gds.plural(len(wells), 'n-well')}, each in its n-tap ring" if wells else "no n-wells"
    straps = "every metal1 strap closed and labelled"
    if abutment:
        straps += ", a ring hole for each of the 2 cells"
    if ring_only:
        return problems, f"one closed p-tap ring and no device, {wells_found}, {straps}"
    return problems, (f"one closed p-tap ring round all {gds.plural(len(items), 'device')} "
                      f"({summary(items)}), {wells_found}, {straps}")


def check_file(path: Path, ring_only: bool = False, abutment: bool = False, well_nets: tuple = ()) -> tuple:
    """Check one GDS, returning the cell name, whether it passed, and the words of its line."""
    try:
        layout, cell = gds.load(path)
        problems, found = check_cell(layout, cell, ring_only, abutment, well_nets)
    except CheckError as error:
        return path.stem, False, str(error)
    except RuntimeError as error:
        return path.stem, False, f"KLayout failed on {path}: {str(error).splitlines()[0]}"
    if problems:
        return cell.name, False, "; ".join(problems)
    return cell.name, True, found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.checks.guardring",
                                     description="Check that every device of each cell sits in a closed tap ring.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, each holding a cell named like the file")
    parser.add_argument("--rings", nargs="*", default=[], metavar="CELL",
                        help="cells that are a guard ring alone, which must hold no device")
    parser.add_argument("--abutments", nargs="*", default=[], metavar="CELL",
                        help="cells that are two ringed cells on one shared ring side")
    parser.add_argument("--wells", nargs="*", default=[], metavar="CELL:NET",
                        help="a net besides VDD that an n-tap strap of the cell may carry, for a well tied to it")
    arguments = parser.parse_args(argv)
    well_nets = {}
    for entry in arguments.wells:
        cell, _, net = entry.partition(":")
        if not cell or not net or ":" in net:
            parser.error(f"--wells takes CELL:NET, got {entry!r}")
        well_nets.setdefault(cell, []).append(net)

    failed = 0
    for path in arguments.gds:
        name, passed, words = check_file(path, path.stem in arguments.rings, path.stem in arguments.abutments,
                                         tuple(well_nets.get(path.stem, ())))
        print(f"guard ring {'PASS' if passed else 'FAIL'} {name}: {words}", flush=True)
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
