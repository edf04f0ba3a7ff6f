"""Xschem writer tests."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import kit_file

from akatune.schematic import (GENERATED, Device, Part, Port, Schematic, SchematicError, flattened, joined,
                               write_schematic)

ROOT = Path(__file__).resolve().parents[1]

NFET = Device(
    name="M1",
    symbol="sky130_fd_pr/nfet_01v8.sym",
    params=(
        ("W", "0.84"),
        ("L", "0.15"),
        ("nf", "1"),
        ("mult", "4"),
        ("model", "nfet_01v8"),
        ("spiceprefix", "X"),
    ),
    pins=(("D", "TOP"), ("G", "G"), ("S", "VSS"), ("B", "VSS")),
)
CAP = Device(
    name="C1",
    symbol="sky130_fd_pr/cap_mim_m3_1.sym",
    params=(
        ("model", "cap_mim_m3_1"),
        ("W", "20"),
        ("L", "10"),
        ("MF", "1"),
        ("spiceprefix", "X"),
    ),
    pins=(("c0", "TOP"), ("c1", "VSS")),
)
PORTS = (Port("TOP", "inout"), Port("G", "in"), Port("VSS", "inout"))
CELL = Schematic(cell="nfet_cap", ports=PORTS, devices=(NFET, CAP))

LVS_TCL = "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory"


def kit_rcfile() -> Path:
    return kit_file("xschem", "libs.tech/xschem/xschemrc")


def run_xschem(root: Path, arguments: list, library: Path | None = None) -> None:
    rcfile = kit_rcfile()

    # start from an empty home
    home = root / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    if library is not None:
        env["XSCHEM_USER_LIBRARY_PATH"] = str(library)

    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile), *arguments]
    result = subprocess.run(
        command,
        cwd=root,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, f"{command} exited {result.returncode}\n{result.stdout}{result.stderr}"


def netlist(root: Path, cell: str, library: Path | None = None) -> list:
    run_xschem(
        root,
        [
            "-n",
            "-s",
            "--tcl",
            LVS_TCL,
            "-o",
            "build/spice",
            "--netlist_filename",
            f"{cell}.spice",
            f"build/xschem/{cell}.sch",
        ],
        library,
    )

    # join continuation lines into whole cards
    text = (root / "build" / "spice" / f"{cell}.spice").read_text()
    return [line.split() for line in text.replace("\n+", " ").splitlines() if line.strip()]


def snapshot(folder: Path) -> dict:
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def test_netlist_has_ports_in_order_and_sized_devices(tmp_path):
    kit_rcfile()
    written = write_schematic(CELL, tmp_path / "build" / "xschem")
    assert [path.name for path in written] == ["nfet_cap.sch", "nfet_cap.sym"]

    cards = netlist(tmp_path, "nfet_cap")
    assert [card for card in cards if card[0] == ".subckt"] == [[".subckt", "nfet_cap", "TOP", "G", "VSS"]]
    assert [card for card in cards if card[0] == ".ends"] == [[".ends"]]

    # check device lines, one per device and no stray nets
    devices = [card for card in cards if not card[0].startswith(("*", "."))]
    assert devices == [
        ["XM1", "TOP", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "L=0.15", "W=0.84", "nf=1", "m=4"],
        ["XC1", "TOP", "VSS", "sky130_fd_pr__cap_mim_m3_1", "W=20", "L=10", "m=1"],
    ]


def test_cell_symbol_netlists_as_subcircuit_call(tmp_path):
    kit_rcfile()
    folder = tmp_path / "build" / "xschem"
    write_schematic(CELL, folder)

    # find the cell symbol's pin centres
    symbol = (folder / "nfet_cap.sym").read_text()
    pins = {
        name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
        for x1, y1, x2, y2, name in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) ", symbol, re.M)
    }
    assert list(pins) == ["TOP", "G", "VSS"]

    # write a parent that ties each pin to a port of its own
    parent_nets = {"TOP": "A", "G": "B", "VSS": "C"}
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("C {nfet_cap.sym} 0 0 0 0 {name=x1}")
    for index, (pin, (x, y)) in enumerate(pins.items()):
        net = parent_nets[pin]
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={net}}}")
        lines.append(f"C {{iopin.sym}} -300 {index * 40} 0 0 {{name=p{index} lab={net}}}")
    (folder / "parent.sch").write_text("\n".join(lines) + "\n")

    cards = netlist(tmp_path, "parent", library=folder)
    assert ["x1", "A", "B", "C", "nfet_cap"] in cards
    assert [".subckt", "nfet_cap", "TOP", "G", "VSS"] in cards


def test_output_is_deterministic(tmp_path):
    first = write_schematic(CELL, tmp_path / "first")
    before = snapshot(tmp_path / "first")
    write_schematic(CELL, tmp_path / "first")
    write_schematic(CELL, tmp_path / "second")

    assert snapshot(tmp_path / "first") == before
    assert snapshot(tmp_path / "second") == before
    for path in first:
        text = path.read_text()
        assert text.startswith("v {xschem version=3.4.7 file_version=1.2}\n")
        assert str(tmp_path) not in text
        assert os.environ.get("PDK_ROOT", "/opt/pdk") not in text
        assert "\r" not in text


def test_xschem_saves_the_files_unchanged(tmp_path):
    kit_rcfile()
    folder = tmp_path / "build" / "xschem"
    write_schematic(CELL, folder)

    # load each file into xschem and save it again
    for name, kind in (("nfet_cap.sch", "schematic"), ("nfet_cap.sym", "symbol")):
        saved = tmp_path / f"saved_{name}"
        run_xschem(
            tmp_path,
            ["--tcl", "set undo_type memory", "--command", f"xschem saveas {saved} {kind}", str(folder / name)],
        )
        assert saved.read_bytes() == (folder / name).read_bytes(), name


BAD_INPUTS = {
    "unknown symbol": (
        replace(CELL, devices=(replace(NFET, symbol="sky130_fd_pr/nokit.sym"), CAP)),
        r"sky130_fd_pr/nokit\.sym is not in the kit",
    ),
    "missing pin": (
        replace(CELL, devices=(replace(NFET, pins=NFET.pins[:3]), CAP)),
        r"no net given for B of sky130_fd_pr/nfet_01v8\.sym",
    ),
    "pin named twice": (
        replace(CELL, devices=(replace(NFET, pins=NFET.pins + (("D", "TOP"),)), CAP)),
        r"pin D is named 2 times",
    ),
    "pin the symbol lacks": (
        replace(CELL, devices=(NFET, replace(CAP, pins=CAP.pins + (("c2", "G"),)))),
        r"pin 'c2' is not a pin of sky130_fd_pr/cap_mim_m3_1\.sym",
    ),
    "bad port direction": (
        replace(CELL, ports=(PORTS[0], Port("G", "input"), PORTS[2])),
        r"port G: direction 'input' is not one of in, out, inout",
    ),
    "port without net": (
        replace(CELL, ports=PORTS + (Port("VDD", "inout"),)),
        r"port VDD is not a net of any device pin",
    ),
    "duplicate instance name": (
        replace(CELL, devices=(NFET, replace(CAP, name="M1"))),
        r"duplicate instance name M1",
    ),
}


@pytest.mark.parametrize("schematic, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_writes_nothing(tmp_path, schematic, message):
    fresh = tmp_path / "fresh" / "xschem"
    with pytest.raises(SchematicError, match=message):
        write_schematic(schematic, fresh)
    assert not (tmp_path / "fresh").exists()

    # keep an earlier good cell intact
    existing = tmp_path / "existing"
    write_schematic(CELL, existing)
    before = snapshot(existing)
    with pytest.raises(SchematicError, match=message):
        write_schematic(schematic, existing)
    assert snapshot(existing) == before


def test_ring_only_port_reaches_the_subcircuit_line(tmp_path):
    kit_rcfile()
    cell = Schematic(cell="ring_port", ports=PORTS + (Port("SUB", "inout", ring_only=True),), devices=(NFET, CAP))
    write_schematic(cell, tmp_path / "build" / "xschem")
    cards = netlist(tmp_path, "ring_port")
    assert [card for card in cards if card[0] == ".subckt"] == [[".subckt", "ring_port", "TOP", "G", "VSS", "SUB"]]


def test_ring_only_port_used_by_a_device_is_refused(tmp_path):
    cell = Schematic(cell="ring_port", ports=(Port("TOP", "inout"), Port("G", "in"), Port("VSS", "inout", ring_only=True)),
                     devices=(NFET, CAP))
    with pytest.raises(SchematicError, match="ring_only"):
        write_schematic(cell, tmp_path / "build" / "xschem")
    assert not (tmp_path / "build").exists()


# generator lines

def test_files_say_they_are_generated(tmp_path):
    sch, sym = write_schematic(CELL, tmp_path)
    sch_lines = sch.read_text().splitlines()
    assert sch_lines[0].startswith("v {xschem version=")
    assert f"T {{{GENERATED}}} 0 -80 0 0 0.3 0.3 {{}}" in sch_lines
    assert f"T {{{GENERATED}}} -60 -80 0 0 0.2 0.2 {{hide=instance}}" in sym.read_text().splitlines()
    assert "akatune.schematic" in GENERATED and "do not edit" in GENERATED


# missing kit

@pytest.mark.parametrize("pdk_root, message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("{tmp}/nokit", "holds no sky130A kit"),
])
def test_missing_kit_writes_nothing(tmp_path, monkeypatch, pdk_root, message):
    (tmp_path / "nokit").mkdir()
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", pdk_root.format(tmp=tmp_path))
    with pytest.raises(SchematicError, match=message):
        write_schematic(CELL, tmp_path / "build" / "xschem")
    assert not (tmp_path / "build").exists()


# failed xschem runs

def run_make(build: Path, target: Path, *arguments) -> subprocess.CompletedProcess:
    """Run the project's Makefile on a build folder of the test's own."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", str(ROOT), f"BUILD={build}", *arguments, str(target)]
    print("running", " ".join(command))
    return subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300)


def netlist_rule(tmp_path: Path, edit) -> tuple:
    """Run the netlist rule on an edited schematic in a build that holds an hour-old netlist."""
    kit_rcfile()
    build = tmp_path / "build"
    sch, _ = write_schematic(CELL, build / "xschem")
    sch.write_text(edit(sch.read_text()))
    (build / "sources.stamp").touch()

    # leave a netlist from an earlier build
    spice = build / "spice" / "nfet_cap.spice"
    spice.parent.mkdir()
    spice.write_text(".subckt nfet_cap TOP G VSS\n.ends\n")
    hour_ago = time.time() - 3600
    os.utime(spice, (hour_ago, hour_ago))

    run = run_make(build, spice, "-o", str(build / "sources.stamp"))
    print(run.stderr)
    return run, spice


def test_netlist_rule_passes_a_good_schematic(tmp_path):
    run, spice = netlist_rule(tmp_path, lambda text: text)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert ".subckt nfet_cap TOP G VSS" in spice.read_text()
    assert "XM1" in spice.read_text()


BROKEN_SCHEMATICS = {
    "missing symbol": (lambda text: text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nokit.sym"),
                       "Symbol not found: sky130_fd_pr/nokit.sym"),
    "unread record": (lambda text: text + "Q {nokit} 0 0\n", "SKIP RECORD"),
    "gate left open": (lambda text: text.replace("{name=l2 lab=G}", "{name=l2 lab=nokit}"), "open net: G"),
}


@pytest.mark.parametrize("edit, message", BROKEN_SCHEMATICS.values(), ids=BROKEN_SCHEMATICS.keys())
def test_xschem_error_leaves_no_netlist(tmp_path, edit, message):
    run, spice = netlist_rule(tmp_path, edit)
    assert run.returncode != 0
    assert message in run.stderr
    assert "xschem failed to netlist nfet_cap" in run.stderr
    assert not spice.exists()


# flat composition

def test_parts_join_by_port_name_and_keep_inner_nets_apart():
    print("two parts joined flat")
    inner = replace(CELL, devices=(replace(NFET, pins=(("D", "MID"), ("G", "G"), ("S", "VSS"), ("B", "VSS"))),
                                   replace(CAP, pins=(("c0", "TOP"), ("c1", "MID")))))
    cell = flattened("pair", (Port("A", "inout"), Port("B", "inout"), Port("G", "in"), Port("VSS", "inout")),
                     (Part("one", inner, (("TOP", "A"),)), Part("two", inner, (("TOP", "B"),))))
    nets = {device.name: dict(device.pins) for device in cell.devices}
    assert nets["one_M1"] == {"D": "one_MID", "G": "G", "S": "VSS", "B": "VSS"}
    assert nets["two_M1"] == {"D": "two_MID", "G": "G", "S": "VSS", "B": "VSS"}
    assert nets["one_C1"] == {"c0": "A", "c1": "one_MID"}
    assert nets["two_C1"] == {"c0": "B", "c1": "two_MID"}
    assert [device.params for device in cell.devices] == [NFET.params, CAP.params] * 2


def test_a_net_given_for_no_port_is_refused():
    with pytest.raises(SchematicError, match="BOTTOM"):
        joined(Part("one", CELL, (("BOTTOM", "X"),)))


def test_a_port_given_twice_is_refused():
    with pytest.raises(SchematicError, match="twice"):
        joined(Part("one", CELL, (("TOP", "A"), ("TOP", "B"))))


def test_a_part_placed_twice_is_refused():
    with pytest.raises(SchematicError, match="part one is placed twice"):
        flattened("pair", PORTS, (Part("one", CELL), Part("one", CELL)))


def test_an_inner_net_named_like_a_joined_net_is_refused():
    inner = replace(CELL, devices=(replace(NFET, pins=(("D", "MID"), ("G", "G"), ("S", "VSS"), ("B", "VSS"))),
                                   CAP))
    with pytest.raises(SchematicError, match="one_MID"):
        flattened("pair", PORTS, (Part("one", inner), Part("two", CELL, (("TOP", "one_MID"),))))


def test_a_cell_port_that_no_part_reaches_is_refused():
    with pytest.raises(SchematicError, match="port OUT"):
        flattened("single", PORTS + (Port("OUT", "out"),), (Part("one", CELL),))


def test_flat_cell_netlists(tmp_path):
    print("a flat cell through xschem")
    cell = flattened("flat", PORTS, (Part("one", CELL), Part("two", CELL)))
    write_schematic(cell, tmp_path / "build" / "xschem")
    cards = netlist(tmp_path, "flat")
    devices = [card for card in cards if card[0].startswith("X")]
    assert [card[0] for card in devices] == ["Xone_M1", "Xone_C1", "Xtwo_M1", "Xtwo_C1"]
