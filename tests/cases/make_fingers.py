"""Small GDS rows for the finger-centroid check"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cases.make_cases import DIFF, LI, LICON, MCON, MET1, MET2, MET3, POLY, VIA1, VIA2, Drawing, with_stray_top

GATE = 150
STRIP = 1000               # diffusion between gates, wide enough that a gate moves without touching a contact
WIDTH = 1000
PITCH = GATE + STRIP
ROW_PITCH = 6000           # between the rows of a two-row case
LABEL = {MET1: (68, 5), MET2: (69, 5)}
BUS_Y = {"A": 1500, "B": 2200}    # bottom of each device's metal2 drain bus, over its row
GATE_BUS_Y = {"A": -2200, "B": -2800}    # bottom of each device's metal2 gate bus, under its row


def label(drawing: Drawing, layer: tuple, text: str, x: int, y: int) -> None:
    drawing.cell.shapes(drawing.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(x, y)))


def roles(pattern: str) -> list:
    """The device whose drain each strip is, or None for the source: drains sit inside a device's pairs."""
    found, run = [None], 0
    for index, letter in enumerate(pattern):
        run = run + 1 if index and pattern[index - 1] == letter else 1
        found.append(letter if letter != "D" and run % 2 else None)
    return found


def row(drawing: Drawing, pattern: str, y: int, source: str, shifts: dict, labels: bool, gates: dict) -> None:
    """One diffusion row at height y: sources down to a metal1 bus, drains up to metal2 buses.

    shifts moves the gates of a device, or of one finger by its index, along x
    in nm. Each gate has its own contact below the source bus, dummies' up to
    the source bus and the others' down to their device's metal2 gate bus.
    gates puts the contact of a finger, by its index, on another device's bus,
    or on none when given None.
    """
    right = len(pattern) * PITCH + STRIP
    drawing.add(DIFF, 0, y, right, y + WIDTH)

    # gates and their contacts
    for device, bottom in GATE_BUS_Y.items():
        if device in pattern:
            drawing.add(MET2, 0, y + bottom, right, y + bottom + 300)
            if labels:
                label(drawing, MET2, f"G{device}", 100, y + bottom + 150)
    for index, letter in enumerate(pattern):
        x = STRIP + index * PITCH + shifts.get(letter, 0) + shifts.get(index, 0)
        drawing.add(POLY, x, y - 1600, x + GATE, y + WIDTH + 200)
        drawing.add(POLY, x - 60, y - 1600, x + GATE + 60, y - 1300)
        drawing.add(LICON, x - 10, y - 1535, x + GATE + 10, y - 1365)
        drawing.add(LI, x - 10, y - 1615, x + GATE + 10, y - 1285)
        drawing.add(MCON, x - 10, y - 1535, x + GATE + 10, y - 1365)
        device = gates.get(index, letter)
        if device is None:
            continue
        if device == "D":
            drawing.add(MET1, x - 40, y - 1600, x + GATE + 40, y - 700)
            continue
        bus = y + GATE_BUS_Y[device] + 150
        drawing.add(MET1, x - 40, bus - 130, x + GATE + 40, y - 1300)
        drawing.add(VIA1, x, bus - 75, x + GATE, bus + 75)

    # strips and their buses
    drawing.add(MET1, 0, y - 1000, right, y - 700)
    if labels:
        label(drawing, MET1, source, 100, y - 850)
    for device, bottom in BUS_Y.items():
        if device in pattern:
            drawing.add(MET2, 0, y + bottom, right, y + bottom + 300)
            if labels:
                label(drawing, MET2, f"D{device}", 100, y + bottom + 150)
    for strip, device in enumerate(roles(pattern)):
        x = strip * PITCH + STRIP // 2
        drawing.add(LICON, x - 85, y + 200, x + 85, y + WIDTH - 200)
        drawing.add(LI, x - 85, y + 120, x + 85, y + WIDTH - 120)
        drawing.add(MCON, x - 85, y + 200, x + 85, y + WIDTH - 200)
        if device is None:
            drawing.add(MET1, x - 115, y - 1000, x + 115, y + WIDTH - 140)
            continue
        bus = y + BUS_Y[device] + 150
        drawing.add(MET1, x - 130, y + 140, x + 130, bus + 160)
        drawing.add(VIA1, x - 75, bus - 75, x + 75, bus + 75)


def row_case(folder: Path, name: str, rows: tuple = (("DAABBBBAAD", "S"),), shifts: dict | None = None,
             labels: bool = True, joined: bool = False, gates: dict | None = None) -> Path:
    """Draw rows of fingers. gates is keyed by the row and finger index, both counted from 0."""
    drawing = Drawing(name)
    for index, (pattern, source) in enumerate(rows):
        row_gates = {finger: device for (number, finger), device in (gates or {}).items() if number == index}
        row(drawing, pattern, index * ROW_PITCH, source, shifts or {}, labels, row_gates)

    # sources and drains of the rows joined round their ends
    if joined:
        top = (len(rows) - 1) * ROW_PITCH
        right = len(rows[0][0]) * PITCH + STRIP
        drawing.add(MET1, -1000, -1000, -700, top - 700)
        drawing.add(MET2, -500, BUS_Y["A"], -200, top + BUS_Y["A"] + 300)
        drawing.add(MET2, right + 200, BUS_Y["B"], right + 500, top + BUS_Y["B"] + 300)
        for y in (0, top):
            drawing.add(MET1, -1000, y - 1000, 0, y - 700)
            drawing.add(MET2, -500, y + BUS_Y["A"], 0, y + BUS_Y["A"] + 300)
            drawing.add(MET2, right, y + BUS_Y["B"], right + 500, y + BUS_Y["B"] + 300)

        # gate buses joined over the row ends on metal3
        for device, x in (("A", 0), ("B", right - 300)):
            drawing.add(MET3, x, GATE_BUS_Y[device], x + 300, top + GATE_BUS_Y[device] + 300)
            for y in (0, top):
                drawing.add(VIA2, x + 75, y + GATE_BUS_Y[device] + 75, x + 225, y + GATE_BUS_Y[device] + 225)
    return drawing.write(folder)


def finger_cases(folder: Path) -> dict:
    """Write every finger-centroid case and return their paths by case name."""
    cases = {
        "centred": row_case(folder, "fingers_centred"),
        "step": row_case(folder, "fingers_step", shifts={"A": 5}),
        "past_step": row_case(folder, "fingers_past_step", shifts={"A": 6}),
        "a_worse": row_case(folder, "fingers_a_worse", shifts={"A": 20, "B": -10}),
        "b_worse": row_case(folder, "fingers_b_worse", shifts={"A": 10, "B": -20}),
        "hand": row_case(folder, "fingers_hand", shifts={1: 140}),
        "unlabelled": row_case(folder, "fingers_unlabelled", labels=False),
        "quad": row_case(folder, "fingers_quad", rows=(("DBBAAD", "S"), ("DAABBD", "S")), joined=True),
        "quad_apart": row_case(folder, "fingers_quad_apart", rows=(("DBBAAD", "S"), ("DAABBD", "S"))),
        "one_device": row_case(folder, "fingers_one_device", rows=(("DAAAAD", "S"),)),
        "two_sources": row_case(folder, "fingers_two_sources", rows=(("DAAD", "S1"), ("DBBD", "S2"))),
        "edge_gate": row_case(folder, "fingers_edge_gate", shifts={0: -1000}),
        "gates_swapped": row_case(folder, "fingers_gates_swapped", gates={(0, 1): "B", (0, 3): "A"}),
        "gate_on_b": row_case(folder, "fingers_gate_on_b", gates={(0, 1): "B"}),
        "gate_floating": row_case(folder, "fingers_gate_floating", gates={(0, 1): None}),
        "gates_swapped_quad": row_case(folder, "fingers_gates_swapped_quad", rows=(("DBBAAD", "S"), ("DAABBD", "S")),
                                       joined=True, gates={(0, 1): "A", (0, 2): "A", (0, 3): "B", (0, 4): "B"}),
    }

    # a second top cell beside the row, holding one off-centre gate
    stray = ((DIFF, (20000, 0, 21000, 1000)), (POLY, (20100, -200, 20250, 1200)))
    cases["two_tops"] = with_stray_top(cases["centred"], "fingers_two_tops", stray)
    return cases
