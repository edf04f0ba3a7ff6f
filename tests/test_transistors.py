"""Transistor primitive tests"""

from collections import Counter

import pytest

from akatune import cells, cli, transistors
from akatune.geometry import Layout, LayoutError
from akatune.transistors import BREAK, DUMMY

MIRROR = ("nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", 2)
PAIR = ("nfet_01v8", 0.84, 0.15, 4, "ABBA", 2)


def gate_centres(layout, length: int) -> list:
    """The x centre of every finger, left to right: poly as wide as the gate length that crosses the diffusion."""
    diffusion = [rect for rect in layout.rects if rect.layer in ("ndiff", "pdiff")]
    fingers = [rect for rect in layout.rects if rect.layer == "poly" and rect.width == length
               and any(rect.y0 < row.y0 and rect.y1 > row.y1 and row.x0 < rect.x0 < row.x1 for row in diffusion)]
    return sorted(((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2) for rect in fingers)


def centroid(points: list) -> tuple:
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# finger patterns

@pytest.mark.parametrize("fingers, ratio, dummies, expected", [
    (2, 4, 2, "DDBBBBAABBBBDD"),
    (2, 2, 1, "DBBAABBD"),
    (4, 1, 0, "BBAAAABB"),
    (4, 4, 1, "DBBBBAABBBBBBBBAABBBBD"),
    (2, 1, 0, None),
    (2, 3, 0, None),
])
def test_common_centroid_mirror_is_a_palindrome(fingers, ratio, dummies, expected):
    if expected is None:
        with pytest.raises(LayoutError, match="both odd, which no symmetric row holds"):
            transistors.mirror_pattern(fingers, ratio, "common-centroid", dummies)
        return
    pattern = transistors.mirror_pattern(fingers, ratio, "common-centroid", dummies)
    assert pattern == expected == expected[::-1]
    assert Counter(pattern) == {"A": fingers, "B": ratio * fingers, **({DUMMY: 2 * dummies} if dummies else {})}


@pytest.mark.parametrize("fingers, ratio, expected", [(2, 4, "AABBBBBBBB"), (4, 1, "AABBAABB"), (4, 2, "AABBBBAABBBB")])
def test_interdigitated_mirror_repeats_the_reference(fingers, ratio, expected):
    assert transistors.mirror_pattern(fingers, ratio, "interdigitated", 0) == expected


@pytest.mark.parametrize("fingers, pattern, expected", [
    (4, "ABBA", ["DAABBBBAAD"]),
    (8, "ABBA", ["DAABBBBAAAABBBBAAD"]),
    (4, "common-centroid", ["DBBAAD", "DAABBD"]),
    (8, "common-centroid", ["DBBBBAAAAD", "DAAAABBBBD"]),
])
def test_pair_patterns(fingers, pattern, expected):
    assert transistors.pair_pattern(fingers, pattern, 1) == expected


def test_drains_are_shared_by_one_device_only():
    pattern = "DDBBBBAABBBBDD"
    roles = transistors.strip_roles(pattern)
    assert len(roles) == len(pattern) + 1
    for strip, role in enumerate(roles):
        if role is not None:
            assert pattern[strip - 1] == pattern[strip] == role
    assert roles[0] is None and roles[-1] is None


@pytest.mark.parametrize("pattern", ["AB", "DAAABD", "DABBAD"])
def test_odd_run_of_a_device_is_refused(pattern):
    with pytest.raises(LayoutError, match="every run of one device must be even"):
        transistors.strip_roles(pattern)


@pytest.mark.parametrize("fingers, ratio, dummies", [(19, 1, 1), (9, 1, 2), (3, 4, 1), (1, 1, 0), (1, 2, 1)])
def test_odd_mirror_ends_on_drains_at_breaks(fingers, ratio, dummies):
    pattern = transistors.mirror_pattern(fingers, ratio, "interdigitated", dummies)
    print(f"{fingers} x {ratio}: {pattern}")
    assert Counter(pattern.replace(BREAK, "")) == {"A": fingers, "B": ratio * fingers,
                                                   **({DUMMY: 2 * dummies} if dummies else {})}
    roles = transistors.strip_roles(pattern, open_ends=not dummies)
    assert len(roles) == len(pattern.replace(BREAK, "")) + pattern.count(BREAK) + 1
    assert pattern.startswith(DUMMY * dummies + (BREAK if dummies else "") + "A")


def test_odd_mirror_of_the_reference_keeps_its_centroids_together():
    row = transistors.mirror_pattern(19, 1, "interdigitated", 1).strip(DUMMY + BREAK)
    places = {letter: [index for index, found in enumerate(row) if found == letter] for letter in "AB"}
    centres = {letter: sum(found) / len(found) for letter, found in places.items()}
    assert abs(centres["A"] - centres["B"]) < 0.1


@pytest.mark.parametrize("pattern, open_ends, roles", [
    ("DA|D", False, [None, None, "A", None, None]),
    ("D|ABBA|D", False, [None, None, "A", None, "B", None, "A", None, None]),
    ("A", True, [None, "A"]),
    ("AB", True, ["A", None, "B"]),
    ("DDAADD", True, [None] * 3 + ["A"] + [None] * 3),
])
def test_runs_may_end_on_a_drain_only_at_a_break_or_an_open_end(pattern, open_ends, roles):
    assert transistors.strip_roles(pattern, open_ends) == roles


@pytest.mark.parametrize("pattern, open_ends, words", [
    ("A", False, "every run of one device must be even unless it ends at a break"),
    ("DAD", True, "every run of one device must be even"),
    ("D|ABBBA|D", False, "device B has a run of 3 fingers from finger 2"),
    ("A||A", False, "has a break with no fingers beside it"),
    ("|A", True, "has a break with no fingers beside it"),
])
def test_drain_inside_a_diffusion_is_refused(pattern, open_ends, words):
    with pytest.raises(LayoutError, match=words):
        transistors.strip_roles(pattern, open_ends)


def test_break_splits_the_diffusion_by_its_spacing():
    row = transistors.finger_row("nfet_01v8", 0.5, 2.0, "DA|D", {"A": "D1"}, {"A": "G1"})
    diffusions = sorted(rect for rect in row.layout.rects if rect.layer == "ndiff")
    assert len(diffusions) == 2
    assert diffusions[1].x0 - diffusions[0].x1 == transistors.R.DIFF_SPACE


@pytest.mark.parametrize("device, fingers, dummies, diode, tied, ports", [
    ("pfet_01v8", 1, 1, True, True, ["D", "S", "VSS"]),
    ("pfet_01v8", 4, 1, False, True, ["D", "G", "S", "VSS"]),
    ("pfet_01v8", 2, 0, False, False, ["D", "G", "S", "B", "VSS"]),
    ("nfet_01v8", 1, 0, True, False, ["D", "S", "VSS"]),
])
def test_device_cell_ports(device, fingers, dummies, diode, tied, ports):
    cell = transistors.device_cell("one", device, 1.0, 2.0, fingers, dummies, diode, tied)
    assert [port.name for port in cell.ports] == ports
    assert len(gate_centres(cell, 2000)) == fingers + 2 * dummies
    source = next(port.rect for port in cell.ports if port.name == "S")
    on_well = any(rect.layer == "nsubdiff" and rect.x0 <= source.x0 and source.x1 <= rect.x1
                  and rect.y0 <= source.y0 and source.y1 <= rect.y1 for rect in cell.rects)
    assert on_well == (device == "pfet_01v8" and tied)


def test_transistor_takes_another_body():
    device = transistors.transistor("M", "pfet_01v8", 1.0, 2.0, 4, "D", "G", "S", bulk="S")
    assert dict(device.pins)["B"] == "S"
    assert dict(transistors.transistor("M", "pfet_01v8", 1.0, 2.0, 4, "D", "G", "S").pins)["B"] == "VDD"


# bad requests

@pytest.mark.parametrize("arguments, message", [
    (("nokit", 1.0, 2.0, 2, 4, "common-centroid", 2), "unknown device 'nokit'"),
    (("nfet_01v8", 0.415, 2.0, 2, 4, "common-centroid", 2), "W = 0.415 um is below the kit's minimum"),
    (("pfet_01v8", 100.005, 2.0, 2, 4, "common-centroid", 2), "W = 100.005 um is above the kit's maximum"),
    (("nfet_01v8", 1.0, 0.145, 2, 4, "common-centroid", 2), "L = 0.145 um is below the kit's minimum"),
    (("pfet_01v8", 1.0, 20.005, 2, 4, "common-centroid", 2), "L = 20.005 um is above the kit's maximum"),
    (("nfet_01v8", 1.0, 2.0, 2, 4, "centroid", 2), "unknown mirror pattern 'centroid'"),
    (("nfet_01v8", 1.0, 2.0, 2, 3, "common-centroid", 2), "no symmetric row holds"),
    (("nfet_01v8", 1.0, 2.0, 3, 4, "common-centroid", 2), "a common-centroid mirror needs an even finger count"),
    (("nfet_01v8", 1.0, 2.0, 2.0, 4, "common-centroid", 2), "fingers must be a positive integer"),
    (("nfet_01v8", 1.0, 2.0, 0, 4, "common-centroid", 2), "fingers must be a positive integer"),
    (("nfet_01v8", 1.0, 2.0, 2, 0, "common-centroid", 2), "ratio must be a positive integer"),
    (("nfet_01v8", 1.0, 2.0, 2, 2.5, "common-centroid", 2), "ratio must be a positive integer"),
    (("nfet_01v8", 1.0, 2.0, 2, True, "common-centroid", 2), "ratio must be a positive integer"),
    (("nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", -1), "dummies must be a non-negative integer"),
    (("nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", 1.5), "dummies must be a non-negative integer"),
    (("nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", "2"), "dummies must be a non-negative integer"),
])
def test_bad_mirror_is_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        transistors.mirror("bad", *arguments)


@pytest.mark.parametrize("arguments, message", [
    (("nokit", 0.84, 0.15, 4, "ABBA", 2), "unknown device 'nokit'"),
    (("nfet_01v8", 0.84, 0.1, 4, "ABBA", 2), "L = 0.1 um is below the kit's minimum"),
    (("pfet_01v8", 0.4, 0.15, 4, "ABBA", 2), "W = 0.4 um is below the kit's minimum"),
    (("nfet_01v8", 0.84, 0.15, 4, "ABAB", 2), "unknown pair pattern 'ABAB'"),
    (("nfet_01v8", 0.84, 0.15, 6, "ABBA", 2), "fingers must be a multiple of 4"),
    (("pfet_01v8", 0.84, 0.15, 2, "common-centroid", 2), "fingers must be a multiple of 4"),
    (("nfet_01v8", 0.84, 0.15, 4.0, "ABBA", 2), "fingers must be a positive integer"),
    (("nfet_01v8", 0.84, 0.15, 4, "ABBA", None), "dummies must be a non-negative integer"),
])
def test_bad_pair_is_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        transistors.pair("bad", *arguments)


def test_single_dummy_between_devices_is_refused():
    with pytest.raises(LayoutError, match="too narrow for its gate contact"):
        transistors.finger_row("nfet_01v8", 0.84, 0.15, "AADAA", {"A": "D1"}, {"A": "G1"})


def test_row_device_without_nets_is_refused():
    with pytest.raises(LayoutError, match="devices B without drain and gate nets"):
        transistors.finger_row("nfet_01v8", 0.84, 0.15, "AABB", {"A": "D1"}, {"A": "G1", "B": "G2"})


@pytest.mark.parametrize("bad", [
    lambda: transistors.mirror("bad", "nokit", *MIRROR[1:])[0],
    lambda: transistors.mirror("bad", "nfet_01v8", 1.0, 2.0, 2, 3, "common-centroid", 2)[0],
    lambda: transistors.pair("bad", "pfet_01v8", 0.84, 0.15, 4, "AB", 2)[0],
])
def test_bad_cell_writes_nothing(tmp_path, monkeypatch, bad):
    entry = cells.CatalogueCell("bad", bad, cells.capunit_schematic, "a bad request")
    monkeypatch.setitem(cells.CATALOGUE, "bad", entry)
    out = tmp_path / "build"
    with pytest.raises(LayoutError):
        cli.build(["capunit", "bad"], out)
    assert not out.exists() or not any(out.rglob("*"))


# drawn cells

@pytest.mark.parametrize("name", list(transistors.CATALOGUE_CELLS))
def test_catalogue_cell_ports_and_devices(name):
    layout_of, schematic_of, about = transistors.CATALOGUE_CELLS[name]
    layout, schematic = layout_of(), schematic_of()
    print(f"{name}: {about}")
    assert layout.name == schematic.cell == name
    assert layout.bbox()[:2] == (0, 0)
    layout_ports = [port.name for port in layout.ports]
    schematic_ports = [port.name for port in schematic.ports]
    if "mirror" in name:
        assert layout_ports == (["IN", "OUT", "VSS"] if name.startswith("nfet") else ["IN", "OUT", "VDD", "VSS"])
    else:
        assert layout_ports == (["DA", "DB", "GA", "GB", "S", "VSS"] if name.startswith("nfet")
                                else ["DA", "DB", "GA", "GB", "S", "VDD", "VSS"])
    assert schematic_ports == layout_ports
    ring_only = [port.name for port in schematic.ports if port.ring_only]
    assert ring_only == ([] if name.startswith("nfet") else ["VSS"])
    assert all(port.rect in layout.rects for port in layout.ports)


@pytest.mark.parametrize("device, body", [("nfet_01v8", "VSS"), ("pfet_01v8", "VDD")])
def test_mirror_schematic(device, body):
    _, schematic = transistors.mirror("m", device, 1.0, 2.0, 2, 4, "common-centroid", 2)
    (reference, output) = schematic.devices
    assert dict(reference.pins) == {"D": "IN", "G": "IN", "S": body, "B": body}
    assert dict(output.pins) == {"D": "OUT", "G": "IN", "S": body, "B": body}
    assert dict(reference.params)["mult"] == "2" and dict(output.params)["mult"] == "8"
    assert dict(output.params)["nf"] == "1" and dict(output.params)["W"] == "1"
    assert reference.symbol == f"sky130_fd_pr/{device}.sym"


def test_pair_schematic():
    _, schematic = transistors.pair("p", "pfet_01v8", 2.0, 1.0, 8, "common-centroid", 2)
    pins = {device.name: dict(device.pins) for device in schematic.devices}
    assert pins == {"MA": {"D": "DA", "G": "GA", "S": "S", "B": "VDD"},
                    "MB": {"D": "DB", "G": "GB", "S": "S", "B": "VDD"}}
    assert {dict(device.params)["mult"] for device in schematic.devices} == {"8"}


@pytest.mark.parametrize("builder, arguments, count", [
    (transistors.mirror, ("nfet_01v8", 1.0, 2.0, 2, 4, "common-centroid", 2), 2 + 8 + 4),
    (transistors.mirror, ("pfet_01v8", 1.0, 0.15, 4, 2, "common-centroid", 1), 4 + 8 + 2),
    (transistors.pair, ("nfet_01v8", 0.84, 0.15, 4, "ABBA", 1), 4 + 4 + 2),
    (transistors.pair, ("pfet_01v8", 2.0, 1.0, 8, "common-centroid", 2), 8 + 8 + 2 * 4),
])
def test_every_finger_is_drawn_symmetric_about_the_centre(builder, arguments, count):
    layout, _ = builder("cell", *arguments)
    centres = gate_centres(layout, round(arguments[2] * 1000))
    assert len(centres) == count
    middle = centroid([centres[0], centres[-1]])
    assert sorted((2 * middle[0] - x, 2 * middle[1] - y) for x, y in centres) == centres


def test_pfet_cell_has_one_nwell_inside_its_ntap_ring():
    layout, _ = transistors.pair("p", "pfet_01v8", 0.84, 0.15, 4, "ABBA", 2)
    (well,) = [rect for rect in layout.rects if rect.layer == "nwell"]
    taps = [rect for rect in layout.rects if rect.layer == "nsubdiff"]
    contacts = [rect for rect in layout.rects if rect.layer == "nsc"]
    assert len(taps) == 4 and len(contacts) == 4
    outer = (min(r.x0 for r in taps), min(r.y0 for r in taps), max(r.x1 for r in taps), max(r.y1 for r in taps))
    assert (well.x0, well.y0, well.x1, well.y1) == (outer[0] - 180, outer[1] - 180, outer[2] + 180, outer[3] + 180)
    diffusion = [rect for rect in layout.rects if rect.layer == "pdiff"]
    assert all(well.x0 < rect.x0 and rect.x1 < well.x1 and well.y0 < rect.y0 and rect.y1 < well.y1
               for rect in diffusion)
    ptap = [rect for rect in layout.rects if rect.layer == "psubdiff"]
    assert min(well.x0 - min(r.x1 for r in ptap if r.height > r.width),
               well.y0 - min(r.y1 for r in ptap if r.width > r.height)) >= 130


def test_ntap_ring_is_closed_and_labelled_vdd():
    ring = transistors.ntap_ring(0, 0, 5000, 3000)
    layers = {rect.layer for rect in ring.layout.rects}
    assert layers == {"nsubdiff", "nsc", "locali", "mcon", "metal1", "nwell"}
    assert {"VDD", "left", "right", "top", "bottom", "well"} <= set(ring.terminals)
    taps = [rect for rect in ring.layout.rects if rect.layer == "nsubdiff"]
    assert sum(rect.width * rect.height for rect in taps) == (5000 + 680) * (3000 + 680) - 5000 * 3000


def test_same_call_draws_the_same_cell():
    first, second = transistors.pair("p", *PAIR), transistors.pair("p", *PAIR)
    assert first[0].rects == second[0].rects and first[1] == second[1]


# gate-bar contacts

NPC_CALLS = [
    (transistors.pair, ("nfet_01v8", 0.42, 0.205, 4, "ABBA", 0)),
    (transistors.pair, ("nfet_01v8", 0.42, 0.375, 4, "ABBA", 0)),
    (transistors.pair, ("nfet_01v8", 0.42, 3.945, 4, "ABBA", 0)),
    (transistors.mirror, ("nfet_01v8", 0.42, 0.205, 2, 1, "interdigitated", 2)),
    (transistors.mirror, ("pfet_01v8", 0.42, 0.205, 2, 1, "interdigitated", 2)),
    (transistors.pair, ("pfet_01v8", 0.42, 0.15, 4, "ABBA", 1)),
    (transistors.pair, ("nfet_01v8", 0.42, 0.205, 8, "common-centroid", 1)),
    (transistors.mirror, ("nfet_01v8", 0.42, 0.15, 2, 4, "common-centroid", 1)),
]


def contact_gaps(layout) -> list:
    """The gap between each poly contact and the next one to its right on the same bar line."""
    contacts = sorted((rect for rect in layout.rects if rect.layer == "pc"), key=lambda rect: (rect.y0, rect.x0))
    return [right.x0 - left.x1 for left, right in zip(contacts, contacts[1:])
            if (left.y0, left.y1) == (right.y0, right.y1)]


def test_contact_gaps_are_measured_on_each_bar_line():
    layout = Layout("gaps")
    for x0, y0 in ((0, 0), (635, 0), (2000, 0), (0, 900)):
        layout.add("pc", x0, y0, x0 + 170, y0 + 170)
    assert contact_gaps(layout) == [465, 1195]


@pytest.mark.parametrize("builder, arguments", NPC_CALLS)
def test_gate_bar_contacts_end_far_enough_apart_for_npc(builder, arguments):
    layout, _ = builder("cell", *arguments)
    gaps = contact_gaps(layout)
    print(f"{builder.__name__}{arguments}: contact gaps {gaps} nm")
    assert gaps and min(gaps) >= transistors.GATE_CONTACT_GAP == 470


@pytest.mark.parametrize("builder, arguments", NPC_CALLS)
def test_every_gate_contact_fits_its_bar(builder, arguments):
    layout, _ = builder("cell", *arguments)
    bars = [rect for rect in layout.rects if rect.layer == "poly" and rect.height == transistors.BAR]
    for contact in (rect for rect in layout.rects if rect.layer == "pc"):
        assert contact.width >= 170 and contact.height >= 170
        (bar,) = [bar for bar in bars if bar.x0 <= contact.x0 and contact.x1 <= bar.x1
                  and bar.y0 <= contact.y0 and contact.y1 <= bar.y1]
        assert min(contact.x0 - bar.x0, bar.x1 - contact.x1) >= 80


@pytest.mark.parametrize("length", [round(0.15 + 0.005 * step, 3) for step in range(35)])
def test_abba_pair_contacts_clear_npc_over_one_period(length):
    layout, _ = transistors.pair("cell", "nfet_01v8", 0.42, length, 4, "ABBA", 0)
    assert min(contact_gaps(layout)) >= 470


def test_contacts_facing_at_the_bar_enclosure_would_break_npc(monkeypatch):
    monkeypatch.setattr(transistors, "FACING_ENCLOSE", 80)
    layout, _ = transistors.pair("cell", "nfet_01v8", 0.42, 0.205, 4, "ABBA", 0)
    assert min(contact_gaps(layout)) == 450 < 470
