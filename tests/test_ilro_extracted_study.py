"""Schematic-against-extracted study tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "ilro_extracted.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("ilro_extracted", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_result_line_is_read(study):
    values = study.parse("Note: no compatibility mode\nresult: f_mhz=11.3452 idd_ua=19.977\n")
    assert values == {"f_mhz": 11.3452, "idd_ua": 19.977}


@pytest.mark.parametrize("text", [
    "",
    "result: f_mhz=11.3 idd_ua=19.9\nresult: f_mhz=11.3 idd_ua=19.9\n",
    "result: f_mhz=11.3\n",
    "result: f_mhz=nan-ish idd_ua=19.9\n",
])
def test_missing_or_garbled_result_is_refused(study, text):
    with pytest.raises(ValueError):
        study.parse(text)


@pytest.mark.parametrize("code, high", [(0, []), (32, ["vc5"]), (63, [f"vc{bit}" for bit in range(6)])])
def test_deck_sets_the_code_and_trim(study, code, high):
    text = study.deck(Path("netlist.spice"), code)
    raised = [line.split()[0] for line in text.splitlines() if line.startswith("vc") and line.endswith(" 1.8")]
    assert raised == high
    assert [line for line in text.splitlines() if line.startswith("vt") and line.endswith(" 1.8")] == [
        "vt2 trim2 0 1.8"]
    assert "libs.tech/combined/sky130.lib.spice tt" in text
