"""Edge cell tests"""

import fnmatch
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from akatune import cli, edges, magic
from akatune.cells import CATALOGUE
from akatune.geometry import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "edges.toml"
PENDING = ROOT / "signoff" / "pending"
LENGTHS = [150 + 5 * step for step in range(34)]
SWEEPS = ["npair_abba", "nmirror_inter", "ppair_abba", "pmirror_inter"]
OTHERS = [
    "edge_npair_cc_wmin", "edge_nmirror_cc_wmin", "edge_ppair_cc_wmin", "edge_pmirror_cc_wmin",
    "edge_npair_abba_most", "edge_nmirror_cc_most", "edge_ppair_cc_most", "edge_pmirror_inter_most",
    "edge_array_1bit", "edge_array_1bit_bare", "edge_array_8bit", "edge_res_narrow", "edge_res_wide",
    "edge_ptap_ring_min", "edge_ntap_ring_min",
]
RINGS = ["edge_ptap_ring_min", "edge_ntap_ring_min"]


def listed(seed: str) -> list:
    """List the edge cells in a fresh interpreter with its own hash seed."""
    env = dict(os.environ, PYTHONHASHSEED=seed)
    run = subprocess.run([sys.executable, "-m", "akatune", "edges"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


# a fixed list

def test_list_is_fixed():
    expected = [f"edge_{sweep}_l{length}" for sweep in SWEEPS for length in LENGTHS] + OTHERS
    print(f"{len(edges.EDGES)} edge cells")
    assert list(edges.EDGES) == expected
    assert len(edges.EDGES) == 151


def test_list_is_the_same_in_every_run():
    first, second = listed("1"), listed("2")
    print(f"listed {len(first)} cells twice")
    assert first == second == list(edges.EDGES)


def test_sweep_spans_one_contact_period_in_grid_steps():
    assert list(edges.SWEEP_NM) == LENGTHS
    assert edges.SWEEP_NM[-1] + edges.STEP_NM - edges.SWEEP_NM[0] == 170


@pytest.mark.parametrize("name, call", [
    ("edge_npair_abba_l205",
     "pair(device='nfet_01v8', w=0.42, l=0.205, fingers=4, pattern='ABBA', dummies=0)"),
    ("edge_nmirror_inter_l205",
     "mirror(device='nfet_01v8', w=0.42, l=0.205, fingers=2, ratio=1, pattern='interdigitated', dummies=2)"),
    ("edge_pmirror_inter_l205",
     "mirror(device='pfet_01v8', w=0.42, l=0.205, fingers=2, ratio=1, pattern='interdigitated', dummies=2)"),
])
def test_list_holds_the_calls_that_broke_npc2(name, call):
    assert edges.EDGES[name].about == call


def test_configuration_signs_off_the_list():
    config = tomllib.loads(CONFIG.read_text())
    assert config["include"] == "signoff/akatune.limits.toml"
    assert config["library"]["cells"] == list(edges.EDGES)
    assert config["library"]["layout"].startswith("build/edges/")
    assert config["library"]["schematic"].startswith("build/edges/")


# legal calls, apart from the catalogue

def test_every_edge_cell_is_a_legal_call(tmp_path):
    written = cli.build(list(edges.EDGES), tmp_path / "edges", "edges")
    scripts = sorted(path.stem for path in written if path.suffix == ".tcl")
    print(f"drew {len(scripts)} edge cells")
    assert scripts == sorted(edges.EDGES)


def test_names_are_plain_and_apart_from_the_catalogue():
    for name in edges.EDGES:
        magic.check_name(name)
    assert not set(edges.EDGES) & set(CATALOGUE)


def test_catalogue_comparison_never_sees_the_edge_views():
    config = tomllib.loads((ROOT / "signoff" / "akatune.toml").read_text())
    views = [f"build/edges/{folder}/{name}.{suffix}" for name in edges.EDGES
             for folder, suffix in (("xschem", "sch"), ("xschem", "sym"), ("magic", "tcl"), ("lef", "lef"))]
    for rebuilt in config["rebuilt"]:
        assert not fnmatch.filter(views, rebuilt["built"]), rebuilt["built"]
        assert not fnmatch.filter(views, rebuilt["committed"]), rebuilt["committed"]


def test_catalogue_sources_refuse_an_edge_cell(tmp_path, capsys):
    code = cli.main(["sources", "--out", str(tmp_path / "build"), "edge_res_narrow"])
    assert code == 2
    assert "the catalogue has" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_edge_sources_refuse_a_catalogue_cell(tmp_path):
    with pytest.raises(LayoutError, match="the edge list has"):
        cli.build(["capunit"], tmp_path / "build", "edges")
    assert not (tmp_path / "build").exists()


# rings

def test_rings_alone_are_those_on_open_rows():
    empty = [name for name, cell in edges.EDGES.items() if not cell.schematic().devices]
    assert empty == RINGS

    # the Makefile hands every cell named like a tap ring to the guard-ring check as a ring alone
    assert [name for name in edges.EDGES if "tap_ring" in name] == RINGS
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.startswith("edges:")]
    assert keys == [f"edges:lvs:{name}" for name in RINGS]
    for line in PENDING.read_text().splitlines():
        if line.startswith("edges:"):
            assert line.split(None, 1)[1].startswith("tool: ")


def test_smallest_ring_is_the_drawers_smallest():
    from akatune.cells import ring_layout

    width, height = edges.RING_MIN_UM
    for kind in ("ptap", "ntap"):
        ring_layout(kind, width, height)
        with pytest.raises(LayoutError):
            ring_layout(kind, width - 0.005, height)
        with pytest.raises(LayoutError):
            ring_layout(kind, width, height - 0.005)
