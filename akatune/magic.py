"""Magic drawing scripts"""

from __future__ import annotations

from pathlib import Path

from .geometry import Layout, LayoutError

# Magic layer of each port's metal, as named in a label command
LABEL_LAYERS = {"locali": "locali", "metal1": "metal1", "metal2": "metal2",
                "metal3": "metal3", "metal4": "metal4", "metal5": "metal5"}
USES = {"signal", "power", "ground"}


def um(value: int) -> str:
    return f"{value / 1000.0:.3f}um"


def script(layout: Layout) -> str:
    """Return the Magic 8.3 Tcl commands that paint a layout into the edit cell."""
    lines = [f"# {layout.name}"]
    for rect in layout.rects:
        lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        lines.append(f"paint {rect.layer}")

    for index, port in enumerate(layout.ports, start=1):
        if port.rect.layer not in LABEL_LAYERS:
            raise LayoutError(f"{layout.name}: port {port.name} is on {port.rect.layer}, not on metal")
        if port.use not in USES:
            raise LayoutError(f"{layout.name}: port {port.name} has an unknown use {port.use!r}")
        rect = port.rect
        lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        lines.append(f"label {port.name} c {LABEL_LAYERS[rect.layer]}")
        lines.append(f"port make {index}")
        lines.append(f"port {port.name} class {port.direction}")
        lines.append(f"port {port.name} use {port.use}")
    return "\n".join(lines) + "\n"


def write(layout: Layout, folder) -> Path:
    folder = Path(folder)
    text = script(layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{layout.name}.tcl"
    path.write_text(text)
    return path
