"""Extracted ilro at tt against the sizing's predictions"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from akatune.benches import ilro

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/akatune.toml"
FIGURES = {"idd_code32_ua", "f_code0_mhz", "f_code32_mhz", "f_code63_mhz"}

# tolerances of the sizing document's check against simulation
FREQUENCY_TOLERANCE = 0.15
RATIO_TOLERANCE = 0.15
CURRENT_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def sized():
    table = tomllib.loads(ilro.SIZED.read_text(encoding="utf-8"))
    return {block: {name: entry["value"] for name, entry in values.items()}
            for block, values in table.items() if isinstance(values, dict)}


@pytest.fixture(scope="module")
def trim_scale(sized):
    """The committed trim at tt and the tail current it gives against the sizing's trim."""
    committed = ilro.committed_trim("tt")
    base = sized["tail"]["base_legs"]
    return committed, (base + committed) / (base + sized["tail"]["trim_tt"])


@pytest.fixture(scope="module")
def supply():
    """Run the supply bench on the ilro's merged extracted netlist at tt through signoff and return what it prints."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, "supply", "--corner", "tt", "--out", "build/signoff/sizing_check"]
    print(f"\nrunning {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)

    # Sign-off judges the supply row itself, so only a missing figure fails here.
    lines = re.findall(r"^supply tt: (.*)$", run.stdout, flags=re.M)
    pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", lines[0]) if len(lines) == 1 else []
    try:
        figures = {name: float(value) for name, value in pairs}
    except ValueError:
        figures = {}
    if not FIGURES <= set(figures):
        pytest.fail(f"{' '.join(command)} gave no {', '.join(sorted(FIGURES - set(figures)))} "
                    f"(exit {run.returncode}):\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    print(f"  {lines[0]}")
    return figures


def test_frequency_at_code_32(sized, trim_scale, supply):
    trim, scale = trim_scale
    predicted = sized["ring"]["frequency_code32_tt"] * scale
    measured = supply["f_code32_mhz"]
    print(f"f(32) at trim {trim}: predicted {predicted:.3f} MHz, extracted {measured:.3f} MHz "
          f"({measured / predicted - 1:+.1%})")
    assert abs(measured / predicted - 1) < FREQUENCY_TOLERANCE


def test_tuning_ratio(sized, supply):
    predicted = sized["ring"]["tuning_ratio"]
    measured = supply["f_code0_mhz"] / supply["f_code63_mhz"]
    print(f"f(0)/f(63): predicted {predicted:.3f}, extracted {measured:.3f} ({measured / predicted - 1:+.1%})")
    assert abs(measured / predicted - 1) < RATIO_TOLERANCE


def test_supply_current_at_code_32(sized, trim_scale, supply):
    # The tail and the bias branches follow the trim, and the reference and the buffer do not.
    trim, scale = trim_scale
    tail, branch = sized["tail"]["current_tt"], sized["tail"]["branch_tt"]
    predicted = sized["supply"]["total_tt"] - (1 - scale) * (tail + 2 * branch)
    measured = supply["idd_code32_ua"]
    print(f"supply current at code 32 and trim {trim}: predicted {predicted:.2f} uA, extracted {measured:.2f} uA "
          f"({measured / predicted - 1:+.1%})")
    assert abs(measured / predicted - 1) < CURRENT_TOLERANCE
