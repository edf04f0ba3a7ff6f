"""Blocks of the oscillator"""

from __future__ import annotations

import tomllib
from pathlib import Path

from .compose import Composition, Part, dropped, enclosed, filler, joined
from .devices import TAP_WIDTH, mim_cap, ring_around, via_stack
from .geometry import Layout, LayoutError, Port as Pin, Rect, snap
from .resistors import resinject_sized_layout, resistor_string, resistor_string_schematic
from .schematic import Device, Port, Schematic, flattened
from .schematic import Part as Instance
from .transistors import BREAK, DUMMY, at_origin, count, device_cell, enclose, finger_row, mirror, strap, transistor

SIZED = Path(__file__).with_name("sized.toml")
VIA_PAD = 400               # nm, the metal pads of a via stack
INVERTER_REACH = 1500       # nm, how far an inverter device's buses run past its finger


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


def starving_halves(name: str, device: str, unit: tuple, units: int, nets: dict) -> list:
    """A starving device as two finger rows of about half its units, each with a dummy at both ends.

    Every finger is one unit of the bias diode that the device copies, drawn
    at the diode's pitch, so that only the count differs from the diode.
    """
    halves = [units - units // 2, units // 2]
    return [Part(f"{name}{index}", device_cell(f"{name}{index}", device, *unit, count), nets)
            for index, count in enumerate(halves) if count]


def inverter_device(name: str, device: str, w: float, l: float, reach: int = INVERTER_REACH) -> Layout:
    """Draw a one-finger inverter device in its rings, with ports D, G and S, B for a pfet's well, and VSS.

    A lone short finger leaves its buses only as wide as the row, where the
    via stacks of three nets cannot stand side by side, so each bus runs on
    by reach at both ends.
    """
    row = finger_row(device, w, l, "A", drains={"A": "D"}, gates={"A": "G"}, name=name, open_ends=True)
    cell = Layout(name)
    cell.place(row.layout, 0, 0)
    buses = {port: cell.add_rect(bus.grown(reach, 0)) for port, bus in
             (("D", row.drains["D"]), ("G", row.gates["G"]), ("S", row.source))}

    well, ring = enclose(cell, device)
    cell.port("D", buses["D"])
    cell.port("G", buses["G"], direction="input")
    cell.port("S", buses["S"])
    if well is not None:
        cell.port("B", well.terminals["VDD"])
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return at_origin(cell)


def starved_inverter_parts(units: int, sizes: dict, inverter_in: str, inverter_out: str) -> tuple:
    """The parts of a current-starved inverter: the nfet rows, then the pfet rows, the inverter at the right."""
    nstarve = starving_halves("nstarve", "nfet_01v8", sizes["nfet_unit"], units, {"D": "SN", "G": "NB"})
    pstarve = starving_halves("pstarve", "pfet_01v8", sizes["pfet_unit"], units,
                              {"D": "SP", "G": "PBIAS", "S": "VDD"})
    ninv = Part("ninv", inverter_device("ninv", "nfet_01v8", *sizes["nfet"]),
                {"D": inverter_out, "G": inverter_in, "S": "SN"})
    pinv = Part("pinv", inverter_device("pinv", "pfet_01v8", *sizes["pfet"]),
                {"D": inverter_out, "G": inverter_in, "S": "SP", "B": "VDD"})
    return nstarve, ninv, pstarve, pinv


def place_starved_inverter(cell: Composition, nstarve: list, ninv: Part, pstarve: list, pinv: Part) -> None:
    """Stack the starving rows, nfets below pfets, and hang the inverter on the right of the first pfet row.

    The inverter's pfet has its top on the next pfet row's bottom, so that it
    never meets that row at a corner alone.
    """
    cell.rows([[part] for part in nstarve + pstarve])
    below = cell.placed[pstarve[0].name].box
    reach = max(cell.placed[part.name].box[2] for part in nstarve)
    if reach > below[2] - TAP_WIDTH:
        raise LayoutError(f"{cell.name}: the nfet rows reach {reach / 1000:g} um, past the first pfet row's "
                          f"{below[2] / 1000:g} um, so the inverter cannot hang beside the pfet row")
    top = cell.placed[pstarve[1].name].box[1] if len(pstarve) > 1 else below[3]
    hang_pair(cell, pstarve[0].name, pinv, ninv, top)


def hang_pair(cell: Composition, beside: str, pfet: Part, nfet: Part, top: int) -> None:
    """Place a pfet against the right side of a placed part with its top at top, and hang an nfet from it.

    The nfet is flush with the pfet's right side, so that a narrower nfet
    stays clear of whatever lies below the part beside.
    """
    x = cell.placed[beside].box[2] - TAP_WIDTH
    cell.place(pfet, x, top - pfet.layout.bbox()[3])
    _, bottom, right, _ = cell.placed[pfet.name].box
    cell.place(nfet, right - nfet.layout.bbox()[2], bottom + TAP_WIDTH - nfet.layout.bbox()[3])


def name_starved_ports(cell, output: str) -> None:
    """Put the ports of a starved inverter on its parts, OUT on the drain of the output part, and name SP and SN."""
    cell.port("IN", "pinv", "G", direction="input")
    cell.port("OUT", output, "D", direction="output")
    cell.port("PBIAS", "pstarve0", "G", direction="input")
    cell.port("NB", "nstarve0", "G", direction="input")
    cell.port("VDD", "pstarve0", "S", use="power")
    cell.port("VSS", "nstarve0", "VSS", use="ground")
    cell.label("SP", "pstarve0", "D")
    cell.label("SN", "nstarve0", "D")


def label_wells(cell: Composition) -> None:
    """Label VDD on the n-tap ring of every pfet part but the one that holds the port.

    The parts' wells meet only on metal3 and metal4, and the guard-ring
    check looks for the net's name on each ring's own metal1.
    """
    port = next(port.rect for port in cell.layout.ports if port.name == "VDD")
    for name, here in cell.placed.items():
        for pin, net in here.part.nets.items():
            if net == "VDD" and here.port(pin) != port:
                cell.label("VDD", name, pin, again=True)


def ringstage_layout() -> Layout:
    sizes = ring_sizes()
    nstarve, ninv, pstarve, pinv = starved_inverter_parts(sizes["multiplier"], sizes, "IN", "OUT")

    cell = Composition("ringstage")
    place_starved_inverter(cell, nstarve, ninv, pstarve, pinv)

    # Route the inverter's sources first, because their stacks stand between
    # its gate and drain buses and find no room once those have verticals.
    for net in ("SP", "SN", "IN", "OUT", "NB", "PBIAS", "VDD"):
        if len(cell.pins(net)) > 1:
            cell.route(net)

    # ports, and the inner nets named
    name_starved_ports(cell, "pinv")
    label_wells(cell)
    return cell.finish()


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


def mim_device(name: str, w: float, l: float, top: str, bottom: str) -> Device:
    return Device(
        name=name,
        symbol="sky130_fd_pr/cap_mim_m3_1.sym",
        params=(("W", f"{w:g}"), ("L", f"{l:g}"), ("MF", "1"), ("model", "cap_mim_m3_1"), ("spiceprefix", "X")),
        pins=(("c0", top), ("c1", bottom)),
    )


def grounded_mim(name: str, side: float) -> Layout:
    """Draw one square cap_mim_m3_1 in a p-tap ring, its bottom plate tied down to the ring, with port TOP.

    The bottom plate reaches the ring's lower side on a metal3 tab and a via
    stack there, because the composer keeps metal4 off the plates and so
    cannot route a net that ends on them.
    """
    cap = mim_cap(side, side, name)
    cell = Layout(name)
    cell.place(cap.layout, 0, 0)
    ring = ring_around(cell)
    cell.place(ring.layout, 0, 0)

    bottom, strap = cap.terminals["BOTTOM"], ring.terminals["bottom"]
    x, y = snap((bottom.x0 + bottom.x1) // 2), strap.y0 + VIA_PAD // 2
    cell.add("metal1", x - VIA_PAD // 2, strap.y0, x + VIA_PAD // 2, strap.y0 + VIA_PAD)
    pad = via_stack(cell, x, y, "metal1", "metal3")
    cell.add("metal3", pad.x0, pad.y0, pad.x1, bottom.y0 + pad.width)

    cell.port("TOP", cap.terminals["TOP"])
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return at_origin(cell)


def cfix_layout() -> Layout:
    schematic = cfix_schematic()
    parts = []
    for device in schematic.devices:
        params, pins = dict(device.params), dict(device.pins)
        side = float(params["W"])
        parts.append(Part(device.name, grounded_mim(device.name, side), {"TOP": pins["c0"]}))

    # plates in a row, each node's port on its own top plate
    cell = Composition("cfix")
    cell.rows([parts])
    for part in parts:
        cell.port(part.nets["TOP"], part.name, "TOP")
    cell.port("VSS", parts[0].name, "VSS", use="ground")
    return cell.finish()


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


def outbuf_layout() -> Layout:
    sizes = outbuf_sizes()
    nstarve, ninv, pstarve, pinv = starved_inverter_parts(sizes["units"], ring_sizes(), "IN", "MID")
    pout = Part("pout", device_cell("pout", "pfet_01v8", *sizes["pfet"], 1), {"D": "OUT", "G": "MID", "S": "VDD"})
    nout = Part("nout", device_cell("nout", "nfet_01v8", *sizes["nfet"], 1), {"D": "OUT", "G": "MID"})

    # the first stage as a ring stage, the second on its right
    cell = Composition("outbuf")
    place_starved_inverter(cell, nstarve, ninv, pstarve, pinv)
    hang_pair(cell, "pinv", pout, nout, cell.placed["pinv"].box[3])

    # inverter sources first, as in the ring stage
    for net in ("SP", "SN", "IN", "MID", "OUT", "NB", "PBIAS", "VDD"):
        if len(cell.pins(net)) > 1:
            cell.route(net)

    # ports, and the inner nets named
    name_starved_ports(cell, "pout")
    cell.label("MID", "pinv", "D")
    label_wells(cell)
    return cell.finish()


# the oscillator

ILRO_PORTS = ((Port("VDD", "inout"), Port("VSS", "inout"), Port("REF", "in"), Port("OUT", "out"))
              + tuple(Port(f"CODE{bit}", "in") for bit in range(6))
              + tuple(Port(f"TRIM{bit}", "in") for bit in range(3)))


def ilro_parts() -> tuple:
    # Import from the catalogue here, because the catalogue imports this module.
    from .cells import capbank6_design
    from .resistors import resinject_sized_schematic

    stages = tuple(Instance(f"stage{index + 1}", ringstage_schematic(), (("IN", node), ("OUT", following)))
                   for index, (node, following) in enumerate((("N1", "N2"), ("N2", "N3"), ("N3", "N1"))))
    return (
        Instance("ref", betaref_schematic()),
        Instance("legs", trimlegs_schematic(), (("LEGS", "PBIAS"),)),
        Instance("bias", biaschain_schematic()),
        *stages,
        Instance("bank", capbank6_design().schematic,
                 (("TOP", "N1"),) + tuple((f"B{bit}", f"CODE{bit}") for bit in range(6))),
        Instance("fix", cfix_schematic()),
        Instance("inject", resinject_sized_schematic(), (("A", "REF"), ("B", "N2"))),
        Instance("buf", outbuf_schematic(), (("IN", "N3"),)),
    )


def ilro_schematic() -> Schematic:
    return flattened("ilro", ILRO_PORTS, ilro_parts())


# the oscillator's layout

EXIT_WIDTH = 400            # nm, kept between a metal4 exit and the ends of the shape it leaves
DROP_ROOM = 1000            # nm, more room under the plates for the pads that take them down to metal3
STAGE_NODES = (("N1", "N2"), ("N2", "N3"), ("N3", "N1"))


def flipped(layout: Layout) -> Layout:
    """Mirror a cell top to bottom, keeping its lower-left corner at the origin."""
    def mirrored(rect):
        return Rect(rect.layer, rect.x0, -rect.y1, rect.x1, -rect.y0)

    cell = Layout(layout.name, [mirrored(rect) for rect in layout.rects])
    cell.ports = [Pin(port.name, mirrored(port.rect), port.use, port.direction) for port in layout.ports]
    cell.labels = [(name, mirrored(rect)) for name, rect in layout.labels]
    return at_origin(cell)


def nearest(low: int, high: int, target: int) -> list:
    """Points on the grid from low to high, nearest target first."""
    return sorted(range(snap(low), snap(high) + 1, 50), key=lambda x: (abs(x - target), x))


def bank_layout(target: int) -> Layout:
    """The bank upside down, its switch edge on top, with its top plates taken down to a metal3 pad.

    The pad hangs from the lowest strap of the top-plate mesh, between two
    unit columns and as near x = target as the plates allow.
    """
    from .cells import capbank6_design

    cell = enclosed(flipped(capbank6_design().layout), below=DROP_ROOM)
    top = next(port.rect for port in cell.ports if port.name == "TOP")
    mesh = joined([top], [rect for rect in cell.rects if rect.layer == "metal4"])
    strap = min((rect for rect in mesh if rect.width > rect.height), key=lambda rect: (rect.y0, rect.x0))
    row = [rect for rect in mesh if rect.width > rect.height and rect.y0 == strap.y0]
    start = Rect("metal4", min(rect.x0 for rect in row), strap.y0, max(rect.x1 for rect in row), strap.y1)
    return dropped(cell, "TOP", start, nearest(start.x0 + EXIT_WIDTH, start.x1 - EXIT_WIDTH, target))


def loads_layout() -> Layout:
    """The fixed loads in their outer ring, each top plate taken down to a metal3 pad near its left end."""
    cell = enclosed(cfix_layout(), below=DROP_ROOM)
    for node in ("N1", "N2", "N3"):
        plate = next(port.rect for port in cell.ports if port.name == node)
        cell = dropped(cell, node, plate, nearest(plate.x0 + EXIT_WIDTH, plate.x1 - EXIT_WIDTH, plate.x0))
    return cell


def ilro_floorplan() -> dict:
    """The parts of the oscillator's layout in their outer rings, and each one's lower-left corner.

    The three stages and the buffer with the bias chain above it form the
    bottom row. The bank lies upside down over the first stages, its top
    plates facing the ring and its switch edge on the cell's top edge. The
    fixed loads and the injection string lie over the last stages, with the
    trim legs and the reference above them at the far corner from the bank.
    """
    stage = enclosed(ringstage_layout())
    stage_width, stage_height = stage.bbox()[2:]
    stages = [Part(f"stage{index + 1}", stage, {"IN": node, "OUT": following, "PBIAS": "PBIAS", "NB": "NB",
                                               "VDD": "VDD"})
              for index, (node, following) in enumerate(STAGE_NODES)]

    # buffer under the bias chain at the end of the row
    buffer = enclosed(outbuf_layout())
    buffer_width, buffer_height = buffer.bbox()[2:]
    chain = enclosed(biaschain_layout(), width=buffer_width, height=stage_height - buffer_height + TAP_WIDTH)
    row_x = [index * (stage_width - TAP_WIDTH) for index in range(4)]
    places = {part.name: (part, x, 0) for part, x in zip(stages, row_x)}
    places["buf"] = (Part("buf", buffer, {"IN": "N3", "OUT": "OUT", "PBIAS": "PBIAS", "NB": "NB", "VDD": "VDD"}),
                     row_x[3], 0)
    places["bias"] = (Part("bias", chain, {"PBIAS": "PBIAS", "NB": "NB", "VDD": "VDD"}),
                      row_x[3], buffer_height - TAP_WIDTH)
    width = row_x[3] + buffer_width

    # bank over the first stages, its exit over the first stage's inverter
    first_in = next(port.rect for port in stage.ports if port.name == "IN")
    bank = bank_layout((first_in.x0 + first_in.x1) // 2)
    bank_width, bank_height = bank.bbox()[2:]
    band = stage_height - TAP_WIDTH
    places["bank"] = (Part("bank", bank, {"TOP": "N1", **{f"B{bit}": f"CODE{bit}" for bit in range(6)}}), 0, band)

    # fixed loads and injection string over the last stages, then the legs and the reference
    side = bank_width - TAP_WIDTH
    room = width - side
    loads = loads_layout()
    loads_width, loads_height = loads.bbox()[2:]
    string = enclosed(resinject_sized_layout(), width=room - loads_width + TAP_WIDTH, height=loads_height)

    # The legs take the reference's width, so that the fillers beside them line up,
    # and the reference reaches the bank's top edge.
    drawn = betaref_layout()
    reference_width, reference_height = enclosed(drawn).bbox()[2:]
    legs = enclosed(trimlegs_layout(), width=reference_width)
    legs_width, legs_height = legs.bbox()[2:]
    top = band + bank_height
    reference_height = max(reference_height, top - (band + loads_height + legs_height - 2 * TAP_WIDTH))
    reference = enclosed(drawn, height=reference_height)
    places["fix"] = (Part("fix", loads, {"N1": "N1", "N2": "N2", "N3": "N3"}), side, band)
    places["inject"] = (Part("inject", string, {"A": "REF", "B": "N2"}), side + loads_width - TAP_WIDTH, band)
    y = band + loads_height - TAP_WIDTH
    places["legs"] = (Part("legs", legs, {"NBIAS": "NBIAS", "LEGS": "PBIAS",
                                         **{f"TRIM{bit}": f"TRIM{bit}" for bit in range(3)}}),
                      width - legs_width, y)
    places["fill_legs"] = (Part("fill_legs", filler("fill_legs", room - legs_width + TAP_WIDTH, legs_height)),
                           side, y)
    y += legs_height - TAP_WIDTH
    places["ref"] = (Part("ref", reference, {"VDD": "VDD", "NBIAS": "NBIAS"}, {"RS": "ref_RS"}),
                     width - reference_width, y)
    places["fill_ref"] = (Part("fill_ref", filler("fill_ref", room - reference_width + TAP_WIDTH,
                                                   reference_height)), side, y)
    return places


ILRO_ROUTES = ("N1", "N2", "N3", "PBIAS", "NB", "VDD", "NBIAS")
NODES = ("N1", "N2", "N3")
NODE_APART = 1500           # nm, between the trunks of the ring's nodes, against their coupling


def ilro_layout() -> Layout:
    cell = Composition("ilro")
    places = ilro_floorplan()
    for part, x, y in places.values():
        cell.place(part, x, y)
    # A node whose trunk cannot keep NODE_APART from the other nodes' trunks
    # takes the least spacing. The drawn ilro keeps it on all three nodes, and
    # the narrower bank of the shrunk-MSB fault leaves n2 no such trunk.
    for net in ILRO_ROUTES:
        if net not in NODES:
            cell.route(net)
            continue
        try:
            cell.route(net, NODE_APART)
        except LayoutError:
            cell.route(net)

    # pins, then the wells' supply named on every part that has one
    cell.port("VDD", "stage1", "VDD", use="power")
    cell.port("VSS", "bank", "VSS", use="ground")
    cell.port("REF", "inject", "A", direction="input")
    cell.port("OUT", "buf", "OUT", direction="output")
    for bit in range(6):
        cell.port(f"CODE{bit}", "bank", f"B{bit}", direction="input")
    for bit in range(3):
        cell.port(f"TRIM{bit}", "legs", f"TRIM{bit}", direction="input")
    for name in ("stage2", "stage3", "buf", "bias", "ref"):
        cell.label("VDD", name, "VDD", again=True)
    for name in ("stage1", "stage2", "stage3", "buf", "bias"):
        here = cell.placed[name]
        for label, rect in here.part.layout.labels:
            if label == "VDD":
                cell.layout.label("VDD", rect.moved(here.x, here.y), again=True)
    return cell.finish()


CATALOGUE_CELLS = {
    "betaref": (betaref_layout, betaref_schematic,
                "the beta-multiplier reference: 2/4 um pfet units with K = 4, the degenerated device in a well "
                "tied to its source, a 3-segment res_xhigh_po string, an nfet diode of 17 units of 0.5/2 um on "
                "NBIAS, and a start-up nfet diode from PG to NBIAS"),
    "trimlegs": (trimlegs_layout, trimlegs_schematic,
                 "the trim legs on NBIAS: 9 nfet units of 0.5/2 um always on and legs of 1, 2 and 4 units, "
                 "interdigitated in one row with a dummy at each end, each leg reaching LEGS through a 0.42/0.15 "
                 "nfet switch gated by TRIM0 to TRIM2"),
    "biaschain": (biaschain_layout, biaschain_schematic,
                  "the bias chain: the 1/2 um pfet diode on PBIAS and its one-unit copy into NB as a mirror "
                  "with a dummy at each end, and the 0.5/2 um nfet diode on NB"),
    "ringstage": (ringstage_layout, ringstage_schematic,
                  "one current-starved inverter of the ring: starving devices of 18 bias-diode units each "
                  "(pfet 1/2 um on PBIAS, nfet 0.5/2 um on NB) in finger rows with dummies at the ends, "
                  "and a 0.84/0.15 pfet over a 0.42/0.15 nfet from IN to OUT"),
    "cfix": (cfix_layout, cfix_schematic,
             "the fixed loads of the ring nodes: square cap_mim_m3_1 plates of 4.225 um (38.31 fF) on N1 and "
             "10.96 um (246.9 fF) on N2 and N3, each bottom plate on VSS"),
    "outbuf": (outbuf_layout, outbuf_schematic,
               "the output buffer: a ring stage's inverter starved by one bias-diode unit on each side, from IN "
               "to MID, and a plain 0.42/1 inverter from MID to OUT"),
    "ilro": (ilro_layout, ilro_schematic,
             "the injection-locked ring oscillator: the three ring stages in a row with the buffer and the bias "
             "chain, the bank upside down over the first stages, and the fixed loads, the injection string, the "
             "trim legs and the reference over the last, every part in its own ring inside one p-tap ring"),
}
