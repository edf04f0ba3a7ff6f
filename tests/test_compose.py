"""Composer tests"""

import pytest

from akatune import rules as R
from akatune.compose import PAD, SPACE, Composition, Part, dropped, enclosed, filler, gap, ring_sides, shared_side
from akatune.devices import TAP_WIDTH, ring_around
from akatune.geometry import Layout, LayoutError, Rect


def ringed(name: str, width: int = 6000, height: int = 4000, ports: dict | None = None, extra: tuple = ()) -> Layout:
    """A box of the given inner size in its own p-tap ring, with a metal1 bar for each port."""
    cell = Layout(name)
    bars = {}
    for index, (port, layer) in enumerate((ports or {}).items()):
        y = 800 + index * 1200
        bars[port] = cell.add(layer, 500, y, width - 500, y + 330)
    for rect in extra:
        cell.add_rect(rect)
    box = Layout("box", [Rect("metal1", 0, 0, width, height)])
    ring = ring_around(box, margin=0)
    cell.place(ring.layout, 0, 0)
    for port, rect in bars.items():
        cell.port(port, rect)
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    x0, y0, _, _ = cell.bbox()
    return cell.moved(-x0, -y0)


def width_of(layout: Layout) -> int:
    return layout.bbox()[2]


def test_two_parts_share_a_ring_side_and_a_routed_net():
    print("two abutting parts joined on net N")
    left = Part("left", ringed("left", ports={"P": "metal1"}), {"P": "N"})
    right = Part("right", ringed("right", ports={"Q": "metal2"}), {"Q": "N"})
    cell = Composition("pair")
    cell.rows([[left, right]])
    assert cell.placed["right"].x == width_of(left.layout) - TAP_WIDTH
    cell.route("N")

    # one trunk, a via3 under it at each port, and every shape of the net on the rules' spacing
    trunks = [rect for net, rect in cell.wires if rect.layer == "metal4"]
    cuts = [rect for net, rect in cell.wires if rect.layer == "via3"]
    assert len(trunks) == 1 and len(cuts) == 2
    assert all(trunks[0].x0 <= cut.x0 and cut.x1 <= trunks[0].x1 for cut in cuts)
    for layer in ("metal2", "metal3"):
        shapes = [rect for net, rect in cell.wires if rect.layer == layer]
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                assert gap(first.box, second.box) <= 0 or gap(first.box, second.box) >= SPACE[layer]


def test_shared_side_keeps_one_contact_strip():
    print("contacts of the later part cut back from the shared side")
    left = Part("left", ringed("left"))
    right = Part("right", ringed("right"))
    cell = Composition("pair")
    cell.rows([[left, right]])
    edge = width_of(left.layout) - TAP_WIDTH
    inside = [rect for rect in cell.layout.rects
              if rect.layer == "psc" and rect.x0 < width_of(left.layout) and rect.x1 > edge]
    assert len(inside) == 3      # the left part's right side, and its top and bottom sides' ends


def test_rows_meet_along_one_line():
    print("a short and a tall part under a wide one")
    short = Part("short", ringed("short", height=3000))
    tall = Part("tall", ringed("tall", height=5000))
    wide = Part("wide", ringed("wide", width=20000))
    cell = Composition("rows")
    cell.rows([[short, tall], [wide]])
    tops = {name: cell.placed[name].box[3] for name in ("short", "tall")}
    assert tops["short"] == tops["tall"]
    assert cell.placed["wide"].box[1] == tops["tall"] - TAP_WIDTH


def test_parts_that_do_not_abut_are_refused():
    cell = Composition("apart")
    cell.place(Part("first", ringed("first")), 0, 0)
    with pytest.raises(LayoutError, match="part second at .* does not abut any placed part"):
        cell.place(Part("second", ringed("second")), 20000, 0)


@pytest.mark.parametrize("shift", [TAP_WIDTH + 5, TAP_WIDTH - 5])
def test_parts_one_step_off_the_shared_side_are_refused(shift):
    cell = Composition("off")
    first = ringed("first")
    cell.place(Part("first", first), 0, 0)
    with pytest.raises(LayoutError, match="part second"):
        cell.place(Part("second", ringed("second")), width_of(first) - shift, 0)


def test_part_without_a_ring_is_refused():
    bare = Layout("bare", [Rect("metal1", 0, 0, 4000, 4000)])
    with pytest.raises(LayoutError, match="part bare has no p-tap ring along its bottom, left, right, top side"):
        Composition("bare").place(Part("bare", bare), 0, 0)


def test_port_on_no_metal_is_refused():
    part = Part("gate", ringed("gate", ports={"G": "poly"}), {"G": "N"})
    with pytest.raises(LayoutError, match="port G of part gate is on poly, not on metal, so net N cannot reach it"):
        Composition("poly").place(part, 0, 0)


def test_missing_port_is_refused():
    part = Part("gate", ringed("gate", ports={"G": "metal1"}), {"H": "N"})
    with pytest.raises(LayoutError, match="part gate has no port H; it has G, VSS"):
        Composition("missing").place(part, 0, 0)


def test_port_under_foreign_metal_cannot_be_routed():
    print("a port covered by a metal2 plate of another net")
    plate = Rect("metal2", 0, 0, 6000, 4000)
    covered = Part("covered", ringed("covered", ports={"P": "metal1"}, extra=(plate,)), {"P": "N"})
    other = Part("other", ringed("other", ports={"Q": "metal1"}), {"Q": "N"})
    cell = Composition("blocked")
    cell.rows([[covered, other]])
    with pytest.raises(LayoutError, match="net N cannot be routed: port P of part covered has no free place "
                                          "for a via stack to metal3"):
        cell.route("N")


def test_net_without_a_free_trunk_cannot_be_routed():
    print("two parts under a metal4 sheet drawn over the composition")
    first = Part("first", ringed("first", ports={"P": "metal1"}), {"P": "N"})
    second = Part("second", ringed("second", ports={"Q": "metal1"}), {"Q": "N"})
    cell = Composition("sheet")
    cell.rows([[first, second]])
    cell.layout.add("metal4", -60000, -60000, 60000, 60000)
    with pytest.raises(LayoutError, match="net N cannot be routed: no metal4 trunk within 20 um"):
        cell.route("N")


def test_two_nets_keep_apart():
    print("nets A and B on two ports of each part")
    ports = {"P": "metal2", "Q": "metal2"}
    first = Part("first", ringed("first", ports=ports), {"P": "A", "Q": "B"})
    second = Part("second", ringed("second", ports=ports), {"P": "B", "Q": "A"})
    cell = Composition("crossed")
    cell.rows([[first, second]])
    cell.route("A")
    cell.route("B")
    for layer in ("metal3", "metal4"):
        a = [rect for net, rect in cell.wires if net == "A" and rect.layer == layer]
        b = [rect for net, rect in cell.wires if net == "B" and rect.layer == layer]
        assert all(gap(one.box, two.box) >= SPACE[layer] for one in a for two in b)


def test_net_with_one_port_is_refused():
    cell = Composition("lonely")
    cell.place(Part("only", ringed("only", ports={"P": "metal1"}), {"P": "N"}), 0, 0)
    with pytest.raises(LayoutError, match="net N has 1 port, nothing to route"):
        cell.route("N")


def test_short_vertical_meets_the_metal3_area_rule():
    print("a trunk level with its ports")
    ports = {"P": "metal2"}
    first = Part("first", ringed("first", ports=ports), {"P": "N"})
    second = Part("second", ringed("second", ports=ports), {"P": "N"})
    cell = Composition("level")
    cell.rows([[first, second]])
    cell.route("N")
    for layer in ("metal3", "metal4"):
        shapes = [rect for net, rect in cell.wires if rect.layer == layer]
        for shape in shapes:
            assert any(other.x0 <= shape.x0 and other.y0 <= shape.y0 and shape.x1 <= other.x1
                       and shape.y1 <= other.y1 and other.width * other.height >= 240000 for other in shapes)


def test_pad_meets_or_clears_the_metal_joined_to_its_port():
    print("a via stack on a port with metal1 strips rising from it every 700 nm")
    strips = tuple(Rect("metal1", x, 800, x + 230, 2400) for x in range(635, 5500, 700))
    first = Part("first", ringed("first", ports={"P": "metal1"}, extra=strips), {"P": "N"})
    second = Part("second", ringed("second", ports={"Q": "metal1"}), {"Q": "N"})
    cell = Composition("strips")
    cell.rows([[first, second]])
    cell.route("N")

    # A pad between two strips would stop 35 nm short of each.
    shift = cell.pin("first", "P").x0 - 500
    placed = [strip.moved(shift, shift) for strip in strips]
    pads = [rect for net, rect in cell.wires if rect.layer == "metal1"]
    assert len(pads) == 2
    for pad in pads:
        for strip in placed:
            distance = gap(pad.box, strip.box)
            assert distance <= 0 or distance >= SPACE["metal1"], (pad, strip)


# finished cells as parts

def notched() -> Layout:
    """Two ringed boxes of different heights side by side, whose outline has a notch at the top right."""
    cell = Composition("notched")
    cell.rows([[Part("tall", ringed("tall", height=5000)), Part("short", ringed("short", height=3000))]])
    layout = cell.finish()
    layout.port("VSS", cell.placed["tall"].port("VSS").moved(*(-value for value in cell.layout.bbox()[:2])))
    return layout


def test_enclosed_cell_has_a_ring_on_every_side():
    print("a notched cell in an outer ring")
    layout = notched()
    outer = enclosed(layout)
    width, height = outer.bbox()[2:]
    assert ring_sides(outer) == {"left", "right", "bottom", "top"}
    for box in ((0, 0, width, TAP_WIDTH), (0, height - TAP_WIDTH, width, height)):
        assert Rect("psubdiff", *box) in outer.rects
    assert outer.bbox()[:2] == (0, 0)
    straps = [rect for rect in outer.rects if rect.layer == "metal1" and rect not in layout.rects
              and rect.height < outer.bbox()[3] // 2 and rect.width < outer.bbox()[2] // 2]
    assert straps, "no metal1 strap from the cell's ground to the outer ring"


@pytest.mark.parametrize("short", [0, 5])
def test_enclosed_ring_stretches_to_the_least_size_and_no_less(short):
    layout = notched()
    natural = enclosed(layout).bbox()
    if short:
        with pytest.raises(LayoutError, match="needs an outer ring"):
            enclosed(layout, width=natural[2] - short)
        with pytest.raises(LayoutError, match="needs an outer ring"):
            enclosed(layout, height=natural[3] - short)
    else:
        assert enclosed(layout, width=natural[2], height=natural[3] + 1000).bbox() == (0, 0, natural[2],
                                                                                         natural[3] + 1000)


def test_enclosed_cell_needs_a_ground_on_metal1():
    layout = notched()
    layout.ports = []
    with pytest.raises(LayoutError, match="no VSS port on metal1"):
        enclosed(layout)


def test_parts_may_meet_at_one_ring_corner():
    print("four fillers round one corner")
    size = 5000
    cell = Composition("corner")
    step = size - TAP_WIDTH
    for name, x, y in (("a", 0, 0), ("b", step, 0), ("c", 0, step), ("d", step, step)):
        cell.place(Part(name, filler(name, size, size)), x, y)
    assert shared_side(cell.placed["d"].box, cell.placed["a"].box) is None
    assert shared_side(cell.placed["a"].box, cell.placed["d"].box) is None


@pytest.mark.parametrize("shift", [(5, 0), (0, 5), (-5, -5)])
def test_corner_off_the_ring_band_is_an_overlap(shift):
    size = 5000
    step = size - TAP_WIDTH
    corner = (step + shift[0], step + shift[1], step + shift[0] + size, step + shift[1] + size)
    assert shared_side(corner, (0, 0, size, size)) == "overlap"


def plate_cell(room: int) -> Layout:
    """A metal4 plate over a capm and its metal3 bottom plate, with room below them in a ring."""
    cell = Layout("plate")
    cell.add("psubdiff", 0, 0, 4000, 10)
    cell.add("metal3", 0, room, 4000, room + 4000)
    cell.add("mimcap", 140, room + 140, 3860, room + 3860)
    plate = cell.add("metal4", 340, room + 340, 3660, room + 3660)
    cell.port("TOP", plate)
    return cell


def test_dropped_port_clears_the_plate():
    print("a plate taken down to metal3")
    cell = dropped(plate_cell(3000), "TOP", plate_cell(3000).ports[0].rect, list(range(1000, 3000, 50)))
    port = cell.ports[0].rect
    assert port.layer == "metal3"
    assert gap(port.box, (140, 3140, 3860, 6860)) >= R.M3_TO_CAPM
    assert gap(port.box, (0, 3000, 4000, 7000)) >= R.M3_TO_BOTTOM_PLATE


@pytest.mark.parametrize("room, fits", [(R.M3_TO_BOTTOM_PLATE + PAD, True),
                                        (R.M3_TO_BOTTOM_PLATE + PAD - 5, False)])
def test_dropped_port_needs_room_below_the_plate(room, fits):
    cell = plate_cell(room)
    start = cell.ports[0].rect
    if fits:
        assert dropped(cell, "TOP", start, [2000]).ports[0].rect.y0 == 0
    else:
        with pytest.raises(LayoutError, match="port TOP has no place below its metal4"):
            dropped(cell, "TOP", start, [2000])


@pytest.mark.parametrize("distance, clear", [(R.M3_TO_CAPM, True), (R.M3_TO_CAPM - 5, False)])
def test_metal3_keeps_the_plate_spacing_from_a_capm(distance, clear):
    cell = Composition("plate")
    cell.layout.add("mimcap", 0, 0, 4000, 4000)
    shape = Rect("metal3", 4000 + distance, 0, 4400 + distance, 1000)
    assert cell.clear(shape, "N") is clear


@pytest.mark.parametrize("distance, clear", [(R.M3_TO_BOTTOM_PLATE, True), (R.M3_TO_BOTTOM_PLATE - 5, False)])
def test_metal3_keeps_the_plate_spacing_from_a_bottom_plate_and_its_tab(distance, clear):
    print("a vertical beside the tab that joins a bottom plate")
    cell = Composition("plate")
    cell.layout.add("metal3", 0, 10000, 4000, 14000)
    cell.layout.add("mimcap", 140, 10140, 3860, 13860)
    cell.layout.add("metal3", 1800, 0, 2200, 10000)
    shape = Rect("metal3", 2200 + distance, 0, 2600 + distance, 5000)
    assert cell.clear(shape, "N") is clear


@pytest.mark.parametrize("side, space", [(R.M3_WIDE + 5, R.M3_WIDE_SPACE), (R.M3_WIDE, R.M3_SPACE)])
def test_metal3_keeps_the_wide_spacing_from_wide_metal3(side, space):
    cell = Composition("wide")
    cell.layout.add("metal3", 0, 0, side, side)
    assert cell.clear(Rect("metal3", side + space, 0, side + space + 400, 1000), "N")
    assert not cell.clear(Rect("metal3", side + space - 5, 0, side + space + 395, 1000), "N")


@pytest.mark.parametrize("apart", [0, 2000])
def test_trunk_keeps_apart_from_the_nets_routed_before(apart):
    print(f"net B routed {apart} nm from net A")
    ports = {"P": "metal2", "Q": "metal2"}
    first = Part("first", ringed("first", ports=ports), {"P": "A", "Q": "B"})
    second = Part("second", ringed("second", ports=ports), {"P": "B", "Q": "A"})
    cell = Composition("crossed")
    cell.rows([[first, second]])
    cell.route("A")
    cell.route("B", apart)
    a = [rect for net, rect in cell.wires if net == "A" and rect.layer == "metal4"]
    b = [rect for net, rect in cell.wires if net == "B" and rect.layer == "metal4"]
    closest = min(gap(one.box, two.box) for one in a for two in b)
    print(f"  trunks {closest} nm apart")
    assert closest >= max(apart, SPACE["metal4"])
    if not apart:
        assert closest < 2000
