"""Device drawers"""

from __future__ import annotations

from dataclasses import dataclass, field
from numbers import Integral

from . import rules as R
from .geometry import Layout, LayoutError, Rect, nm, snap

# Bus widths are chosen so that a via1 and via2 stack lands on any bus.
BUS = 330
BUS_GAP = 250
SD_STRIP = 290              # diffusion between gates, contact centred in it
TAP_WIDTH = 340
RING_MARGIN = 500
GATE_PAD = 400             # keeps a one-finger gate bus above the metal1 area rule


@dataclass
class Drawn:
    """A drawing and the shapes that its terminals are reached on."""
    layout: Layout
    terminals: dict = field(default_factory=dict)

    def moved(self, dx: int, dy: int) -> "Drawn":
        return Drawn(self.layout.moved(dx, dy),
                     {name: rect.moved(dx, dy) for name, rect in self.terminals.items()})


def check_fingers(fingers) -> int:
    if isinstance(fingers, bool) or not isinstance(fingers, Integral) or fingers < 1:
        raise LayoutError(f"fingers must be a positive integer, got {fingers!r}")
    return int(fingers)


def check_mos(device: str, w: float, l: float) -> R.DeviceLimits:
    if device not in R.DEVICES:
        known = ", ".join(sorted(R.DEVICES))
        raise LayoutError(f"unknown device {device!r}; the library draws {known}")
    limits = R.DEVICES[device]
    for name, value, low, high in (("W", w, limits.w_min, limits.w_max),
                                   ("L", l, limits.l_min, limits.l_max)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"{device} {name} must be a number in um, got {value!r}")
        if value < low - 1e-9:
            raise LayoutError(f"{device} {name} = {value} um is below the kit's minimum of {low} um")
        if value > high + 1e-9:
            raise LayoutError(f"{device} {name} = {value} um is above the kit's maximum of {high} um")
        if abs(nm(value) - value * 1000.0) > 1e-6:
            raise LayoutError(f"{device} {name} = {value} um is off the 5 nm grid")
    return limits


def via_stack(layout: Layout, cx: int, cy: int, bottom: str, top: str) -> Rect:
    """Stack vias centred on (cx, cy) from metal1 up to metal3 or metal4, returning the top pad."""
    order = ["metal1", "metal2", "metal3", "metal4"]
    if bottom not in order or top not in order or order.index(top) <= order.index(bottom):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    cuts = {"metal1": ("via1", 260), "metal2": ("via2", 280), "metal3": ("via3", 320)}
    pad = None
    for lower in order[order.index(bottom):order.index(top)]:
        cut, size = cuts[lower]
        half = size // 2
        layout.add(cut, cx - half, cy - half, cx + half, cy + half)
        upper = order[order.index(lower) + 1]
        pad = layout.add(upper, cx - 200, cy - 200, cx + 200, cy + 200)
    return pad


def mosfet(device: str, w: float, l: float, fingers: int = 1, name: str = "mos") -> Drawn:
    """Draw a multi-finger transistor with drain, source and gate buses on metal1.

    Strips alternate source and drain from the left, so an even finger count has
    sources at both ends. The body is not drawn: the cell's tap ring ties it.
    """
    limits = check_mos(device, w, l)
    fingers = check_fingers(fingers)
    if device != "nfet_01v8":
        raise LayoutError(f"{device} needs an n-well and its tap ring, which this drawer does not draw yet")
    width, length = nm(w), nm(l)
    if width < 2 * R.DIFF_ENCLOSE_LICON_END + R.LICON:
        raise LayoutError(f"{device} W = {w} um leaves no room for a diffusion contact")

    layout = Layout(name)
    pitch = SD_STRIP + length
    diff_x1 = fingers * pitch + SD_STRIP
    layout.add("ndiff", 0, 0, diff_x1, width)

    # source and drain strips
    drains, sources = [], []
    contact_y0, contact_y1 = R.DIFF_ENCLOSE_LICON_END, width - R.DIFF_ENCLOSE_LICON_END
    for strip in range(fingers + 1):
        x0 = strip * pitch + (SD_STRIP - R.LICON) // 2
        x0 = snap(x0)
        x1 = x0 + R.LICON
        layout.add("ndc", x0, contact_y0, x1, contact_y1)
        layout.add("locali", x0, contact_y0 - R.LI_ENCLOSE_LICON_END, x1, contact_y1 + R.LI_ENCLOSE_LICON_END)
        layout.add("mcon", x0, contact_y0, x1, contact_y1)
        metal = (x0 - R.M1_ENCLOSE_MCON, x1 + R.M1_ENCLOSE_MCON)
        (drains if strip % 2 else sources).append(metal)

    # drain bus above, source bus below
    def bus(strips, y0, y1, upward):
        left = min(x for x, _ in strips)
        right = max(x for _, x in strips)
        if right - left < BUS:
            centre = (left + right) // 2
            left, right = snap(centre - BUS // 2), snap(centre - BUS // 2) + BUS
        for x0, x1 in strips:
            if upward:
                layout.add("metal1", x0, 0, x1, y1)
            else:
                layout.add("metal1", x0, y0, x1, width)
        return layout.add("metal1", left, y0, right, y1)

    drain_bus = bus(drains, width + BUS_GAP, width + BUS_GAP + BUS, True)
    source_bus = bus(sources, -BUS_GAP - BUS, -BUS_GAP, False)

    # gates and their poly bar
    bar_y1 = source_bus.y0 - BUS_GAP
    bar_y0 = bar_y1 - (R.LICON + 2 * 90)
    gate_x0 = SD_STRIP
    gate_x1 = (fingers - 1) * pitch + SD_STRIP + length
    for finger in range(fingers):
        x0 = finger * pitch + SD_STRIP
        layout.add("poly", x0, bar_y1, x0 + length, width + R.POLY_ENDCAP)
    need = R.LICON + 2 * R.POLY_ENCLOSE_LICON_END
    bar_x0, bar_x1 = gate_x0, gate_x1
    if bar_x1 - bar_x0 < need:
        centre = (bar_x0 + bar_x1) // 2
        bar_x0 = snap(centre - need // 2)
        bar_x1 = bar_x0 + need
    layout.add("poly", bar_x0, bar_y0, bar_x1, bar_y1)
    pc = (bar_x0 + R.POLY_ENCLOSE_LICON_END, bar_y0 + 90, bar_x1 - R.POLY_ENCLOSE_LICON_END, bar_y1 - 90)
    layout.add("pc", *pc)
    layout.add("locali", pc[0] - R.LI_ENCLOSE_LICON_END, pc[1], pc[2] + R.LI_ENCLOSE_LICON_END, pc[3])
    layout.add("mcon", *pc)
    gate_x0, gate_x1 = pc[0] - R.M1_ENCLOSE_MCON_END, pc[2] + R.M1_ENCLOSE_MCON_END
    if gate_x1 - gate_x0 < GATE_PAD:
        centre = (gate_x0 + gate_x1) // 2
        gate_x0 = snap(centre - GATE_PAD // 2)
        gate_x1 = gate_x0 + GATE_PAD
    gate_bus = layout.add("metal1", gate_x0, pc[1] - R.M1_ENCLOSE_MCON, gate_x1, pc[3] + R.M1_ENCLOSE_MCON)

    return Drawn(layout, {"D": drain_bus, "S": source_bus, "G": gate_bus})


def check_mim_side(label: str, value) -> int:
    """Refuse a plate side that the kit cannot draw, naming it by label, and return it in nm."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{label} must be a number in um, got {value!r}")
    if value < R.CAPM_WIDTH / 1000.0 - 1e-9:
        raise LayoutError(f"{label} = {value} um is below the kit's smallest plate "
                          f"of {R.CAPM_WIDTH / 1000.0} um (capm.1)")
    if value > R.MIM_MAX_UM + 1e-9:
        raise LayoutError(f"{label} = {value} um is above {R.MIM_MAX_UM} um")
    if abs(nm(value) - value * 1000.0) > 1e-6:
        raise LayoutError(f"{label} = {value} um is off the 5 nm grid")
    return nm(value)


def mim_cap(w: float, l: float, name: str = "mim") -> Drawn:
    """Draw one cap_mim_m3_1 plate: bottom plate on metal3, top plate reached on metal4."""
    width, length = check_mim_side("cap_mim_m3_1 W", w), check_mim_side("cap_mim_m3_1 L", l)
    layout = Layout(name)
    plate = layout.add("mimcap", 0, 0, width, length)
    bottom = layout.add("metal3", -R.M3_ENCLOSE_CAPM, -R.M3_ENCLOSE_CAPM,
                        width + R.M3_ENCLOSE_CAPM, length + R.M3_ENCLOSE_CAPM)
    inset = 200
    contact = layout.add("mimcc", inset, inset, width - inset, length - inset)
    top = layout.add("metal4", contact.x0 - 100, contact.y0 - 100, contact.x1 + 100, contact.y1 + 100)
    return Drawn(layout, {"TOP": top, "BOTTOM": bottom, "PLATE": plate})


def frame(layout: Layout, layer: str, x0: int, y0: int, x1: int, y1: int, width: int) -> list:
    """Draw a closed frame of the given width outside the box (x0, y0, x1, y1)."""
    return [
        layout.add(layer, x0 - width, y0 - width, x1 + width, y0),
        layout.add(layer, x0 - width, y1, x1 + width, y1 + width),
        layout.add(layer, x0 - width, y0, x0, y1),
        layout.add(layer, x1, y0, x1 + width, y1),
    ]


def ptap_ring(x0: int, y0: int, x1: int, y1: int, name: str = "ptap_ring") -> Drawn:
    """Draw a closed p-tap ring whose inner edge is the box (x0, y0, x1, y1), strapped on metal1."""
    if x1 - x0 < 2 * R.LICON or y1 - y0 < 2 * R.LICON:
        raise LayoutError(f"ring inner box {(x0, y0, x1, y1)} is too small")

    # The side contacts stop this far short of each corner, so a lower box leaves them no length.
    corner_gap = 200
    if y1 - y0 <= 2 * corner_gap:
        raise LayoutError(f"ring inner box is {(y1 - y0) / 1000:g} um high, which leaves no room for the side "
                          f"contacts: it must be over {2 * corner_gap / 1000:g} um high")
    layout = Layout(name)
    taps = frame(layout, "psubdiff", x0, y0, x1, y1, TAP_WIDTH)

    # contacts, kept off the corners
    inset = (TAP_WIDTH - R.LICON) // 2
    for index, side in enumerate(taps):
        if index < 2:
            end = 40 + R.LI_ENCLOSE_LICON_END + 10
            cut = (side.x0 + end, side.y0 + inset, side.x1 - end, side.y1 - inset)
        else:
            cut = (side.x0 + inset, side.y0 + corner_gap, side.x1 - inset, side.y1 - corner_gap)
        layout.add("psc", *cut)
        layout.add("mcon", *cut)

    # straps
    frame(layout, "locali", x0 - 40, y0 - 40, x1 + 40, y1 + 40, TAP_WIDTH - 80)
    metal = frame(layout, "metal1", x0 - 25, y0 - 25, x1 + 25, y1 + 25, TAP_WIDTH - 50)
    return Drawn(layout, {"VSS": metal[0], "bottom": metal[0], "top": metal[1],
                          "left": metal[2], "right": metal[3]})


def ring_around(content: Layout, margin: int = RING_MARGIN) -> Drawn:
    """Draw a p-tap ring that clears everything in content by margin."""
    bx0, by0, bx1, by1 = content.bbox()
    return ptap_ring(snap(bx0 - margin), snap(by0 - margin), snap(bx1 + margin), snap(by1 + margin))
