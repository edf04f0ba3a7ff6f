"""Bias bench against the sizing's square law"""

import tomllib
from pathlib import Path

import pytest
from conftest import bench_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/akatune.toml"
FIGURES = {"iref_ua", "iref_dev_pct", "load_ua", "startup_op_us", "startup_zero_us", "startup_us"}

# The square law leaves out channel-length modulation and the moderate
# inversion of the 1/2 um pfets, which put the simulated current about 3% above
# it at tt. A 10% band holds that with room, and still fails a factor of 2 either
# way, or a string one segment short (10% less resistance, about 23% more current).
TOLERANCE = 0.10


def square_law(corner: str) -> float:
    sized = tomllib.loads((ROOT / "akatune" / "sized.toml").read_text(encoding="utf-8"))
    return sized["reference"][f"current_{corner}"]["value"]


def simulate(*options: str) -> dict:
    return bench_figures(CONFIG, "bias", FIGURES, *options)


@pytest.fixture(scope="module")
def extracted():
    return simulate()


@pytest.fixture(scope="module")
def schematic():
    return simulate("--schematic")


def test_tolerance_catches_a_factor_of_two():
    hand = square_law("tt")
    for wrong in (hand / 2, hand * 2):
        assert abs(wrong / hand - 1) > TOLERANCE


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_current_matches_the_square_law(view, request):
    figures = request.getfixturevalue(view)
    hand = square_law("tt")
    print(f"{view} branch current {figures['iref_ua']:.4f} uA, square law {hand} uA")
    assert abs(figures["iref_ua"] / hand - 1) < TOLERANCE


def test_extraction_barely_moves_the_current(extracted, schematic):
    # the string and the mirrors are the same devices, and wiring adds no DC path
    print(f"branch current {extracted['iref_ua']:.4f} uA extracted, {schematic['iref_ua']:.4f} uA schematic")
    assert extracted["iref_ua"] == pytest.approx(schematic["iref_ua"], rel=0.02)
