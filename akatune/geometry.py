"""Layout geometry"""

from __future__ import annotations

from dataclasses import dataclass, field

GRID = 5  # nm, the kit's manufacturing grid


class LayoutError(ValueError):
    """A drawing request that the kit's rules or the library cannot meet."""


def snap(value: float) -> int:
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def nm(microns: float) -> int:
    return snap(microns * 1000.0)


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty {self.layer} rectangle {self.box}")
        for value in self.box:
            if value % GRID:
                raise LayoutError(f"{self.layer} rectangle {self.box} is off the {GRID} nm grid")

    @property
    def box(self) -> tuple:
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def on(self, layer: str) -> "Rect":
        return Rect(layer, *self.box)

    def grown(self, left: int, bottom: int = None, right: int = None, top: int = None) -> "Rect":
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Rect(self.layer, self.x0 - left, self.y0 - bottom, self.x1 + right, self.y1 + top)


@dataclass(frozen=True)
class Port:
    """A labelled pin on one metal shape of the top cell."""
    name: str
    rect: Rect
    use: str = "signal"          # signal, power or ground
    direction: str = "inout"


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)      # (net, rect): names an inner net, not a port

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def add_rect(self, rect: Rect) -> Rect:
        self.rects.append(rect)
        return rect

    def port(self, name: str, rect: Rect, use: str = "signal", direction: str = "inout") -> Port:
        if any(existing.name == name for existing in self.ports) or any(net == name for net, _ in self.labels):
            raise LayoutError(f"{self.name}: port {name} is labelled twice")
        pin = Port(name, rect, use, direction)
        self.ports.append(pin)
        return pin

    def label(self, name: str, rect: Rect, again: bool = False) -> None:
        """Name an inner net on a shape; again names once more a net that already has its port or label."""
        known = any(existing == name for existing, _ in self.labels) or any(port.name == name for port in self.ports)
        if known and not again:
            raise LayoutError(f"{self.name}: net {name} is labelled twice")
        if again and not known:
            raise LayoutError(f"{self.name}: net {name} is labelled again but has no port or label yet")
        self.labels.append((name, rect))

    def place(self, other: "Layout", dx: int, dy: int) -> None:
        """Copy another drawing in flat, shifted by (dx, dy); its ports are dropped."""
        for rect in other.rects:
            self.rects.append(rect.moved(dx, dy))

    def bbox(self, layers=None) -> tuple:
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise LayoutError(f"{self.name}: nothing drawn on {layers or 'any layer'}")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def moved(self, dx: int, dy: int) -> "Layout":
        shifted = Layout(self.name, [r.moved(dx, dy) for r in self.rects])
        shifted.ports = [Port(p.name, p.rect.moved(dx, dy), p.use, p.direction) for p in self.ports]
        shifted.labels = [(name, rect.moved(dx, dy)) for name, rect in self.labels]
        return shifted
