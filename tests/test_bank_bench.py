"""Bank bench against a hand calculation and the schematic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bank.sp"

# one unit from the kit's cap_mim_m3_1 model: 2 fF/um2 over W and L each grown by 0.15 um
UNIT_FF = 2.0 * (1.5 + 0.15) * (1.5 + 0.15)

# Bottom-plate load of an off unit by hand: about 0.3 fF of drain junction and
# about 20 um of metal1 route at 60 aF/um. The unit then adds
# UNIT_FF * LOAD / (UNIT_FF + LOAD) when off, and UNIT_FF when on.
LOAD_FF = 0.3 + 20 * 0.060
STEP_FF = UNIT_FF - UNIT_FF * LOAD_FF / (UNIT_FF + LOAD_FF)


def run_bench(netlist: Path, folder: Path) -> dict:
    """Run the bank deck at tt on one netlist of capbank6 and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / "bank_tt.sp"
    deck.write_text(f"* bank bench at tt\n.lib {models} tt\n.param vdd=1.8\n.include {netlist}\n{body}")
    print(f"running the bank bench on {netlist.name}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))
    if run.returncode != 0 or len(figures) != 5:
        pytest.fail(f"the bank bench failed on {netlist}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return figures


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return run_bench(ROOT / "build" / "extracted" / "capbank6.spice", tmp_path_factory.mktemp("extracted"))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return run_bench(ROOT / "build" / "spice" / "capbank6.spice", tmp_path_factory.mktemp("schematic"))


def test_range_matches_the_hand_calculation(extracted):
    hand = 63 * STEP_FF
    measured = extracted["cmax_ff"] - extracted["cmin_ff"]
    print(f"C63 - C0: {measured:.1f} fF measured, {hand:.1f} fF by hand")
    assert abs(measured / hand - 1) < 0.2


def test_lsb_is_the_range_over_63(extracted):
    assert extracted["lsb_ff"] == pytest.approx((extracted["cmax_ff"] - extracted["cmin_ff"]) / 63, rel=1e-4)


def test_schematic_bank_is_linear(schematic):
    print(f"schematic DNL {schematic['dnl_min_lsb']:.3f} to {schematic['dnl_max_lsb']:.3f} LSB")
    assert abs(schematic["dnl_max_lsb"]) < 0.05
    assert abs(schematic["dnl_min_lsb"]) < 0.05


def test_extracted_bank_against_the_schematic(extracted, schematic):
    # the layout adds wiring to every code and load to every off plate
    assert extracted["cmin_ff"] > schematic["cmin_ff"]
    assert extracted["lsb_ff"] < schematic["lsb_ff"]
    assert extracted["lsb_ff"] > 0.7 * schematic["lsb_ff"]
    assert extracted["dnl_max_lsb"] - schematic["dnl_max_lsb"] < 0.5
    assert schematic["dnl_min_lsb"] - extracted["dnl_min_lsb"] < 0.5


def test_sizing_quotes_the_bench_figures(extracted):
    from akatune import sizing
    print(f"bench C0 {extracted['cmin_ff']:.2f} fF and C63 {extracted['cmax_ff']:.2f} fF, "
          f"sizing {sizing.EXTRACTED_C0_FF} and {sizing.EXTRACTED_C63_FF}")
    assert sizing.EXTRACTED_C0_FF == pytest.approx(extracted["cmin_ff"], rel=0.005)
    assert sizing.EXTRACTED_C63_FF == pytest.approx(extracted["cmax_ff"], rel=0.005)
