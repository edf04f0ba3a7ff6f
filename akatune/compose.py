"""Composition of ringed parts"""

from __future__ import annotations

from dataclasses import dataclass, field

from . import rules as R
from .devices import TAP_WIDTH, ptap_ring
from .geometry import Layout, LayoutError, Port, Rect, snap

CONTACT_CLEARANCE = 200     # from a shared ring side to the later part's first tap contact
STRAP_SPAN = 1000           # length along a ground port of the strap to an outer ring
OUTER_MARGIN = 300          # from a finished cell to the outer ring drawn round it, past the tap spacing
RING_CONTACTS = ("psc", "mcon")
METALS = ("metal1", "metal2", "metal3", "metal4")

# Routing shapes, in nm: every via stack ends in a square pad, and each
# vertical and trunk is as wide as the pad, so that a via3 lands anywhere.
PAD = 400
CUTS = {"metal1": ("via1", 260), "metal2": ("via2", 280), "metal3": ("via3", 320)}
SPACE = {"metal1": R.M1_SPACE, "metal2": R.M2_SPACE, "metal3": R.M3_SPACE, "metal4": R.M4_SPACE}
# shapes that carry each metal, contacts included
CARRIERS = {"metal1": ("metal1", "mcon", "via1"), "metal2": ("metal2", "via1", "via2"),
            "metal3": ("metal3", "via2", "via3", "mimcc"), "metal4": ("metal4", "via3", "mimcc", "mimcap")}
RUN = 650                   # least length of a vertical or trunk, for the metal3 and metal4 area rules
TAP_STEP = 50               # between the tap points tried along a port
TRUNK_STEP = 50             # between the trunk heights tried
TRUNK_REACH = 20000         # how far past its pins a trunk may be moved
BUCKET = 2000               # side of the grid that finds the shapes near a new one


@dataclass
class Part:
    """A finished cell at the origin, closed in its own p-tap ring, and the net of each port used.

    labels gives the composition's name for inner nets that the cell labels;
    the cell's other labels are dropped.
    """
    name: str
    layout: Layout
    nets: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)


@dataclass
class Placed:
    part: Part
    x: int
    y: int

    @property
    def box(self) -> tuple:
        x0, y0, x1, y1 = self.part.layout.bbox()
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    def port(self, name: str) -> Rect:
        for port in self.part.layout.ports:
            if port.name == name:
                return port.rect.moved(self.x, self.y)
        known = ", ".join(port.name for port in self.part.layout.ports)
        raise LayoutError(f"part {self.part.name} has no port {name}; it has {known}")


def ring_sides(layout: Layout) -> set:
    """The sides of a cell's box along which its p-tap ring runs."""
    x0, y0, x1, y1 = layout.bbox()
    found = set()
    for rect in layout.rects:
        if rect.layer != "psubdiff":
            continue
        if rect.width == TAP_WIDTH and rect.height >= (y1 - y0) // 2:
            found |= {side for side, edge in (("left", x0), ("right", x1)) if edge in (rect.x0, rect.x1)}
        if rect.height == TAP_WIDTH and rect.width >= (x1 - x0) // 2:
            found |= {side for side, edge in (("bottom", y0), ("top", y1)) if edge in (rect.y0, rect.y1)}
    return found


def shared_side(new: tuple, old: tuple) -> str | None:
    """The side of the new box that lies on a ring side of the old one.

    Boxes that are apart or meet only at one ring corner give None, and boxes
    that overlap by anything but one ring side or corner give "overlap".
    """
    width = min(new[2], old[2]) - max(new[0], old[0])
    height = min(new[3], old[3]) - max(new[1], old[1])
    if width <= 0 or height <= 0:
        return None
    if (width == TAP_WIDTH and height == TAP_WIDTH
            and (new[0] == old[2] - TAP_WIDTH or new[2] == old[0] + TAP_WIDTH)
            and (new[1] == old[3] - TAP_WIDTH or new[3] == old[1] + TAP_WIDTH)):
        return None
    if width == TAP_WIDTH and height > TAP_WIDTH:
        if new[0] == old[2] - TAP_WIDTH:
            return "left"
        if new[2] == old[0] + TAP_WIDTH:
            return "right"
    if height == TAP_WIDTH and width > TAP_WIDTH:
        if new[1] == old[3] - TAP_WIDTH:
            return "bottom"
        if new[3] == old[1] + TAP_WIDTH:
            return "top"
    return "overlap"


def trimmed(rect: Rect, sides: set, box: tuple) -> Rect | None:
    """Cut a ring contact back from the shared sides, or drop it where too little is left."""
    clear = TAP_WIDTH + CONTACT_CLEARANCE
    x0, y0, x1, y1 = rect.box
    if "left" in sides:
        x0 = max(x0, box[0] + clear)
    if "right" in sides:
        x1 = min(x1, box[2] - clear)
    if "bottom" in sides:
        y0 = max(y0, box[1] + clear)
    if "top" in sides:
        y1 = min(y1, box[3] - clear)
    if x1 - x0 < R.LICON or y1 - y0 < R.LICON:
        return None
    return Rect(rect.layer, x0, y0, x1, y1)


def gap(first: tuple, second: tuple) -> int:
    """The distance between two boxes, negative when they overlap.

    Corners count by the larger of the two offsets, which is never more than
    the true distance, so that a rule held here holds in every deck.
    """
    dx = max(first[0] - second[2], second[0] - first[2])
    dy = max(first[1] - second[3], second[1] - first[3])
    return max(dx, dy)


class Composition:
    """Parts placed so that their p-tap rings abut, and nets routed between their ports on metal.

    Each net rises from every port on a via stack to metal3, runs on a metal3
    vertical to a metal4 trunk of its own, and joins its other ports there.
    """

    def __init__(self, name: str):
        self.name = name
        self.placed: dict = {}
        self.layout = Layout(name)
        self.wires: list = []          # (net, rect) drawn by the router
        self.grid: dict = {}           # bucket: shapes drawn over it
        self.indexed = 0               # shapes of the layout already in the grid
        self.bottoms: set = set()      # metal3 of the MIMs' bottom plates
        self.plates_seen = -1          # shapes of the layout when the plates were last found

    # placement

    def place(self, part: Part, x: int, y: int) -> Placed:
        if part.name in self.placed:
            raise LayoutError(f"{self.name}: part {part.name} is placed twice")
        for port, net in part.nets.items():
            rect = Placed(part, 0, 0).port(port)
            if rect.layer not in METALS:
                raise LayoutError(f"{self.name}: port {port} of part {part.name} is on {rect.layer}, "
                                  f"not on metal, so net {net} cannot reach it")
        missing = {"left", "right", "bottom", "top"} - ring_sides(part.layout)
        if missing:
            raise LayoutError(f"{self.name}: part {part.name} has no p-tap ring along its "
                              f"{', '.join(sorted(missing))} side, so it cannot abut")
        here = Placed(part, snap(x), snap(y))
        sides = set()
        for other in self.placed.values():
            side = shared_side(here.box, other.box)
            if side == "overlap":
                raise LayoutError(f"{self.name}: part {part.name} at {here.box} overlaps part "
                                  f"{other.part.name} at {other.box} by more than one ring side")
            if side:
                sides.add(side)
        if self.placed and not sides:
            raise LayoutError(f"{self.name}: part {part.name} at {here.box} does not abut any placed part; "
                              f"its p-tap ring must lie on one side of another part's")

        # Cut the later part's ring contacts back from every shared side,
        # because two contact strips laid partly over each other break the
        # contact spacing.
        for rect in part.layout.rects:
            rect = rect.moved(here.x, here.y)
            if rect.layer in RING_CONTACTS and sides and on_ring(rect, here.box):
                rect = trimmed(rect, sides, here.box)
                if rect is None:
                    continue
            self.layout.add_rect(rect)
        for label, rect in part.layout.labels:
            if label in part.labels:
                name = part.labels[label]
                known = (any(net == name for net, _ in self.layout.labels)
                         or any(port.name == name for port in self.layout.ports))
                self.layout.label(name, rect.moved(here.x, here.y), again=known)
        self.placed[part.name] = here
        return here

    def rows(self, rows: list) -> None:
        """Place rows of parts from the bottom up, each row left to right from x = 0.

        The first row is aligned on its top edge and every later row on its
        bottom edge, so that each row meets the one below along one line.
        """
        top = None
        for row in rows:
            heights = [part.layout.bbox()[3] for part in row]
            x = 0
            for part, height in zip(row, heights):
                y = max(heights) - height if top is None else top - TAP_WIDTH
                self.place(part, x, y)
                x += part.layout.bbox()[2] - TAP_WIDTH
            bottom = 0 if top is None else top - TAP_WIDTH
            top = bottom + max(heights)

    # ports and labels

    def pin(self, part: str, port: str) -> Rect:
        if part not in self.placed:
            raise LayoutError(f"{self.name}: no part {part} is placed")
        return self.placed[part].port(port)

    def port(self, net: str, part: str, port: str, use: str = "signal", direction: str = "inout") -> None:
        self.layout.port(net, self.pin(part, port), use, direction)

    def label(self, net: str, part: str, port: str, again: bool = False) -> None:
        self.layout.label(net, self.pin(part, port), again)

    def pins(self, net: str) -> list:
        return [(name, port, here.port(port)) for name, here in self.placed.items()
                for port, value in here.part.nets.items() if value == net]

    # routing

    def route(self, net: str, apart: int = 0) -> None:
        """Join every port on a net: a via stack to metal3 at each, metal3 verticals and one metal4 trunk.

        apart keeps the trunk that far from the metal4 of every net routed
        before, to hold down its coupling to them.
        """
        pins = self.pins(net)
        if len(pins) < 2:
            raise LayoutError(f"{self.name}: net {net} has {len(pins)} port, nothing to route")
        centre = sum((rect.x0 + rect.x1) // 2 for _, _, rect in pins) // len(pins)
        taps = []
        for part, port, rect in pins:
            found = self.taps(rect, centre)
            if not found:
                raise LayoutError(f"{self.name}: net {net} cannot be routed: port {port} of part {part} "
                                  f"has no free place for a via stack to metal3")
            taps.append((part, port, rect, found))

        # trunk heights nearest the pins first
        levels = [y for _, _, _, found in taps for _, y in found[:1]]
        low, high = min(levels) - TRUNK_REACH, max(levels) + TRUNK_REACH
        heights = sorted(range(snap(low), snap(high) + 1, TRUNK_STEP),
                         key=lambda y: (sum(abs(y - level) for level in levels), y))
        for height in heights:
            chosen = self.verticals(net, taps, height)
            if chosen is None:
                continue
            xs = [x for x, _ in chosen]
            left, right = stretched(min(xs) - PAD // 2, max(xs) + PAD // 2)
            trunk = Rect("metal4", left, height - PAD // 2, right, height + PAD // 2)
            if not self.clear(trunk, net):
                continue
            if any(value != net and rect.layer == "metal4" and gap(trunk.box, rect.box) < apart
                   for value, rect in self.wires):
                continue
            self.draw(net, taps, chosen, trunk)
            return
        raise LayoutError(f"{self.name}: net {net} cannot be routed: no metal4 trunk within "
                          f"{TRUNK_REACH / 1000:g} um of its ports clears the other nets")

    def taps(self, rect: Rect, centre: int) -> list:
        """Places along a port where its via stack clears everything drawn, nearest the net's centre first."""
        along_x = rect.width >= rect.height
        # Keep PAD / 2 from the port's ends, which leaves the cut the metal's end enclosure.
        if along_x:
            y = snap((rect.y0 + rect.y1) // 2)
            points = [(x, y) for x in range(rect.x0 + PAD // 2, rect.x1 - PAD // 2 + 1, TAP_STEP)]
        else:
            x = snap((rect.x0 + rect.x1) // 2)
            points = [(x, y) for y in range(rect.y0 + PAD // 2, rect.y1 - PAD // 2 + 1, TAP_STEP)]
        points.sort(key=lambda point: (abs(point[0] - centre), point))
        return [point for point in points if self.stack_clear(rect, *point)]

    def stack(self, layer: str, x: int, y: int) -> list:
        """The shapes of a via stack from a port's layer to metal3, centred on (x, y), from a pad on the port."""
        shapes = [Rect(layer, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)]
        order = METALS[METALS.index(layer):METALS.index("metal3")]
        for lower in order:
            cut, size = CUTS[lower]
            shapes.append(Rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2))
            upper = METALS[METALS.index(lower) + 1]
            shapes.append(Rect(upper, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
        return shapes

    def stack_clear(self, port: Rect, x: int, y: int) -> bool:
        if port.layer not in ("metal1", "metal2", "metal3"):
            return False
        for shape in self.stack(port.layer, x, y):
            if shape.layer in SPACE and not self.clear(shape, None, port):
                return False
        return True

    def clear(self, shape: Rect, net: str | None, port: Rect | None = None) -> bool:
        """Whether a new metal shape keeps the rules' spacing from everything it must not touch.

        The router's own wires of the same net may overlap it, and so may
        anything joined to the port that it stands on, on the port's metal,
        which must otherwise keep the spacing too.
        """
        space = SPACE[shape.layer]
        own = [rect for value, rect in self.wires if value == net and net is not None]
        plated = shape.layer == "metal3"
        for rect in self.near(shape, R.M3_TO_CAPM if plated else space):
            if rect.layer not in CARRIERS[shape.layer] and not (plated and rect.layer == "mimcap"):
                continue
            distance = gap(shape.box, rect.box)
            need = self.spacing(rect) if plated else space
            if distance >= need:
                continue

            # Metal joined to the port merges with a shape that it meets,
            # but one that stops short of it by less than the spacing leaves a notch.
            if port is not None and shape.layer == port.layer and gap(rect.box, port.box) <= 0:
                if rect.layer == shape.layer and 0 < distance < space:
                    return False
                continue
            if rect in own and distance <= 0:
                continue
            return False
        return True

    def spacing(self, rect: Rect) -> int:
        """The least spacing of new metal3 from a drawn shape, which is wider near a MIM."""
        if rect.layer == "mimcap":
            return R.M3_TO_CAPM
        if rect.layer != "metal3":
            return R.M3_SPACE
        if self.plates_seen != len(self.layout.rects):
            metal3 = [shape for shape in self.layout.rects if shape.layer == "metal3"]
            capm = [shape for shape in self.layout.rects if shape.layer == "mimcap"]
            seeds = [shape for shape in metal3 if any(gap(shape.box, plate.box) < 0 for plate in capm)]
            self.bottoms = set(joined(seeds, metal3)) if seeds else set()
            self.plates_seen = len(self.layout.rects)
        if rect in self.bottoms:
            return R.M3_TO_BOTTOM_PLATE
        return R.M3_WIDE_SPACE if min(rect.width, rect.height) > R.M3_WIDE else R.M3_SPACE

    def near(self, shape: Rect, reach: int) -> list:
        """The drawn shapes whose boxes come within reach of the shape, from a grid of buckets."""
        for rect in self.layout.rects[self.indexed:]:
            for key in buckets(rect.box, 0):
                self.grid.setdefault(key, []).append(rect)
        self.indexed = len(self.layout.rects)
        found = {}
        for key in buckets(shape.box, reach):
            for rect in self.grid.get(key, ()):
                found[id(rect)] = rect
        return list(found.values())

    def verticals(self, net: str, taps: list, height: int) -> list | None:
        """Pick for each port the first tap whose stack and metal3 vertical to the trunk clear the rest."""
        chosen, shapes = [], []
        for _, _, rect, found in taps:
            for x, y in found:
                vertical = column((x, y), height)
                new = [shape for shape in self.stack(rect.layer, x, y) if shape.layer in SPACE] + [vertical]
                if self.clear(vertical, net, rect) and all(apart(shape, other) for shape in new for other in shapes):
                    chosen.append((x, y))
                    shapes.extend(new)
                    break
            else:
                return None
        return chosen

    def draw(self, net: str, taps: list, chosen: list, trunk: Rect) -> None:
        for (_, _, rect, _), (x, y) in zip(taps, chosen):
            for shape in self.stack(rect.layer, x, y):
                self.wire(net, shape)
            self.wire(net, column((x, y), trunk.y0 + PAD // 2))
            cut, size = CUTS["metal3"]
            self.wire(net, Rect(cut, x - size // 2, trunk.y0 + PAD // 2 - size // 2,
                                x + size // 2, trunk.y0 + PAD // 2 + size // 2))
        self.wire(net, trunk)

    def wire(self, net: str, rect: Rect) -> None:
        self.layout.add_rect(rect)
        self.wires.append((net, rect))

    def finish(self) -> Layout:
        """The composed cell, moved so that its lower-left corner is the origin."""
        x0, y0, _, _ = self.layout.bbox()
        return self.layout.moved(-x0, -y0)


def buckets(box: tuple, reach: int) -> list:
    """The grid buckets that a box grown by reach overlaps."""
    x0, y0, x1, y1 = box
    return [(bx, by) for bx in range((x0 - reach) // BUCKET, (x1 + reach) // BUCKET + 1)
            for by in range((y0 - reach) // BUCKET, (y1 + reach) // BUCKET + 1)]


def column(point: tuple, height: int) -> Rect:
    """The metal3 vertical from a via stack at point to a trunk at height."""
    x, y = point
    low, high = stretched(min(y, height) - PAD // 2, max(y, height) + PAD // 2)
    return Rect("metal3", x - PAD // 2, low, x + PAD // 2, high)


def stretched(low: int, high: int) -> tuple:
    """Lengthen a run about its middle to RUN at least."""
    short = RUN - (high - low)
    if short <= 0:
        return low, high
    grow = snap(short / 2 + 2)
    return low - grow, high + grow


def apart(first: Rect, second: Rect) -> bool:
    """Two shapes of one net: on different layers, merged, or the rules' spacing apart."""
    if first.layer != second.layer:
        return True
    distance = gap(first.box, second.box)
    return distance <= 0 or distance >= SPACE[first.layer]


def on_ring(rect: Rect, box: tuple) -> bool:
    """Whether a shape lies in the band of a part's p-tap ring along its box."""
    return (rect.x0 < box[0] + TAP_WIDTH or rect.x1 > box[2] - TAP_WIDTH
            or rect.y0 < box[1] + TAP_WIDTH or rect.y1 > box[3] - TAP_WIDTH)


# finished cells as parts

def enclosed(layout: Layout, name: str | None = None, width: int | None = None, height: int | None = None,
             margin: int = OUTER_MARGIN, below: int = 0) -> Layout:
    """A finished cell in an outer p-tap ring of its own, so that it can abut as a part.

    A composed cell's own rings leave notches along its box, so the outer ring
    closes its outline. The ring is stretched to the width and height given,
    the room left at the right and top, and the cell's ground is strapped to
    it on metal1. below leaves that much more room under the cell.
    """
    x0, y0, x1, y1 = layout.bbox()
    inner = [x0 - margin, y0 - margin - below, x1 + margin, y1 + margin]
    for index, (size, axis) in enumerate(((width, "width"), (height, "height"))):
        if size is None:
            continue
        least = inner[index + 2] - inner[index] + 2 * TAP_WIDTH
        if snap(size) < least:
            raise LayoutError(f"{layout.name} needs an outer ring {least / 1000:g} um in {axis}, "
                              f"more than the {size / 1000:g} um given")
        inner[index + 2] = inner[index] + snap(size) - 2 * TAP_WIDTH
    cell = Layout(name or layout.name, list(layout.rects), list(layout.ports), list(layout.labels))
    ring = ptap_ring(*inner)
    cell.place(ring.layout, 0, 0)
    ground = next((port.rect for port in layout.ports if port.name == "VSS"), None)
    if ground is None or ground.layer != "metal1":
        raise LayoutError(f"{layout.name} has no VSS port on metal1 to strap to its outer ring")
    cell.add_rect(strap_out(ground, (x0, y0, x1, y1), inner))
    return cell.moved(-inner[0] + TAP_WIDTH, -inner[1] + TAP_WIDTH)


def strap_out(ground: Rect, box: tuple, inner: list) -> Rect:
    """A metal1 strap from a ground port to the outer ring across the nearest side of the cell's box."""
    reach = PAD
    overlap = 50
    ring = 25 + overlap         # the ring's metal1 starts 25 nm past its inner edge
    sides = {"left": ground.x0 - box[0], "bottom": ground.y0 - box[1],
             "right": box[2] - ground.x1, "top": box[3] - ground.y1}
    side = min(sides, key=lambda name: (sides[name], name))
    if side in ("left", "right"):
        span = min(STRAP_SPAN, ground.height)
        ground = Rect("metal1", ground.x0, ground.y0, ground.x1, ground.y0 + span)
    if side == "left":
        return Rect("metal1", inner[0] - ring, ground.y0, ground.x0 + min(reach, ground.width), ground.y1)
    if side == "right":
        return Rect("metal1", ground.x1 - min(reach, ground.width), ground.y0, inner[2] + ring, ground.y1)
    span = min(STRAP_SPAN, ground.width)
    if side == "bottom":
        return Rect("metal1", ground.x0, inner[1] - ring, ground.x0 + span, ground.y0 + min(reach, ground.height))
    return Rect("metal1", ground.x0, ground.y1 - min(reach, ground.height), ground.x0 + span, inner[3] + ring)


def filler(name: str, width: int, height: int) -> Layout:
    """An empty p-tap ring of the given outer size, which closes a gap between parts."""
    cell = Layout(name)
    ring = ptap_ring(TAP_WIDTH, TAP_WIDTH, snap(width) - TAP_WIDTH, snap(height) - TAP_WIDTH)
    cell.place(ring.layout, 0, 0)
    cell.port("VSS", ring.terminals["VSS"], use="ground")
    return cell


def dropped(layout: Layout, name: str, start: Rect, xs: list) -> Layout:
    """Take a metal4 port down to a metal3 pad below start, and make the pad the port.

    The router joins ports from metal3 upward and keeps its trunks off every
    metal4 shape, so a MIM's top plate, which the plate's capm and contact
    lie under, reaches the router through a short metal4 strap and a via3 clear
    of the plates. The strap leaves start at the first x of xs where the pad
    and the column below it to the cell's lower edge clear everything on
    metal3, and the MIM plates by their own wider spacings.
    """
    cut, size = CUTS["metal3"]
    metal3 = [rect for rect in layout.rects if rect.layer in CARRIERS["metal3"]]
    plates = [rect for rect in layout.rects if rect.layer == "mimcap"]
    bottoms = joined([rect for rect in metal3 if rect.layer == "metal3"
                      and any(gap(rect.box, plate.box) < 0 for plate in plates)], metal3)
    rules = ([(rect, R.M3_TO_CAPM) for rect in plates] + [(rect, R.M3_TO_BOTTOM_PLATE) for rect in bottoms]
             + [(rect, R.M3_WIDE_SPACE if min(rect.width, rect.height) > R.M3_WIDE else R.M3_SPACE)
                for rect in metal3 if rect not in bottoms])
    above = [rect for rect in layout.rects if rect.layer in CARRIERS["metal4"] and gap(rect.box, start.box) > 0]
    floor = layout.bbox()[1] + PAD // 2
    for x in xs:
        for y in list(range(snap(start.y0 - PAD // 2), floor, -TAP_STEP)) + [floor]:
            pad = Rect("metal3", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            strap = Rect("metal4", x - PAD // 2, y - PAD // 2, x + PAD // 2, start.y0 + PAD // 2)
            if any(gap(strap.box, rect.box) < R.M4_SPACE for rect in above):
                break

            # the pad and a metal3 column on down to the cell's edge, so that a vertical can leave it
            below = Rect("metal3", pad.x0, floor - PAD // 2, pad.x1, pad.y1)
            if all(gap(below.box, rect.box) >= space for rect, space in rules):
                cell = Layout(layout.name, list(layout.rects), [], list(layout.labels))
                for shape in (strap, Rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2), pad):
                    cell.add_rect(shape)
                cell.ports = [Port(name, pad, port.use, port.direction) if port.name == name else port
                              for port in layout.ports]
                return cell
    raise LayoutError(f"{layout.name}: port {name} has no place below its metal4 to drop to metal3")


def joined(seeds: list, rects: list) -> list:
    """The shapes of rects that touch a seed, directly or through one another, with the seeds."""
    found, frontier = list(seeds), list(seeds)
    rest = [rect for rect in rects if rect not in seeds]
    while frontier:
        here = frontier.pop()
        touching = [rect for rect in rest if rect.layer == here.layer and gap(rect.box, here.box) <= 0]
        rest = [rect for rect in rest if rect not in touching]
        found.extend(touching)
        frontier.extend(touching)
    return found
