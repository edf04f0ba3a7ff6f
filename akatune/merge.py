"""Catalogue libraries"""

from __future__ import annotations

import argparse
import re
import struct
import sys
from pathlib import Path

from .gdsstamp import StampError, records

ENDLIB = 0x04
BGNSTR = 0x05
ENDSTR = 0x07
STRNAME = 0x06


class MergeError(ValueError):
    pass


def merge_gds(paths) -> bytes:
    """Join the structures of several GDS files under the first file's library header."""
    header, body, names = b"", b"", set()
    for index, path in enumerate(paths):
        data = Path(path).read_bytes()
        inside, name, seen_end = False, None, False
        for _, kind, record in records(data):
            if kind == BGNSTR:
                inside, chunk = True, b""
            if inside:
                chunk += record
                if kind == STRNAME:
                    name = record[4:].rstrip(b"\0").decode()
                if kind == ENDSTR:
                    if name in names:
                        raise MergeError(f"cell {name} is in more than one GDS file")
                    names.add(name)
                    body += chunk
                    inside = False
            elif kind == ENDLIB:
                seen_end = True
            elif index == 0:
                header += record
        if not seen_end:
            raise MergeError(f"{path} has no ENDLIB record")
    return header + body + struct.pack(">HBB", 4, ENDLIB, 0)


def merge_lef(paths) -> str:
    header, macros = None, []
    for path in paths:
        text = Path(path).read_text()
        start = text.find("MACRO ")
        end = text.rfind("END LIBRARY")
        if start < 0 or end < 0:
            raise MergeError(f"{path} has no MACRO or no END LIBRARY")
        if header is None:
            lines = text[:start].splitlines(keepends=True)
            header = "".join(line for line in lines if not line.startswith("#"))
        macros.append(text[start:end].rstrip() + "\n")
    return "# akatune catalogue\n" + header + "\n".join(macros) + "END LIBRARY\n"


def merge_spice(paths) -> str:
    blocks = []
    for path in paths:
        text = Path(path).read_text()
        found = re.findall(r"^\.subckt .*?^\.ends\b.*?$", text, flags=re.S | re.M | re.I)
        if not found:
            raise MergeError(f"{path} has no subcircuit")
        blocks.extend(found)
    return "* akatune catalogue\n\n" + "\n\n".join(blocks) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="akatune.merge")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--schematic-only", action="append", default=[], metavar="CELL",
                        help="a cell that has a schematic but no layout yet")
    parser.add_argument("--extracted", action="store_true",
                        help="merge only the extracted netlists of the cells into akatune_extracted.spice")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    if args.extracted:
        return merge_extracted(args.build, args.out, args.cells)

    unknown = [cell for cell in args.schematic_only if cell not in args.cells]
    drawn = [cell for cell in args.cells if cell not in args.schematic_only]
    if unknown:
        print(f"akatune.merge: schematic-only {' '.join(unknown)} is not among the cells to merge", file=sys.stderr)
        return 2
    if not drawn:
        print("akatune.merge: no cell to merge has a layout", file=sys.stderr)
        return 2

    try:
        gds = merge_gds([args.build / "gds" / f"{cell}.gds" for cell in drawn])
        lef = merge_lef([args.build / "lef" / f"{cell}.lef" for cell in drawn])
        spice = merge_spice([args.build / "spice" / f"{cell}.spice" for cell in args.cells])
    except (MergeError, StampError, OSError) as error:
        print(f"akatune.merge: {error}", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "akatune.gds").write_bytes(gds)
    (args.out / "akatune.lef").write_text(lef)
    (args.out / "akatune.spice").write_text(spice)
    print(f"merged {len(args.cells)} cells into {args.out}")
    return 0


def merge_extracted(build: Path, out: Path, cells: list) -> int:
    """Join the extracted netlists of drawn cells into one library."""
    try:
        spice = merge_spice([build / "extracted" / f"{cell}.spice" for cell in cells])
    except (MergeError, OSError) as error:
        print(f"akatune.merge: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / "akatune_extracted.spice").write_text(spice.replace("* akatune catalogue", "* akatune catalogue, "
                                                                "extracted", 1))
    print(f"merged the extracted netlists of {len(cells)} cells into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
