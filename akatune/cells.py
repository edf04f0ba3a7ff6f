"""Catalogue cells"""

from __future__ import annotations

from dataclasses import dataclass
from numbers import Integral
from typing import Callable

from . import blocks, resistors, transistors
from .abutment import abut
from . import rules as R
from .bank import common_centroid_array
from . import devices
from .devices import Drawn, mim_cap, mosfet, ring_around, via_stack
from .geometry import Layout, LayoutError, snap
from .schematic import Device, Port, Schematic


def fmt(value: float) -> str:
    return f"{value:g}"


def nfet_device(name: str, w: float, l: float, count: int, drain: str, gate: str, source: str) -> Device:
    return Device(
        name=name,
        symbol="sky130_fd_pr/nfet_01v8.sym",
        params=(("L", fmt(l)), ("W", fmt(w)), ("nf", "1"), ("mult", str(count)),
                ("model", "nfet_01v8"), ("spiceprefix", "X")),
        pins=(("D", drain), ("G", gate), ("S", source), ("B", "VSS")),
    )


def mim_device(name: str, w: float, l: float, top: str, bottom: str) -> Device:
    return Device(
        name=name,
        symbol="sky130_fd_pr/cap_mim_m3_1.sym",
        params=(("W", fmt(w)), ("L", fmt(l)), ("MF", "1"), ("model", "cap_mim_m3_1"), ("spiceprefix", "X")),
        pins=(("c0", top), ("c1", bottom)),
    )


def tie_to_ring(cell: Layout, ring: Drawn, bus) -> None:
    """Run a metal1 strap from a bus left to the ring's metal."""
    left = ring.terminals["left"]
    cell.add("metal1", left.x1 - 50, bus.y0, bus.x0 + 50, bus.y1)


def at_origin(cell: Layout) -> Layout:
    """Move a finished cell so that its lower-left corner is the origin."""
    x0, y0, _, _ = cell.bbox()
    return cell.moved(-x0, -y0)


def capunit_layout(unit_w: float = 1.5, unit_l: float = 1.5,
                   switch_w: float = 0.84, switch_l: float = 0.15) -> Layout:
    switch = mosfet("nfet_01v8", switch_w, switch_l, 1)
    cap = mim_cap(unit_w, unit_l)
    cell = Layout("capunit")
    cell.place(switch.layout, 0, 0)

    # bottom plate down to the switch drain
    drain = switch.terminals["D"]
    cx, cy = snap((drain.x0 + drain.x1) // 2), snap((drain.y0 + drain.y1) // 2)
    pad = via_stack(cell, cx, cy, "metal1", "metal3")
    plate = cap.terminals["PLATE"]
    dx = snap(cx - plate.width // 2)
    dy = pad.y1 + 400 + R.M3_ENCLOSE_CAPM
    placed = cap.moved(dx, dy)
    cell.place(placed.layout, 0, 0)
    cell.add("metal3", pad.x0, pad.y0, pad.x1, placed.terminals["BOTTOM"].y0 + 100)

    # tap ring and supply strap
    ring = ring_around(cell)
    cell.place(ring.layout, 0, 0)
    tie_to_ring(cell, ring, switch.terminals["S"])

    cell.port("TOP", placed.terminals["TOP"])
    cell.port("G", switch.terminals["G"], direction="input")
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return at_origin(cell)


def capunit_schematic(unit_w: float = 1.5, unit_l: float = 1.5,
                      switch_w: float = 0.84, switch_l: float = 0.15) -> Schematic:
    return Schematic(
        cell="capunit",
        ports=(Port("TOP", "inout"), Port("G", "in"), Port("VSS", "inout")),
        devices=(mim_device("C1", unit_w, unit_l, "TOP", "BOTTOM"),
                 nfet_device("M1", switch_w, switch_l, 1, "BOTTOM", "G", "VSS")),
    )


def bankswitch_layout(bit: int = 5, switch_w: float = 0.84, switch_l: float = 0.15) -> Layout:
    bit = check_bit(bit)
    switch = mosfet("nfet_01v8", switch_w, switch_l, 2 ** bit)
    cell = Layout("bankswitch")
    cell.place(switch.layout, 0, 0)
    ring = ring_around(cell)
    cell.place(ring.layout, 0, 0)
    tie_to_ring(cell, ring, switch.terminals["S"])
    cell.port("D", switch.terminals["D"])
    cell.port("G", switch.terminals["G"], direction="input")
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return at_origin(cell)


def bankswitch_schematic(bit: int = 5, switch_w: float = 0.84, switch_l: float = 0.15) -> Schematic:
    bit = check_bit(bit)
    return Schematic(
        cell="bankswitch",
        ports=(Port("D", "inout"), Port("G", "in"), Port("VSS", "inout")),
        devices=(nfet_device("M1", switch_w, switch_l, 2 ** bit, "D", "G", "VSS"),),
    )


def check_bit(bit) -> int:
    if isinstance(bit, bool) or not isinstance(bit, Integral) or not 0 <= bit <= 7:
        raise LayoutError(f"bit must be an integer from 0 to 7, got {bit!r}")
    return int(bit)


def capbank6_design():
    return common_centroid_array("capbank6", unit_w=1.5, unit_l=1.5, bits=6, columns=9, rows=7,
                                 switch_device="nfet_01v8", switch_w=0.84, switch_l=0.15)


def ring_layout(kind: str, width: float = 5.0, height: float = 5.0) -> Layout:
    """A guard ring round an empty box, inside the p-tap ring of every cell for an n-tap ring."""
    inner = Layout(f"{kind}_ring")
    box = (0, 0, snap(width * 1000), snap(height * 1000))
    if kind == "ptap":
        ring = devices.ptap_ring(*box)
        inner.place(ring.layout, 0, 0)
        inner.port("VSS", ring.terminals["VSS"], use="ground")
        return at_origin(inner)
    well = transistors.ntap_ring(*box)
    inner.place(well.layout, 0, 0)
    outer = ring_around(inner)
    inner.place(outer.layout, 0, 0)
    inner.port("VDD", well.terminals["VDD"], use="power")
    inner.port("VSS", outer.terminals["VSS"], use="ground")
    return at_origin(inner)


def ring_schematic(kind: str) -> Schematic:
    ports = [Port("VSS", "inout", ring_only=True)]
    if kind == "ntap":
        ports.insert(0, Port("VDD", "inout", ring_only=True))
    return Schematic(cell=f"{kind}_ring", ports=tuple(ports), devices=())


@dataclass(frozen=True)
class CatalogueCell:
    name: str
    layout: Callable[[], Layout] | None     # None for a cell that has a schematic only, not drawn yet
    schematic: Callable[[], Schematic]
    about: str


CATALOGUE = {
    "capunit": CatalogueCell("capunit", capunit_layout, capunit_schematic,
                             "one 1.5 um x 1.5 um cap_mim_m3_1 unit on a 0.84/0.15 nfet_01v8 switch"),
    "bankswitch": CatalogueCell("bankswitch", bankswitch_layout, bankswitch_schematic,
                                "the MSB switch of the 6-bit bank, 32 parallel 0.84/0.15 nfet_01v8 devices"),
    "capbank6": CatalogueCell("capbank6", lambda: capbank6_design().layout, lambda: capbank6_design().schematic,
                              "the 6-bit common-centroid switched MIM bank, 9 x 7 units in a dummy ring"),
}

# guard rings alone, two sizes of each
RINGS = {"ptap_ring": ("ptap", 5.0, 5.0), "ptap_ring_long": ("ptap", 20.0, 3.0),
         "ntap_ring": ("ntap", 5.0, 5.0), "ntap_ring_long": ("ntap", 20.0, 3.0)}


def ring_cell(name: str, kind: str, width: float, height: float) -> CatalogueCell:
    def layout():
        cell = ring_layout(kind, width, height)
        cell.name = name
        return cell

    def schematic():
        return Schematic(cell=name, ports=ring_schematic(kind).ports, devices=())

    where = "in a p-tap ring" if kind == "ntap" else "alone"
    return CatalogueCell(name, layout, schematic,
                         f"the {kind[0]}-tap guard ring round an empty {width:g} um x {height:g} um box, {where}")


for _name, (_kind, _width, _height) in RINGS.items():
    CATALOGUE[_name] = ring_cell(_name, _kind, _width, _height)

# primitives of their own modules
for _module in (transistors, resistors):
    for _name, (_layout, _schematic, _about) in _module.CATALOGUE_CELLS.items():
        CATALOGUE[_name] = CatalogueCell(_name, _layout, _schematic, _about)


# Abutments: one cell for each pair of what can lie beside a shared ring side,
# an nfet row, a pfet n-well, a resistor body or a MIM unit.
EDGES = {"n": "nfet_mirror_small", "p": "pfet_mirror_small", "r": "resladder", "c": "capunit"}


def abutment_cell(name: str, left: str, right: str) -> CatalogueCell:
    def build():
        return abut(name, CATALOGUE[left].layout(), CATALOGUE[left].schematic(),
                    CATALOGUE[right].layout(), CATALOGUE[right].schematic())

    return CatalogueCell(name, lambda: build()[0], lambda: build()[1],
                         f"{left} and {right} side by side on one shared p-tap ring side")


_kinds = list(EDGES)
for _index, _first in enumerate(_kinds):
    for _second in _kinds[_index:]:
        _name = f"abut_{_first}{_second}"
        CATALOGUE[_name] = abutment_cell(_name, EDGES[_first], EDGES[_second])

# blocks of the oscillator
for _name, (_layout, _schematic, _about) in blocks.CATALOGUE_CELLS.items():
    CATALOGUE[_name] = CatalogueCell(_name, _layout, _schematic, _about)

# the oscillator
CATALOGUE["ilro"] = CatalogueCell("ilro", blocks.ilro_layout, blocks.ilro_schematic,
                                  "the injection-locked ring oscillator, drawn whole inside one p-tap ring")
