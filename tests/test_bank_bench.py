"""Bank bench against a hand calculation and the schematic"""

from pathlib import Path

import pytest
from conftest import bench_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/akatune.toml"
FIGURES = {"cmin_ff", "cmax_ff", "lsb_ff", "dnl_max_lsb", "dnl_min_lsb"}

# one unit from the kit's cap_mim_m3_1 model: 2 fF/um2 over W and L each grown by 0.15 um
UNIT_FF = 2.0 * (1.5 + 0.15) * (1.5 + 0.15)

# Bottom-plate load of an off unit by hand: about 0.3 fF of drain junction and
# about 20 um of metal1 route at 60 aF/um. The unit then adds
# UNIT_FF * LOAD / (UNIT_FF + LOAD) when off, and UNIT_FF when on.
LOAD_FF = 0.3 + 20 * 0.060
STEP_FF = UNIT_FF - UNIT_FF * LOAD_FF / (UNIT_FF + LOAD_FF)


def simulate(*options: str) -> dict:
    return bench_figures(CONFIG, "bank", FIGURES, *options)


@pytest.fixture(scope="module")
def extracted():
    return simulate()


@pytest.fixture(scope="module")
def schematic():
    return simulate("--schematic")


def test_range_matches_the_hand_calculation(extracted):
    hand = 63 * STEP_FF
    measured = extracted["cmax_ff"] - extracted["cmin_ff"]
    print(f"C63 - C0: {measured:.1f} fF measured, {hand:.1f} fF by hand")
    assert abs(measured / hand - 1) < 0.2


def test_schematic_bank_is_linear(schematic):
    print(f"schematic DNL {schematic['dnl_min_lsb']:.3g} to {schematic['dnl_max_lsb']:.3g} LSB")
    assert abs(schematic["dnl_max_lsb"]) < 0.05
    assert abs(schematic["dnl_min_lsb"]) < 0.05


def test_extracted_bank_against_the_schematic(extracted, schematic):
    # the layout adds wiring to every code and load to every off plate
    print(f"C0 {extracted['cmin_ff']} fF extracted, {schematic['cmin_ff']} fF schematic; "
          f"LSB {extracted['lsb_ff']} fF extracted, {schematic['lsb_ff']} fF schematic")
    assert extracted["cmin_ff"] > schematic["cmin_ff"]
    assert extracted["lsb_ff"] < schematic["lsb_ff"]
    assert extracted["lsb_ff"] > 0.7 * schematic["lsb_ff"]


def test_sizing_quotes_the_bench_figures(extracted):
    from akatune import sizing
    print(f"bench C0 {extracted['cmin_ff']:.2f} fF and C63 {extracted['cmax_ff']:.2f} fF, "
          f"sizing {sizing.EXTRACTED_C0_FF} and {sizing.EXTRACTED_C63_FF}")
    assert sizing.EXTRACTED_C0_FF == pytest.approx(extracted["cmin_ff"], rel=0.005)
    assert sizing.EXTRACTED_C63_FF == pytest.approx(extracted["cmax_ff"], rel=0.005)
