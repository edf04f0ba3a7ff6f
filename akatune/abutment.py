"""Abutted cells"""

from __future__ import annotations

from . import rules as R
from .devices import TAP_WIDTH
from .geometry import Layout, LayoutError, Port, Rect
from .schematic import Device, Port as SchematicPort, Schematic

SHARED = ("VSS",)
CONTACT_CLEARANCE = 200     # from the shared ring side to the right cell's first contact


def ring_edge(layout: Layout, side: str) -> None:
    """Refuse a cell whose p-tap ring does not run along the given side of its box."""
    x0, y0, x1, y1 = layout.bbox()
    edge = x0 if side == "left" else x1
    for rect in layout.rects:
        if rect.layer != "psubdiff" or rect.y1 - rect.y0 < (y1 - y0) // 2:
            continue
        if rect.width == TAP_WIDTH and (rect.x0 == edge or rect.x1 == edge):
            return
    raise LayoutError(f"{layout.name} has no p-tap ring along its {side} side to abut")


def renamed(schematic: Schematic, prefix: str) -> tuple:
    """Prefix every instance and every net but the shared ones."""
    def net(name):
        return name if name in SHARED else f"{prefix}_{name}"

    devices = tuple(Device(f"{prefix}_{device.name}", device.symbol, device.params,
                           tuple((pin, net(value)) for pin, value in device.pins))
                    for device in schematic.devices)
    ports = tuple(SchematicPort(net(port.name), port.direction, port.ring_only) for port in schematic.ports
                  if prefix == "L" or port.name not in SHARED)
    return ports, devices


def abut(name: str, left: Layout, left_schematic: Schematic,
         right: Layout, right_schematic: Schematic) -> tuple:
    """Place two finished cells side by side, the right cell's ring laid over the left cell's.

    Both cells must start at the origin with their p-tap ring along the facing
    sides. VSS is shared, and every other port and net takes an L_ or R_ prefix.
    """
    for layout in (left, right):
        if layout.bbox()[:2] != (0, 0):
            raise LayoutError(f"{layout.name} does not start at the origin")
    ring_edge(left, "right")
    ring_edge(right, "left")

    # Keep the left cell's ring contacts in the shared side and cut the right
    # cell's back from it, because two contact strips laid partly over each
    # other break the contact spacing.
    dx = left.bbox()[2] - TAP_WIDTH
    cell = Layout(name)
    cell.place(left, 0, 0)
    clear = TAP_WIDTH + CONTACT_CLEARANCE
    for rect in right.rects:
        if rect.layer in ("psc", "mcon") and rect.x0 < clear:
            if rect.x1 - clear < R.LICON:
                continue
            rect = Rect(rect.layer, clear, rect.y0, rect.x1, rect.y1)
        cell.add_rect(rect.moved(dx, 0))
    for port in left.ports:
        cell.ports.append(Port(port.name if port.name in SHARED else f"L_{port.name}",
                               port.rect, port.use, port.direction))
    for port in right.ports:
        if port.name not in SHARED:
            cell.ports.append(Port(f"R_{port.name}", port.rect.moved(dx, 0), port.use, port.direction))

    left_ports, left_devices = renamed(left_schematic, "L")
    right_ports, right_devices = renamed(right_schematic, "R")
    devices = left_devices + right_devices
    used = {net for device in devices for _, net in device.pins}
    ports = tuple(SchematicPort(port.name, port.direction, port.ring_only and port.name not in used)
                  for port in left_ports + right_ports)
    schematic = Schematic(cell=name, ports=ports, devices=devices)
    if [port.name for port in cell.ports] != [port.name for port in schematic.ports]:
        raise LayoutError(f"{name}: the drawing and the schematic disagree on ports")
    return cell, schematic
