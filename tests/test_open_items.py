"""Open-item rows against the configuration"""

from pathlib import Path

import pytest

from akatune.openitems import OpenItemsError, main, stale_rows

CASES = Path(__file__).parent / "cases" / "openitems"
CONFIG = CASES / "config.toml"


def test_rows_of_unbuilt_parts_pass():
    assert stale_rows(CASES / "clean.pending", CONFIG) == []


@pytest.mark.parametrize("case, key", [
    ("stale_cell", "unbuilt:cell:capbank6"),
    ("stale_bench", "unbuilt:bench:bank"),
    ("stale_fault", "unbuilt:fault:stale_view"),
])
def test_row_naming_a_built_part_fails(case, key):
    assert stale_rows(CASES / f"{case}.pending", CONFIG) == [key]
    assert main([str(CASES / f"{case}.pending"), str(CONFIG)]) == 1


def test_names_one_character_off_are_not_taken_as_built():
    assert stale_rows(CASES / "near_miss.pending", CONFIG) == []


@pytest.mark.parametrize("pending, config", [
    ("garbled.pending", "config.toml"),
    ("short_key.pending", "config.toml"),
    ("clean.pending", "garbled.toml"),
    ("missing.pending", "config.toml"),
    ("clean.pending", "missing.toml"),
])
def test_garbled_or_missing_input_fails(pending, config):
    with pytest.raises(OpenItemsError):
        stale_rows(CASES / pending, CASES / config)
    assert main([str(CASES / pending), str(CASES / config)]) == 1


def test_project_list_has_no_stale_row():
    root = Path(__file__).resolve().parents[1]
    assert stale_rows(root / "signoff" / "pending", root / "signoff" / "akatune.toml") == []


def test_configuration_and_makefile_list_the_whole_catalogue():
    import subprocess
    import tomllib
    from akatune import cells
    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "akatune.toml").read_text())
    assert config["library"]["cells"] == list(cells.CATALOGUE)
    listed = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "print-cells"],
                            cwd=root, capture_output=True, text=True, check=True).stdout.split()
    assert listed == list(cells.CATALOGUE)
