"""Every simulation on the model library that sign-off uses"""

import re
import subprocess
from pathlib import Path

import pytest

from akatune import resistors, sizing
from akatune.benches import ilro

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path("sky130A/libs.tech/combined/sky130.lib.spice")
SOURCES = ("*.py", "*.sp", "*.spice", "*.tcl", "*.toml", "Makefile")

# the older library, as a path or as joined path parts
OLDER = re.compile(r"libs\.tech[/\\]ngspice|[\"']libs\.tech[\"']\s*[,/]\s*[\"']ngspice[\"']")


def tracked(patterns) -> list:
    listed = subprocess.run(["git", "ls-files", "--", *patterns], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0:
        pytest.fail(f"git ls-files failed: {listed.stderr}")
    return [ROOT / name for name in listed.stdout.split()]


def test_model_paths_are_the_combined_library():
    assert sizing.MODELS == COMBINED
    assert resistors.CORNERS_FILE == COMBINED
    assert ilro.MODELS == COMBINED


def test_no_source_or_deck_names_the_older_library():
    files = [path for path in tracked(SOURCES) if path.name != Path(__file__).name]
    print(f"searching {len(files)} tracked sources and decks")
    assert len(files) > 50
    found = [f"{path.relative_to(ROOT)}:{number}" for path in files
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1) if OLDER.search(line)]
    assert found == []


def test_every_lib_line_of_a_deck_is_the_combined_library():
    decks = tracked(("*.sp",))
    lines = [(path, line) for path in decks for line in path.read_text().splitlines()
             if line.lower().startswith(".lib ")]
    print(f"{len(lines)} .lib lines in {len(decks)} decks")
    assert all("libs.tech/combined/sky130.lib.spice" in line for _, line in lines), lines


@pytest.mark.parametrize("line", ['.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt',
                                  'path = Path(root) / "libs.tech" / "ngspice" / "sky130.lib.spice"',
                                  "MODELS = Path('sky130A/libs.tech/ngspice/sky130.lib.spice')"])
def test_the_search_finds_the_older_library(line):
    assert OLDER.search(line)


def test_the_search_passes_the_combined_library():
    assert not OLDER.search(f".lib /opt/pdk/{COMBINED} tt")
    assert not OLDER.search('Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"')
