"""Layout core tests"""

import os
import struct
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import kit_file

from akatune import cells, cli, devices, magic, merge
from akatune.gdsstamp import StampError, pin_dates
from akatune.geometry import Layout, LayoutError, Rect

ROOT = Path(__file__).resolve().parents[1]
EMIT = ROOT / "akatune" / "tcl" / "emit.tcl"


def magicrc() -> Path:
    return kit_file("magic", "libs.tech/magic/sky130A.magicrc")


def draw_gds(layout: Layout, build: Path) -> bytes:
    """Run the build's own Magic step on one layout and return the pinned GDS."""
    for folder in ("magic", "gds", "lef"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    magic.write(layout, build / "magic")
    env = dict(os.environ, AKATUNE_CELL=layout.name, AKATUNE_BUILD=str(build), HOME=str(build))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(EMIT)],
                         env=env, cwd=build, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, timeout=120)
    gds = build / "gds" / f"{layout.name}.gds"
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert run.stderr == "", run.stderr[-2000:]
    assert gds.is_file() and gds.stat().st_size > 0, run.stdout[-2000:]
    return pin_dates(gds.read_bytes())


def run_make(build: Path, target: Path, *arguments) -> subprocess.CompletedProcess:
    """Run the project's Makefile on a build folder of the test's own."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", str(ROOT), f"BUILD={build}", *arguments, str(target)]
    print("running", " ".join(command))
    return subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300)


def earlier_build(build: Path, cell: str, script: str) -> dict:
    """Lay out a build that holds an hour-old GDS and LEF of a cell and a newer Magic script."""
    views = {"gds": build / "gds" / f"{cell}.gds", "lef": build / "lef" / f"{cell}.lef"}
    for path in views.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    views["gds"].write_bytes(library(cell))
    views["lef"].write_text(f"VERSION 5.7 ;\nMACRO {cell}\nEND {cell}\nEND LIBRARY\n")
    hour_ago = time.time() - 3600
    for path in views.values():
        os.utime(path, (hour_ago, hour_ago))
    (build / "magic").mkdir(parents=True, exist_ok=True)
    (build / "magic" / f"{cell}.tcl").write_text(script)
    (build / "sources.stamp").touch()
    return views


def record(kind: int, payload: bytes, datatype: int = 2) -> bytes:
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def dates(created, modified) -> bytes:
    return struct.pack(">12h", *created, *modified)


# same call, same GDS

def test_same_call_gives_same_gds(tmp_path):
    drawn = [name for name, cell in cells.CATALOGUE.items() if cell.layout is not None]
    print(f"drawing {len(drawn)} catalogue cells twice, the second time a second later")

    def draw(run, name):
        return draw_gds(cells.CATALOGUE[name].layout(), tmp_path / run / name)

    # Draw two cells at a time, because Magic takes most of the time.
    with ThreadPoolExecutor(2) as pool:
        first = dict(zip(drawn, pool.map(lambda name: draw("first", name), drawn)))
        time.sleep(1.1)
        second = dict(zip(drawn, pool.map(lambda name: draw("second", name), drawn)))
    differ = [name for name in drawn if first[name] != second[name]]
    print(f"  {len(drawn) - len(differ)} of {len(drawn)} the same, byte for byte")
    assert not differ, f"drawn twice, these differ: {', '.join(differ)}"


def test_changed_call_gives_other_gds(tmp_path):
    first = draw_gds(cells.capunit_layout(), tmp_path / "first")
    second = draw_gds(cells.capunit_layout(unit_w=1.6), tmp_path / "second")
    assert first != second


# GDS date stamps

def test_stamp_copies_creation_over_modification():
    created, modified = (70, 1, 1, 0, 0, 0), (126, 12, 19, 21, 15, 44)
    data = (record(0x00, struct.pack(">h", 600)) + record(0x01, dates(created, modified))
            + record(0x05, dates(created, modified)) + record(0x07, b"", 0) + record(0x04, b"", 0))
    pinned = pin_dates(data)
    assert pinned.count(dates(created, created)) == 2
    assert dates(created, modified) not in pinned


@pytest.mark.parametrize("garbled", [
    b"",
    b"\x00\x06\x00\x02\x00",                                  # truncated record
    b"\x00\x02\x00\x02",                                      # length below a header
    record(0x00, struct.pack(">h", 600)),                     # no ENDLIB
    record(0x01, b"\x00" * 10) + record(0x04, b"", 0),        # short date record
])
def test_stamp_refuses_garbled_gds(garbled):
    with pytest.raises(StampError):
        pin_dates(garbled)


def test_stamp_command_fails_on_missing_file(tmp_path):
    run = subprocess.run(["python3", "-m", "akatune.gdsstamp", str(tmp_path / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


# bad drawing requests

@pytest.mark.parametrize("device, w, l, fingers, message", [
    ("nokit", 0.84, 0.15, 1, "unknown device"),
    ("nfet_01v8", 0.415, 0.15, 1, "below the kit's minimum"),
    ("nfet_01v8", 0.84, 0.145, 1, "below the kit's minimum"),
    ("nfet_01v8", 0.84, 20.005, 1, "above the kit's maximum"),
    ("nfet_01v8", 0.843, 0.15, 1, "off the 5 nm grid"),
    ("nfet_01v8", 0.84, 0.15, 0, "positive integer"),
    ("nfet_01v8", 0.84, 0.15, -2, "positive integer"),
    ("nfet_01v8", 0.84, 0.15, 2.5, "positive integer"),
    ("nfet_01v8", 0.84, 0.15, True, "positive integer"),
    ("nfet_01v8", 0.84, 0.15, "4", "positive integer"),
])
def test_bad_transistor_is_refused(device, w, l, fingers, message):
    with pytest.raises(LayoutError, match=message):
        devices.mosfet(device, w, l, fingers)


def test_smallest_transistor_is_drawn():
    drawn = devices.mosfet("nfet_01v8", 0.42, 0.15, 1)
    assert {"D", "S", "G"} <= set(drawn.terminals)


@pytest.mark.parametrize("height", [340, 400])
def test_ring_too_low_for_its_side_contacts_is_refused(height):
    with pytest.raises(LayoutError, match="high, which leaves no room for the side contacts"):
        devices.ptap_ring(0, 0, 340, height)


def test_lowest_ring_with_side_contacts_is_drawn():
    drawn = devices.ptap_ring(0, 0, 340, 405)
    assert [rect for rect in drawn.layout.rects if rect.layer == "psc"]


@pytest.mark.parametrize("w, l", [(0.995, 1.5), (1.5, 0.995), (30.005, 1.5), ("1.5", 1.5)])
def test_bad_mim_is_refused(w, l):
    with pytest.raises(LayoutError):
        devices.mim_cap(w, l)


@pytest.mark.parametrize("bit", [-1, 8, 2.0, True])
def test_bad_switch_bit_is_refused(bit):
    with pytest.raises(LayoutError):
        cells.bankswitch_layout(bit)


@pytest.mark.parametrize("bad", [
    lambda: cells.capunit_layout(switch_w=0.4),
    lambda: cells.capunit_layout(unit_w=0.9),
    lambda: devices.mosfet("nokit", 0.84, 0.15, 1).layout,
    lambda: devices.mosfet("nfet_01v8", 0.84, 0.15, 0).layout,
])
def test_bad_cell_writes_nothing(tmp_path, monkeypatch, bad):
    entry = cells.CatalogueCell("bad", bad, cells.capunit_schematic, "a bad request")
    monkeypatch.setitem(cells.CATALOGUE, "bad", entry)
    out = tmp_path / "build"
    with pytest.raises(LayoutError):
        cli.build(["capunit", "bad"], out)
    assert not out.exists() or not any(out.rglob("*"))


def test_unknown_cell_fails_the_command(tmp_path):
    code = cli.main(["sources", "--out", str(tmp_path / "build"), "nokit"])
    assert code == 2
    assert not (tmp_path / "build").exists()


# failed Magic runs

def test_magic_rule_draws_a_good_script(tmp_path):
    kit_file("magic", "libs.tech/magic/sky130A.magicrc")
    build = tmp_path / "build"
    views = earlier_build(build, "capunit", magic.script(cells.capunit_layout()))
    run = run_make(build, views["gds"], "-o", str(build / "sources.stamp"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    # check the fresh views
    gds = views["gds"].read_bytes()
    assert gds == pin_dates(gds)
    lef = views["lef"].read_text().splitlines()
    assert lef[0] == "# Generated by Magic's lef write in akatune/tcl/emit.tcl (make all); do not edit by hand."
    assert lef[1] == "VERSION 5.7 ;"


@pytest.mark.parametrize("line, message", [
    ("nokit_command 1 2", 'invalid command name "nokit_command"'),
    ("paint nokit", "Unrecognized layer: nokit"),
    ("label VSS c nokit", "Unknown layer: nokit"),
])
def test_magic_error_leaves_no_views(tmp_path, line, message):
    kit_file("magic", "libs.tech/magic/sky130A.magicrc")
    build = tmp_path / "build"
    views = earlier_build(build, "capunit", magic.script(cells.capunit_layout()) + line + "\n")
    run = run_make(build, views["gds"], "-o", str(build / "sources.stamp"))
    print(run.stderr)
    assert run.returncode != 0
    assert message in run.stderr
    assert "magic failed to draw capunit" in run.stderr
    assert not views["gds"].exists() and not views["lef"].exists()


@pytest.mark.parametrize("setting, message", [
    ("CELLS=capunit nokit", "unknown cell nokit"),
    ("PDK_ROOT={tmp}/nokit", "holds no sky130A kit"),
])
def test_failed_sources_leave_no_views(tmp_path, setting, message):
    (tmp_path / "nokit").mkdir()
    build = tmp_path / "build"
    views = earlier_build(build, "capunit", magic.script(cells.capunit_layout()))
    spice = build / "spice" / "capunit.spice"
    spice.parent.mkdir()
    spice.write_text("* from an earlier build\n")

    # date the stamp before every source, so that the sources are written again
    os.utime(build / "sources.stamp", (0, 0))
    run = run_make(build, views["gds"], setting.format(tmp=tmp_path))
    print(run.stderr)
    assert run.returncode != 0
    assert message in run.stderr
    assert not any(path.exists() for path in (*views.values(), spice, build / "magic", build / "xschem"))


# cell names and the kit

def renamed_cell(name: str, layout_name: str | None = None) -> cells.CatalogueCell:
    def layout():
        drawn = cells.capunit_layout()
        drawn.name = name if layout_name is None else layout_name
        return drawn
    return cells.CatalogueCell(name, layout, lambda: replace(cells.capunit_schematic(), cell=name), "a renamed unit")


@pytest.mark.parametrize("name, layout_name, message", [
    ("cap unit", None, "cell name 'cap unit' is not a plain identifier"),
    ("../escape", None, "cell name '../escape' is not a plain identifier"),
    ("../", None, "cell name '../' is not a plain identifier"),
    ("", None, "cell name '' is not a plain identifier"),
    ("capcopy", "capunit", "catalogue cell capcopy draws a layout named 'capunit'"),
])
def test_bad_cell_name_writes_nothing(tmp_path, monkeypatch, capsys, name, layout_name, message):
    monkeypatch.setitem(cells.CATALOGUE, name, renamed_cell(name, layout_name))
    code = cli.main(["sources", "--out", str(tmp_path / "build" / "deep"), "capunit", name])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("pdk_root, message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("{tmp}/nokit", "holds no sky130A kit"),
])
def test_missing_kit_writes_nothing(tmp_path, monkeypatch, capsys, pdk_root, message):
    (tmp_path / "nokit").mkdir()
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", pdk_root.format(tmp=tmp_path))
    code = cli.main(["sources", "--out", str(tmp_path / "build"), "capunit"])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_script_says_it_is_generated():
    lines = magic.script(cells.capunit_layout()).splitlines()
    assert lines[:2] == ["# Generated by akatune.magic (python -m akatune sources); do not edit by hand.",
                         "# capunit"]


# geometry

@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, -5), (0, 0, 102, 100)])
def test_bad_rectangle_is_refused(box):
    with pytest.raises(LayoutError):
        Rect("metal1", *box)


def test_port_off_metal_is_refused():
    layout = Layout("offmetal")
    shape = layout.add("ndiff", 0, 0, 500, 500)
    layout.port("A", shape)
    with pytest.raises(LayoutError, match="not on metal"):
        magic.script(layout)


def test_port_labelled_twice_is_refused():
    layout = Layout("twice")
    shape = layout.add("metal1", 0, 0, 500, 500)
    layout.port("A", shape)
    with pytest.raises(LayoutError, match="twice"):
        layout.port("A", shape)


# catalogue cells

@pytest.mark.parametrize("name, ports", [("capunit", ["TOP", "G", "VSS"]),
                                         ("bankswitch", ["D", "G", "VSS"])])
def test_cell_ports_match_schematic(name, ports):
    entry = cells.CATALOGUE[name]
    layout, schematic = entry.layout(), entry.schematic()
    assert [port.name for port in layout.ports] == ports
    assert [port.name for port in schematic.ports] == ports
    assert layout.bbox()[:2] == (0, 0)


def test_bank_switch_has_two_to_the_bit_fingers():
    for bit in (0, 3, 5):
        layout = cells.bankswitch_layout(bit)
        gates = [r for r in layout.rects if r.layer == "poly" and r.width == 150]
        assert len(gates) == 2 ** bit
        (device,) = cells.bankswitch_schematic(bit).devices
        assert dict(device.params)["mult"] == str(2 ** bit)


# catalogue libraries

def structure(name: str) -> bytes:
    return (record(0x05, dates((70, 1, 1, 0, 0, 0), (70, 1, 1, 0, 0, 0))) + record(0x06, name.encode(), 6)
            + record(0x07, b"", 0))


def library(*names) -> bytes:
    header = record(0x00, struct.pack(">h", 600)) + record(0x01, dates((70, 1, 1, 0, 0, 0), (70, 1, 1, 0, 0, 0)))
    return header + b"".join(structure(name) for name in names) + record(0x04, b"", 0)


def test_merge_joins_every_structure(tmp_path):
    (tmp_path / "a.gds").write_bytes(library("alpha"))
    (tmp_path / "b.gds").write_bytes(library("beta", "gamma"))
    merged = merge.merge_gds([tmp_path / "a.gds", tmp_path / "b.gds"])
    assert merged == library("alpha", "beta", "gamma")


def test_merge_refuses_a_cell_in_two_files(tmp_path):
    (tmp_path / "a.gds").write_bytes(library("alpha"))
    (tmp_path / "b.gds").write_bytes(library("alpha"))
    with pytest.raises(merge.MergeError, match="more than one"):
        merge.merge_gds([tmp_path / "a.gds", tmp_path / "b.gds"])


def test_merge_refuses_garbled_gds(tmp_path):
    (tmp_path / "a.gds").write_bytes(library("alpha")[:-3])
    with pytest.raises((merge.MergeError, StampError)):
        merge.merge_gds([tmp_path / "a.gds"])


def test_merge_refuses_lef_and_spice_without_cells(tmp_path):
    (tmp_path / "a.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    (tmp_path / "a.spice").write_text("* nothing here\n")
    with pytest.raises(merge.MergeError):
        merge.merge_lef([tmp_path / "a.lef"])
    with pytest.raises(merge.MergeError):
        merge.merge_spice([tmp_path / "a.spice"])


def test_merged_lef_drops_the_cells_generator_lines(tmp_path):
    for name in ("alpha", "beta"):
        (tmp_path / f"{name}.lef").write_text(f"# Generated by a test\nVERSION 5.7 ;\nMACRO {name}\nEND {name}\n"
                                              "END LIBRARY\n")
    merged = merge.merge_lef([tmp_path / "alpha.lef", tmp_path / "beta.lef"])
    assert merged.splitlines()[:2] == ["# akatune catalogue", "VERSION 5.7 ;"]
    assert "Generated by a test" not in merged


def test_merge_command_fails_on_missing_view(tmp_path):
    assert merge.main(["--out", str(tmp_path / "lib"), "--build", str(tmp_path), "nokit"]) == 2
    assert not (tmp_path / "lib").exists()


def schematic_only_build(tmp_path) -> Path:
    """Views of two drawn cells and the netlist of one with a schematic only."""
    build = tmp_path / "build"
    for folder in ("gds", "lef", "spice"):
        (build / folder).mkdir(parents=True)
    for name in ("alpha", "beta"):
        (build / "gds" / f"{name}.gds").write_bytes(library(name))
        (build / "lef" / f"{name}.lef").write_text(f"VERSION 5.7 ;\nMACRO {name}\nEND {name}\nEND LIBRARY\n")
    for name in ("alpha", "beta", "flat"):
        (build / "spice" / f"{name}.spice").write_text(f".subckt {name} A\nXM1 A A A A model\n.ends\n")
    return build


def test_merge_takes_a_schematic_only_cell_into_the_netlist_alone(tmp_path):
    build = schematic_only_build(tmp_path)
    code = merge.main(["--out", str(tmp_path / "lib"), "--build", str(build), "--schematic-only", "flat",
                       "alpha", "flat", "beta"])
    assert code == 0
    assert (tmp_path / "lib" / "akatune.gds").read_bytes() == library("alpha", "beta")
    assert "MACRO flat" not in (tmp_path / "lib" / "akatune.lef").read_text()
    assert ".subckt flat A" in (tmp_path / "lib" / "akatune.spice").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--schematic-only", "gamma", "alpha", "flat"], "gamma is not among"),
    (["--schematic-only", "flat", "flat"], "no cell to merge has a layout"),
    (["alpha", "flat"], "flat.gds"),
])
def test_merge_refuses_a_wrong_schematic_only_list(tmp_path, capsys, arguments, message):
    build = schematic_only_build(tmp_path)
    assert merge.main(["--out", str(tmp_path / "lib"), "--build", str(build), *arguments]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


@pytest.fixture
def sketch(monkeypatch):
    """A catalogue with one more cell that has a schematic only."""
    def schematic():
        return replace(cells.capunit_schematic(), cell="sketch")

    catalogue = dict(cells.CATALOGUE, sketch=cells.CatalogueCell("sketch", None, schematic, "a schematic only"))
    monkeypatch.setattr(cli, "CATALOGUE", catalogue)
    monkeypatch.setitem(cli.LISTS, "cells", catalogue)
    return catalogue


def test_schematic_only_cell_gets_no_drawing(tmp_path, capsys, sketch):
    code = cli.main(["sources", "--out", str(tmp_path / "build"), "capunit", "sketch"])
    assert code == 0
    assert sorted(path.name for path in (tmp_path / "build" / "magic").iterdir()) == ["capunit.tcl"]
    assert sorted(path.name for path in (tmp_path / "build" / "xschem").iterdir()) == [
        "capunit.sch", "capunit.sym", "sketch.sch", "sketch.sym"]


def test_cell_listing_marks_the_drawn_cells(capsys, sketch):
    assert cli.main(["cells"]) == 0
    every = capsys.readouterr().out.split()
    assert cli.main(["cells", "--drawn"]) == 0
    drawn = capsys.readouterr().out.split()
    print(f"{len(every)} cells, {len(drawn)} drawn")
    assert every == list(sketch)
    assert drawn == [name for name in every if name != "sketch"]
    assert "ilro" in drawn


# extracted netlists

def extracted_build(tmp_path, texts: dict) -> Path:
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    for name, text in texts.items():
        (build / "extracted" / f"{name}.spice").write_text(text)
    return build


def test_merge_joins_the_extracted_netlists(tmp_path):
    build = extracted_build(tmp_path, {name: f"* {name}, extracted by Magic\n.subckt {name} A\nX0 A A A A model\n"
                                             f"Cw0 A 0 1e-15\n.ends {name}\n" for name in ("alpha", "beta")})
    assert merge.main(["--out", str(tmp_path / "lib"), "--build", str(build), "--extracted", "alpha", "beta"]) == 0
    merged = (tmp_path / "lib" / "akatune_extracted.spice").read_text()
    print(merged)
    assert merged.startswith("* akatune catalogue, extracted")
    assert merged.count(".subckt ") == 2 and "Cw0 A 0 1e-15" in merged
    assert not (tmp_path / "lib" / "akatune.gds").exists()


@pytest.mark.parametrize("texts, message", [
    ({"alpha": ".subckt alpha A\n.ends alpha\n"}, "beta.spice"),
    ({"alpha": ".subckt alpha A\n.ends alpha\n", "beta": "* beta, cut short\nX0 A A A A model\n"},
     "has no subcircuit"),
])
def test_merge_refuses_a_missing_or_garbled_extracted_netlist(tmp_path, capsys, texts, message):
    build = extracted_build(tmp_path, texts)
    assert merge.main(["--out", str(tmp_path / "lib"), "--build", str(build), "--extracted", "alpha", "beta"]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()
