"""Open-item rows against the project"""

from pathlib import Path

import pytest

from akatune.openitems import OpenItemsError, main, make_targets, stale_rows

CASES = Path(__file__).parent / "cases" / "openitems"
CONFIG = CASES / "config.toml"
PROJECT = CASES / "project"


def run(pending, config=CONFIG, root=PROJECT) -> int:
    print(f"checking {Path(pending).name} against {Path(config).name} in {Path(root).name}")
    return main([str(pending), str(config), str(root)])


def test_rows_of_unbuilt_parts_pass():
    assert stale_rows(CASES / "clean.pending", CONFIG, PROJECT) == []
    assert run(CASES / "clean.pending") == 0


@pytest.mark.parametrize("case, key", [
    ("stale_cell", "unbuilt:cell:capbank6"),
    ("stale_bench", "unbuilt:bench:bank"),
    ("stale_fault", "unbuilt:fault:stale_view"),
    ("stale_check", "unbuilt:check:centroid"),
    ("stale_view_folder", "unbuilt:view:magic"),
    ("stale_view_target", "unbuilt:view:lib"),
    ("stale_doc", "unbuilt:doc:capbank"),
])
def test_row_naming_a_built_part_fails(case, key):
    assert stale_rows(CASES / f"{case}.pending", CONFIG, PROJECT) == [key]
    assert run(CASES / f"{case}.pending") == 1


def test_names_one_character_off_are_not_taken_as_built():
    assert stale_rows(CASES / "near_miss.pending", CONFIG, PROJECT) == []


def test_makefile_targets_leave_out_variables_and_function_calls():
    assert make_targets(PROJECT / "Makefile") == {".PHONY", "all", "catalogue", "lib"}


def test_kind_without_a_rule_fails(capsys):
    with pytest.raises(OpenItemsError, match="unbuilt row kind 'cel' has no rule"):
        stale_rows(CASES / "unknown_kind.pending", CONFIG, PROJECT)
    assert run(CASES / "unknown_kind.pending") == 1
    assert "open items FAIL: unbuilt row kind 'cel' has no rule" in capsys.readouterr().out


@pytest.mark.parametrize("pending, config, root", [
    ("garbled.pending", "config.toml", "project"),
    ("short_key.pending", "config.toml", "project"),
    ("outside_name.pending", "config.toml", "project"),
    ("clean.pending", "garbled.toml", "project"),
    ("missing.pending", "config.toml", "project"),
    ("clean.pending", "missing.toml", "project"),
    ("clean.pending", "config.toml", "missing"),
    ("clean.pending", "config.toml", "."),
    ("clean.pending", "config.toml", "bare"),
    ("stale_doc.pending", "config.toml", "bare"),
])
def test_garbled_or_missing_input_fails(pending, config, root):
    with pytest.raises(OpenItemsError):
        stale_rows(CASES / pending, CASES / config, CASES / root)
    assert run(CASES / pending, CASES / config, CASES / root) == 1


def test_project_list_has_no_stale_row():
    root = Path(__file__).resolve().parents[1]
    assert stale_rows(root / "signoff" / "pending", root / "signoff" / "akatune.toml", root) == []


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
