"""Finger-centroid check tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from cases import make_cases, make_fingers
from conftest import kit_file

from akatune import magic, transistors
from akatune.checks import fingers
from akatune.gdsstamp import pin_dates

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "gds"
EMIT = ROOT / "akatune" / "tcl" / "emit.tcl"


@pytest.fixture(scope="module")
def rows():
    print(f"writing the finger-centroid cases to {CASES}")
    return make_fingers.finger_cases(CASES)


@pytest.fixture(scope="module")
def garbled():
    print(f"writing the garbled files to {CASES}")
    return make_cases.garbled(CASES)


def run_fingers(capsys, *paths) -> tuple:
    code = fingers.main([str(path) for path in paths])
    out = capsys.readouterr().out
    print(out, end="")
    return code, out


# cases

def test_centred_row_passes_and_leaves_the_dummies_out(rows, capsys):
    code, out = run_fingers(capsys, rows["centred"])
    assert code == 0
    lines = out.splitlines()
    assert lines[0] == ("  10 gates, centre (6.250, 0.500) um, source S; "
                        "dummies: 2 gates with both sides on the source")
    assert lines[1:3] == ["  device DA: 4 gates, dx = 0 nm, dy = 0 nm", "  device DB: 4 gates, dx = 0 nm, dy = 0 nm"]
    assert lines[-1] == "fingers PASS fingers_centred: worst offset 0 nm (DA)"


def test_one_grid_step_off_passes_at_the_limit(rows, capsys):
    code, out = run_fingers(capsys, rows["step"])
    assert code == 0
    assert out.splitlines()[-1] == "fingers PASS fingers_step: worst offset 5 nm (DA)"


def test_one_database_unit_past_the_step_fails(rows, capsys):
    code, out = run_fingers(capsys, rows["past_step"])
    assert code != 0
    assert out.splitlines()[-1] == ("fingers FAIL fingers_past_step: worst offset 6 nm (DA) "
                                    "is more than one grid step of 5 nm")


@pytest.mark.parametrize("case, worst, offsets", [
    ("a_worse", "DA", {"DA": 20, "DB": -10}),
    ("b_worse", "DB", {"DA": 10, "DB": -20}),
])
def test_worst_device_is_picked_in_either_order(rows, capsys, case, worst, offsets):
    result = fingers.check_file(rows[case])
    assert {device.name: device.dx for device in result.found} == offsets
    code, out = run_fingers(capsys, rows[case])
    assert code != 0
    assert out.splitlines()[-1].startswith(f"fingers FAIL fingers_{case}: worst offset 20 nm ({worst})")


def test_offset_matches_the_hand_calculation(rows, capsys):
    # finger 1 of A moves 140 nm right; A has 4 gates of one size, so its centroid moves 140 / 4 nm
    result = fingers.check_file(rows["hand"])
    device = next(device for device in result.found if device.name == "DA")
    assert (device.dx, device.dy) == (35, 0)
    code, out = run_fingers(capsys, rows["hand"])
    assert code != 0
    assert "device DA: 4 gates, dx = 35 nm, dy = 0 nm" in out


def test_two_rows_crossed_pass(rows, capsys):
    code, out = run_fingers(capsys, rows["quad"])
    assert code == 0
    assert "12 gates, centre (3.950, 3.500) um, source S; dummies: 4 gates" in out
    assert out.splitlines()[-1] == "fingers PASS fingers_quad: worst offset 0 nm (DA)"


def test_unlabelled_drains_are_named_by_place(rows, capsys):
    code, out = run_fingers(capsys, rows["unlabelled"])
    assert code == 0
    assert "source unlabelled" in out
    assert "device the drain net at (2.225, 0.500): 4 gates" in out


@pytest.mark.parametrize("case, words", [
    ("one_device", "found 1 device, a matched cell needs at least 2"),
    ("two_sources", "no net is beside every gate, so the common source is unknown"),
    ("quad_apart", "no net is beside every gate, so the common source is unknown"),
    ("edge_gate", "the gate at (0.075, 0.500) has diffusion on 1 side, not 2"),
])
def test_cell_that_cannot_be_judged_fails(rows, capsys, case, words):
    code, out = run_fingers(capsys, rows[case])
    assert code != 0
    assert out.splitlines()[-1] == f"fingers FAIL fingers_{case}: {words}"


def test_cell_without_gates_fails(capsys):
    path = make_cases.ring_case(CASES, "fingers_no_gates", nfets=(), mims=((3000, 3000),))
    code, out = run_fingers(capsys, path)
    assert code != 0
    assert out == "fingers FAIL fingers_no_gates: no gates found (no poly over diffusion)\n"


# gate nets

def test_swapped_gate_contacts_of_an_a_and_a_b_finger_fail(rows, capsys):
    code, out = run_fingers(capsys, rows["gates_swapped"])
    assert code != 0
    assert "device DA gated by GB: 1 gate, dx = -4025 nm, dy = 0 nm" in out
    assert out.splitlines()[-1] == (
        "fingers FAIL fingers_gates_swapped: the fingers on drain DA have their gates on 2 nets: GA (3 gates), "
        "GB (1 gate); the fingers on drain DB have their gates on 2 nets: GA (1 gate), GB (3 gates); "
        "worst offset 4025 nm (DA gated by GB) is more than one grid step of 5 nm")


def test_swapped_gate_contacts_across_two_rows_fail(rows, capsys):
    # drains alone put both devices on the centre here, so only the gate nets show the swap
    code, out = run_fingers(capsys, rows["gates_swapped_quad"])
    assert code != 0
    assert out.splitlines()[-1].startswith(
        "fingers FAIL fingers_gates_swapped_quad: the fingers on drain DA have their gates on 2 nets: "
        "GA (2 gates), GB (2 gates); the fingers on drain DB have their gates on 2 nets: GA (2 gates), GB (2 gates)")


@pytest.mark.parametrize("case, words", [
    ("gate_on_b", "the fingers on drain DA have their gates on 2 nets: GA (3 gates), GB (1 gate)"),
    ("gate_floating", "the fingers on drain DA have their gates on 2 nets: GA (3 gates), "
                      "the gate net at (2.225, 0.500) (1 gate)"),
])
def test_one_finger_off_its_device_gate_fails(rows, capsys, case, words):
    code, out = run_fingers(capsys, rows[case])
    assert code != 0
    assert out.splitlines()[-1].startswith(f"fingers FAIL fingers_{case}: {words}; worst offset ")


def test_two_top_cells_fail(rows, capsys):
    code, out = run_fingers(capsys, rows["two_tops"])
    assert code != 0
    assert out == (f"fingers FAIL fingers_two_tops: {rows['two_tops']} has 2 top cells "
                   f"(fingers_two_tops, stray), not one\n")


@pytest.mark.parametrize("case, words", [
    ("noise", "is not a GDS stream"),
    ("truncated", "is garbled"),
    ("text", "is garbled"),
])
def test_garbled_file_fails(garbled, capsys, case, words):
    code, out = run_fingers(capsys, garbled[case])
    assert code != 0
    assert out.startswith(f"fingers FAIL {garbled[case].stem}: ") and words in out


def test_missing_file_fails_and_the_rest_are_still_checked(rows, capsys):
    missing = CASES / "not_written.gds"
    code, out = run_fingers(capsys, missing, rows["centred"])
    assert code != 0
    lines = out.splitlines()
    assert lines[0] == f"fingers FAIL not_written: {missing} is missing"
    assert lines[-1].startswith("fingers PASS fingers_centred")


def test_command_exits_non_zero_on_failure(rows):
    run = subprocess.run([sys.executable, "-m", "akatune.checks.fingers", str(rows["past_step"])],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1].startswith("fingers FAIL fingers_past_step: ")


# drawn cells, through Magic

def draw(layout, build: Path) -> Path:
    """Write a layout's GDS with the build's own Magic step and pin its dates."""
    for folder in ("magic", "gds", "lef"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    magic.write(layout, build / "magic")
    rcfile = kit_file("magic", "libs.tech/magic/sky130A.magicrc")
    env = dict(os.environ, AKATUNE_CELL=layout.name, AKATUNE_BUILD=str(build), HOME=str(build))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EMIT)], env=env, cwd=build,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    path = build / "gds" / f"{layout.name}.gds"
    assert run.returncode == 0 and path.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    path.write_bytes(pin_dates(path.read_bytes()))
    return path


@pytest.mark.parametrize("name", ["nfet_mirror_tail", "nfet_pair_long", "pfet_pair_long"])
def test_common_centroid_cells_pass(tmp_path, capsys, name):
    print(f"drawing {name} with Magic")
    path = draw(transistors.CATALOGUE_CELLS[name][0](), tmp_path)
    code, out = run_fingers(capsys, path)
    assert code == 0
    assert out.splitlines()[-1] == f"fingers PASS {name}: worst offset 0 nm ({'IN' if 'mirror' in name else 'DA'})"


def test_interdigitated_mirror_is_off_centre(tmp_path, capsys):
    print("drawing nfet_mirror_small with Magic")
    path = draw(transistors.CATALOGUE_CELLS["nfet_mirror_small"][0](), tmp_path)
    code, out = run_fingers(capsys, path)
    assert code != 0
    assert "device IN: 2 gates, dx = -1580 nm, dy = 0 nm" in out


# mutants of the built cells

def built(name: str) -> Path:
    path = BUILT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make all` first")
    return path


def bus_of(layout: db.Layout, cell: db.Cell, name: str) -> db.Box:
    """The metal2 bus under the label name."""
    label = next(shape.text for shape in cell.shapes(layout.layer(69, 5)).each() if shape.text_string == name)
    return next(shape.bbox() for shape in cell.shapes(layout.layer(69, 20)).each()
                if shape.bbox().contains(label.trans.disp))


def test_nfet_pair_long_with_swapped_gate_vias_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built("nfet_pair_long")))
    cell = layout.top_cell()
    vias, metal1 = cell.shapes(layout.layer(68, 44)), cell.shapes(layout.layer(68, 20))

    # move the gate via on GA to GB and the one on GB to GA, each with metal1 down or up to its new bus
    buses = {name: bus_of(layout, cell, name) for name in ("GA", "GB")}
    found = {name: [shape for shape in vias.each() if bus.contains(shape.bbox().center())]
             for name, bus in buses.items()}
    assert [len(found[name]) for name in ("GA", "GB")] == [1, 1], "the labelled gate buses moved"
    for name, other in (("GA", "GB"), ("GB", "GA")):
        via = found[name][0].bbox()
        moved = via.moved(0, buses[other].center().y - via.center().y)
        metal1.insert((via + moved).enlarged(55, 55))
        vias.erase(found[name][0])
        vias.insert(moved)
    path = tmp_path / "nfet_pair_long.gds"
    layout.write(str(path))

    print("checking nfet_pair_long with the gate vias of its bottom row swapped")
    code, out = run_fingers(capsys, path)
    assert code != 0
    assert out.splitlines()[-1].startswith(
        "fingers FAIL nfet_pair_long: the fingers on drain DA have their gates on 2 nets: GA (2 gates), "
        "GB (2 gates); the fingers on drain DB have their gates on 2 nets: GA (2 gates), GB (2 gates)")


def test_nfet_pair_long_with_a_second_top_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built("nfet_pair_long")))
    stray = layout.create_cell("stray")
    stray.shapes(layout.layer(65, 20)).insert(db.Box(40000, 0, 41000, 1000))
    stray.shapes(layout.layer(66, 20)).insert(db.Box(40400, -200, 40550, 1200))
    path = tmp_path / "nfet_pair_long.gds"
    layout.write(str(path))

    print("checking nfet_pair_long with a stray second top cell holding a gate")
    code, out = run_fingers(capsys, path)
    assert code != 0
    assert out.splitlines()[-1] == (f"fingers FAIL nfet_pair_long: {path} has 2 top cells "
                                    f"(nfet_pair_long, stray), not one")
