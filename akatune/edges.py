"""Edge cells"""

from __future__ import annotations

from functools import cache, partial

from .bank import common_centroid_array
from .cells import CatalogueCell, ring_cell
from .resistors import MIN_LENGTH, WIDTHS, resistor_string, resistor_string_schematic
from .transistors import mirror, pair

DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8"}
W_MIN = 0.42
L_MIN = 0.15

# Magic fills a gate bar's contact area with cuts at a 0.34 um pitch, so the
# cut ends of a two-finger bar come back every 0.17 um of L.
PERIOD_NM = 170
STEP_NM = 5
SWEEP_NM = tuple(range(round(L_MIN * 1000), round(L_MIN * 1000) + PERIOD_NM, STEP_NM))

# The drawers set no upper bound on fingers or dummies. The longest rows take
# 128 device fingers, the MSB switch of the 8-bit bank and the longest row of
# the plan, and 8 dummies at each end.
MOST_FINGERS = 128
MOST_DUMMIES = 8

# The smallest box that the ring drawers draw round: 2 contacts wide, and
# tall enough for the side contacts that stay 0.2 um off the corners.
RING_MIN_UM = (0.34, 0.405)


def call_text(drawer, arguments: dict) -> str:
    return f"{drawer.__name__}({', '.join(f'{key}={value!r}' for key, value in arguments.items())})"


def transistor_cell(name: str, drawer, **arguments) -> CatalogueCell:
    build = cache(partial(drawer, name, **arguments))
    return CatalogueCell(name, lambda: build()[0], lambda: build()[1], call_text(drawer, arguments))


def array_cell(name: str, **arguments) -> CatalogueCell:
    build = cache(partial(common_centroid_array, name, **arguments))
    return CatalogueCell(name, lambda: build().layout, lambda: build().schematic,
                         call_text(common_centroid_array, arguments))


def string_cell(name: str, **arguments) -> CatalogueCell:
    return CatalogueCell(name, partial(resistor_string, name, **arguments),
                         partial(resistor_string_schematic, name, **arguments),
                         call_text(resistor_string, arguments))


def edge_cells() -> dict:
    cells = {}

    def add(cell: CatalogueCell) -> None:
        if cell.name in cells:
            raise ValueError(f"edge cell {cell.name} is listed twice")
        cells[cell.name] = cell

    # gate lengths over one period at minimum W, the fewest fingers and no or two dummies
    for letter, device in DEVICES.items():
        for length in SWEEP_NM:
            add(transistor_cell(f"edge_{letter}pair_abba_l{length}", pair, device=device, w=W_MIN,
                                l=length / 1000, fingers=4, pattern="ABBA", dummies=0))
        for length in SWEEP_NM:
            add(transistor_cell(f"edge_{letter}mirror_inter_l{length}", mirror, device=device, w=W_MIN,
                                l=length / 1000, fingers=2, ratio=1, pattern="interdigitated", dummies=2))

    # minimum W and L in the other patterns, with single dummies
    for letter, device in DEVICES.items():
        add(transistor_cell(f"edge_{letter}pair_cc_wmin", pair, device=device, w=W_MIN, l=L_MIN,
                            fingers=4, pattern="common-centroid", dummies=1))
        add(transistor_cell(f"edge_{letter}mirror_cc_wmin", mirror, device=device, w=W_MIN, l=L_MIN,
                            fingers=2, ratio=2, pattern="common-centroid", dummies=1))

    # the longest rows, each pattern once
    add(transistor_cell("edge_npair_abba_most", pair, device="nfet_01v8", w=W_MIN, l=L_MIN,
                        fingers=MOST_FINGERS // 2, pattern="ABBA", dummies=MOST_DUMMIES))
    add(transistor_cell("edge_nmirror_cc_most", mirror, device="nfet_01v8", w=W_MIN, l=L_MIN,
                        fingers=16, ratio=7, pattern="common-centroid", dummies=MOST_DUMMIES))
    add(transistor_cell("edge_ppair_cc_most", pair, device="pfet_01v8", w=W_MIN, l=L_MIN,
                        fingers=MOST_FINGERS // 2, pattern="common-centroid", dummies=MOST_DUMMIES))
    add(transistor_cell("edge_pmirror_inter_most", mirror, device="pfet_01v8", w=W_MIN, l=L_MIN,
                        fingers=16, ratio=7, pattern="interdigitated", dummies=MOST_DUMMIES))

    # capacitor arrays on the smallest plate
    add(array_cell("edge_array_1bit", unit_w=1.0, unit_l=1.0, bits=1, columns=1, rows=1))
    add(array_cell("edge_array_1bit_bare", unit_w=1.0, unit_l=1.0, bits=1, columns=1, rows=1,
                   dummy_ring=False))
    add(array_cell("edge_array_8bit", unit_w=1.0, unit_l=1.0, bits=8, columns=17, rows=15))

    # resistor strings of the shortest segment
    add(string_cell("edge_res_narrow", width=min(WIDTHS), segment_length=MIN_LENGTH, segments=1, taps=(),
                    dummies=0))
    add(string_cell("edge_res_wide", width=max(WIDTHS), segment_length=MIN_LENGTH, segments=3, taps=(1, 2),
                    dummies=1))

    # smallest rings
    for kind in ("ptap", "ntap"):
        add(ring_cell(f"edge_{kind}_ring_min", kind, *RING_MIN_UM))
    return cells


EDGES = edge_cells()
