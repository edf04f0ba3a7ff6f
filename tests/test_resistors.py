"""Resistor string tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import kit_file

from akatune import magic, resistors
from akatune.geometry import LayoutError
from akatune.resistors import (CATALOGUE_CELLS, KitError, WIDTHS, resistor_string, resistor_string_schematic,
                               string_resistance)
from akatune.schematic import write_schematic

LADDER = dict(width=0.69, segment_length=2.0, segments=4, taps=(3, 1))


def string_of(schematic) -> tuple:
    """Return the width, segment length and segment count that a string's schematic holds."""
    params = dict(schematic.devices[0].params)
    width = next(width for width, suffix in WIDTHS.items() if params["model"].endswith(suffix))
    return width, float(params["L"]), len(schematic.devices)


def write_string(folder: Path, **arguments) -> None:
    """Draw a string's layout and schematic, then write both, as the command line does."""
    layout = resistor_string(**arguments)
    schematic = resistor_string_schematic(**arguments)
    magic.write(layout, folder / "magic")
    write_schematic(schematic, folder / "xschem")


def magic_tech() -> str:
    text = kit_file("magic", "libs.tech/magic/sky130A.tech").read_text()
    return text.replace("\\\n", " ")


# constants against the kit

def test_widths_are_the_kits_fixed_devices():
    wrappers = kit_file("ngspice", "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice").read_text()
    found = dict(re.findall(r"\.subckt sky130_fd_pr__res_xhigh_po_(\w+) .*\n"
                            r"x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=([\d.]+)", wrappers))
    print(f"kit res_xhigh_po widths: {found}")
    assert found == {suffix: f"{width:.2f}" for width, suffix in WIDTHS.items()}


def test_widths_are_extracted_by_magic():
    devices = re.findall(r"device rsubcircuit sky130_fd_pr__res_xhigh_po_(\w+)\s+uhrpoly\s+xpc\s+\S+\s+error\s+"
                         r"w>([\d.]+)\s+w<([\d.]+)\s+l=l\+([\d.]+)", magic_tech())
    assert {suffix for suffix, *_ in devices} == set(WIDTHS.values())
    for suffix, low, high, delta in devices:
        width = next(width for width, name in WIDTHS.items() if name == suffix)
        assert float(low) < width < float(high)
        assert round(float(delta) * 1000) == resistors.LENGTH_DELTA


def test_widths_have_kit_symbols():
    for suffix in WIDTHS.values():
        symbol = kit_file("xschem", f"libs.tech/xschem/sky130_fd_pr/res_xhigh_po_{suffix}.sym").read_text()
        assert "sky130_fd_pr__@model L=@L mult=@mult" in symbol


def test_geometry_rules_are_magics():
    tech = magic_tech()
    body_width = int(re.search(r"width uhrpoly (\d+)", tech).group(1))
    terminal = int(re.search(r"extend\s+xpc/a xhrpoly,uhrpoly (\d+)", tech).group(1))
    print(f"uhrpoly width rule {body_width} nm, xpc past the body {terminal} nm")
    assert round(resistors.MIN_LENGTH * 1000) - resistors.LENGTH_DELTA == body_width
    assert resistors.TERMINAL == terminal


# layout

@pytest.mark.parametrize("width", list(WIDTHS))
def test_segments_are_straight_and_equal(width):
    cell = resistor_string("probe", width, 3.0, 5, (2, 4), dummies=2)
    bodies = [rect for rect in cell.rects if rect.layer == "uhrpoly"]
    terminals = [rect for rect in cell.rects if rect.layer == "xpc"]
    assert len(bodies) == 5 + 2 * 2
    assert len(terminals) == 2 * len(bodies)
    assert {(body.width, body.height) for body in bodies} == {(round(width * 1000), 3000 - 160)}
    assert len({(body.y0, body.y1) for body in bodies}) == 1
    assert len({body.x0 for body in bodies}) == len(bodies)


def test_ports_are_labelled():
    cell = resistor_string("ladder", **LADDER)
    assert [port.name for port in cell.ports] == ["A", "B", "T1", "T2", "VSS"]
    assert all(port.rect.layer == "metal1" for port in cell.ports)
    assert cell.bbox()[:2] == (0, 0)


def test_no_dummies():
    cell = resistor_string("bare", 0.35, 1.0, 3, (), dummies=0)
    assert sum(rect.layer == "uhrpoly" for rect in cell.rects) == 3


def test_same_call_gives_same_drawing():
    assert resistor_string("ladder", **LADDER) == resistor_string("ladder", **LADDER)
    assert magic.script(resistor_string("ladder", **LADDER)) == magic.script(resistor_string("ladder", **LADDER))


# schematic

def test_schematic_is_one_device_per_segment_in_series():
    schematic = resistor_string_schematic("ladder", **LADDER)
    chain = [dict(device.pins) for device in schematic.devices]
    assert [(pins["M"], pins["P"]) for pins in chain] == [("A", "T1"), ("T1", "N2"), ("N2", "T2"), ("T2", "B")]
    assert {pins["B"] for pins in chain} == {"VSS"}
    assert {dict(device.params)["L"] for device in schematic.devices} == {"2"}
    assert {device.symbol for device in schematic.devices} == {"sky130_fd_pr/res_xhigh_po_0p69.sym"}
    assert [port.name for port in schematic.ports] == ["A", "B", "T1", "T2", "VSS"]


def test_catalogue_schematics_write(tmp_path):
    for name, (layout, schematic, about) in CATALOGUE_CELLS.items():
        print(f"writing {name}: {about}")
        assert layout().name == name
        paths = write_schematic(schematic(), tmp_path)
        assert all(path.is_file() for path in paths)


# bad input

BAD = [
    (dict(width=0.5), "not one the kit offers"),
    (dict(width="0.35"), "must be a number"),
    (dict(width=True), "must be a number"),
    (dict(segment_length=0.505), "below the kit's minimum"),
    (dict(segment_length=0.3), "below the kit's minimum"),
    (dict(segment_length=2.002), "off the 5 nm grid"),
    (dict(segment_length="2"), "must be a number"),
    (dict(segments=0), "segments must be a positive integer"),
    (dict(segments=2.0), "segments must be a positive integer"),
    (dict(segments=-3), "segments must be a positive integer"),
    (dict(segments=True), "segments must be a positive integer"),
    (dict(taps=(0,)), "positive integer"),
    (dict(taps=(1.5,)), "positive integer"),
    (dict(taps=(4,)), "outside the string"),
    (dict(taps=(7,)), "outside the string"),
    (dict(taps=(2, 2)), "given twice"),
    (dict(taps=2), "list of node positions"),
    (dict(taps="12"), "list of node positions"),
    (dict(dummies=1.0), "dummies must be a non-negative integer"),
    (dict(dummies=-1), "dummies must be a non-negative integer"),
    (dict(dummies="1"), "dummies must be a non-negative integer"),
    (dict(name="bad name"), "not a plain identifier"),
]


@pytest.mark.parametrize("change, message", BAD)
def test_bad_string_is_refused_and_writes_nothing(tmp_path, change, message):
    arguments = dict(dict(name="ladder", **LADDER), **change)
    with pytest.raises(LayoutError, match=message):
        write_string(tmp_path, **arguments)
    with pytest.raises(LayoutError, match=message):
        resistor_string_schematic(**arguments)
    assert list(tmp_path.iterdir()) == []


def test_good_string_writes(tmp_path):
    write_string(tmp_path, name="ladder", **LADDER)
    assert sorted(path.name for path in tmp_path.rglob("*.*")) == ["ladder.sch", "ladder.sym", "ladder.tcl"]


@pytest.mark.parametrize("arguments, message", [
    ((0.5, 2.0, 4), "not one the kit offers"),
    ((0.35, 0.2, 4), "below the kit's minimum"),
    ((0.35, 2.0, 0), "positive integer"),
])
def test_bad_resistance_request_is_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        string_resistance(*arguments)


# values from the kit's model

def test_abouts_give_the_value_at_tt():
    for name, (layout, schematic, about) in CATALOGUE_CELLS.items():
        value = string_resistance(*string_of(schematic())) / 1000
        stated = float(re.search(r"([\d.]+) kohm at tt", about).group(1))
        print(f"{name}: {value:.2f} kohm from the model, {stated} kohm in its about")
        assert abs(value - stated) < 0.05


def test_injection_resistor_is_near_500_kohm():
    width, length, segments = string_of(CATALOGUE_CELLS["resinject"][1]())
    value = string_resistance(width, length, segments)
    print(f"resinject: {segments} x {length} um of {width} um res_xhigh_po, {value / 1000:.1f} kohm at tt")
    assert width == 0.35
    assert abs(value / 500e3 - 1) < 0.01


def test_sized_injection_resistor_follows_the_sizing():
    import tomllib
    sized = tomllib.loads((Path(__file__).resolve().parents[1] / "akatune" / "sized.toml").read_text())["injection"]
    width, length, segments = string_of(CATALOGUE_CELLS["resinject_sized"][1]())
    assert (width, length, segments) == (sized["width"]["value"], sized["segment_length"]["value"],
                                         sized["segments"]["value"])
    value = string_resistance(width, length, segments)
    print(f"resinject_sized: {value / 1000:.1f} kohm at tt, {sized['resistance']['value']} kohm in the sizing")
    assert abs(value / 1000 - sized["resistance"]["value"]) < 0.05


def test_resistance_corners_order():
    values = {corner: string_resistance(0.35, 6.8, 10, corner) for corner in ("ll", "tt", "hh")}
    print(", ".join(f"{corner} {value / 1000:.1f} kohm" for corner, value in values.items()))
    assert values["ll"] < values["tt"] < values["hh"]


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="no section 'xx'"):
        string_resistance(0.35, 6.8, 10, "xx")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        string_resistance(0.35, 6.8, 10)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="cannot be read"):
        string_resistance(0.35, 6.8, 10)


MODEL_LINES = """.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rhead = {100}
+ rbody = {BODY}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0*v(t1,t2))}
.model resbody r tc1 = 0 tnom = 25
.model reshead r tc1 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def small_kit(root: Path, body: str, include: str = "continuous/models.spice") -> None:
    folder = root / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(f".lib tt\n.param rs=2000\n.include {include}\n.endl tt\n")
    (folder / "continuous" / "models.spice").write_text(MODEL_LINES.replace("BODY", body))


def test_small_kit_is_read(monkeypatch, tmp_path):
    small_kit(tmp_path, "rs*l/w")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert string_resistance(0.35, 0.7, 2) == pytest.approx(2 * (200 + 2000 * 0.7 / 0.35))


@pytest.mark.parametrize("body, include, message", [
    ("rs*l/w", "continuous/none.spice", "cannot be read"),
    ("rq*l/w", "continuous/models.spice", "parameter rq is not defined"),
    ("rs*l/w + ", "continuous/models.spice", "cannot parse"),
    ("rs*l/w + foo(1)", "continuous/models.spice", "does not evaluate"),
])
def test_garbled_kit_fails(monkeypatch, tmp_path, body, include, message):
    small_kit(tmp_path, body, include)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=message):
        string_resistance(0.35, 0.7, 2)


def test_model_agrees_with_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = kit_file("ngspice", "libs.tech/combined/sky130.lib.spice")

    # every catalogue string in one run, as xschem netlists its devices
    lines = [f"* resistor strings at tt\n.lib {library} tt"]
    expected = {}
    for name, (layout, schematic, about) in CATALOGUE_CELLS.items():
        drawn = schematic()
        for device in drawn.devices:
            params, pins = dict(device.params), dict(device.pins)
            nodes = ["0" if pins[pin] in ("B", "VSS") else f"{name}_{pins[pin]}" for pin in ("M", "P", "B")]
            lines.append(f"X{name}_{device.name} {' '.join(nodes)} sky130_fd_pr__{params['model']} "
                         f"L={params['L']} mult={params['mult']} m={params['mult']}")
        lines.append(f"V{name} {name}_A 0 0.01")
        expected[name] = string_resistance(*string_of(drawn))
    lines += [".control", "op"] + [f"print -v({name}_A)/i(V{name})" for name in expected] + [".endc", ".end"]
    deck = tmp_path / "strings.sp"
    deck.write_text("\n".join(lines) + "\n")

    print(f"running ngspice on {', '.join(expected)}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {name: float(value) for name, value in
             re.findall(r"^-v\((\w+)_a\)/i\(v\w+\) = (\S+)$", run.stdout, flags=re.M)}
    if run.returncode != 0 or set(found) != set(expected):
        pytest.fail(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    for name, value in expected.items():
        print(f"{name}: {value:.1f} ohm from the model, {found[name]:.1f} ohm from ngspice, "
              f"{(value / found[name] - 1) * 100:+.4f}%")
        assert abs(value / found[name] - 1) < 0.01


@pytest.mark.parametrize("text", ["", "[injection]\nwidth = 0.35\n", "[injection\n"])
def test_unreadable_sizing_refuses_the_sized_string(tmp_path, monkeypatch, text):
    sized = tmp_path / "sized.toml"
    sized.write_text(text)
    monkeypatch.setattr(resistors, "SIZED", sized)
    with pytest.raises(LayoutError, match="injection"):
        resistors.resinject_sized_layout()
