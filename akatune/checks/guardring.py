"""Guard-ring check"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds
from .gds import CheckError

SHOWN = 5          # device positions printed in one line before "and N more"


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


def interior(ring: db.Polygon) -> db.Region:
    """The area that a ring polygon closes round: the union of its holes."""
    return db.Region([db.Polygon(list(ring.each_point_hole(hole))) for hole in range(ring.holes())])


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


def summary(items: list) -> str:
    kinds = {}
    for kind, _ in items:
        kinds[kind] = kinds.get(kind, 0) + 1
    return ", ".join(gds.plural(count, kind) for kind, count in kinds.items())


def check_cell(layout: db.Layout, cell: db.Cell, ring_only: bool = False) -> tuple:
    """Return what is wrong with the cell's guard rings, and what was found when nothing is.

    A ring-only cell is a guard ring drawn alone: it must hold no device, and
    its rings must still be closed.
    """
    items = find_devices(layout, cell).items()
    if ring_only and items:
        return [f"a ring-only cell holds {gds.plural(len(items), 'device')}"], ""
    if not items and not ring_only:
        return ["no devices found (no gate, MIM plate or resistor body)"], ""
    problems = []
    tap = gds.region(layout, cell, gds.TAP)
    nwell = gds.region(layout, cell, gds.NWELL)

    # p-tap ring round every device
    ptap = gds.pieces((tap & gds.region(layout, cell, gds.PSDM)) - nwell)
    ring, outside = best_ring(ptap, items)
    if not ptap:
        problems.append("there is no p-tap (tap under psdm outside the n-wells)")
    elif ring is None:
        problems.append(f"the p-tap ring is not closed ({gds.plural(len(ptap), 'p-tap piece')}, none forms a loop)")
    elif outside:
        problems.append(f"{gds.plural(len(outside), 'device')} outside the ring at {positions(layout, outside)}")

    # n-tap ring of each n-well
    nsdm = gds.region(layout, cell, gds.NSDM)
    well_items = [(kind, polygon) for kind, polygon in items if kind != "MIM plate"]
    wells = gds.pieces(nwell)
    for well in wells:
        shapes = db.Region(well)
        at = gds.where(layout, well.bbox())
        inside = [(kind, polygon) for kind, polygon in well_items
                  if db.Region(polygon).interacting(shapes).count() > 0]
        ring, outside = best_ring(gds.pieces(tap & nsdm & shapes), inside)
        if ring is None:
            problems.append(f"n-well at {at} has no n-tap ring")
        elif outside:
            problems.append(f"n-well at {at} has {gds.plural(len(outside), 'device')} outside its n-tap ring "
                            f"at {positions(layout, outside)}")

    wells_found = f"{gds.plural(len(wells), 'n-well')}, each in its n-tap ring" if wells else "no n-wells"
    if ring_only:
        return problems, f"one closed p-tap ring and no device, {wells_found}"
    return problems, (f"one closed p-tap ring round all {gds.plural(len(items), 'device')} "
                      f"({summary(items)}), {wells_found}")


def check_file(path: Path, ring_only: bool = False) -> tuple:
    """Check one GDS, returning the cell name, whether it passed, and the words of its line."""
    try:
        layout, cell = gds.load(path)
        problems, found = check_cell(layout, cell, ring_only)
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
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        name, passed, words = check_file(path, path.stem in arguments.rings)
        print(f"guard ring {'PASS' if passed else 'FAIL'} {name}: {words}", flush=True)
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
