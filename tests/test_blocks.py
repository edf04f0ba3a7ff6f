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
