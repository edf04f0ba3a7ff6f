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
        found[device.name] = (params.get("W"), params["L"], params.get("mult", params.get("MF")), dict(device.pins))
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
    assert devices["MP1"][:3] == ("2", "4", "1")
    assert devices["MP2"][:3] == ("2", "4", "4")
    assert devices["MN1"][:3] == devices["MN2"][:3] == ("0.5", "2", "17")
    assert devices["MS"][:3] == ("0.42", "4", "1")
    resistors = [name for name in devices if name.startswith("R")]
    assert len(resistors) == 3
    assert {devices[name][1] for name in resistors} == {"6.21"}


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
    assert sorted(name for name, _ in layout.labels) == sorted(["PG", "RS"] + [f"RN{node}" for node in range(1, 3)])
    assert layout.bbox()[:2] == (0, 0)


def test_betaref_layout_draws_the_sized_devices(tmp_path, monkeypatch):
    print("drawing betaref from the committed and an edited sizing")
    # Each pfet cell and each nfet mirror has one dummy at each end.
    assert gates(blocks.betaref_layout()) == {("pdiff", 4000): 1 + 4 + 2 * 2, ("ndiff", 2000): 2 * 17 + 2 * 2,
                                              ("ndiff", 4000): 1}
    changes = {("reference", "ratio"): 8, ("reference", "startup_length"): 6.0, ("tail", "reference_diode"): 11,
               ("tail", "unit_length"): 1.0}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert gates(blocks.betaref_layout()) == {("pdiff", 4000): 1 + 8 + 2 * 2, ("ndiff", 1000): 2 * 11 + 2 * 2,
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
# parts of the oscillator

def committed(block: str, name: str):
    import tomllib
    return tomllib.loads(blocks.SIZED.read_text(encoding="utf-8"))[block][name]["value"]


def size(block: str, width: str, length: str) -> tuple:
    return (f"{committed(block, width):g}", f"{committed(block, length):g}")


def test_trimlegs_take_the_committed_sizes():
    print("trimlegs schematic against the committed sizing")
    schematic = blocks.trimlegs_schematic()
    devices = sizes_of(schematic)
    unit = size("tail", "unit_width", "unit_length")
    switch = size("tail", "switch_width", "switch_length")
    assert len(devices) == 7
    assert devices["MB"][:3] == (*unit, str(committed("tail", "base_legs")))
    for bit in range(3):
        assert devices[f"ML{bit}"][:3] == (*unit, str(committed("tail", f"leg{bit}")))
        assert devices[f"MS{bit}"][:3] == (*switch, "1")
        assert devices[f"ML{bit}"][3] == {"D": f"LEG{bit}", "G": "NBIAS", "S": "VSS", "B": "VSS"}
        assert devices[f"MS{bit}"][3] == {"D": "LEGS", "G": f"TRIM{bit}", "S": f"LEG{bit}", "B": "VSS"}
    assert devices["MB"][3] == {"D": "LEGS", "G": "NBIAS", "S": "VSS", "B": "VSS"}
    assert [port.name for port in schematic.ports] == ["NBIAS", "LEGS", "TRIM0", "TRIM1", "TRIM2", "VSS"]


def test_biaschain_takes_the_committed_sizes():
    print("biaschain schematic against the committed sizing")
    schematic = blocks.biaschain_schematic()
    devices = sizes_of(schematic)
    pfet = size("ring", "pfet_unit_width", "pfet_unit_length")
    nfet = size("ring", "nfet_unit_width", "nfet_unit_length")
    assert devices == {
        "MPD": (*pfet, "1", {"D": "PBIAS", "G": "PBIAS", "S": "VDD", "B": "VDD"}),
        "MPC": (*pfet, "1", {"D": "NB", "G": "PBIAS", "S": "VDD", "B": "VDD"}),
        "MND": (*nfet, "1", {"D": "NB", "G": "NB", "S": "VSS", "B": "VSS"}),
    }
    assert [port.name for port in schematic.ports] == ["PBIAS", "NB", "VDD", "VSS"]


def test_ringstage_takes_the_committed_sizes():
    print("ringstage schematic against the committed sizing")
    schematic = blocks.ringstage_schematic()
    devices = sizes_of(schematic)
    units = str(committed("ring", "multiplier"))
    assert devices == {
        "MPS": (*size("ring", "pfet_unit_width", "pfet_unit_length"), units,
                {"D": "SP", "G": "PBIAS", "S": "VDD", "B": "VDD"}),
        "MP": (*size("ring", "inverter_pfet_width", "inverter_pfet_length"), "1",
               {"D": "OUT", "G": "IN", "S": "SP", "B": "VDD"}),
        "MN": (*size("ring", "inverter_nfet_width", "inverter_nfet_length"), "1",
               {"D": "OUT", "G": "IN", "S": "SN", "B": "VSS"}),
        "MNS": (*size("ring", "nfet_unit_width", "nfet_unit_length"), units,
                {"D": "SN", "G": "NB", "S": "VSS", "B": "VSS"}),
    }
    assert [port.name for port in schematic.ports] == ["IN", "OUT", "PBIAS", "NB", "VDD", "VSS"]


def test_cfix_takes_the_committed_sizes():
    print("cfix schematic against the committed sizing")
    schematic = blocks.cfix_schematic()
    n1 = f"{committed('ring', 'n1_fixed_side'):g}"
    n2_n3 = f"{committed('ring', 'n2_n3_fixed_side'):g}"
    found = {device.name: (dict(device.params)["W"], dict(device.params)["L"], dict(device.pins))
             for device in schematic.devices}
    assert found == {"C1": (n1, n1, {"c0": "N1", "c1": "VSS"}),
                     "C2": (n2_n3, n2_n3, {"c0": "N2", "c1": "VSS"}),
                     "C3": (n2_n3, n2_n3, {"c0": "N3", "c1": "VSS"})}
    assert {device.symbol for device in schematic.devices} == {"sky130_fd_pr/cap_mim_m3_1.sym"}
    assert [port.name for port in schematic.ports] == ["N1", "N2", "N3", "VSS"]


def test_outbuf_takes_the_committed_sizes():
    print("outbuf schematic against the committed sizing")
    schematic = blocks.outbuf_schematic()
    devices = sizes_of(schematic)
    units = str(committed("buffer", "starving_units"))
    assert devices == {
        "MPS": (*size("ring", "pfet_unit_width", "pfet_unit_length"), units,
                {"D": "SP", "G": "PBIAS", "S": "VDD", "B": "VDD"}),
        "MP": (*size("ring", "inverter_pfet_width", "inverter_pfet_length"), "1",
               {"D": "MID", "G": "IN", "S": "SP", "B": "VDD"}),
        "MN": (*size("ring", "inverter_nfet_width", "inverter_nfet_length"), "1",
               {"D": "MID", "G": "IN", "S": "SN", "B": "VSS"}),
        "MNS": (*size("ring", "nfet_unit_width", "nfet_unit_length"), units,
                {"D": "SN", "G": "NB", "S": "VSS", "B": "VSS"}),
        "MPO": (*size("buffer", "output_pfet_width", "output_pfet_length"), "1",
                {"D": "OUT", "G": "MID", "S": "VDD", "B": "VDD"}),
        "MNO": (*size("buffer", "output_nfet_width", "output_nfet_length"), "1",
                {"D": "OUT", "G": "MID", "S": "VSS", "B": "VSS"}),
    }
    assert [port.name for port in schematic.ports] == ["IN", "OUT", "PBIAS", "NB", "VDD", "VSS"]


def test_parts_follow_an_edited_sizing(tmp_path, monkeypatch):
    print("parts against an edited sizing")
    changes = {("tail", "base_legs"): 8, ("tail", "leg2"): 5, ("tail", "switch_width"): 0.84,
               ("tail", "switch_length"): 0.3, ("ring", "multiplier"): 12, ("ring", "pfet_unit_length"): 3.0,
               ("ring", "inverter_nfet_width"): 0.64, ("ring", "n2_n3_fixed_side"): 9.5,
               ("buffer", "starving_units"): 2, ("buffer", "output_nfet_length"): 2.5}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    legs = sizes_of(blocks.trimlegs_schematic())
    assert legs["MB"][2] == "8" and legs["ML2"][2] == "5"
    assert legs["MS1"][:2] == ("0.84", "0.3")
    stage = sizes_of(blocks.ringstage_schematic())
    assert stage["MPS"][1:3] == ("3", "12") and stage["MNS"][2] == "12"
    assert stage["MN"][0] == "0.64"
    assert sizes_of(blocks.biaschain_schematic())["MPC"][1] == "3"
    loads = {device.name: dict(device.params)["W"] for device in blocks.cfix_schematic().devices}
    assert loads["C2"] == loads["C3"] == "9.5"
    buffer = sizes_of(blocks.outbuf_schematic())
    assert buffer["MPS"][2] == buffer["MNS"][2] == "2"
    assert buffer["MNO"][1] == "2.5" and buffer["MN"][0] == "0.64"


def test_cfix_leaves_n1_out_without_a_plate(tmp_path, monkeypatch):
    print("cfix with no plate on n1")
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, {("ring", "n1_fixed_side"): 0}))
    schematic = blocks.cfix_schematic()
    assert [device.name for device in schematic.devices] == ["C2", "C3"]
    assert [port.name for port in schematic.ports] == ["N2", "N3", "VSS"]


@pytest.mark.parametrize("build, block", [(blocks.trimlegs_schematic, "tail"),
                                          (blocks.ringstage_schematic, "ring"),
                                          (blocks.cfix_schematic, "ring"),
                                          (blocks.outbuf_schematic, "buffer")])
def test_parts_refuse_a_sizing_without_their_block(tmp_path, monkeypatch, build, block):
    print(f"{build.__name__} without [{block}]")
    text = blocks.SIZED.read_text(encoding="utf-8").replace(f"[{block}]", "[elsewhere]")
    path = tmp_path / "sized.toml"
    path.write_text(text, encoding="utf-8")
    monkeypatch.setattr(blocks, "SIZED", path)
    with pytest.raises(LayoutError, match=rf"\[{block}\]"):
        build()


# the oscillator

ILRO_PINS = ["VDD", "VSS", "REF", "OUT", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5",
             "TRIM0", "TRIM1", "TRIM2"]
NETLIST = Path(__file__).resolve().parents[1] / "build" / "spice" / "ilro.spice"


def test_ilro_pins():
    print("ilro pins")
    schematic = blocks.ilro_schematic()
    assert [port.name for port in schematic.ports] == ILRO_PINS
    assert {port.name: port.direction for port in schematic.ports}["OUT"] == "out"


def test_ilro_holds_every_part():
    print("ilro devices by part")
    schematic = blocks.ilro_schematic()
    parts = {}
    for device in schematic.devices:
        part = device.name.split("_", 1)[0]
        parts[part] = parts.get(part, 0) + 1
    print(f"  {len(schematic.devices)} devices: {parts}")
    resistors = int(committed("injection", "segments")), int(committed("reference", "resistor_segments"))
    assert parts == {"ref": 5 + resistors[1], "legs": 7, "bias": 3, "stage1": 4, "stage2": 4, "stage3": 4,
                     "bank": 13, "fix": 3, "inject": resistors[0], "buf": 6}
    units = sum(int(sizes_of(schematic)[device.name][2]) for device in schematic.devices)
    print(f"  {units} unit devices")
    assert {device.symbol.split("/")[0] for device in schematic.devices} == {"sky130_fd_pr"}
    assert {dict(device.params)["spiceprefix"] for device in schematic.devices} == {"X"}


def test_ilro_joins_the_parts_on_their_nodes():
    print("ilro nets")
    devices = sizes_of(blocks.ilro_schematic())
    assert devices["stage1_MP"][3]["G"] == "N1" and devices["stage1_MP"][3]["D"] == "N2"
    assert devices["stage2_MP"][3]["G"] == "N2" and devices["stage2_MN"][3]["D"] == "N3"
    assert devices["stage3_MN"][3]["G"] == "N3" and devices["stage3_MN"][3]["D"] == "N1"
    assert devices["legs_MB"][3]["D"] == "PBIAS" and devices["legs_MB"][3]["G"] == "NBIAS"
    assert devices["ref_MN2"][3]["D"] == "NBIAS"
    assert devices["buf_MP"][3]["G"] == "N3" and devices["buf_MPO"][3]["D"] == "OUT"
    assert devices["bank_M5"][3]["G"] == "CODE5"
    assert devices["stage2_MNS"][3]["G"] == devices["bias_MND"][3]["D"] == "NB"


def test_ilro_netlist_has_no_lone_net_and_no_ideal_element():
    from akatune.checks import netlist

    print(f"ilro netlist {NETLIST}")
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make all"
    subcircuit = netlist.read_subcircuit(NETLIST.read_text(encoding="utf-8"), "ilro")
    print(f"  {len(subcircuit.elements)} elements, ports {' '.join(subcircuit.ports)}")
    assert list(subcircuit.ports) == ILRO_PINS
    assert netlist.lone_nets(subcircuit) == []
    assert netlist.ideal_elements(subcircuit) == []
    assert len(subcircuit.elements) == len(blocks.ilro_schematic().devices)


# trim legs and bias chain

def gate_sizes(layout) -> dict:
    """Count the poly fingers that cross each diffusion, by diffusion layer, W and L in nm."""
    found = {}
    rows = [rect for rect in layout.rects if rect.layer in ("ndiff", "pdiff")]
    for rect in layout.rects:
        if rect.layer != "poly":
            continue
        for row in rows:
            if rect.y0 < row.y0 and rect.y1 > row.y1 and row.x0 < rect.x0 and rect.x1 < row.x1:
                key = (row.layer, row.height, rect.width)
                found[key] = found.get(key, 0) + 1
    return found


def fingers(pattern: str, letter: str) -> list:
    """Positions of one device's fingers among the devices' fingers, dummies and breaks left out."""
    devices = [found for found in pattern if found not in (blocks.DUMMY, blocks.BREAK)]
    return [index for index, found in enumerate(devices) if found == letter]


def test_legs_pattern_spreads_the_committed_legs():
    units = {"B": 10, "X": 1, "Y": 2, "Z": 4}
    pattern = blocks.legs_pattern(units, 1)
    print(f"trim legs row {pattern}")
    assert {letter: len(fingers(pattern, letter)) for letter in units} == units
    assert pattern.startswith("D|X") and pattern.endswith("BD") and pattern.count("D") == 2

    # hold every device of pairs within one finger of the pairs' middle
    middle = (1 + 16) / 2
    for letter in "BYZ":
        places = fingers(pattern, letter)
        assert abs(sum(places) / len(places) - middle) <= 1.0, letter


def test_legs_pattern_puts_two_odd_devices_at_the_two_ends():
    pattern = blocks.legs_pattern({"B": 8, "X": 3, "Y": 2, "Z": 5}, 2)
    print(f"two odd devices: {pattern}")
    assert pattern.startswith("DD|X") and pattern.endswith("Z|DD")
    assert [len(fingers(pattern, letter)) for letter in "BXYZ"] == [8, 3, 2, 5]


@pytest.mark.parametrize("units", [{"A": 2, "B": 10}, {"B": 10, "A": 2}])
def test_legs_pattern_fills_with_the_largest_in_either_order(units):
    assert blocks.legs_pattern(units, 1) == "DBBBBAABBBBBBD"


def test_legs_pattern_without_dummies():
    assert blocks.legs_pattern({"B": 4, "X": 1}, 0) == "XBBBB"


@pytest.mark.parametrize("units, message", [
    ({"B": 8, "X": 1, "Y": 3, "Z": 5}, "devices X, Y, Z have odd unit counts"),
    ({"B": 8, "X": 0}, "units of device X must be a positive integer"),
    ({"B": 8, "X": True}, "units of device X must be a positive integer"),
    ({"B": 8, "X": 2.0}, "units of device X must be a positive integer"),
])
def test_legs_pattern_refuses_counts_that_no_row_holds(units, message):
    with pytest.raises(LayoutError, match=message):
        blocks.legs_pattern(units, 1)


def test_trimlegs_layout_ports_are_the_schematic_ones():
    print("drawing trimlegs")
    layout = blocks.trimlegs_layout()
    assert [port.name for port in layout.ports] == [port.name for port in blocks.trimlegs_schematic().ports]
    assert layout.bbox()[:2] == (0, 0)


def test_trimlegs_layout_draws_the_schematic_devices(tmp_path, monkeypatch):
    print("drawing trimlegs from the committed and an edited sizing")
    devices = sizes_of(blocks.trimlegs_schematic())
    units = sum(int(devices[name][2]) for name in ("MB", "ML0", "ML1", "ML2"))
    assert {devices[name][:3] for name in ("MS0", "MS1", "MS2")} == {("0.42", "0.15", "1")}

    # count 16 units and a dummy at each end, and one finger for each switch
    assert units == 16
    assert gate_sizes(blocks.trimlegs_layout()) == {("ndiff", 500, 2000): units + 2, ("ndiff", 420, 150): 3}
    changes = {("tail", "base_legs"): 8, ("tail", "leg0"): 3, ("tail", "leg2"): 5, ("tail", "unit_length"): 1.0}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert gate_sizes(blocks.trimlegs_layout()) == {("ndiff", 500, 1000): 8 + 3 + 2 + 5 + 2, ("ndiff", 420, 150): 3}


def test_biaschain_layout_ports_are_the_schematic_ones():
    print("drawing biaschain")
    layout = blocks.biaschain_layout()
    assert [port.name for port in layout.ports] == [port.name for port in blocks.biaschain_schematic().ports]
    assert layout.bbox()[:2] == (0, 0)


def test_biaschain_layout_draws_the_schematic_devices(tmp_path, monkeypatch):
    print("drawing biaschain from the committed and an edited sizing")
    devices = sizes_of(blocks.biaschain_schematic())
    assert devices["MPD"][:3] == devices["MPC"][:3] == ("1", "2", "1")
    assert devices["MND"][:3] == ("0.5", "2", "1")

    # count each unit with a dummy at each end of its row
    assert gate_sizes(blocks.biaschain_layout()) == {("pdiff", 1000, 2000): 2 + 2, ("ndiff", 500, 2000): 1 + 2}
    changes = {("ring", "pfet_unit_width"): 2.0, ("ring", "pfet_unit_length"): 1.0,
               ("ring", "nfet_unit_length"): 1.5}
    monkeypatch.setattr(blocks, "SIZED", edited(tmp_path, changes))
    assert gate_sizes(blocks.biaschain_layout()) == {("pdiff", 2000, 1000): 2 + 2, ("ndiff", 500, 1500): 1 + 2}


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
    assert plates(layout) == [(4225, 4225), (10960, 10960), (10960, 10960)]
    # each node's port on the top plate over its own MIM
    for port, side in (("N1", 4225), ("N2", 10960), ("N3", 10960)):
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


# the oscillator's layout

@pytest.fixture(scope="module")
def floorplan():
    return blocks.ilro_floorplan()


@pytest.fixture(scope="module")
def ilro_layout():
    return blocks.ilro_layout()


def boxes_of(places: dict) -> dict:
    return {name: (x, y, x + part.layout.bbox()[2], y + part.layout.bbox()[3]) for name, (part, x, y) in places.items()}


def test_ilro_floorplan_places_each_part(floorplan):
    from akatune.devices import TAP_WIDTH
    boxes = boxes_of(floorplan)
    for name, box in boxes.items():
        print(f"  {name:10s} at ({box[0] / 1000:8.3f}, {box[1] / 1000:7.3f}) um, "
              f"{(box[2] - box[0]) / 1000:7.3f} x {(box[3] - box[1]) / 1000:7.3f} um")
    width = max(box[2] for box in boxes.values())
    height = max(box[3] for box in boxes.values())

    # the stages and then the buffer in a row along the bottom edge
    row = ["stage1", "stage2", "stage3", "buf"]
    assert [boxes[name][1] for name in row] == [0] * 4
    assert all(boxes[second][0] == boxes[first][2] - TAP_WIDTH for first, second in zip(row, row[1:]))
    assert boxes["bias"][0] == boxes["buf"][0] and boxes["bias"][1] == boxes["buf"][3] - TAP_WIDTH
    assert boxes["buf"][2] == width

    # the bank over the first stages, its switch edge on the top edge
    assert boxes["bank"][:2] == (0, boxes["stage1"][3] - TAP_WIDTH) and boxes["bank"][3] == height
    assert boxes["bank"][2] > boxes["stage1"][2]

    # the loads and the string beside the bank, the legs and the reference at the far corner
    assert boxes["fix"][:2] == (boxes["bank"][2] - TAP_WIDTH, boxes["bank"][1])
    assert boxes["inject"][0] == boxes["fix"][2] - TAP_WIDTH and boxes["inject"][2] == width
    assert boxes["legs"][1] == boxes["fix"][3] - TAP_WIDTH and boxes["legs"][2] == width
    assert boxes["ref"][1] == boxes["legs"][3] - TAP_WIDTH and boxes["ref"][2:] == (width, height)


def test_ilro_parts_tile_the_cell_without_overlap(floorplan):
    from akatune.compose import shared_side
    from akatune.devices import TAP_WIDTH
    boxes = boxes_of(floorplan)
    names = list(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            assert shared_side(boxes[first], boxes[second]) != "overlap", (first, second)

    # Boxes that share only their ring bands tile the cell when their halves of the bands are taken off.
    width = max(box[2] for box in boxes.values())
    height = max(box[3] for box in boxes.values())
    inner = sum((box[2] - box[0] - TAP_WIDTH) * (box[3] - box[1] - TAP_WIDTH) for box in boxes.values())
    assert inner == (width - TAP_WIDTH) * (height - TAP_WIDTH)


def test_ilro_layout_ports_are_the_schematic_ones(ilro_layout):
    ports = {port.name: port for port in ilro_layout.ports}
    schematic = {port.name: port for port in blocks.ilro_schematic().ports}
    print(f"  {len(ports)} pins: {', '.join(ports)}")
    assert sorted(ports) == sorted(schematic)
    assert all(port.rect.layer.startswith("metal") for port in ports.values())
    directions = {"in": "input", "out": "output", "inout": "inout"}
    assert {name: port.direction for name, port in ports.items()} == {
        name: directions[port.direction] for name, port in schematic.items()}


def test_ilro_layout_takes_every_part_of_the_schematic(floorplan):
    parts = {part.name for part in blocks.ilro_parts()}
    placed = {name for name in floorplan if not name.startswith("fill_")}
    assert placed == parts


def test_abouts_quote_the_committed_sizing():
    print("catalogue descriptions of the oscillator's parts against the committed sizing")
    reference = blocks.sized("reference", "unit_width", "unit_length")
    tail = blocks.sized("tail", "reference_diode", "base_legs")
    ring = blocks.sized("ring", "n1_fixed", "n1_fixed_side", "n2_n3_fixed", "n2_n3_fixed_side")
    abouts = {name: about for name, (_, _, about) in blocks.CATALOGUE_CELLS.items()}
    assert f"{reference['unit_width']:g}/{reference['unit_length']:g} um pfet units" in abouts["betaref"]
    assert f"an nfet diode of {tail['reference_diode']:g} units" in abouts["betaref"]
    assert f"{tail['base_legs']:g} nfet units of 0.5/2 um always on" in abouts["trimlegs"]
    assert f"{ring['n1_fixed_side']:g} um ({ring['n1_fixed']:g} fF) on N1" in abouts["cfix"]
    assert f"{ring['n2_n3_fixed_side']:g} um ({ring['n2_n3_fixed']:g} fF) on N2" in abouts["cfix"]


def test_drawn_ilro_keeps_its_nodes_apart(monkeypatch):
    print("routing the ilro, recording the spacing each net is routed with")
    from akatune import compose

    routed = []
    original = compose.Composition.route

    def route(self, net, apart=0):
        result = original(self, net, apart)
        routed.append((net, apart))
        return result

    monkeypatch.setattr(compose.Composition, "route", route)
    blocks.ilro_layout()
    nodes = [(net, apart) for net, apart in routed if net in blocks.NODES]
    assert sorted(net for net, _ in nodes) == sorted(blocks.NODES)
    assert all(apart == blocks.NODE_APART for _, apart in nodes)
