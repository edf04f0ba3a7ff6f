"""Blocks of the oscillator"""

from __future__ import annotations

import tomllib
from pathlib import Path

from .geometry import LayoutError
from .resistors import resistor_string_schematic
from .schematic import Device, Part, Port, Schematic, flattened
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


# trim legs

def trimlegs_sizes() -> dict:
    tail = sized("tail", "unit_width", "unit_length", "base_legs", "leg0", "leg1", "leg2",
                 "switch_width", "switch_length")
    return {
        "unit": (tail["unit_width"], tail["unit_length"]),
        "base": int(tail["base_legs"]),
        "legs": tuple(int(tail[f"leg{bit}"]) for bit in range(3)),
        "switch": (tail["switch_width"], tail["switch_length"]),
    }


def trimlegs_schematic() -> Schematic:
    sizes = trimlegs_sizes()
    unit, switch = sizes["unit"], sizes["switch"]

    # base always on, each leg behind its own switch
    devices = [transistor("MB", "nfet_01v8", *unit, sizes["base"], "LEGS", "NBIAS", "VSS")]
    for bit, units in enumerate(sizes["legs"]):
        devices.append(transistor(f"ML{bit}", "nfet_01v8", *unit, units, f"LEG{bit}", "NBIAS", "VSS"))
        devices.append(transistor(f"MS{bit}", "nfet_01v8", *switch, 1, "LEGS", f"TRIM{bit}", f"LEG{bit}"))
    ports = (Port("NBIAS", "in"), Port("LEGS", "inout"),
             *(Port(f"TRIM{bit}", "in") for bit in range(3)), Port("VSS", "inout"))
    return Schematic(cell="trimlegs", ports=ports, devices=tuple(devices))


# bias chain and ring

def ring_sizes() -> dict:
    ring = sized("ring", "multiplier", "pfet_unit_width", "pfet_unit_length", "nfet_unit_width",
                 "nfet_unit_length", "inverter_pfet_width", "inverter_pfet_length", "inverter_nfet_width",
                 "inverter_nfet_length")
    return {
        "multiplier": int(ring["multiplier"]),
        "pfet_unit": (ring["pfet_unit_width"], ring["pfet_unit_length"]),
        "nfet_unit": (ring["nfet_unit_width"], ring["nfet_unit_length"]),
        "pfet": (ring["inverter_pfet_width"], ring["inverter_pfet_length"]),
        "nfet": (ring["inverter_nfet_width"], ring["inverter_nfet_length"]),
    }


def biaschain_schematic() -> Schematic:
    sizes = ring_sizes()
    pfet, nfet = sizes["pfet_unit"], sizes["nfet_unit"]
    devices = (
        transistor("MPD", "pfet_01v8", *pfet, 1, "PBIAS", "PBIAS", "VDD"),
        transistor("MPC", "pfet_01v8", *pfet, 1, "NB", "PBIAS", "VDD"),
        transistor("MND", "nfet_01v8", *nfet, 1, "NB", "NB", "VSS"),
    )
    ports = (Port("PBIAS", "inout"), Port("NB", "out"), Port("VDD", "inout"), Port("VSS", "inout"))
    return Schematic(cell="biaschain", ports=ports, devices=devices)


def starved_inverter(units: int, sizes: dict, inverter_in: str, inverter_out: str) -> tuple:
    return (
        transistor("MPS", "pfet_01v8", *sizes["pfet_unit"], units, "SP", "PBIAS", "VDD"),
        transistor("MP", "pfet_01v8", *sizes["pfet"], 1, inverter_out, inverter_in, "SP"),
        transistor("MN", "nfet_01v8", *sizes["nfet"], 1, inverter_out, inverter_in, "SN"),
        transistor("MNS", "nfet_01v8", *sizes["nfet_unit"], units, "SN", "NB", "VSS"),
    )


def ringstage_schematic() -> Schematic:
    sizes = ring_sizes()
    ports = (Port("IN", "in"), Port("OUT", "out"), Port("PBIAS", "in"), Port("NB", "in"),
             Port("VDD", "inout"), Port("VSS", "inout"))
    return Schematic(cell="ringstage", ports=ports,
                     devices=starved_inverter(sizes["multiplier"], sizes, "IN", "OUT"))


# fixed loads

def cfix_schematic() -> Schematic:
    # Import from the catalogue here, because the catalogue imports this module.
    from .cells import mim_device

    ring = sized("ring", "n1_fixed_side", "n2_n3_fixed_side")

    # The sizing gives n1 no plate when its load is below the smallest MIM.
    loads = (("C1", "N1", ring["n1_fixed_side"]), ("C2", "N2", ring["n2_n3_fixed_side"]),
             ("C3", "N3", ring["n2_n3_fixed_side"]))
    devices = tuple(mim_device(name, side, side, node, "VSS") for name, node, side in loads if side > 0)
    ports = tuple(Port(device.pins[0][1], "inout") for device in devices) + (Port("VSS", "inout"),)
    return Schematic(cell="cfix", ports=ports, devices=devices)


# output buffer

def outbuf_sizes() -> dict:
    buffer = sized("buffer", "starving_units", "output_pfet_width", "output_pfet_length", "output_nfet_width",
                   "output_nfet_length")
    return {
        "units": int(buffer["starving_units"]),
        "pfet": (buffer["output_pfet_width"], buffer["output_pfet_length"]),
        "nfet": (buffer["output_nfet_width"], buffer["output_nfet_length"]),
    }


def outbuf_schematic() -> Schematic:
    sizes = outbuf_sizes()
    first = starved_inverter(sizes["units"], ring_sizes(), "IN", "MID")
    devices = first + (
        transistor("MPO", "pfet_01v8", *sizes["pfet"], 1, "OUT", "MID", "VDD"),
        transistor("MNO", "nfet_01v8", *sizes["nfet"], 1, "OUT", "MID", "VSS"),
    )
    ports = (Port("IN", "in"), Port("OUT", "out"), Port("PBIAS", "in"), Port("NB", "in"),
             Port("VDD", "inout"), Port("VSS", "inout"))
    return Schematic(cell="outbuf", ports=ports, devices=devices)


# the oscillator

ILRO_PORTS = ((Port("VDD", "inout"), Port("VSS", "inout"), Port("REF", "in"), Port("OUT", "out"))
              + tuple(Port(f"CODE{bit}", "in") for bit in range(6))
              + tuple(Port(f"TRIM{bit}", "in") for bit in range(3)))


def ilro_parts() -> tuple:
    # Import from the catalogue here, because the catalogue imports this module.
    from .cells import capbank6_design
    from .resistors import resinject_sized_schematic

    stages = tuple(Part(f"stage{index + 1}", ringstage_schematic(), (("IN", node), ("OUT", following)))
                   for index, (node, following) in enumerate((("N1", "N2"), ("N2", "N3"), ("N3", "N1"))))
    return (
        Part("ref", betaref_schematic()),
        Part("legs", trimlegs_schematic(), (("LEGS", "PBIAS"),)),
        Part("bias", biaschain_schematic()),
        *stages,
        Part("bank", capbank6_design().schematic,
             (("TOP", "N1"),) + tuple((f"B{bit}", f"CODE{bit}") for bit in range(6))),
        Part("fix", cfix_schematic()),
        Part("inject", resinject_sized_schematic(), (("A", "REF"), ("B", "N2"))),
        Part("buf", outbuf_schematic(), (("IN", "N3"),)),
    )


def ilro_schematic() -> Schematic:
    return flattened("ilro", ILRO_PORTS, ilro_parts())
