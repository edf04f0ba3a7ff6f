"""Command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import magic
from .cells import CATALOGUE
from .geometry import LayoutError


def build(names, out: Path) -> list:
    """Draw every named cell first, then write its sources, so that bad input writes nothing."""
    from .schematic import SchematicError, write_schematic

    unknown = [name for name in names if name not in CATALOGUE]
    if unknown:
        raise LayoutError(f"unknown cell {', '.join(unknown)}; the catalogue has {', '.join(CATALOGUE)}")

    drawn = []
    for name in names:
        entry = CATALOGUE[name]
        drawn.append((entry.layout(), entry.schematic()))
        magic.script(drawn[-1][0])

    written = []
    for layout, schematic in drawn:
        written.append(magic.write(layout, out / "magic"))
        written.extend(write_schematic(schematic, out / "xschem"))
    return written


def main(argv=None) -> int:
    from .schematic import SchematicError

    parser = argparse.ArgumentParser(prog="akatune")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="write the Magic and xschem sources of catalogue cells")
    sources.add_argument("--out", default="build", type=Path)
    sources.add_argument("cells", nargs="*")
    commands.add_parser("cells", help="list the catalogue")
    array = commands.add_parser("map", help="print the bit of each site of a common-centroid array")
    array.add_argument("bits", type=int)
    array.add_argument("columns", type=int)
    array.add_argument("rows", type=int)
    args = parser.parse_args(argv)

    if args.command == "map":
        from .bank import assign_sites, site_map
        try:
            print(site_map(assign_sites(args.bits, args.columns, args.rows)))
        except LayoutError as error:
            print(f"akatune: {error}", file=sys.stderr)
            return 2
        return 0

    if args.command == "cells":
        for name in CATALOGUE:
            print(name)
        return 0

    try:
        for path in build(args.cells or list(CATALOGUE), args.out):
            print(f"wrote {path}")
    except (LayoutError, SchematicError) as error:
        print(f"akatune: {error}", file=sys.stderr)
        return 2
    return 0
