"""Blocks of the oscillator"""

from __future__ import annotations

import tomllib
from pathlib import Path

from .compose import Composition, Part
from .geometry import Layout, LayoutError
from .resistors import resistor_string, resistor_string_schematic
from .schematic import Device, Port, Schematic
from .transistors import device_cell, mirror, transistor

SIZED = Path(__file__).with_name("sized.toml")


def sized(block: str, *names: str) -> dict:
    """Read values of one block of the sizing."""
    try:
        table = tomllib.loads(SIZED.read_text(encoding="utf-8"))[block]
        return {name: table[name]["value"] for name in names}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{SIZED} has no readable [{block}] {', '.join(names)}: {error!r}") from error


# betaref

def betaref_sizes() -> dict:
    reference = sized("reference", "ratio", "unit_width", "unit_length", "resistor_width", "resistor_segments",
                      "resistor_segment_length", "startup_width", "startup_length")
    tail = sized("tail", "reference_diode", "unit_width", "unit_length")
    return {
        "pfet": (reference["unit_width"], reference["unit_length"]),
        "ratio": int(reference["ratio"]),
        "nfet": (tail["unit_width"], tail["unit_length"]),
        "diode": int(tail["reference_diode"]),
        "string": dict(width=reference["resistor_width"], segment_length=reference["resistor_segment_length"],
                       segments=int(reference["resistor_segments"])),
        "startup": (reference["startup_width"], reference["startup_length"]),
    }


def string_nets(segments: int) -> dict:
    """Nets of the resistor string in the reference: VDD at A, RS at B, RN1 and up between."""
    nets = {"A": "VDD", "B": "RS"}
    nets.update({f"N{node}": f"RN{node}" for node in range(1, segments)})
    return nets


def betaref_schematic() -> Schematic:
    sizes = betaref_sizes()
    pfet, nfet, diode = sizes["pfet"], sizes["nfet"], sizes["diode"]

    # string from VDD to the degenerated source
    string = resistor_string_schematic("string", **sizes["string"])
    nets = string_nets(sizes["string"]["segments"])
    resistors = tuple(Device(device.name, device.symbol, device.params,
                             tuple((pin, nets.get(net, net)) for pin, net in device.pins))
                      for device in string.devices)

    devices = (
        transistor("MP1", "pfet_01v8", *pfet, 1, "PG", "PG", "VDD"),
        transistor("MP2", "pfet_01v8", *pfet, sizes["ratio"], "NBIAS", "PG", "RS", bulk="RS"),
        *resistors,
        transistor("MN1", "nfet_01v8", *nfet, diode, "PG", "NBIAS", "VSS"),
        transistor("MN2", "nfet_01v8", *nfet, diode, "NBIAS", "NBIAS", "VSS"),
        transistor("MS", "nfet_01v8", *sizes["startup"], 1, "PG", "PG", "NBIAS"),
    )
    ports = (Port("VDD", "inout"), Port("NBIAS", "out"), Port("VSS", "inout"))
    return Schematic(cell="betaref", ports=ports, devices=devices)


def betaref_layout() -> Layout:
    sizes = betaref_sizes()
    pfet, nfet, diode = sizes["pfet"], sizes["nfet"], sizes["diode"]

    # Split the nfet diode and its copy into two stacked interdigitated
    # mirrors of about half the units each, because one row of 19 and 19
    # fingers would be near twice as wide as the pfets and the string.
    halves = [diode - diode // 2, diode // 2]
    mirrors = [Part(f"mirror{index}", mirror(f"mirror{index}", "nfet_01v8", *nfet, units, 1, "interdigitated", 1)[0],
                    {"IN": "NBIAS", "OUT": "PG"})
               for index, units in enumerate(halves) if units]
    top = [
        Part("startup", device_cell("startup", "nfet_01v8", *sizes["startup"], 1, dummies=0, diode=True, tied=False),
             {"D": "PG", "S": "NBIAS"}),
        Part("diode", device_cell("diode", "pfet_01v8", *pfet, 1, diode=True), {"D": "PG", "S": "VDD"}),
        Part("degenerated", device_cell("degenerated", "pfet_01v8", *pfet, sizes["ratio"]),
             {"D": "NBIAS", "G": "PG", "S": "RS"}),
        Part("string", resistor_string("string", **sizes["string"], name_nodes=True), {"A": "VDD", "B": "RS"},
             {node: net for node, net in string_nets(sizes["string"]["segments"]).items() if node not in "AB"}),
    ]

    cell = Composition("betaref")
    cell.rows([[part] for part in mirrors] + [top])
    for net in ("PG", "NBIAS", "RS", "VDD"):
        cell.route(net)

    # ports, and the inner nets named where the bench holds them
    cell.port("VDD", "diode", "S", use="power")
    cell.port("NBIAS", "mirror0", "IN", direction="output")
    cell.port("VSS", "mirror0", "VSS", use="ground")
    cell.label("PG", "diode", "D")
    cell.label("RS", "degenerated", "S")
    return cell.finish()


CATALOGUE_CELLS = {
    "betaref": (betaref_layout, betaref_schematic,
                "the beta-multiplier reference: 1/2 um pfet units with K = 4, the degenerated device in a well "
                "tied to its source, a 10-segment res_xhigh_po string, an nfet diode of 19 units of 0.5/2 um on "
                "NBIAS, and a start-up nfet diode from PG to NBIAS"),
}
