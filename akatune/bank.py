"""Common-centroid capacitor array"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from numbers import Integral

from . import rules as R
from .devices import check_mim_side, check_mos, mosfet, ring_around
from .geometry import GRID, Layout, LayoutError, nm, snap
from .schematic import Device, Port, Schematic

# Site geometry, in nm. The bottom plate reaches TAB below its capm so that
# the via2 down to the routing clears the capm (capm.8), and neighbouring
# plates stay PLATE_GAP apart (capm.2b), which also keeps unrelated metal3
# 1.34 um from every capm.
PLATE_ENCLOSURE = R.M3_ENCLOSE_CAPM
TAB = 600
TAB_VIA = 350
PLATE_GAP = 1200
TOP_INSET = 200
STRAP_WIDTH = 500

# Bottom-plate routing. Every unit has its own metal1 route down to its bit's
# lane. Routes of one bit sit at ROUTE_PITCH, and routes of different bits
# GROUP_GAP apart, because Magic's extraction still couples parallel metal1
# lines by about 20 aF/um at that distance, and each femtofarad between two
# bits costs about 0.1 LSB of DNL.
ROUTE_PITCH = 420
ROUTE_WIDTH = 140
GROUP_GAP = 2000
LANE_WIDTH = 300
LANE_PITCH = 900
SHIELD_WIDTH = 140
FAN_PITCH = 600
SWITCH_GAP = 600
SWITCH_MARGIN = 165         # half a via1 and the metal1 that must surround it


@dataclass(frozen=True)
class Site:
    column: int
    row: int
    bit: int | None       # None for a dummy


def check_array(bits, columns, rows) -> tuple:
    for name, value in (("bits", bits), ("columns", columns), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, Integral):
            raise LayoutError(f"{name} must be an integer, got {value!r}")
    if not 1 <= bits <= 8:
        raise LayoutError(f"bits = {bits} is outside 1 to 8")
    for name, value in (("columns", columns), ("rows", rows)):
        if value < 1 or value % 2 == 0:
            raise LayoutError(f"{name} = {value} must be odd, so that the LSB takes the centre site")
    units = 2 ** bits - 1
    if columns * rows < units:
        raise LayoutError(f"{columns} x {rows} sites cannot hold the {units} units of {bits} bits")
    return int(bits), int(columns), int(rows)


def assign_sites(bits: int, columns: int, rows: int) -> list:
    """Give each inner site a bit, the LSB at the centre and every other bit in point-symmetric pairs.

    Pairs are dealt out from the centre column outward, the smaller bits first,
    so that each bit fills a few neighbouring columns and its routes run beside
    routes of its own. Pairs left over after the last bit become dummies.
    """
    bits, columns, rows = check_array(bits, columns, rows)
    centre = (columns // 2, rows // 2)
    pairs = []
    for column in range(columns):
        for row in range(rows):
            dx, dy = column - centre[0], row - centre[1]
            if (dx, dy) == (0, 0) or (dy, dx) < (0, 0):
                continue
            pairs.append((abs(dx), abs(dy), dx, dy, column, row))
    pairs.sort()

    assignment = {centre: 0}
    needed = 2 ** (bits - 1) - 1
    for index, (*_, column, row) in enumerate(pairs, start=1):
        mirror = (2 * centre[0] - column, 2 * centre[1] - row)
        bit = index.bit_length() if index <= needed else None
        assignment[(column, row)] = bit
        assignment[mirror] = bit
    return [Site(column, row, assignment[(column, row)])
            for row in range(rows) for column in range(columns)]


def column_groups(sites: list, columns: int) -> dict:
    """Order each column's units by bit, the larger bits toward the nearer edge of the array."""
    centre = columns // 2
    order = {}
    for column in range(columns):
        units = [(site.bit, site.row) for site in sites if site.column == column and site.bit is not None]
        reverse = column < centre
        units.sort(key=lambda unit: (-unit[0] if reverse else unit[0], unit[1]))
        order[column] = units
    return order


def route_offsets(units: list) -> tuple:
    """Place a column's routes from its left edge, returning their offsets and the column's width."""
    offsets, x, previous = [], GROUP_GAP // 2, None
    for bit, _ in units:
        if previous is not None:
            x += ROUTE_PITCH if bit == previous else GROUP_GAP
        offsets.append(x)
        previous = bit
    return offsets, x + GROUP_GAP // 2


def place_switches(drawn: dict, routes: dict, row_top: int) -> tuple:
    """Place the switches in a row growing out from the LSB's, each as near a route of its own bit as it can.

    Every order of the other bits is tried, and the one with the shortest
    jogs, then the narrowest row, wins. Returns, for each bit, the route that
    drops to its switch and the point on the switch drain that it jogs to,
    and the placed switches.
    """
    spans = {}
    for bit, switch in drawn.items():
        box = switch.layout.bbox()
        drain = switch.terminals["D"]
        spans[bit] = (box[2] - box[0], drain.x0 - box[0] + SWITCH_MARGIN, drain.x1 - box[0] - SWITCH_MARGIN)

    def landing(x, start, low, high):
        return min(max(x, start + low), start + high)

    def grow(order):
        width, low, high = spans[0]
        x = routes[0][0][0]
        first = snap(x - (low + high) // 2)
        placed, drops = {0: first}, {0: (x, landing(x, first, low, high))}
        left, right = first - SWITCH_GAP, first + width + SWITCH_GAP
        jogs = 0
        for bit in order:
            width, low, high = spans[bit]
            options = []
            for x, _ in routes[bit]:
                for side, start in (("right", right), ("left", left - width)):
                    start = snap(start)
                    land = landing(x, start, low, high)
                    growth = start + width - right if side == "right" else left - start
                    options.append((abs(land - x), growth, start, x, land, side))
            jog, _, start, x, land, side = min(options)
            jogs += jog
            placed[bit], drops[bit] = start, (x, land)
            if side == "right":
                right = start + width + SWITCH_GAP
            else:
                left = start - SWITCH_GAP
        return jogs, right - left, placed, drops

    results = [grow(order) for order in itertools.permutations(range(1, len(drawn)))]
    _, _, placed, drops = min(results, key=lambda result: (result[0], result[1], sorted(result[2].items())))

    # align the source buses, so that one metal1 line ties them all to the ring
    reach = max(switch.layout.bbox()[3] - switch.terminals["S"].y0 for switch in drawn.values())
    switches = {}
    for bit, start in placed.items():
        box = drawn[bit].layout.bbox()
        switches[bit] = drawn[bit].moved(start - box[0], row_top - reach - drawn[bit].terminals["S"].y0)
    return drops, switches


def site_map(sites: list) -> str:
    """Print the bit of every inner site, the top row first, with '.' for a spare dummy."""
    rows = max(site.row for site in sites) + 1
    lines = []
    for row in reversed(range(rows)):
        lines.append(" ".join("." if site.bit is None else str(site.bit)
                              for site in sites if site.row == row))
    return "\n".join(lines)


@dataclass
class ArrayDesign:
    layout: Layout
    schematic: Schematic
    sites: list
    centres: tuple


@dataclass(frozen=True)
class Grid:
    """Plate sites in nm, the dummy ring's columns and rows counted in."""
    width: int
    length: int
    columns: int
    rows: int
    ring: int             # 1 with a dummy ring, else 0
    column_width: list
    edges: list
    centres: list
    pitch_y: int

    @property
    def total_columns(self) -> int:
        return self.columns + 2 * self.ring

    @property
    def total_rows(self) -> int:
        return self.rows + 2 * self.ring


@dataclass(frozen=True)
class Lanes:
    """Where each bit's metal2 lane and fan jog run, deepest bit last, and the grounded shields between lanes."""
    depth: list
    lane_y: dict
    lane_x: dict
    fan_y: dict
    shields: list
    row_top: int


def check_inputs(bits, columns, rows, unit_w, unit_l, switch_device, switch_w, switch_l, dummy_ring) -> tuple:
    """Refuse an array, switch or unit plate that cannot be drawn, returning the array's size as integers."""
    bits, columns, rows = check_array(bits, columns, rows)
    limits = check_mos(switch_device, switch_w, switch_l)
    if switch_w / 2 < limits.w_min - 1e-9 or nm(switch_w / 2) * 2 != nm(switch_w):
        raise LayoutError(f"the LSB switch is two fingers of half the unit width, so W = {switch_w} um "
                          f"must be at least {2 * limits.w_min} um and split evenly on the 5 nm grid")
    if not isinstance(dummy_ring, bool):
        raise LayoutError(f"dummy_ring must be true or false, got {dummy_ring!r}")

    # refuse a unit side whose half is off the grid, because plates and top straps are centred on their sites
    for label, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if check_mim_side(label, value) % (2 * GRID):
            raise LayoutError(f"{label} = {value} um is not a multiple of {2 * GRID} nm: the array centres each "
                              f"unit on its site, so half of {label} must fall on the {GRID} nm grid")
    return bits, columns, rows


def array_grid(groups: dict, columns: int, rows: int, width: int, length: int, dummy_ring: bool) -> Grid:
    """Size each column for its route group, mirrored columns alike, and add a dummy column each side."""
    plate_pitch = width + 2 * PLATE_ENCLOSURE + PLATE_GAP
    widths = {column: max(plate_pitch, route_offsets(groups[column])[1]) for column in range(columns)}
    for column in range(columns):
        widths[column] = widths[columns - 1 - column] = max(widths[column], widths[columns - 1 - column])
    ring = 1 if dummy_ring else 0
    column_width = [plate_pitch] * ring + [widths[c] for c in range(columns)] + [plate_pitch] * ring
    edges = [0]
    for value in column_width:
        edges.append(edges[-1] + value)
    centres = [snap((edges[c] + edges[c + 1]) // 2) for c in range(columns + 2 * ring)]
    return Grid(width, length, columns, rows, ring, column_width, edges, centres,
                pitch_y=length + PLATE_ENCLOSURE + TAB + PLATE_GAP)


def draw_plates(cell: Layout, grid: Grid, sites: list) -> dict:
    """Draw every site's capm, bottom plate with its tab, top-plate contact and metal4.

    Returns the lower-left corner of each site's capm and its bit, None for a
    dummy, by (column, row) counted with the dummy ring.
    """
    width, length = grid.width, grid.length
    placed = {}
    for row in range(grid.total_rows):
        for column in range(grid.total_columns):
            inner = (column - grid.ring, row - grid.ring)
            inside = 0 <= inner[0] < grid.columns and 0 <= inner[1] < grid.rows
            bit = sites[inner[1] * grid.columns + inner[0]].bit if inside else None
            x0, y0 = grid.centres[column] - width // 2, row * grid.pitch_y
            placed[(column, row)] = (x0, y0, bit)
            cell.add("mimcap", x0, y0, x0 + width, y0 + length)
            cell.add("metal3", x0 - PLATE_ENCLOSURE, y0 - TAB, x0 + width + PLATE_ENCLOSURE, y0 + length + PLATE_ENCLOSURE)
            contact = cell.add("mimcc", x0 + TOP_INSET, y0 + TOP_INSET, x0 + width - TOP_INSET, y0 + length - TOP_INSET)
            cell.add("metal4", contact.x0 - 100, contact.y0 - 100, contact.x1 + 100, contact.y1 + 100)
    return placed


def tie_dummies(cell: Layout, grid: Grid, placed: dict) -> None:
    """Short each dummy's top plate to its bottom plate, and join the bottom plates of neighbouring dummies."""
    width, length = grid.width, grid.length
    for (column, row), (x0, y0, bit) in placed.items():
        if bit is not None:
            continue
        cx, cy = x0 + width // 2, y0 - TAB_VIA
        cell.add("via3", cx - 160, cy - 160, cx + 160, cy + 160)
        cell.add("metal4", cx - 200, cy - 200, cx + 200, y0 + TOP_INSET)
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour in placed and placed[neighbour][2] is None:
                nx0, ny0, _ = placed[neighbour]
                if neighbour[1] == row:
                    cell.add("metal3", x0 + width, y0 - TAB, nx0, y0 + length + PLATE_ENCLOSURE)
                else:
                    cell.add("metal3", x0 - PLATE_ENCLOSURE, y0 + length, x0 + width + PLATE_ENCLOSURE, ny0 - TAB)


def units_of(placed: dict) -> dict:
    return {key: value for key, value in placed.items() if value[2] is not None}


def draw_top_mesh(cell: Layout, grid: Grid, placed: dict):
    """Join the top plates by a metal4 mesh of half straps, returning the rectangle of the TOP port.

    Every unit draws its own half of each strap to its neighbours, and a unit
    at the array's edge draws it too, so that every unit sees the same straps
    over its tab and its neighbours' plates.
    """
    width, length = grid.width, grid.length
    units = units_of(placed)
    for (column, row), (x0, y0, _) in units.items():
        cx, cy = x0 + width // 2, y0 + length // 2
        for step in (-1, 1):
            neighbour = placed.get((column + step, row))
            nx = neighbour[0] + width // 2 if neighbour else cx + step * grid.column_width[column]
            middle = snap((cx + nx) // 2)
            cell.add("metal4", min(cx, middle), cy - STRAP_WIDTH // 2, max(cx, middle), cy + STRAP_WIDTH // 2)
            middle = cy + step * (grid.pitch_y // 2)
            cell.add("metal4", cx - STRAP_WIDTH // 2, min(cy, middle), cx + STRAP_WIDTH // 2, max(cy, middle))
    fx, fy, _ = units[min(units)]
    return cell.add("metal4", fx + TOP_INSET - 100, fy + TOP_INSET - 100,
                    fx + width - TOP_INSET + 100, fy + length - TOP_INSET + 100)


def draw_bottom_routes(cell: Layout, grid: Grid, groups: dict, placed: dict) -> dict:
    """Take each unit's bottom plate down a via at its tab and a metal2 jog to a metal1 route of its own.

    Returns the (x, y) of each route's top by bit.
    """
    units = units_of(placed)
    routes = {}
    for column in range(grid.columns):
        offsets, _ = route_offsets(groups[column])
        left = grid.edges[column + grid.ring]
        for (bit, row), offset in zip(groups[column], offsets):
            x0, y0, _ = units[(column + grid.ring, row + grid.ring)]
            cx, cy = x0 + grid.width // 2, y0 - TAB_VIA
            x = left + offset
            cell.add("via2", cx - 140, cy - 140, cx + 140, cy + 140)
            cell.add("metal2", min(cx, x) - 140, cy - 200, max(cx, x) + 140, cy + 200)
            cell.add("via1", x - 130, cy - 130, x + 130, cy + 130)
            cell.add("metal1", x - 130, cy - 160, x + 130, cy + 160)
            routes.setdefault(bit, []).append((x, cy))
    return routes


def plan_lanes(cell: Layout, placed: dict, routes: dict, bits: int) -> Lanes:
    """Stack the bits' lanes below the array, the narrowest nearest it, and draw the shields between them.

    The narrowest lane goes nearest the array so that few routes cross a lane
    of another bit. The metal2 shields are grounded, because Magic couples two
    lanes of different bits along their whole overlap otherwise.
    """
    band_top = min(y0 for (x0, y0, _) in placed.values()) - TAB - 1000
    spans = {bit: max(x for x, _ in points) - min(x for x, _ in points) for bit, points in routes.items()}
    depth = sorted(range(bits), key=lambda bit: (spans[bit], bit))
    lane_y = {bit: band_top - index * LANE_PITCH for index, bit in enumerate(depth)}
    lane_x = {bit: (min(x for x, _ in points) - 200, max(x for x, _ in points) + 200) for bit, points in routes.items()}

    # draw the shields between lanes
    shields = []
    for upper, lower in zip(depth, depth[1:]):
        x0 = min(lane_x[upper][0], lane_x[lower][0]) - 200
        x1 = max(lane_x[upper][1], lane_x[lower][1]) + 200
        y = (lane_y[upper] + lane_y[lower]) // 2
        shields.append(cell.add("metal2", x0, y - SHIELD_WIDTH // 2, x1, y + SHIELD_WIDTH // 2))

    # space the fan jogs below the lanes
    fan_top = min(lane_y.values()) - 800
    fan_y = {bit: fan_top - index * FAN_PITCH for index, bit in enumerate(depth)}
    return Lanes(depth, lane_y, lane_x, fan_y, shields, row_top=min(fan_y.values()) - 600)


def draw_switches(cell: Layout, routes: dict, row_top: int, bits: int,
                  switch_device: str, switch_w: float, switch_l: float) -> tuple:
    """Place the bit switches in a row below the lanes, returning the drops to them and the switches.

    The LSB switch is two half-width fingers round one drain, so that its
    drain junction equals the half of a shared drain that each unit of a
    larger bit has.
    """
    drawn = {bit: mosfet(switch_device, switch_w, switch_l, 2 ** bit) for bit in range(1, bits)}
    drawn[0] = mosfet(switch_device, switch_w / 2, switch_l, 2)
    drops, switches = place_switches(drawn, routes, row_top)
    for switch in switches.values():
        cell.place(switch.layout, 0, 0)
    return drops, switches


def join_bits(cell: Layout, routes: dict, lanes: Lanes, drops: dict, switches: dict) -> None:
    """Run each bit's routes down to its lane, and from the lane to its switch's drain."""
    for bit in range(len(switches)):
        xs = sorted(x for x, _ in routes[bit])
        lane = lanes.lane_y[bit]
        if len(xs) > 1:
            cell.add("metal2", lanes.lane_x[bit][0], lane - LANE_WIDTH // 2, lanes.lane_x[bit][1], lane + LANE_WIDTH // 2)
        for x, cy in routes[bit]:
            cell.add("metal1", x - ROUTE_WIDTH // 2, lane, x + ROUTE_WIDTH // 2, cy)
            if len(xs) > 1:
                cell.add("via1", x - 130, lane - 130, x + 130, lane + 130)
                cell.add("metal1", x - 130, lane - 160, x + 130, lane + 160)

        # drop to the fan, jog on metal2 and go down into the drain bus
        x, land = drops[bit]
        drain = switches[bit].terminals["D"]
        fy = lanes.fan_y[bit]
        if land == x:
            cell.add("metal1", x - ROUTE_WIDTH // 2, drain.y0, x + ROUTE_WIDTH // 2, lane)
        else:
            cell.add("metal1", x - ROUTE_WIDTH // 2, fy, x + ROUTE_WIDTH // 2, lane)
            for point in (x, land):
                cell.add("via1", point - 130, fy - 130, point + 130, fy + 130)
                cell.add("metal1", point - 130, fy - 160, point + 130, fy + 160)
            cell.add("metal2", min(x, land) - 160, fy - 160, max(x, land) + 160, fy + 160)
            cell.add("metal1", land - ROUTE_WIDTH // 2, drain.y0, land + ROUTE_WIDTH // 2, fy)


def draw_ring(cell: Layout, grid: Grid, placed: dict, switches: dict, shields: list):
    """Draw the p-tap ring round the cell and tie the switch sources, the shields and the dummies to it."""
    ring_drawn = ring_around(cell)
    cell.place(ring_drawn.layout, 0, 0)
    source = switches[0].terminals["S"]
    left, right = ring_drawn.terminals["left"], ring_drawn.terminals["right"]
    cell.add("metal1", left.x1 - 50, source.y0, right.x0 + 50, source.y1)

    # tie the shields to the left side
    for shield in shields:
        cx = (left.x0 + left.x1) // 2
        cell.add("metal2", cx - 130, shield.y0, shield.x0 + 50, shield.y1)
        cell.add("metal2", cx - 130, shield.y0 - 90, cx + 130, shield.y1 + 90)
        cell.add("via1", cx - 130, shield.y0 - 60, cx + 130, shield.y1 + 60)

    # tie the top corner dummies to the sides
    top_row = grid.total_rows - 1
    for column in (0, grid.total_columns - 1):
        x0, y0, bit = placed[(column, top_row)]
        if bit is not None:
            continue
        cx, cy = x0 + grid.width // 2, y0 - TAB_VIA
        cell.add("via2", cx - 140, cy - 140, cx + 140, cy + 140)
        cell.add("metal2", cx - 200, cy - 200, cx + 200, cy + 200)
        cell.add("via1", cx - 130, cy - 130, cx + 130, cy + 130)
        side = left if column == 0 else right
        cell.add("metal1", min(side.x1 - 50, cx - 200), cy - 200, max(side.x0 + 50, cx + 200), cy + 200)
    return ring_drawn


def common_centroid_array(name: str, unit_w: float, unit_l: float, bits: int,
                          columns: int, rows: int, switch_device: str = "nfet_01v8",
                          switch_w: float = 0.84, switch_l: float = 0.15,
                          dummy_ring: bool = True) -> ArrayDesign:
    """Draw a binary-weighted MIM array, its bit switches in a row below it, and a p-tap ring."""
    bits, columns, rows = check_inputs(bits, columns, rows, unit_w, unit_l,
                                       switch_device, switch_w, switch_l, dummy_ring)
    sites = assign_sites(bits, columns, rows)
    groups = column_groups(sites, columns)
    grid = array_grid(groups, columns, rows, nm(unit_w), nm(unit_l), dummy_ring)

    # draw the array, its switches and the ring
    cell = Layout(name)
    placed = draw_plates(cell, grid, sites)
    tie_dummies(cell, grid, placed)
    top_port = draw_top_mesh(cell, grid, placed)
    routes = draw_bottom_routes(cell, grid, groups, placed)
    lanes = plan_lanes(cell, placed, routes, bits)
    drops, switches = draw_switches(cell, routes, lanes.row_top, bits, switch_device, switch_w, switch_l)
    join_bits(cell, routes, lanes, drops, switches)
    ring_drawn = draw_ring(cell, grid, placed, switches, lanes.shields)

    # add the ports and move the origin to the lower-left corner
    cell.port("TOP", top_port)
    cell.port("VSS", ring_drawn.terminals["VSS"], use="ground")
    for bit in range(bits):
        cell.port(f"B{bit}", switches[bit].terminals["G"], direction="input")
    x0, y0, _, _ = cell.bbox()
    cell = cell.moved(-x0, -y0)

    schematic = array_schematic(name, unit_w, unit_l, bits, switch_device, switch_w, switch_l,
                                sum(1 for site in placed.values() if site[2] is None))
    return ArrayDesign(cell, schematic, sites, tuple(c - x0 for c in grid.centres))


def fmt(value: float) -> str:
    return f"{value:g}"


def array_schematic(name, unit_w, unit_l, bits, switch_device, switch_w, switch_l, dummies) -> Schematic:
    devices = []
    for bit in range(bits):
        devices.append(Device(
            name=f"C{bit}", symbol="sky130_fd_pr/cap_mim_m3_1.sym",
            params=(("W", fmt(unit_w)), ("L", fmt(unit_l)), ("MF", str(2 ** bit)),
                    ("model", "cap_mim_m3_1"), ("spiceprefix", "X")),
            pins=(("c0", "TOP"), ("c1", f"PLATE{bit}"))))
        devices.append(Device(
            name=f"M{bit}", symbol=f"sky130_fd_pr/{switch_device}.sym",
            params=(("L", fmt(switch_l)), ("W", fmt(switch_w)), ("nf", "1"), ("mult", str(2 ** bit)),
                    ("model", switch_device), ("spiceprefix", "X")),
            pins=(("D", f"PLATE{bit}"), ("G", f"B{bit}"), ("S", "VSS"), ("B", "VSS"))))
    if dummies:
        devices.append(Device(
            name="CD", symbol="sky130_fd_pr/cap_mim_m3_1.sym",
            params=(("W", fmt(unit_w)), ("L", fmt(unit_l)), ("MF", str(dummies)),
                    ("model", "cap_mim_m3_1"), ("spiceprefix", "X")),
            pins=(("c0", "VSS"), ("c1", "VSS"))))
    ports = [Port("TOP", "inout"), Port("VSS", "inout")] + [Port(f"B{bit}", "in") for bit in range(bits)]
    return Schematic(cell=name, ports=tuple(ports), devices=tuple(devices))
