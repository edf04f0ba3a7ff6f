"""Blocks of the oscillator"""

from __future__ import annotations

import tomllib
from pathlib import Path

from .compose import Composition, Part
from .geometry import Layout, LayoutError
from .resistors import resistor_string, resistor_string_schematic
from .schematic import Device, Port, Schematic, flattened
from .transistors import BREAK, DUMMY, at_origin, count, device_cell, enclose, finger_row, mirror, strap, transistor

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


LEG_LETTERS = "BXYZ"            # the always-on base, then the legs of TRIM0 to TRIM2


def legs_pattern(units: dict, dummies: int) -> str:
    """Interdigitate devices of one gate and source in drain pairs, with dummies at both ends.

    The largest device fills the pairs that the others leave, and each other
    device takes pairs spread evenly along the row, a tie going to the pair
    nearer the middle. A device of an odd count keeps one finger whose drain
    is an edge of the diffusion, at a break before the dummies: the first
    such device at the left end and a second at the right.
    """
    for letter, value in units.items():
        count(f"units of device {letter}", value, 1)
    dummies = count("dummies", dummies, 0)
    odd = [letter for letter, value in units.items() if value % 2]
    if len(odd) > 2:
        raise LayoutError(f"devices {', '.join(odd)} have odd unit counts; a row holds a single finger "
                          f"only at each of its two ends")
    pairs = {letter: value // 2 for letter, value in units.items()}
    filler = max(units, key=lambda letter: (pairs[letter], units[letter]))
    total = sum(pairs.values())

    # spread the smaller devices first over free pairs
    slots = [None] * total
    for letter in sorted((name for name in pairs if name != filler and pairs[name]), key=lambda name: pairs[name]):
        for index in range(pairs[letter]):
            wanted = (index + 0.5) * total / pairs[letter] - 0.5
            free = min((slot for slot in range(total) if slots[slot] is None),
                       key=lambda slot: (abs(slot - wanted), abs(2 * slot - total + 1), slot))
            slots[free] = letter
    row = "".join(2 * (letter or filler) for letter in slots)

    # put single fingers at the ends, behind a break from the dummies
    if odd:
        row = odd[0] + row
    if len(odd) > 1:
        row = row + odd[1]
    left = DUMMY * dummies + (BREAK if odd and dummies else "")
    right = (BREAK if len(odd) > 1 and dummies else "") + DUMMY * dummies
    return left + row + right


def trimlegs_layout() -> Layout:
    sizes = trimlegs_sizes()
    drains = dict(zip(LEG_LETTERS, ("LEGS", "LEG0", "LEG1", "LEG2")))
    units = dict(zip(LEG_LETTERS, (sizes["base"], *sizes["legs"])))

    # place every unit in one interdigitated row
    pattern = legs_pattern(units, 1)
    row = finger_row("nfet_01v8", *sizes["unit"], pattern, drains=drains, gates=dict.fromkeys(drains, "NBIAS"),
                     name="legs")
    legs = Layout("legs")
    legs.place(row.layout, 0, 0)
    _, ring = enclose(legs, "nfet_01v8")
    strap(legs, ring.terminals["left"], row.source)
    for net, bus in row.drains.items():
        legs.port(net, bus)
    legs.port("NBIAS", row.gates["NBIAS"], direction="input")
    legs.port("VSS", ring.terminals["VSS"], use="ground")

    # put a switch at the drain of each leg, beside the row
    switches = [Part(f"switch{bit}", device_cell(f"switch{bit}", "nfet_01v8", *sizes["switch"], 1, dummies=0,
                                                 tied=False),
                     {"D": "LEGS", "G": f"TRIM{bit}", "S": f"LEG{bit}"})
                for bit in range(3)]
    cell = Composition("trimlegs")
    cell.rows([[Part("legs", at_origin(legs), {"LEGS": "LEGS", "LEG0": "LEG0", "LEG1": "LEG1", "LEG2": "LEG2"}),
                *switches]])
    for net in ("LEGS", "LEG0", "LEG1", "LEG2"):
        cell.route(net)

    cell.port("NBIAS", "legs", "NBIAS", direction="input")
    cell.port("LEGS", "legs", "LEGS")
    for bit in range(3):
        cell.port(f"TRIM{bit}", f"switch{bit}", "G", direction="input")
    cell.port("VSS", "legs", "VSS", use="ground")
    return cell.finish()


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


def biaschain_layout() -> Layout:
    sizes = ring_sizes()

    # pair the pfet diode with its copy as a one-to-one mirror, beside the nfet diode
    copy = mirror("copy", "pfet_01v8", *sizes["pfet_unit"], 1, 1, "interdigitated", 1)[0]
    diode = device_cell("diode", "nfet_01v8", *sizes["nfet_unit"], 1, diode=True)
    cell = Composition("biaschain")
    cell.rows([[Part("diode", diode, {"D": "NB"}), Part("copy", copy, {"IN": "PBIAS", "OUT": "NB"})]])
    cell.route("NB")

    cell.port("PBIAS", "copy", "IN")
    cell.port("NB", "copy", "OUT", direction="output")
    cell.port("VDD", "copy", "VDD", use="power")
    cell.port("VSS", "diode", "VSS", use="ground")
    return cell.finish()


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
    from .schematic import Part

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


CATALOGUE_CELLS = {
    "betaref": (betaref_layout, betaref_schematic,
                "the beta-multiplier reference: 1/2 um pfet units with K = 4, the degenerated device in a well "
                "tied to its source, a 10-segment res_xhigh_po string, an nfet diode of 19 units of 0.5/2 um on "
                "NBIAS, and a start-up nfet diode from PG to NBIAS"),
    "trimlegs": (trimlegs_layout, trimlegs_schematic,
                 "the trim legs on NBIAS: 10 nfet units of 0.5/2 um always on and legs of 1, 2 and 4 units, "
                 "interdigitated in one row with a dummy at each end, each leg reaching LEGS through a 0.42/0.15 "
                 "nfet switch gated by TRIM0 to TRIM2"),
    "biaschain": (biaschain_layout, biaschain_schematic,
                  "the bias chain: the 1/2 um pfet diode on PBIAS and its one-unit copy into NB as a mirror "
                  "with a dummy at each end, and the 0.5/2 um nfet diode on NB"),
}
