"""GDS reading for the own checks"""

from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..gdsstamp import ENDLIB, StampError, records

HEADER = 0x00

# sky130 GDS layers, as Magic writes them
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
CAPM = (89, 44)
CAPM2 = (97, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
URPM = (79, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}


class CheckError(Exception):
    """An input that a check cannot read, which fails the check."""


def check_records(path: Path) -> None:
    """Refuse a file that is not one whole GDS stream, before KLayout guesses at it."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error.strerror}") from error
    if not data:
        raise CheckError(f"{path} is empty")
    try:
        for offset, kind, _ in records(data):
            if offset == 0 and kind != HEADER:
                raise CheckError(f"{path} is not a GDS stream (no HEADER record)")
            if kind == ENDLIB:
                return
    except StampError as error:
        raise CheckError(f"{path} is garbled: {error}") from error
    raise CheckError(f"{path} is garbled: no ENDLIB record")


def load(path: Path) -> tuple:
    """Read a GDS and return its layout and its one top cell, which must be named like the file, flattened."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    check_records(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is garbled: {str(error).splitlines()[0]}") from error
    tops = sorted(top.name for top in layout.top_cells())
    cell = layout.cell(path.stem)
    if cell is None:
        raise CheckError(f"{path} has no cell named {path.stem} (top cells: {', '.join(tops) or 'none'})")

    # one top cell, the one named like the file
    if len(tops) != 1:
        raise CheckError(f"{path} has {plural(len(tops), 'top cell')} ({', '.join(tops)}), not one")
    if tops != [path.stem]:
        raise CheckError(f"{path} has {path.stem} below its top cell {tops[0]}, not as its top cell")
    cell.flatten(True)
    return layout, cell


def region(layout: db.Layout, cell: db.Cell, layer: tuple) -> db.Region:
    """All shapes of one GDS layer in the cell, as a region."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pieces(shapes: db.Region) -> list:
    """Merge a region into polygons, keeping shapes that touch only at a corner apart."""
    merged = shapes.dup()
    merged.min_coherence = True
    return list(merged.merged().each())


def nm_per_unit(layout: db.Layout) -> Fraction:
    """The database unit in nm, exactly, so that limits are compared without rounding."""
    return Fraction(str(layout.dbu)) * 1000


def plural(count: int, word: str) -> str:
    if count == 1:
        return f"{count} {word}"
    return f"{count} {word[:-1]}ies" if word.endswith("dy") else f"{count} {word}s"


def um(layout: db.Layout, value) -> str:
    return f"{float(value) * layout.dbu:.3f}"


def where(layout: db.Layout, box: db.Box) -> str:
    """The centre of a box in um, as the reports print it."""
    return f"({um(layout, Fraction(box.left + box.right, 2))}, {um(layout, Fraction(box.bottom + box.top, 2))})"


@dataclass
class Result:
    cell: str
    passed: bool
    lines: list
    verdict: str
    found: list           # the weights or devices that were measured


def number(value: Fraction) -> str:
    """Print an offset in nm exactly when it is whole, else to a thousandth of a nm."""
    if value.denominator == 1:
        return str(value.numerator)
    return f"{float(value):.3f}".rstrip("0").rstrip(".")


def check_path(path: Path, check, *arguments) -> Result:
    """Load one GDS and run a centroid check on its cell, turning a load or KLayout failure into a FAIL."""
    try:
        layout, cell = load(path)
        return check(layout, cell, *arguments)
    except CheckError as error:
        return Result(path.stem, False, [], str(error), [])
    except RuntimeError as error:
        return Result(path.stem, False, [], f"KLayout failed on {path}: {str(error).splitlines()[0]}", [])
