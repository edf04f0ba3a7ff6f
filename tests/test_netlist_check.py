"""Flat netlist check tests"""

from pathlib import Path

import pytest

from akatune.checks import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def checked(name: str):
    result = netlist.check_file(CASES / f"{name}.spice")
    for line in result.lines:
        print(f"  {line}")
    print(f"{name}: {'PASS' if result.passed else 'FAIL'} {result.verdict}")
    return result


def test_kit_devices_with_joined_nets_pass():
    result = checked("good")
    assert result.passed and "2 kit devices" in result.verdict


def test_a_continuation_line_joins_its_element():
    subcircuit = netlist.read_subcircuit((CASES / "good.spice").read_text(), "good")
    assert subcircuit.elements[1].nodes == ("MID", "G", "B", "VSS")
    assert subcircuit.elements[1].model == "sky130_fd_pr__nfet_01v8"


def test_a_net_with_one_pin_fails():
    result = checked("lone")
    assert not result.passed
    assert result.lines == ["lone net DANGLE"]


def test_a_port_that_reaches_no_device_fails():
    result = checked("unused_port")
    assert not result.passed
    assert result.lines == ["lone net B"]


def test_ideal_elements_and_other_cells_fail():
    result = checked("ideal")
    assert not result.passed
    assert result.lines == ["R1 is not a kit device", "V1 is not a kit device", "X2 is not a kit device"]


@pytest.mark.parametrize("name, message", [
    ("no_ends", "no .ends"),
    ("other_name", "no subcircuit other_name"),
    ("empty", "holds no element"),
    ("no_model", "no nodes or no model"),
    ("leading_plus", "continuation line opens"),
    ("absent", "No such file"),
])
def test_missing_or_garbled_netlist_fails(name, message):
    result = checked(name)
    assert not result.passed
    assert message in result.verdict


def test_command_exits_non_zero_on_any_failed_file(capsys):
    assert netlist.main([str(CASES / "good.spice")]) == 0
    assert netlist.main([str(CASES / "good.spice"), str(CASES / "lone.spice")]) == 1
    printed = capsys.readouterr().out
    assert "netlist FAIL lone" in printed and "lone net DANGLE" in printed
