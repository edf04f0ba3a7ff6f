"""Xschem schematic writer."""

from __future__ import annotations

import math
import os
import re
from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path, PurePosixPath

# LVS netlist of a written cell, run from the folder that holds build/
#
#   mkdir -p "$HOME/.xschem" && xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' -o build/spice --netlist_filename CELL.spice build/xschem/CELL.sch
#
# With lvs_netlist set the kit symbols print their lvs_format line. The nfet_01v8
# line is "L W nf m=mult" with W the total width over nf fingers, and the
# cap_mim_m3_1 line is "W L m=MF". The .subckt port order comes from CELL.sym
# next to CELL.sch. Keep undo_type memory, because with the default disk undo
# some of ten or more xschem started together exit 1.

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
GRID = 20
PORT_PITCH = 40
DEVICE_CLEARANCE = 200
DEVICE_GAP = 160
DEVICES_PER_ROW = 8
SYMBOL_HALF_WIDTH = 60
SYMBOL_PIN_LENGTH = 20

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_NET = re.compile(r'[^\s{}"\\]+\Z')
_PIN_BOX = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\Z", re.DOTALL)
_PIN_NAME = re.compile(r'(?:^|\s)name=("(?:[^"\\]|\\.)*"|\S+)')


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    ring_only: bool = False     # a supply that reaches only the cell's tap ring, no device pin


@dataclass(frozen=True)
class Device:
    name: str
    symbol: str
    params: tuple
    pins: tuple


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple
    devices: tuple


class SchematicError(ValueError):
    pass


def write_schematic(schematic: Schematic, folder) -> list:
    kit = _kit_library()
    symbol_pins = _check(schematic, kit)
    sch_text = _schematic_text(schematic, symbol_pins)
    sym_text = _symbol_text(schematic)

    folder = Path(folder)
    paths = [folder / f"{schematic.cell}.sch", folder / f"{schematic.cell}.sym"]
    _write_all(folder, zip(paths, (sch_text, sym_text)))
    return paths


def _kit_library() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set, so the sky130A xschem symbols cannot be read")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "xschem"


# Input checks

def _check(schematic: Schematic, kit: Path) -> dict:
    problems = []
    symbol_pins = {}
    nets = set()

    # check the cell name
    if not isinstance(schematic.cell, str) or not _IDENTIFIER.match(schematic.cell):
        problems.append(f"cell name {schematic.cell!r} is not a plain identifier")

    # check instance names
    seen = {}
    for device in schematic.devices:
        if not isinstance(device.name, str) or not _IDENTIFIER.match(device.name):
            problems.append(f"instance name {device.name!r} is not a plain identifier")
            continue
        key = device.name.casefold()
        if key not in seen:
            seen[key] = device.name
        elif seen[key] == device.name:
            problems.append(f"duplicate instance name {device.name}")
        else:
            problems.append(f"instance name {device.name} clashes with {seen[key]}, as SPICE ignores case")

    # check each device against its kit symbol
    for device in schematic.devices:
        nets.update(net for _, net in device.pins if isinstance(net, str))
        problems.extend(_check_params(device))
        pins = _kit_pins(kit, device.symbol)
        if pins is None:
            problems.append(f"{device.name}: symbol {device.symbol} is not in the kit's xschem library")
            continue
        symbol_pins[device.symbol] = pins
        problems.extend(_check_pins(device, pins))

    # check ports
    port_counts = Counter(port.name for port in schematic.ports)
    for port in schematic.ports:
        if port.direction not in PORT_SYMBOLS:
            problems.append(
                f"port {port.name}: direction {port.direction!r} is not one of in, out, inout"
            )
        if port.name not in nets and not port.ring_only:
            problems.append(f"port {port.name} is not a net of any device pin")
        if port.name in nets and port.ring_only:
            problems.append(f"port {port.name} is marked ring_only but device pins use it")
    for name, count in port_counts.items():
        if count > 1:
            problems.append(f"port {name} is listed {count} times")

    if problems:
        raise SchematicError(f"{schematic.cell}: " + "\n".join(problems))
    return symbol_pins


def _check_params(device: Device) -> list:
    problems = []
    keys = [key for key, _ in device.params]
    for key, value in device.params:
        if not isinstance(key, str) or not _IDENTIFIER.match(key) or key == "name":
            problems.append(f"{device.name}: parameter name {key!r} cannot be used")
        if isinstance(value, bool) or not isinstance(value, (str, int, float)):
            problems.append(f"{device.name}: parameter {key} has value {value!r}, not text or a number")
    for key, count in Counter(keys).items():
        if count > 1:
            problems.append(f"{device.name}: parameter {key} is given {count} times")
    return problems


def _check_pins(device: Device, pins: dict) -> list:
    problems = []
    counts = Counter(pin for pin, _ in device.pins)
    for pin, count in counts.items():
        if pin not in pins:
            problems.append(f"{device.name}: pin {pin!r} is not a pin of {device.symbol}")
        elif count > 1:
            problems.append(f"{device.name}: pin {pin} is named {count} times")
    missing = [pin for pin in pins if pin not in counts]
    if missing:
        problems.append(f"{device.name}: no net given for {' '.join(missing)} of {device.symbol}")
    for pin, net in device.pins:
        if not isinstance(net, str) or not _NET.match(net):
            problems.append(f"{device.name}: pin {pin} has net {net!r}, not a plain net name")
    return problems


# Kit symbols

def _kit_pins(kit: Path, symbol) -> dict | None:
    if not isinstance(symbol, str):
        return None
    relative = PurePosixPath(symbol)
    if relative.is_absolute() or ".." in relative.parts or relative.suffix != ".sym":
        return None
    return _read_pins(str(kit / relative))


@lru_cache(maxsize=None)
def _read_pins(path: str) -> dict | None:
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError:
        return None

    # take pin centres from the B 5 boxes
    pins = {}
    for record in _records(text):
        match = _PIN_BOX.match(record)
        if not match:
            continue
        name = _PIN_NAME.search(match.group(5))
        if not name:
            continue
        x1, y1, x2, y2 = (float(field) for field in match.group(1, 2, 3, 4))
        pins.setdefault(name.group(1).strip('"'), ((x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def _records(text: str) -> list:
    """Split an xschem file into its top-level records, honouring braces."""
    records = []
    start = depth = index = 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "\n" and depth == 0:
            records.append(text[start:index])
            start = index + 1
        index += 1
    records.append(text[start:])
    return [record.strip() for record in records if record.strip()]


# Schematic text

def _schematic_text(schematic: Schematic, symbol_pins: dict) -> str:
    lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]

    # place port pins in a column
    for index, port in enumerate(schematic.ports):
        attributes = f"name=p{index + 1} lab={port.name}"
        lines.append(_instance(PORT_SYMBOLS[port.direction], 0, index * PORT_PITCH, 0, attributes))

    # size the device grid from the widest pin spread
    points = [point for pins in symbol_pins.values() for point in pins.values()] or [(0.0, 0.0)]
    left = min(x for x, _ in points)
    top = min(y for _, y in points)
    pitch_x = _snap_up(max(x for x, _ in points) - left + DEVICE_GAP)
    pitch_y = _snap_up(max(y for _, y in points) - top + DEVICE_GAP)
    first_x = _snap_up(DEVICE_CLEARANCE - left)
    first_y = _snap_up(-top)

    # place devices and a net label on every pin
    label = 0
    for index, device in enumerate(schematic.devices):
        row, column = divmod(index, DEVICES_PER_ROW)
        x = first_x + column * pitch_x
        y = first_y + row * pitch_y
        attributes = " ".join(
            [f"name={device.name}"] + [_attribute(key, value) for key, value in device.params]
        )
        lines.append(_instance(device.symbol, x, y, 0, attributes))

        pins = symbol_pins[device.symbol]
        for pin, net in device.pins:
            label += 1
            pin_x, pin_y = pins[pin]
            flip = 0 if pin_x < 0 else 1
            lines.append(
                _instance("lab_pin.sym", x + pin_x, y + pin_y, flip, f"name=l{label} lab={net}")
            )

    return "\n".join(lines) + "\n"


def _instance(symbol: str, x: float, y: float, flip: int, attributes: str) -> str:
    return f"C {{{symbol}}} {_number(x)} {_number(y)} 0 {flip} {_braced(attributes)}"


def _attribute(key: str, value) -> str:
    text = value if isinstance(value, str) else repr(value)
    if text == "" or re.search(r'[\s"\\]', text):
        text = '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{key}={text}"


def _braced(text: str) -> str:
    escaped = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return "{" + escaped + "}"


def _number(value: float) -> str:
    # Add 0.0 so that a negative zero prints as 0.
    return format(float(value) + 0.0, ".16g")


def _snap_up(value: float) -> int:
    return GRID * math.ceil(value / GRID)


# Cell symbol text

def _symbol_text(schematic: Schematic) -> str:
    lines = [
        XSCHEM_HEADER,
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
    ]

    # put inputs on the left and the rest on the right
    rows = {}
    counts = {-1: 0, 1: 0}
    for port in schematic.ports:
        side = -1 if port.direction == "in" else 1
        rows[port.name] = (side, counts[side] * GRID)
        counts[side] += 1
    bottom = max(counts.values()) * GRID
    top = -GRID
    half = SYMBOL_HALF_WIDTH
    reach = half + SYMBOL_PIN_LENGTH

    # draw the body and pin stubs
    # Write each line left to right and top to bottom, the way xschem saves them.
    lines += [
        f"L 4 {-half} {top} {half} {top} {{}}",
        f"L 4 {half} {top} {half} {bottom} {{}}",
        f"L 4 {-half} {bottom} {half} {bottom} {{}}",
        f"L 4 {-half} {top} {-half} {bottom} {{}}",
    ]
    for port in schematic.ports:
        side, y = rows[port.name]
        start, end = sorted((side * half, side * reach))
        lines.append(f"L 4 {start} {y} {end} {y} {{}}")

    # list pins in port order
    for port in schematic.ports:
        side, y = rows[port.name]
        x = side * reach
        lines.append(
            f"B 5 {_number(x - 2.5)} {_number(y - 2.5)} {_number(x + 2.5)} {_number(y + 2.5)} "
            f"{{name={port.name} dir={port.direction}}}"
        )

    # label pins, cell and instance
    for port in schematic.ports:
        side, y = rows[port.name]
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{port.name}}} {side * (half - 5)} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half} {top - 30} 0 1 0.3 0.3 {{}}")

    return "\n".join(lines) + "\n"


# File output

def _write_all(folder: Path, contents) -> None:
    """Stage every file before renaming any, so a failed write leaves no partial cell."""
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for path, text in contents:
            partial = path.with_name(f".{path.name}.partial")
            staged.append((partial, path))
            partial.write_bytes(text.encode("utf-8"))
        for partial, path in staged:
            os.replace(partial, path)
    finally:
        for partial, _ in staged:
            partial.unlink(missing_ok=True)
