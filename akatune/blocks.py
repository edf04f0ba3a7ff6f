"""Blocks of the oscillator"""

from __future__ import annotations

import tomllib
from pathlib import Path

from .geometry import LayoutError
from .resistors import resistor_string_schematic
from .schematic import Device, Port, Schematic
from .transistors import transistor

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
