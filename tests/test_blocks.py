"""Oscillator block tests"""

import re
from pathlib import Path

import pytest

from akatune import blocks
from akatune.geometry import LayoutError


def sizes_of(schematic) -> dict:
    """Each device's W, L and count, and its pins."""
    found = {}
    for device in schematic.devices:
        params = dict(device.params)
        found[device.name] = (params.get("W"), params["L"], params["mult"], dict(device.pins))
    return found


def edited(tmp_path: Path, changes: dict) -> Path:
    """A copy of the sizing with some values changed."""
    text = blocks.SIZED.read_text(encoding="utf-8")
    block = None
    lines = []
    for line in text.splitlines():
        heading = re.fullmatch(r"\[(\w+)\]", line)
        if heading:
            block = heading.group(1)
        name = line.split(" = ", 1)[0]
        if (block, name) in changes:
            line = re.sub(r"value = [^,]+,", f"value = {changes[block, name]},", line)
        lines.append(line)
    path = tmp_path / "sized.toml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def test_betaref_takes_the_committed_sizes():
    print("betaref schematic against the committed sizing")
    devices = sizes_of(blocks.betaref_schematic())
    assert devices["MP1"][:3] == ("1", "2", "1")
    assert devices["MP2"][:3] == ("1", "2", "4")
    assert devices["MN1"][:3] == devices["MN2"][:3] == ("0.5", "2", "19")
    assert devices["MS"][:3] == ("0.42", "4", "1")
    resistors = [name for name in devices if name.startswith("R")]
    assert len(resistors) == 10
    assert {devices[name][1] for name in resistors} == {"1.88"}


def test_betaref_follows_an_edited_sizing(tmp_path, monkeypatch):
    print("betaref schematic against an edited sizing")
    changes = {("reference", "ratio"): 8, ("reference", "unit_width"): 2.0, ("reference", "unit_length"): 1.5,
               ("reference", "resistor_segments"): 6, ("reference", "resistor_segment_length"): 3.5,
               ("reference", "startup_width"): 0.5, ("reference", "startup_length"): 6.0,
               ("tail", "reference_diode"): 11, ("tail", "unit_width"): 0.84, ("tail", "unit_length"): 1.0}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    devices = sizes_of(blocks.betaref_schematic())
    assert devices["MP1"][:3] == ("2", "1.5", "1")
    assert devices["MP2"][:3] == ("2", "1.5", "8")
    assert devices["MN1"][:3] == devices["MN2"][:3] == ("0.84", "1", "11")
    assert devices["MS"][:3] == ("0.5", "6", "1")
    resistors = [name for name in devices if name.startswith("R")]
    assert len(resistors) == 6
    assert {devices[name][1] for name in resistors} == {"3.5"}
    assert devices["R1"][3]["M"] == "VDD" and devices["R6"][3]["P"] == "RS"


def test_betaref_connections():
    print("betaref nets")
    devices = sizes_of(blocks.betaref_schematic())
    assert devices["MP1"][3] == {"D": "PG", "G": "PG", "S": "VDD", "B": "VDD"}
    assert devices["MP2"][3] == {"D": "NBIAS", "G": "PG", "S": "RS", "B": "RS"}
    assert devices["MN1"][3] == {"D": "PG", "G": "NBIAS", "S": "VSS", "B": "VSS"}
    assert devices["MN2"][3] == {"D": "NBIAS", "G": "NBIAS", "S": "VSS", "B": "VSS"}
    assert devices["MS"][3] == {"D": "PG", "G": "PG", "S": "NBIAS", "B": "VSS"}
    assert [port.name for port in blocks.betaref_schematic().ports] == ["VDD", "NBIAS", "VSS"]


@pytest.mark.parametrize("text", ["", "[reference]\nratio = { value = 4, unit = \"\" }\n", "[reference\n"])
def test_betaref_refuses_a_missing_or_garbled_sizing(tmp_path, monkeypatch, text):
    print("betaref schematic from a broken sizing")
    path = tmp_path / "sized.toml"
    path.write_text(text, encoding="utf-8")
    monkeypatch.setattr(blocks, "SIZED", path)
    with pytest.raises(LayoutError, match="sized.toml"):
        blocks.betaref_schematic()


def test_betaref_refuses_an_absent_sizing(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "SIZED", tmp_path / "absent.toml")
    with pytest.raises(LayoutError, match="absent.toml"):
        blocks.betaref_schematic()


def gates(layout) -> dict:
    """Count the poly fingers that cross each diffusion, by diffusion layer and gate length in nm."""
    found = {}
    rows = [rect for rect in layout.rects if rect.layer in ("ndiff", "pdiff")]
    for rect in layout.rects:
        if rect.layer != "poly":
            continue
        for row in rows:
            if rect.y0 < row.y0 and rect.y1 > row.y1 and row.x0 < rect.x0 and rect.x1 < row.x1:
                key = (row.layer, rect.width)
                found[key] = found.get(key, 0) + 1
    return found


def test_betaref_layout_ports_and_inner_names():
    print("drawing betaref")
    layout = blocks.betaref_layout()
    assert [port.name for port in layout.ports] == [port.name for port in blocks.betaref_schematic().ports]
    assert sorted(name for name, _ in layout.labels) == sorted(["PG", "RS"] + [f"RN{node}" for node in range(1, 10)])
    assert layout.bbox()[:2] == (0, 0)


def test_betaref_layout_draws_the_sized_devices(tmp_path, monkeypatch):
    print("drawing betaref from the committed and an edited sizing")
    # Each pfet cell and each nfet mirror has one dummy at each end.
    assert gates(blocks.betaref_layout()) == {("pdiff", 2000): 1 + 4 + 2 * 2, ("ndiff", 2000): 2 * 19 + 2 * 2,
                                              ("ndiff", 4000): 1}
    changes = {("reference", "ratio"): 8, ("reference", "startup_length"): 6.0, ("tail", "reference_diode"): 11,
               ("tail", "unit_length"): 1.0}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert gates(blocks.betaref_layout()) == {("pdiff", 2000): 1 + 8 + 2 * 2, ("ndiff", 1000): 2 * 11 + 2 * 2,
                                              ("ndiff", 6000): 1}


def test_inner_labels_are_written_without_a_port():
    from akatune import magic
    from akatune.geometry import Layout, Rect

    cell = Layout("cell")
    bar = cell.add("metal1", 0, 0, 1000, 300)
    cell.port("A", bar)
    cell.label("INNER", cell.add("metal2", 0, 0, 1000, 300))
    text = magic.script(cell)
    assert "label INNER c metal2" in text
    assert text.count("port make") == 1
    with pytest.raises(LayoutError, match="labelled twice"):
        cell.label("A", bar)
    with pytest.raises(LayoutError, match="not on metal"):
        cell.label("POLY", Rect("poly", 0, 0, 100, 100))
        magic.script(cell)


def plates(layout) -> list:
    return sorted((rect.width, rect.height) for rect in layout.rects if rect.layer == "mimcap")


@pytest.mark.parametrize("cell", ["ringstage", "cfix", "outbuf"])
def test_part_layout_has_the_schematic_ports(cell):
    print(f"drawing {cell}")
    layout = getattr(blocks, f"{cell}_layout")()
    schematic = getattr(blocks, f"{cell}_schematic")()
    assert [port.name for port in layout.ports] == [port.name for port in schematic.ports]
    assert layout.name == schematic.cell == cell
    assert layout.bbox()[:2] == (0, 0)


def test_ringstage_draws_the_sized_devices(tmp_path, monkeypatch):
    print("drawing ringstage from the committed and an edited sizing")
    # Each starving device is two rows of 9 units with a dummy at both ends.
    assert gates(blocks.ringstage_layout()) == {("pdiff", 2000): 18 + 2 * 2, ("ndiff", 2000): 18 + 2 * 2,
                                                ("pdiff", 150): 1, ("ndiff", 150): 1}
    changes = {("ring", "multiplier"): 13, ("ring", "nfet_unit_length"): 1.5, ("ring", "inverter_nfet_length"): 0.5}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert gates(blocks.ringstage_layout()) == {("pdiff", 2000): 13 + 2 * 2, ("ndiff", 1500): 13 + 2 * 2,
                                                ("pdiff", 150): 1, ("ndiff", 500): 1}


@pytest.mark.parametrize("length, refused", [(1.85, False), (1.8, True)])
def test_ringstage_refuses_nfet_rows_past_the_pfet_row(tmp_path, monkeypatch, length, refused):
    print(f"drawing ringstage with the pfet unit {length} um long")
    # The nfet rows end 50 nm inside the pfet row's ring side at 1.85 um and 160 nm past the row at 1.8 um.
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, {("ring", "pfet_unit_length"): length}))
    if refused:
        with pytest.raises(LayoutError, match="nfet rows reach"):
            blocks.ringstage_layout()
    else:
        assert gates(blocks.ringstage_layout())[("pdiff", round(length * 1000))] == 18 + 2 * 2


def test_ringstage_inner_nets_and_wells():
    layout = blocks.ringstage_layout()
    names = [name for name, _ in layout.labels]
    assert sorted(set(names)) == ["SN", "SP", "VDD"]
    # one VDD label for each pfet well that does not hold the port
    assert names.count("VDD") == 2


def test_outbuf_draws_the_sized_devices():
    print("drawing outbuf")
    assert gates(blocks.outbuf_layout()) == {("pdiff", 2000): 1 + 2, ("ndiff", 2000): 1 + 2,
                                             ("pdiff", 150): 1, ("ndiff", 150): 1,
                                             ("pdiff", 1000): 1 + 2, ("ndiff", 1000): 1 + 2}


def test_cfix_draws_the_sized_plates(tmp_path, monkeypatch):
    print("drawing cfix from the committed and an edited sizing")
    layout = blocks.cfix_layout()
    assert plates(layout) == [(4185, 4185), (10945, 10945), (10945, 10945)]
    # each node's port on the top plate over its own MIM
    for port, side in (("N1", 4185), ("N2", 10945), ("N3", 10945)):
        rect = next(pin.rect for pin in layout.ports if pin.name == port)
        assert rect.layer == "metal4"
        assert any(plate.layer == "mimcap" and plate.width == side and plate.x0 < rect.x0 and rect.x1 < plate.x1
                   for plate in layout.rects)
    changes = {("ring", "n1_fixed_side"): 2.5, ("ring", "n2_n3_fixed_side"): 8.0}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert plates(blocks.cfix_layout()) == [(2500, 2500), (8000, 8000), (8000, 8000)]


def test_a_second_label_needs_a_named_net():
    from akatune.geometry import Layout

    cell = Layout("cell")
    cell.port("VDD", cell.add("metal1", 0, 0, 1000, 300))
    cell.label("VDD", cell.add("metal1", 0, 1000, 1000, 1300), again=True)
    assert [name for name, _ in cell.labels] == ["VDD"]
    with pytest.raises(LayoutError, match="labelled twice"):
        cell.label("VDD", cell.add("metal1", 0, 2000, 1000, 2300))
    with pytest.raises(LayoutError, match="no port or label yet"):
        cell.label("VSS", cell.add("metal1", 0, 3000, 1000, 3300), again=True)
