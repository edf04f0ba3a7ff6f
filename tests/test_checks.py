"""Own layout check tests"""

import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest
from cases import make_cases
from conftest import kit_file

from akatune.checks import centroid, gds, guardring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "gds"
CELLS = ("capunit", "bankswitch", "capbank6")


@pytest.fixture(scope="module")
def rings():
    print(f"writing the guard-ring cases to {CASES}")
    return make_cases.guard_cases(CASES)


@pytest.fixture(scope="module")
def arrays():
    print(f"writing the centroid cases to {CASES}")
    return make_cases.centroid_cases(CASES)


@pytest.fixture(scope="module")
def tops():
    print(f"writing the top-cell cases to {CASES}")
    return make_cases.top_cases(CASES)


@pytest.fixture(scope="module")
def garbled():
    print(f"writing the garbled files to {CASES}")
    return make_cases.garbled(CASES)


def run_guardring(capsys, *paths) -> tuple:
    code = guardring.main([str(path) for path in paths])
    out = capsys.readouterr().out
    print(out, end="")
    return code, out


def run_centroid(capsys, path, bits=3) -> tuple:
    code = centroid.main(["--bits", str(bits), str(path)])
    out = capsys.readouterr().out
    print(out, end="")
    return code, out


# guard ring

def test_clean_ring_round_a_transistor_and_a_mim_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["clean"])
    assert code == 0
    assert out.startswith("guard ring PASS ring_clean: one closed p-tap ring round all 2 devices (1 gate, 1 MIM plate)")


def test_ring_with_a_one_step_gap_fails(rings, capsys):
    code, out = run_guardring(capsys, rings["gap"])
    assert code != 0
    assert out == "guard ring FAIL ring_gap: the p-tap ring is not closed (1 p-tap piece, none forms a loop)\n"


def test_device_touching_the_inner_edge_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["touching"])
    assert code == 0
    assert "PASS ring_touching" in out


def test_device_just_outside_the_ring_fails(rings, capsys):
    code, out = run_guardring(capsys, rings["outside"])
    assert code != 0
    assert out == "guard ring FAIL ring_outside: 1 device outside the ring at (6.420, 1.420)\n"


def test_two_devices_outside_are_both_reported(rings, capsys):
    code, out = run_guardring(capsys, rings["two_outside"])
    assert code != 0
    assert "FAIL ring_two_outside: 2 devices outside the ring at " in out
    assert "(-1.500, 1.420)" in out and "(1.500, 8.420)" in out


def test_gate_touching_the_inner_edge_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["gate_touching"])
    assert code == 0
    assert out.startswith("guard ring PASS ring_gate_touching: one closed p-tap ring round all 3 devices (2 gates, ")


@pytest.mark.parametrize("case, words", [
    ("gate_past", "1 device outside the ring at (1.500, 5.581)"),
    ("plate_past", "1 device outside the ring at (5.251, 3.750)"),
    ("gate_on_tap", "1 device outside the ring at (6.175, 1.420)"),
    ("plate_across_tap", "1 device outside the ring at (6.250, 3.750)"),
])
def test_device_one_unit_past_the_inner_edge_or_on_the_tap_fails(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out == f"guard ring FAIL {rings[case].stem}: {words}\n"


@pytest.mark.parametrize("case, words", [
    ("two_rings", "1 device outside the ring at (8.500, 1.420)"),
    ("two_rings_flipped", "1 device outside the ring at (1.500, 1.420)"),
])
def test_ring_holding_more_devices_is_taken_on_either_side(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out == f"guard ring FAIL {rings[case].stem}: {words}\n"


def frame(x0: int, y0: int, x1: int, y1: int) -> db.Polygon:
    ring = db.Polygon(db.Box(x0 - 340, y0 - 340, x1 + 340, y1 + 340))
    ring.insert_hole(db.Box(x0, y0, x1, y1))
    return ring


def device(kind: str, x: int, y: int) -> tuple:
    return kind, db.Polygon(db.Box(x, y, x + 150, y + 840))


SMALL = frame(0, 0, 6000, 6000)
LARGE = frame(7000, 0, 15000, 8000)
OPEN = db.Polygon(db.Box(-2000, 0, -1000, 9000))


@pytest.mark.parametrize("taps", [[SMALL, LARGE], [LARGE, SMALL], [OPEN, LARGE, SMALL], [SMALL, LARGE, OPEN]])
def test_best_ring_takes_the_ring_holding_more_devices_in_either_order(taps):
    items = [device("gate", 1000, 1000), device("MIM plate", 3000, 3000), device("gate", 8000, 1000)]
    ring, outside = guardring.best_ring(taps, items)
    assert ring == SMALL
    assert outside == items[2:]


@pytest.mark.parametrize("taps", [[SMALL, LARGE], [LARGE, SMALL]])
def test_best_ring_takes_the_larger_ring_when_both_hold_as_many(taps):
    items = [device("gate", 1000, 1000), device("gate", 8000, 1000)]
    ring, outside = guardring.best_ring(taps, items)
    assert ring == LARGE
    assert outside == items[:1]


def test_best_ring_without_a_closed_ring_leaves_every_device_outside():
    items = [device("gate", 1000, 1000)]
    assert guardring.best_ring([OPEN], items) == (None, items)
    assert guardring.best_ring([], items) == (None, items)


def test_nwell_with_its_ntap_ring_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["well"])
    assert code == 0
    assert "PASS ring_well: one closed p-tap ring round all 3 devices (2 gates, 1 MIM plate), 1 n-well" in out


def test_nwell_without_an_ntap_ring_fails(rings, capsys):
    code, out = run_guardring(capsys, rings["well_without_ring"])
    assert code != 0
    assert out == "guard ring FAIL ring_well_without_ring: n-well at (4.250, 1.600) has no n-tap ring\n"


@pytest.mark.parametrize("case, words", [
    ("no_devices", "no devices found"),
    ("no_ring", "there is no p-tap"),
    ("other_name", "has no cell named ring_other_name (top cells: ring_cell)"),
])
def test_cell_that_cannot_pass_fails(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out.startswith("guard ring FAIL ") and words in out


@pytest.mark.parametrize("case, words", [
    ("noise", "is not a GDS stream"),
    ("truncated", "is garbled"),
    ("text", "is garbled"),
])
def test_garbled_file_fails_the_guard_ring_check(garbled, capsys, case, words):
    code, out = run_guardring(capsys, garbled[case])
    assert code != 0
    assert out.startswith(f"guard ring FAIL {garbled[case].stem}: ") and words in out


def test_missing_file_fails_and_the_rest_are_still_checked(rings, capsys):
    missing = CASES / "not_written.gds"
    code, out = run_guardring(capsys, missing, rings["clean"])
    assert code != 0
    lines = out.splitlines()
    assert len(lines) == 2
    assert lines[0] == f"guard ring FAIL not_written: {missing} is missing"
    assert lines[1].startswith("guard ring PASS ring_clean")



# metal1 strap

def test_strap_cut_by_one_grid_step_fails(rings, capsys):
    code, out = run_guardring(capsys, rings["strap_cut"])
    assert code != 0
    assert out == ("guard ring FAIL ring_strap_cut: the metal1 strap over the p-tap ring is open, "
                   "ending at (6.170, 3.000) and (6.170, 3.005)\n")


def test_strap_narrowed_to_one_grid_step_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["strap_notch"])
    assert code == 0
    assert out.startswith("guard ring PASS ring_strap_notch: ")
    assert out.rstrip().endswith("every metal1 strap closed and labelled")


@pytest.mark.parametrize("case", ["sliver_below", "sliver_above"])
def test_loop_is_picked_over_a_metal1_sliver_on_either_side(rings, capsys, case):
    code, out = run_guardring(capsys, rings[case])
    assert code == 0
    assert f"PASS {rings[case].stem}: " in out


@pytest.mark.parametrize("case, words", [
    ("no_strap", "there is no metal1 strap over the p-tap ring"),
    ("no_label", "the metal1 strap over the p-tap ring carries no VSS label"),
    ("wrong_label", "the metal1 strap over the p-tap ring is labelled GND, not VSS"),
    ("two_labels", "the metal1 strap over the p-tap ring carries labels of 2 nets (VDD, VSS)"),
    ("label_off_strap", "the metal1 strap over the p-tap ring carries no VSS label"),
    ("well_strap_cut", "the metal1 strap over the n-tap ring of the n-well at (4.250, 1.600) is open, "
                       "ending at (3.330, 1.550) and (3.330, 1.555)"),
    ("well_no_label", "the metal1 strap over the n-tap ring of the n-well at (4.250, 1.600) carries no VDD label"),
    ("well_ground_label", "the metal1 strap over the n-tap ring of the n-well at (4.250, 1.600) is labelled VSS, "
                          "not VDD"),
])
def test_strap_fault_fails_and_is_named(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out == f"guard ring FAIL {rings[case].stem}: {words}\n"


def test_well_tied_to_another_net_passes_only_where_it_is_named(rings, capsys):
    path = rings["well_source_label"]
    code, out = run_guardring(capsys, path)
    assert code != 0
    assert out == (f"guard ring FAIL {path.stem}: the metal1 strap over the n-tap ring of the n-well at "
                   f"(4.250, 1.600) is labelled RS, not VDD\n")
    capsys.readouterr()
    code, out = run_guardring(capsys, path, "--wells", f"{path.stem}:RS")
    assert code == 0 and out.startswith(f"guard ring PASS {path.stem}: ")
    capsys.readouterr()
    code, out = run_guardring(capsys, path, "--wells", f"{path.stem}:NBIAS", "other:RS")
    assert code != 0 and "is labelled RS, not VDD or NBIAS" in out


def test_well_net_does_not_excuse_a_ground_label(rings, capsys):
    path = rings["well_ground_label"]
    code, out = run_guardring(capsys, path, "--wells", f"{path.stem}:RS")
    assert code != 0 and "is labelled VSS, not VDD or RS" in out


@pytest.mark.parametrize("entry", ["ring_well_source_label", "ring_well_source_label:", ":RS", "a:b:c"])
def test_garbled_well_net_is_refused(rings, capsys, entry):
    with pytest.raises(SystemExit) as stop:
        guardring.main([str(rings["well_source_label"]), "--wells", entry])
    assert stop.value.code != 0
    assert "--wells takes CELL:NET" in capsys.readouterr().err


# shared side of an abutment

@pytest.mark.parametrize("case", ["abut", "abut_unequal", "abut_unequal_flipped"])
def test_abutment_with_its_shared_side_passes(rings, capsys, case):
    code, out = run_guardring(capsys, rings[case], "--abutments", rings[case].stem)
    assert code == 0
    assert out.startswith(f"guard ring PASS {rings[case].stem}: one closed p-tap ring round all 2 devices")
    assert out.rstrip().endswith("a ring hole for each of the 2 cells")


@pytest.mark.parametrize("case, words", [
    ("abut_gap", "the p-tap ring has a broken side inside it, ending at (4.170, 3.000) and (4.170, 3.005)"),
    ("abut_gap_unequal", "the p-tap ring has a broken side inside it, ending at (4.170, 2.500) and (4.170, 3.400)"),
    ("abut_gap_flipped", "the p-tap ring has a broken side inside it, ending at (4.170, 2.500) and (4.170, 3.400)"),
    ("abut_tap_gap", "the p-tap ring has a broken side inside it, ending at (4.170, 3.000) and (4.170, 3.800)"),
    ("abut_strap_gap", "the metal1 strap over the p-tap ring is open, ending at (4.170, 3.000) and (4.170, 3.005)"),
    ("abut_no_bar_unequal", "the p-tap ring has a hole at (4.170, 3.000) that is not a rectangle"),
])
def test_gap_in_the_shared_side_fails(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out == f"guard ring FAIL {rings[case].stem}: {words}\n"


def test_abutment_without_its_shared_side_fails_only_as_an_abutment(rings, capsys):
    # Without the shared side the drawing is one ring round both devices, which a single cell may be.
    code, out = run_guardring(capsys, rings["abut_no_bar"])
    assert code == 0
    code, out = run_guardring(capsys, rings["abut_no_bar"], "--abutments", "ring_abut_no_bar")
    assert code != 0
    assert out.splitlines()[-1] == ("guard ring FAIL ring_abut_no_bar: the abutment's p-tap ring has 1 hole "
                                    "holding devices, so its shared side is missing")


# n-well within its ring

def test_well_device_touching_the_ntap_inner_edge_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["well_device_touching"])
    assert code == 0
    assert "PASS ring_well_device_touching: " in out


def test_well_device_one_unit_past_the_ntap_inner_edge_fails(rings, capsys):
    code, out = run_guardring(capsys, rings["well_device_past"])
    assert code != 0
    assert out == ("guard ring FAIL ring_well_device_past: n-well at (4.250, 1.600) has 1 device outside "
                   "its n-tap ring at (4.300, 1.781)\n")


def test_nwell_at_the_enclosure_limit_passes(rings, capsys):
    code, out = run_guardring(capsys, rings["well_at_limit"])
    assert code == 0
    assert "PASS ring_well_at_limit: " in out


@pytest.mark.parametrize("case, words", [
    ("well_past", "n-well at (4.237, 1.600) reaches more than 0.180 um past its n-tap ring at (2.978, 1.600)"),
    ("well_across", "n-well at (4.750, 1.600) reaches more than 0.180 um past its n-tap ring at (6.010, 1.600); "
                    "n-well at (4.750, 1.600) reaches over the p-tap ring at (6.170, 1.600)"),
    ("bare_well", "n-well at (4.250, 1.600) has no n-tap ring"),
    ("well_outside", "n-well at (11.250, 1.600) lies outside the p-tap ring"),
])
def test_nwell_fault_fails_and_names_the_well(rings, capsys, case, words):
    code, out = run_guardring(capsys, rings[case])
    assert code != 0
    assert out == f"guard ring FAIL {rings[case].stem}: {words}\n"


# mutants of the built cells

def mutant(tmp_path: Path, name: str, cuts: tuple = (), grows: tuple = ()) -> Path:
    """Copy a built cell, flattened, with boxes cut from or added to the given layers."""
    layout = db.Layout()
    layout.read(str(built(name)))
    cell = layout.cell(name)
    cell.flatten(True)
    for layers, box, remove in [(layers, box, True) for layers, box in cuts] + \
                               [(layers, box, False) for layers, box in grows]:
        for layer in layers:
            shapes = cell.shapes(layout.layer(*layer))
            region = db.Region(shapes)
            region = region - db.Region(box) if remove else region + db.Region(box)
            shapes.clear()
            shapes.insert(region)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ring_frame(name: str) -> tuple:
    """The outer box of a built cell's p-tap ring and the boxes of its holes from left to right."""
    layout = db.Layout()
    layout.read(str(built(name)))
    cell = layout.cell(name)
    drawn = gds.region(layout, cell, gds.TAP) & gds.region(layout, cell, gds.PSDM)
    ring = max(gds.pieces(drawn), key=lambda polygon: polygon.area())
    holes = [db.Polygon(list(ring.each_point_hole(index))).bbox() for index in range(ring.holes())]
    return ring.bbox(), sorted(holes, key=lambda box: box.left)


def shared_side(name: str, length: int) -> db.Box:
    """A slot of the given length across the middle of an abutment's shared ring side."""
    _, (left, right) = ring_frame(name)
    middle = (left.bottom + min(left.top, right.top)) // 2
    return db.Box(left.right, middle - length // 2, right.left, middle + length // 2)


@pytest.mark.parametrize("name, length", [
    ("pfet_mirror_long", 600), ("pfet_mirror_long", 2000), ("resladder", 600), ("abut_pc", 1000),
    ("abut_rr", 2000), ("abut_cc", 600), ("abut_pr", 1500),
])
def test_built_cell_with_its_strap_cut_fails(tmp_path, capsys, name, length):
    outer, _ = ring_frame(name)
    middle = (outer.bottom + outer.top) // 2
    slot = db.Box(outer.right - 400, middle - length // 2, outer.right + 100, middle + length // 2)
    print(f"cutting {length} nm of metal1 across the right side of the ring of {name}")
    code, out = run_guardring(capsys, mutant(tmp_path, name, cuts=(((gds.MET1,), slot),)))
    assert code != 0
    bottom, top = gds.um(db.Layout(), slot.bottom), gds.um(db.Layout(), slot.top)
    assert re.fullmatch(rf"guard ring FAIL {name}: the metal1 strap over the p-tap ring is open, "
                        rf"ending at \(([0-9.]+), {bottom}\) and \(\1, {top}\)", out.splitlines()[-1])


def test_built_cell_with_its_ntap_strap_cut_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built("pfet_mirror_long")))
    well = gds.region(layout, layout.cell("pfet_mirror_long"), gds.NWELL).bbox()
    outer = well.right - 180
    middle = (well.bottom + well.top) // 2
    slot = db.Box(outer - 400, middle - 300, outer + 50, middle + 300)
    print("cutting 600 nm of metal1 across the right side of the n-tap ring of pfet_mirror_long")
    code, out = run_guardring(capsys, mutant(tmp_path, "pfet_mirror_long", cuts=(((gds.MET1,), slot),)))
    assert code != 0
    assert out.splitlines()[-1].startswith("guard ring FAIL pfet_mirror_long: the metal1 strap over the n-tap ring "
                                           "of the n-well at (18.035, 4.320) is open, ending at ")


@pytest.mark.parametrize("name, length, layers", [
    ("abut_pr", 900, (gds.TAP, gds.LICON, gds.LI, gds.MCON, gds.MET1)),
    ("abut_cc", 800, (gds.TAP,)),
])
def test_built_abutment_with_a_gap_in_its_shared_side_fails(tmp_path, capsys, name, length, layers):
    slot = shared_side(name, length)
    print(f"cutting {length} nm from the shared ring side of {name}")
    path = mutant(tmp_path, name, cuts=((layers, slot),))
    code, out = run_guardring(capsys, path, "--abutments", name)
    assert code != 0
    x = gds.um(db.Layout(), Fraction(slot.left + slot.right, 2))
    assert out.splitlines()[-1] == (f"guard ring FAIL {name}: the p-tap ring has a broken side inside it, ending at "
                                    f"({x}, {gds.um(db.Layout(), slot.bottom)}) and ({x}, {gds.um(db.Layout(), slot.top)})")


def test_built_abutment_without_its_shared_side_fails(tmp_path, capsys):
    _, (left, right) = ring_frame("abut_cc")
    bar = db.Box(left.right, left.bottom, right.left, left.top)
    layers = (gds.TAP, gds.PSDM, gds.LICON, gds.LI, gds.MCON, gds.MET1)
    print("removing the shared ring side of abut_cc between its two holes")
    code, out = run_guardring(capsys, mutant(tmp_path, "abut_cc", cuts=((layers, bar),)), "--abutments", "abut_cc")
    assert code != 0
    assert out.splitlines()[-1] == ("guard ring FAIL abut_cc: the abutment's p-tap ring has 1 hole holding devices, "
                                    "so its shared side is missing")


@pytest.mark.parametrize("name, growth, words", [
    ("ntap_ring", 500, "reaches more than 0.180 um past its n-tap ring"),
    ("abut_np", 1000, "reaches over the p-tap ring"),
    ("abut_pc", 1000, "reaches over the p-tap ring"),
])
def test_built_cell_with_its_nwell_grown_left_fails(tmp_path, capsys, name, growth, words):
    layout = db.Layout()
    layout.read(str(built(name)))
    well = gds.region(layout, layout.cell(name), gds.NWELL).bbox()
    print(f"growing the n-well of {name} {growth} nm to the left")
    path = mutant(tmp_path, name, grows=(((gds.NWELL,), db.Box(well.left - growth, well.bottom, well.left, well.top)),))
    code, out = run_guardring(capsys, path, *(["--rings", name] if name == "ntap_ring" else []))
    assert code != 0
    line = out.splitlines()[-1]
    assert line.startswith(f"guard ring FAIL {name}: n-well at ") and words in line
    assert "outside the ring" not in line


def test_built_abutments_pass_as_abutments():
    names = [path.stem for path in sorted(BUILT.glob("abut_*.gds"))]
    assert names, f"no abutment cells in {BUILT}: run `make all` first"
    print(f"checking the shared ring sides of {', '.join(names)}")
    run = subprocess.run([sys.executable, "-m", "akatune.checks.guardring", *(str(built(name)) for name in names),
                          "--abutments", *names], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert [line.split(":")[0] for line in run.stdout.splitlines()] == [f"guard ring PASS {name}" for name in names]


# centroid

def test_centred_array_passes_and_leaves_the_dummies_out(arrays, capsys):
    code, out = run_centroid(capsys, arrays["centred"])
    assert code == 0
    assert "dummies: 2 plates on the net of the plate at (13.000, 17.000), the ring's net" in out
    assert [line.split(":")[0].strip() for line in out.splitlines()[1:4]] == ["weight 0", "weight 1", "weight 2"]
    assert out.splitlines()[-1] == "centroid PASS array_centred: worst offset 0 nm (weight 0)"


def test_one_grid_step_off_passes_at_the_limit(arrays, capsys):
    code, out = run_centroid(capsys, arrays["step"])
    assert code == 0
    assert out.splitlines()[-1] == "centroid PASS array_step: worst offset 5 nm (weight 0)"


def test_one_database_unit_past_the_step_fails(arrays, capsys):
    code, out = run_centroid(capsys, arrays["past_step"])
    assert code != 0
    assert out.splitlines()[-1] == ("centroid FAIL array_past_step: worst offset 6 nm (weight 0) "
                                    "is more than one grid step of 5 nm")


@pytest.mark.parametrize("case, worst, offsets", [
    ("lsb_worse", 0, {0: (0, 20), 1: (-10, 0), 2: (0, 0)}),
    ("pair_worse", 1, {0: (0, 10), 1: (-20, 0), 2: (0, 0)}),
])
def test_worst_weight_is_picked_in_either_order(arrays, capsys, case, worst, offsets):
    result = centroid.check_file(arrays[case], 3)
    assert {weight.bit: (weight.dx, weight.dy) for weight in result.found} == offsets
    code, out = run_centroid(capsys, arrays[case])
    assert code != 0
    assert out.splitlines()[-1].startswith(f"centroid FAIL array_{case}: worst offset 20 nm (weight {worst})")


def test_offset_matches_the_hand_calculation(arrays, capsys):
    # weight 2 sits on sites (1, 0), (-1, 0), (1, 1) and (-1, -1), and the plate on (-1, 0) is moved 140 nm right
    plate_centres = [10000 + 3000, 10000 - 3000 + 140, 10000 + 3000, 10000 - 3000]
    centroid_x = Fraction(sum(plate_centres), 4)                         # 10035 nm
    array_centre_x = Fraction((10000 - 3000 - 750) + (10000 + 3000 + 750), 2)   # 10000 nm
    assert centroid_x - array_centre_x == 35

    result = centroid.check_file(arrays["hand"], 3)
    weight = next(weight for weight in result.found if weight.bit == 2)
    assert (weight.dx, weight.dy) == (35, 0)
    code, out = run_centroid(capsys, arrays["hand"])
    assert code != 0
    assert "weight 2: 4 plates on the net of the plate at (7.000, 17.000), dx = 35 nm, dy = 0 nm" in out
    assert out.splitlines()[-1].startswith("centroid FAIL array_hand: worst offset 35 nm (weight 2)")


@pytest.mark.parametrize("bits, words", [
    (4, "found weights of 1, 2, 4 plates, --bits 4 needs 1, 2, 4, 8"),
    (2, "found weights of 1, 2, 4 plates, --bits 2 needs 1, 2"),
])
def test_weights_other_than_bits_fail(arrays, capsys, bits, words):
    code, out = run_centroid(capsys, arrays["centred"], bits)
    assert code != 0
    assert out.splitlines()[-1] == f"centroid FAIL array_centred: {words}"


def test_net_of_three_plates_is_not_a_weight(arrays, capsys):
    code, out = run_centroid(capsys, arrays["three_plates"])
    assert code != 0
    assert "has 3 plates, not a power of two" in out.splitlines()[-1]


def test_array_with_its_dummy_ring_passes(arrays, capsys):
    code, out = run_centroid(capsys, arrays["dummy_ring"])
    assert code == 0
    assert "dummies: 18 plates on the net of the plate at (4.000, 14.000), the ring's net" in out
    assert "  sites: 5 columns by 5 rows" in out.splitlines()
    assert out.splitlines()[-1] == "centroid PASS array_dummy_ring: worst offset 0 nm (weight 0)"


@pytest.mark.parametrize("case, words", [
    ("dummy_stacked", "no plate on 1 site at (4.000, 14.000); 2 plates on the site at (7.000, 14.000)"),
    ("dummy_on_weight", "no plate on 1 site at (4.000, 20.000); 2 plates on the site at (7.000, 20.000)"),
    ("dummy_missing", "no plate on 1 site at (16.000, 20.000)"),
])
def test_site_without_or_with_two_plates_fails(arrays, capsys, case, words):
    # the weights are untouched, so each of these is centred
    code, out = run_centroid(capsys, arrays[case])
    assert code != 0
    assert out.splitlines()[-1] == f"centroid FAIL array_{case}: {words}"


def test_dummy_one_grid_step_off_its_site_passes(arrays, capsys):
    code, out = run_centroid(capsys, arrays["dummy_step"])
    assert code == 0
    assert out.splitlines()[-1] == "centroid PASS array_dummy_step: worst offset 0 nm (weight 0)"


def test_dummy_one_database_unit_past_the_step_fails(arrays, capsys):
    code, out = run_centroid(capsys, arrays["dummy_past_step"])
    assert code != 0
    assert out.splitlines()[-1] == ("centroid FAIL array_dummy_past_step: the dummy plate at (16.000, 22.994) "
                                    "is off its site by dx = 0 nm, dy = -6 nm, more than one grid step of 5 nm")


@pytest.mark.parametrize("case, words", [
    ("noise", "is not a GDS stream"),
    ("truncated", "is garbled"),
    ("text", "is garbled"),
])
def test_garbled_file_fails_the_centroid_check(garbled, capsys, case, words):
    code, out = run_centroid(capsys, garbled[case])
    assert code != 0
    assert out.startswith(f"centroid FAIL {garbled[case].stem}: ") and words in out


def test_missing_file_fails_the_centroid_check(capsys):
    missing = CASES / "not_written.gds"
    code, out = run_centroid(capsys, missing)
    assert code != 0
    assert out == f"centroid FAIL not_written: {missing} is missing\n"


# top cells

@pytest.mark.parametrize("case, words", [
    ("ring", "has 2 top cells (stray, tops_ring), not one"),
    ("empty_stray", "has 2 top cells (stray, tops_empty_stray), not one"),
    ("wrapped", "has tops_wrapped below its top cell wrapper, not as its top cell"),
])
def test_cell_that_is_not_the_one_top_cell_fails_the_guard_ring_check(tops, capsys, case, words):
    code, out = run_guardring(capsys, tops[case])
    assert code != 0
    assert out == f"guard ring FAIL tops_{case}: {tops[case]} {words}\n"


@pytest.mark.parametrize("case, words", [
    ("array", "has 2 top cells (stray, tops_array), not one"),
    ("wrapped", "has tops_wrapped below its top cell wrapper, not as its top cell"),
])
def test_cell_that_is_not_the_one_top_cell_fails_the_centroid_check(tops, capsys, case, words):
    code, out = run_centroid(capsys, tops[case])
    assert code != 0
    assert out == f"centroid FAIL tops_{case}: {tops[case]} {words}\n"


# the real cells

def built(name: str) -> Path:
    path = BUILT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make all` first")
    return path


def test_real_cells_pass_the_guard_ring_check():
    paths = [built(name) for name in CELLS]
    print(f"checking the guard rings of {', '.join(CELLS)}")
    run = subprocess.run([sys.executable, "-m", "akatune.checks.guardring", *map(str, paths)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert [line.split(":")[0] for line in run.stdout.splitlines()] == [f"guard ring PASS {name}" for name in CELLS]


def test_capbank6_passes_the_centroid_check():
    path = built("capbank6")
    print("checking the centroid of capbank6")
    run = subprocess.run([sys.executable, "-m", "akatune.checks.centroid", "--bits", "6", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert [line.split(":")[0].strip() for line in lines[1:7]] == [f"weight {bit}" for bit in range(6)]
    assert lines[-1].startswith("centroid PASS capbank6: worst offset ")


def test_capbank6_with_a_dummy_plate_on_its_neighbour_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built("capbank6")))
    cell = layout.top_cell()
    capm, via3 = cell.shapes(layout.layer(89, 44)), cell.shapes(layout.layer(70, 44))

    # move the lower-left corner plate, with its via3 cuts, onto the next plate of its row
    plates = sorted((shape for shape in capm.each()), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    corner, neighbour = plates[0], plates[1]
    assert corner.bbox().bottom == neighbour.bbox().bottom
    step = neighbour.bbox().left - corner.bbox().left
    for shape in [cut for cut in via3.each() if cut.bbox().inside(corner.bbox())] + [corner]:
        shape.transform(db.Trans(step, 0))
    path = tmp_path / "capbank6.gds"
    layout.write(str(path))

    print(f"checking capbank6 with its corner dummy moved {step} nm onto its neighbour")
    code, out = run_centroid(capsys, path, 6)
    assert code != 0
    assert "dummies: 35 plates on VSS, the ring's net" in out
    assert out.splitlines()[-1] == ("centroid FAIL capbank6: no plate on 1 site at (5.005, 14.690); "
                                    "2 plates on the site at (8.755, 14.690)")


def test_capbank6_with_a_stray_top_cell_holding_a_capm_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built("capbank6")))
    stray = layout.create_cell("stray")
    stray.shapes(layout.layer(70, 20)).insert(db.Box(80000, 0, 81780, 1780))
    stray.shapes(layout.layer(89, 44)).insert(db.Box(80140, 140, 81640, 1640))
    path = tmp_path / "capbank6.gds"
    layout.write(str(path))

    print("checking capbank6 with a stray second top cell holding a capm")
    code, out = run_centroid(capsys, path, 6)
    assert code != 0
    assert out.splitlines()[-1] == f"centroid FAIL capbank6: {path} has 2 top cells (capbank6, stray), not one"
    code, out = run_guardring(capsys, path)
    assert code != 0
    assert out.splitlines()[-1] == f"guard ring FAIL capbank6: {path} has 2 top cells (capbank6, stray), not one"


def test_failing_check_exits_non_zero():
    run = subprocess.run([sys.executable, "-m", "akatune.checks.guardring", str(CASES / "not_written.gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert run.stdout.startswith("guard ring FAIL not_written: ")


# ring-only cells

def test_ring_only_cell_passes_only_when_named(tmp_path):
    from akatune import cells, magic
    for folder in ("magic", "gds", "lef"):
        (tmp_path / folder).mkdir()
    for name in ("ptap_ring", "ntap_ring"):
        magic.write(cells.CATALOGUE[name].layout(), tmp_path / "magic")
        env = dict(os.environ, AKATUNE_CELL=name, AKATUNE_BUILD=str(tmp_path), HOME=str(tmp_path))
        rc = kit_file("magic", "libs.tech/magic/sky130A.magicrc")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "akatune" / "tcl" / "emit.tcl")],
                       env=env, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    files = [str(tmp_path / "gds" / f"{name}.gds") for name in ("ptap_ring", "ntap_ring")]
    print("checking the ring cells with and without --rings")
    assert guardring.main(files + ["--rings", "ptap_ring", "ntap_ring"]) == 0
    assert guardring.main(files) == 1
    assert guardring.main(files[:1] + ["--rings", "ntap_ring"]) == 1


def test_ring_only_cell_with_a_device_fails():
    capunit = BUILT / "capunit.gds"
    if not capunit.is_file():
        pytest.fail(f"{capunit} is missing; run make all first")
    assert guardring.main([str(capunit), "--rings", "capunit"]) == 1
