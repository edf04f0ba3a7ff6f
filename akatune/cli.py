"""Command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import magic
from .cells import CATALOGUE
from .edges import EDGES
from .geometry import LayoutError

LISTS = {"cells": CATALOGUE, "edges": EDGES}
TITLES = {"cells": "catalogue", "edges": "edge list"}


def build(names, out: Path, listed: str = "cells") -> list:
    """Draw every named cell of a list and make all its views first, so that bad input writes nothing."""
    from .schematic import schematic_files

    table = LISTS[listed]
    unknown = [name for name in names if name not in table]
    if unknown:
        raise LayoutError(f"unknown cell {', '.join(unknown)}; the {TITLES[listed]} has {', '.join(table)}")

    # draw and check every cell
    files = []
    for name in names:
        magic.check_name(name)
        entry = table[name]
        layout = entry.layout() if entry.layout else None
        schematic = entry.schematic()
        if (layout and layout.name != name) or schematic.cell != name:
            raise LayoutError(f"{TITLES[listed]} cell {name} draws a layout named {layout and layout.name!r} "
                              f"and a schematic named {schematic.cell!r}")
        if layout:
            files.append((out / "magic" / f"{name}.tcl", magic.script(layout)))
        files.extend(schematic_files(schematic, out / "xschem"))

    # write the views
    for path, text in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return [path for path, _ in files]


def main(argv=None) -> int:
    from .schematic import SchematicError

    parser = argparse.ArgumentParser(prog="akatune")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="write the Magic and xschem sources of catalogue or edge cells")
    sources.add_argument("--out", default="build", type=Path)
    sources.add_argument("--list", dest="listed", choices=tuple(TITLES), default="cells",
                         help="the list that the cells are taken from")
    sources.add_argument("cells", nargs="*")
    listing = commands.add_parser("cells", help="list the catalogue")
    listing.add_argument("--drawn", action="store_true", help="only the cells that have a layout")
    edges = commands.add_parser("edges", help="list the edge cells, which are built and signed off apart")
    edges.add_argument("--calls", action="store_true", help="print each cell's call beside its name")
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
        for name, entry in CATALOGUE.items():
            if entry.layout or not args.drawn:
                print(name)
        return 0

    if args.command == "edges":
        for name, cell in LISTS["edges"].items():
            print(f"{name} {cell.about}" if args.calls else name)
        return 0

    try:
        for path in build(args.cells or list(LISTS[args.listed]), args.out, args.listed):
            print(f"wrote {path}")
    except (LayoutError, SchematicError) as error:
        print(f"akatune: {error}", file=sys.stderr)
        return 2
    return 0
