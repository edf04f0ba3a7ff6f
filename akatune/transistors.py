"""Transistor primitives: finger rows, n-tap rings, current mirrors and matched pairs"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from fractions import Fraction
from functools import partial
from numbers import Integral

from . import rules as R
from .devices import BUS, BUS_GAP, RING_MARGIN, SD_STRIP, Drawn, check_fingers, check_mos, ptap_ring, ring_around
from .geometry import Layout, LayoutError, Rect, nm, snap
from .schematic import Device, Port, Schematic

DUMMY = "D"
BREAK = "|"                         # a gap in the diffusion between two fingers
DIFFUSIONS = {"nfet_01v8": ("ndiff", "ndc"), "pfet_01v8": ("pdiff", "pdc")}
MIRROR_PATTERNS = ("interdigitated", "common-centroid")
PAIR_PATTERNS = ("ABBA", "common-centroid")

# Gate contacts and vias, in nm
BAR = R.LICON + 2 * 90              # poly bar under a row's gates, its contact 90 in from each side

# Magic grows NPC 100 nm round each poly cut and merges only gaps under 260 nm,
# so the contacts of neighbouring gate bars end 470 nm apart to clear npc.2 (270 nm).
GATE_CONTACT_GAP = 470
FACING_ENCLOSE = (GATE_CONTACT_GAP - SD_STRIP) // 2
VIA1_CUT = 260                      # Magic's via1 area: a 150 nm cut and the 55 nm metal round it
VIA1_PAD = 320                      # metal1 under a via1 along its line, 85 nm past the cut
SIDE_GAP = 300                      # between a row and the links that join two rows
NWELL_ENCLOSE_TAP = 180             # difftap.10

# Layers that the p-tap ring drawer uses, and their n-tap types
NTAP_TYPES = {"psubdiff": "nsubdiff", "psc": "nsc", "locali": "locali", "mcon": "mcon", "metal1": "metal1"}


@dataclass
class Row:
    """A finger row and the buses that its nets are reached on."""
    layout: Layout
    source: Rect                    # metal1
    drains: dict                    # net: metal2 bus
    gates: dict                     # net: metal2 bus


def count(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        wanted = {0: "a non-negative integer", 1: "a positive integer"}.get(least, f"an integer of at least {least}")
        raise LayoutError(f"{name} must be {wanted}, got {value!r}")
    return int(value)


def strip_roles(pattern: str, open_ends: bool = False) -> list:
    """Give each diffusion strip of a row the device whose drain it is, or None for the source rail.

    Strips alternate source and drain inside a run of one device, so a drain
    is only ever shared by two fingers of that device, and every run must
    hold an even number of fingers to end on a source. A BREAK ends one
    diffusion and starts the next, each with strips of its own, and a run
    may end on a drain at a break, or at an end of the row when open_ends is
    set. The roles of every diffusion follow each other in one list.
    """
    segments = pattern.split(BREAK)
    if any(not segment for segment in segments):
        raise LayoutError(f"row pattern {pattern} has a break with no fingers beside it")
    roles, start = [], 0
    for index, segment in enumerate(segments):
        left_open = index > 0 or open_ends
        right_open = index < len(segments) - 1 or open_ends
        roles.extend(segment_roles(segment, start, left_open, right_open))
        start += len(segment)
    return roles


def segment_roles(segment: str, start: int, left_open: bool, right_open: bool) -> list:
    """The strip roles of one diffusion, starting on a drain only where the first run needs it."""
    runs = [(letter, len(list(group))) for letter, group in itertools.groupby(segment)]
    failure = None
    for first in ([None, runs[0][0]] if left_open and runs[0][0] != DUMMY else [None]):
        roles, finger, failure = [first], start, None
        for number, (letter, length) in enumerate(runs):
            if letter == DUMMY:
                roles.extend([None] * length)
            else:
                for _ in range(length):
                    roles.append(letter if roles[-1] is None else None)
            finger += length
            if roles[-1] is not None and not (number == len(runs) - 1 and right_open):
                failure = (letter, length, finger - length)
                break
        if failure is None:
            return roles
    letter, length, finger = failure
    raise LayoutError(f"device {letter} has a run of {length} fingers from finger {finger}; fingers "
                      f"pair up round a shared drain, so every run of one device must be even "
                      f"unless it ends at a break")


def flipped(row: Row, axis: int) -> Row:
    """Mirror a row about the horizontal line y = axis."""
    def mirror(rect):
        return Rect(rect.layer, rect.x0, 2 * axis - rect.y1, rect.x1, 2 * axis - rect.y0)
    layout = Layout(row.layout.name, [mirror(rect) for rect in row.layout.rects])
    return Row(layout, mirror(row.source), {net: mirror(bus) for net, bus in row.drains.items()},
               {net: mirror(bus) for net, bus in row.gates.items()})


def finger_row(device: str, w: float, l: float, pattern: str, drains: dict, gates: dict,
               diodes: tuple = (), name: str = "row", open_ends: bool = False) -> Row:
    """Draw one diffusion row whose fingers belong to the devices named by pattern, one letter a finger.

    drains and gates give each device letter its nets; DUMMY fingers have gate,
    source and drain on the source rail. Drain buses stack upward and gate
    buses downward on metal2, in the order their nets are first named, and
    the source bus is metal1 between the row and its gate bars. A net in
    diodes has its drain bus joined to its gate bus by a metal2 strap across
    the row, so both of its buses must be the nearest ones. A BREAK in the
    pattern splits the diffusion, as strip_roles describes.
    """
    check_mos(device, w, l)
    if device not in DIFFUSIONS:
        raise LayoutError(f"{device} has no finger-row drawing")
    if not isinstance(pattern, str) or not pattern:
        raise LayoutError(f"a row pattern must be a string of device letters, got {pattern!r}")
    letters = set(pattern) - {DUMMY, BREAK}
    unnamed = sorted(letters - set(drains) | letters - set(gates))
    if unnamed:
        raise LayoutError(f"row pattern {pattern} has devices {', '.join(unnamed)} without drain and gate nets")
    diffusion, contact = DIFFUSIONS[device]
    width, length = nm(w), nm(l)
    roles = strip_roles(pattern, open_ends)
    drain_order = list(dict.fromkeys(drains[letter] for letter in drains if letter in letters))
    gate_order = list(dict.fromkeys(gates[letter] for letter in gates if letter in letters))
    for net in diodes:
        if drain_order[:1] != [net] or gate_order[:1] != [net]:
            raise LayoutError(f"diode-connected {net} must have the drain and gate buses nearest the row")

    layout = Layout(name)
    pitch = SD_STRIP + length

    # diffusions, with the left edge of each strip and gate
    strip_x, finger_x, x = [], [], 0
    for segment in pattern.split(BREAK):
        strip_x.extend(x + index * pitch for index in range(len(segment) + 1))
        finger_x.extend(x + index * pitch + SD_STRIP for index in range(len(segment)))
        end = x + len(segment) * pitch + SD_STRIP
        layout.add(diffusion, x, 0, end, width)
        x = end + R.DIFF_SPACE
    right = end
    fingers = pattern.replace(BREAK, "")

    # buses
    source = Rect("metal1", 0, -BUS_GAP - BUS, right, -BUS_GAP)
    bar_y1 = source.y0 - BUS_GAP
    bar_y0 = bar_y1 - BAR
    drain_buses = {net: layout.add("metal2", 0, width + BUS_GAP + index * (BUS + BUS_GAP),
                                   right, width + BUS_GAP + index * (BUS + BUS_GAP) + BUS)
                   for index, net in enumerate(drain_order)}
    gate_buses = {net: layout.add("metal2", 0, bar_y0 - BUS_GAP - index * (BUS + BUS_GAP) - BUS,
                                  right, bar_y0 - BUS_GAP - index * (BUS + BUS_GAP))
                  for index, net in enumerate(gate_order)}
    layout.add_rect(source)

    # source and drain strips, each drain up to its bus
    for strip, role in enumerate(roles):
        x0 = strip_x[strip] + (SD_STRIP - R.LICON) // 2
        x1 = x0 + R.LICON
        y0, y1 = R.DIFF_ENCLOSE_LICON_END, width - R.DIFF_ENCLOSE_LICON_END
        layout.add(contact, x0, y0, x1, y1)
        layout.add("locali", x0, y0 - R.LI_ENCLOSE_LICON_END, x1, y1 + R.LI_ENCLOSE_LICON_END)
        layout.add("mcon", x0, y0, x1, y1)
        if role is None:
            layout.add("metal1", x0 - R.M1_ENCLOSE_MCON, source.y0, x1 + R.M1_ENCLOSE_MCON, width)
            continue
        bus = drain_buses[drains[role]]
        centre_x, centre_y = (x0 + x1) // 2, (bus.y0 + bus.y1) // 2
        layout.add("metal1", x0 - R.M1_ENCLOSE_MCON, 0, x1 + R.M1_ENCLOSE_MCON, centre_y)
        via1(layout, centre_x, centre_y)

    # gate fingers
    for x0 in finger_x:
        layout.add("poly", x0, bar_y1, x0 + length, width + R.POLY_ENDCAP)

    # gate bars, one for each run of fingers on one gate net
    for net, x0, x1, left_enclose, right_enclose in gate_bars(fingers, gates, finger_x, length):
        layout.add("poly", x0, bar_y0, x1, bar_y1)
        cut = (x0 + left_enclose, bar_y0 + 90, x1 - right_enclose, bar_y1 - 90)
        layout.add("pc", *cut)
        layout.add("locali", cut[0] - R.LI_ENCLOSE_LICON_END, cut[1], cut[2] + R.LI_ENCLOSE_LICON_END, cut[3])
        layout.add("mcon", *cut)
        pad = layout.add("metal1", cut[0] - R.M1_ENCLOSE_MCON_END, cut[1] - R.M1_ENCLOSE_MCON,
                         cut[2] + R.M1_ENCLOSE_MCON_END, cut[3] + R.M1_ENCLOSE_MCON)

        # dummy gates up to the source rail, device gates down to their bus
        if net is None:
            layout.add("metal1", pad.x0, pad.y0, pad.x1, source.y1)
            continue
        bus = gate_buses[net]
        centre_x, centre_y = snap((pad.x0 + pad.x1) // 2), (bus.y0 + bus.y1) // 2
        layout.add("metal1", centre_x - VIA1_CUT // 2, centre_y, centre_x + VIA1_CUT // 2, pad.y1)
        via1(layout, centre_x, centre_y)

    # diode straps at the drain strip nearest the row centre
    for net in diodes:
        strips = [strip for strip, role in enumerate(roles) if role is not None and drains[role] == net]
        strip = min(strips, key=lambda index: (abs(2 * strip_x[index] + SD_STRIP - right), index))
        centre_x = strip_x[strip] + SD_STRIP // 2
        layout.add("metal2", centre_x - BUS // 2, gate_buses[net].y0, centre_x + BUS // 2, drain_buses[net].y1)

    return Row(layout, source, drain_buses, gate_buses)


def gate_bars(pattern: str, gates: dict, finger_x: list, length: int) -> list:
    """Place the gate bars of a row: the net, the x span and the poly past the contact on each side of each bar.

    A bar spans its run of fingers, so neighbouring bars are SD_STRIP apart,
    and its contact stops FACING_ENCLOSE short of a side that faces another bar.
    """
    runs = [(net, len(list(group))) for net, group in
            itertools.groupby(pattern, key=lambda letter: None if letter == DUMMY else gates[letter])]
    bars, start = [], 0
    for index, (net, fingers) in enumerate(runs):
        x0 = finger_x[start]
        x1 = finger_x[start + fingers - 1] + length
        left = FACING_ENCLOSE if index > 0 else R.POLY_ENCLOSE_LICON_END
        right = FACING_ENCLOSE if index < len(runs) - 1 else R.POLY_ENCLOSE_LICON_END
        least = R.LICON + left + right
        if x1 - x0 < least:
            # widen outward at an end of the row, where no other bar is near
            if index == 0:
                x0 = x1 - least
            elif index == len(runs) - 1:
                x1 = x0 + least
            else:
                raise LayoutError(f"the run of {fingers} dummy finger at finger {start} is too narrow "
                                  f"for its gate contact between two devices")
        bars.append((net, x0, x1, left, right))
        start += fingers
    return bars


def via1(layout: Layout, x: int, y: int) -> None:
    """A via1 centred on (x, y) with the metal1 that must enclose it."""
    layout.add("via1", x - VIA1_CUT // 2, y - VIA1_CUT // 2, x + VIA1_CUT // 2, y + VIA1_CUT // 2)
    layout.add("metal1", x - VIA1_CUT // 2, y - VIA1_PAD // 2, x + VIA1_CUT // 2, y + VIA1_PAD // 2)


def ntap_ring(x0: int, y0: int, x1: int, y1: int, name: str = "ntap_ring") -> Drawn:
    """Draw a closed n-tap ring whose inner edge is the box (x0, y0, x1, y1), strapped on metal1, in an n-well.

    The ring is the p-tap ring's drawing on n-type tap layers, and the n-well
    covers the box and the ring with the kit's enclosure of an n-tap.
    """
    drawn = ptap_ring(x0, y0, x1, y1, name)
    layout = Layout(name)
    for rect in drawn.layout.rects:
        if rect.layer not in NTAP_TYPES:
            raise LayoutError(f"the p-tap ring has a {rect.layer} shape that has no n-tap type")
        layout.add_rect(rect.on(NTAP_TYPES[rect.layer]))
    outer = layout.bbox(["nsubdiff"])
    well = layout.add("nwell", outer[0] - NWELL_ENCLOSE_TAP, outer[1] - NWELL_ENCLOSE_TAP,
                      outer[2] + NWELL_ENCLOSE_TAP, outer[3] + NWELL_ENCLOSE_TAP)
    terminals = {("VDD" if key == "VSS" else key): rect for key, rect in drawn.terminals.items()}
    return Drawn(layout, {**terminals, "well": well})


def well_around(content: Layout, margin: int = RING_MARGIN) -> Drawn:
    """Draw an n-tap ring and its n-well that clear everything in content by margin."""
    bx0, by0, bx1, by1 = content.bbox()
    return ntap_ring(snap(bx0 - margin), snap(by0 - margin), snap(bx1 + margin), snap(by1 + margin))


# Finger patterns

def interdigitated(units: dict) -> str:
    """Spread the units of the smaller device evenly from the left through the larger one's."""
    (few, few_units), (many, many_units) = sorted(units.items(), key=lambda item: (item[1], item[0]))
    total = few_units + many_units
    places = {index * total // few_units for index in range(few_units)}
    return "".join(few if index in places else many for index in range(total))


def symmetric(units: dict) -> str | None:
    """Arrange the units of two devices as a palindrome, the smaller device spread through the larger.

    A palindrome puts every device's centroid on the row centre. It exists
    unless both counts are odd, since only one unit can take the middle.
    """
    (few, few_units), (many, many_units) = sorted(units.items(), key=lambda item: (item[1], item[0]))
    if few_units % 2 and many_units % 2:
        return None
    total = few_units + many_units
    step = Fraction(total, few_units)
    if few_units % 2:
        places = [Fraction(total - 1, 2) - index * step for index in range(1, few_units // 2 + 1)]
    else:
        places = [(index + Fraction(1, 2)) * step - Fraction(1, 2) for index in range(few_units // 2)]
    taken = {math.floor(place + Fraction(1, 2)) for place in places}
    left = [few if index in taken else many for index in range(total // 2)]
    middle = [few] if few_units % 2 else [many] if many_units % 2 else []
    return "".join(left + middle + left[::-1])


def fingers_of(units: str, dummies: int) -> str:
    """Turn units of two fingers round a drain into a finger pattern with dummies at both ends."""
    return DUMMY * dummies + "".join(letter * 2 for letter in units) + DUMMY * dummies


def mirror_pattern(fingers, ratio, pattern, dummies) -> str:
    """The finger pattern of a mirror row: A for the reference, B for the output, D for a dummy.

    An odd device keeps one finger whose drain is an edge of the diffusion,
    the reference's at the left and the output's at the right, with breaks
    before the dummies beside them.
    """
    fingers, ratio, dummies = check_fingers(fingers), count("ratio", ratio, 1), count("dummies", dummies, 0)
    if pattern not in MIRROR_PATTERNS:
        raise LayoutError(f"unknown mirror pattern {pattern!r}; the mirror has {', '.join(MIRROR_PATTERNS)}")
    if fingers % 2:
        if pattern != "interdigitated":
            raise LayoutError(f"the reference has {fingers} fingers; fingers pair up round a shared drain, "
                              f"so a {pattern} mirror needs an even finger count")
        return odd_mirror_pattern(fingers, ratio, dummies)
    units = {"A": fingers // 2, "B": ratio * fingers // 2}
    if pattern == "interdigitated":
        return fingers_of(interdigitated(units), dummies)
    row = symmetric(units)
    if row is None:
        raise LayoutError(f"a common-centroid mirror of {fingers} reference and {ratio * fingers} output fingers "
                          f"has {units['A']} and {units['B']} drain pairs, both odd, which no symmetric row holds")
    return fingers_of(row, dummies)


def odd_mirror_pattern(fingers: int, ratio: int, dummies: int) -> str:
    """An interdigitated mirror row with an odd reference: the pair order whose centroids lie closest."""
    outputs = ratio * fingers
    units = {"A": fingers // 2, "B": outputs // 2}
    if units["A"] == 0:
        middles = ["B" * units["B"]]
    else:
        middle = interdigitated(units)
        middles = [middle, middle[::-1]]

    def spread(row):
        def centre(letter):
            places = [index for index, found in enumerate(row) if found == letter]
            return sum(places) / len(places)
        return abs(centre("A") - centre("B"))

    tail = "B" if outputs % 2 else ""
    rows = ["A" + "".join(letter * 2 for letter in middle) + tail for middle in middles]
    row = min(rows, key=spread)
    if not dummies:
        return row
    return DUMMY * dummies + BREAK + row + (BREAK if tail else "") + DUMMY * dummies


def pair_pattern(fingers, pattern, dummies) -> list:
    """The finger patterns of a pair's rows, the bottom row first."""
    fingers, dummies = check_fingers(fingers), count("dummies", dummies, 0)
    if pattern not in PAIR_PATTERNS:
        raise LayoutError(f"unknown pair pattern {pattern!r}; the pair has {', '.join(PAIR_PATTERNS)}")
    if fingers % 4:
        layout = "ABBA groups of drain pairs" if pattern == "ABBA" else "half of each device in each row"
        raise LayoutError(f"a {pattern} pair of {fingers} fingers a device cannot be placed: fingers pair up "
                          f"round a shared drain, in {layout}, so fingers must be a multiple of 4")
    if pattern == "ABBA":
        return [fingers_of("ABBA" * (fingers // 4), dummies)]
    half = fingers // 4
    return [fingers_of("B" * half + "A" * half, dummies), fingers_of("A" * half + "B" * half, dummies)]


# Cells

def body(device: str) -> str:
    return "VSS" if device == "nfet_01v8" else "VDD"


def transistor(name: str, device: str, w: float, l: float, fingers: int, drain: str, gate: str,
               source: str, bulk: str | None = None) -> Device:
    """A kit symbol for fingers parallel devices of one finger each, which LVS merges.

    The body is the device's supply rail unless bulk names another net.
    """
    return Device(
        name=name,
        symbol=f"sky130_fd_pr/{device}.sym",
        params=(("L", f"{l:g}"), ("W", f"{w:g}"), ("nf", "1"), ("mult", str(fingers)),
                ("model", device), ("spiceprefix", "X")),
        pins=(("D", drain), ("G", gate), ("S", source), ("B", bulk or body(device))),
    )


def supply_ports(device: str) -> tuple:
    """The supply ports of a cell's schematic: the devices' body, and VSS of the p-tap ring for a pfet cell."""
    if body(device) == "VSS":
        return (Port("VSS", "inout"),)
    return (Port(body(device), "inout"), Port("VSS", "inout", ring_only=True))


def at_origin(cell: Layout) -> Layout:
    x0, y0, _, _ = cell.bbox()
    return cell.moved(-x0, -y0)


def strap(cell: Layout, ring_side: Rect, bus: Rect) -> None:
    """Run a metal1 strap from a ring's left side to the left end of a bus."""
    cell.add("metal1", ring_side.x1 - 50, bus.y0, bus.x0 + 50, bus.y1)


def enclose(cell: Layout, device: str) -> tuple:
    """Put the content of a cell in an n-tap ring for a pfet, then in the p-tap ring; returns both rings."""
    well = None
    if device == "pfet_01v8":
        well = well_around(cell)
        cell.place(well.layout, 0, 0)
    ring = ring_around(cell)
    cell.place(ring.layout, 0, 0)
    return well, ring


def mirror(name: str, device: str, w: float, l: float, fingers: int, ratio: int, pattern: str,
           dummies: int) -> tuple:
    """Draw a current mirror: a diode-connected reference IN and an output OUT of ratio times its fingers.

    Both share the gate and the source, which is VSS for an nfet and VDD for
    a pfet. Returns the layout and the schematic.
    """
    check_mos(device, w, l)
    row_pattern = mirror_pattern(fingers, ratio, pattern, dummies)
    rail = body(device)
    row = finger_row(device, w, l, row_pattern, drains={"A": "IN", "B": "OUT"}, gates={"A": "IN", "B": "IN"},
                     diodes=("IN",), name=name, open_ends=not dummies)
    cell = Layout(name)
    cell.place(row.layout, 0, 0)

    # rings, with the source rail strapped to its own
    well, ring = enclose(cell, device)
    strap(cell, (well or ring).terminals["left"], row.source)

    cell.port("IN", row.drains["IN"], direction="input")
    cell.port("OUT", row.drains["OUT"], direction="output")
    if well is not None:
        cell.port("VDD", well.terminals["VDD"], use="power")
    cell.port("VSS", ring.terminals["VSS"], use="ground")

    schematic = Schematic(cell=name, ports=(Port("IN", "in"), Port("OUT", "out"), *supply_ports(device)), devices=(
        transistor("M1", device, w, l, fingers, "IN", "IN", rail),
        transistor("M2", device, w, l, ratio * fingers, "OUT", "IN", rail),
    ))
    return at_origin(cell), schematic


def pair(name: str, device: str, w: float, l: float, fingers: int, pattern: str, dummies: int) -> tuple:
    """Draw a matched pair A and B with a common source S, gates GA and GB and drains DA and DB.

    ABBA is one row; common-centroid is two rows, A B over B A, that face each
    other across their drain buses. Returns the layout and the schematic.
    """
    check_mos(device, w, l)
    rows = pair_pattern(fingers, pattern, dummies)
    gates = {"A": "GA", "B": "GB"}
    cell = Layout(name)

    # one row
    if len(rows) == 1:
        bottom = finger_row(device, w, l, rows[0], drains={"A": "DA", "B": "DB"}, gates=gates, name=name)
        cell.place(bottom.layout, 0, 0)

    # two rows sharing the DA bus, DB and the gates joined round the sides
    else:
        drains = {"B": "DB", "A": "DA"}
        bottom = finger_row(device, w, l, rows[0], drains=drains, gates=gates, name=name)
        middle = bottom.drains["DA"]
        top = flipped(finger_row(device, w, l, rows[1], drains=drains, gates=gates, name=name),
                      (middle.y0 + middle.y1) // 2)
        cell.place(bottom.layout, 0, 0)
        cell.rects.extend(rect for rect in top.layout.rects if rect != middle)
        left, _, right, _ = bottom.layout.bbox()
        link(cell, "metal1", left - SIDE_GAP - BUS, bottom.source, top.source)
        link(cell, "metal2", left - 2 * (SIDE_GAP + BUS), bottom.gates["GA"], top.gates["GA"])
        link(cell, "metal2", right + SIDE_GAP, bottom.drains["DB"], top.drains["DB"])
        link(cell, "metal2", right + 2 * SIDE_GAP + BUS, bottom.gates["GB"], top.gates["GB"])

    well, ring = enclose(cell, device)
    for port, bus, direction in (("DA", bottom.drains["DA"], "output"), ("DB", bottom.drains["DB"], "output"),
                                 ("GA", bottom.gates["GA"], "input"), ("GB", bottom.gates["GB"], "input")):
        cell.port(port, bus, direction=direction)
    cell.port("S", bottom.source)
    if well is not None:
        cell.port("VDD", well.terminals["VDD"], use="power")
    cell.port("VSS", ring.terminals["VSS"], use="ground")

    ports = (Port("DA", "out"), Port("DB", "out"), Port("GA", "in"), Port("GB", "in"), Port("S", "inout"),
             *supply_ports(device))
    schematic = Schematic(cell=name, ports=ports, devices=(
        transistor("MA", device, w, l, fingers, "DA", "GA", "S"),
        transistor("MB", device, w, l, fingers, "DB", "GB", "S"),
    ))
    return at_origin(cell), schematic


def device_cell(name: str, device: str, w: float, l: float, fingers: int, dummies: int = 1,
                diode: bool = False, tied: bool = True) -> Layout:
    """Draw one device of fingers in parallel in its rings, with ports D, G and S and the p-tap ring's VSS.

    A diode has no G port, its gate bus being joined to its drain bus. A tied
    device has its source rail strapped to the ring of its body: the p-tap
    ring of an nfet, or the n-tap ring of a pfet, which is then the S port, so
    that the pfet's well follows its source. An untied pfet has its n-tap ring
    as port B. Dummies sit on the source rail, and an odd device ends on a
    drain at a break before the dummies of its right end.
    """
    check_mos(device, w, l)
    fingers, dummies = check_fingers(fingers), count("dummies", dummies, 0)
    units = "A" * fingers
    if fingers % 2 and dummies:
        pattern = DUMMY * dummies + units + BREAK + DUMMY * dummies
    else:
        pattern = DUMMY * dummies + units + DUMMY * dummies
    gate = "D" if diode else "G"
    row = finger_row(device, w, l, pattern, drains={"A": "D"}, gates={"A": gate},
                     diodes=("D",) if diode else (), name=name, open_ends=not dummies)
    cell = Layout(name)
    cell.place(row.layout, 0, 0)

    # rings, with the source rail strapped to its body's
    well, ring = enclose(cell, device)
    if tied:
        strap(cell, (well or ring).terminals["left"], row.source)

    cell.port("D", row.drains["D"])
    if not diode:
        cell.port("G", row.gates["G"], direction="input")
    if well is not None and tied:
        cell.port("S", well.terminals["VDD"])
    else:
        cell.port("S", row.source)
    if well is not None and not tied:
        cell.port("B", well.terminals["VDD"])
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return at_origin(cell)


def link(cell: Layout, layer: str, x0: int, lower: Rect, upper: Rect) -> None:
    """Join two horizontal buses by a vertical strap whose left edge is x0, beside the buses' ends."""
    cell.add(layer, x0, lower.y0, x0 + BUS, upper.y1)
    for bus in (lower, upper):
        if x0 < bus.x0:
            cell.add(layer, x0, bus.y0, bus.x0 + 50, bus.y1)
        else:
            cell.add(layer, bus.x1 - 50, bus.y0, x0 + BUS, bus.y1)


# Catalogue

def catalogued(build, about: str) -> tuple:
    return (lambda: build()[0], lambda: build()[1], about)


CATALOGUE_CELLS = {
    "nfet_mirror_tail": catalogued(
        partial(mirror, "nfet_mirror_tail", "nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", 2),
        "nfet_01v8 tail mirror 1:4, W 1 um L 2 um, 2 reference and 8 output fingers, "
        "common-centroid, 2 dummies at each end"),
    "nfet_mirror_small": catalogued(
        partial(mirror, "nfet_mirror_small", "nfet_01v8", 0.84, 0.5, 2, 2, "interdigitated", 1),
        "nfet_01v8 mirror 1:2, W 0.84 um L 0.5 um, 2 reference and 4 output fingers, "
        "interdigitated, 1 dummy at each end"),
    "pfet_mirror_long": catalogued(
        partial(mirror, "pfet_mirror_long", "pfet_01v8", 2.0, 2.0, 2, 4, "common-centroid", 2),
        "pfet_01v8 mirror 1:4, W 2 um L 2 um, 2 reference and 8 output fingers, "
        "common-centroid, 2 dummies at each end"),
    "pfet_mirror_small": catalogued(
        partial(mirror, "pfet_mirror_small", "pfet_01v8", 1.0, 1.0, 4, 1, "interdigitated", 1),
        "pfet_01v8 mirror 1:1, W 1 um L 1 um, 4 fingers each, interdigitated, 1 dummy at each end"),
    "nfet_pair_small": catalogued(
        partial(pair, "nfet_pair_small", "nfet_01v8", 0.84, 0.15, 4, "ABBA", 1),
        "nfet_01v8 matched pair, W 0.84 um L 0.15 um, 4 fingers each, ABBA, 1 dummy at each end"),
    "nfet_pair_long": catalogued(
        partial(pair, "nfet_pair_long", "nfet_01v8", 2.0, 1.0, 4, "common-centroid", 2),
        "nfet_01v8 matched pair, W 2 um L 1 um, 4 fingers each, common-centroid in two rows, "
        "2 dummies at each end"),
    "pfet_pair_small": catalogued(
        partial(pair, "pfet_pair_small", "pfet_01v8", 0.84, 0.15, 4, "ABBA", 2),
        "pfet_01v8 matched pair, W 0.84 um L 0.15 um, 4 fingers each, ABBA, 2 dummies at each end"),
    "pfet_pair_long": catalogued(
        partial(pair, "pfet_pair_long", "pfet_01v8", 2.0, 1.0, 8, "common-centroid", 2),
        "pfet_01v8 matched pair, W 2 um L 1 um, 8 fingers each, common-centroid in two rows, "
        "2 dummies at each end"),
}
