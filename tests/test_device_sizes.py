"""Device sizes of the ilro and its faults in the kit's models"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from akatune import parallel
from akatune.benches import ilro
from akatune.sizing import FAULT_SWITCH

MOS_KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


def distinct_sizes(text: str) -> set:
    """Every (model, W, L) of the MOS devices of a flat netlist."""
    sizes = set()
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model, _, params = parallel.parse_device(words, index + 1)
        if model in MOS_KINDS:
            sizes.add((model, params["w"], params["l"]))
    return sizes


def sizes_deck(sizes: set, corner: str) -> str:
    """One operating point of every size, each a diode at half the supply."""
    process, vdd, temperature = ilro.locked_corners()[corner]
    lines = [f"* every device size of the ilro at {corner}",
             *ilro.own_includes(process, vdd, temperature, ilro.MERGED)[:3],
             f"vdd vdd 0 {vdd:g}", f"vmid mid 0 {vdd / 2:g}"]
    for index, (model, width, length) in enumerate(sorted(sizes)):
        if MOS_KINDS[model] == "n":
            lines.append(f"x{index} mid mid 0 0 {model} w={width:g} l={length:g}")
        else:
            lines.append(f"x{index} mid mid vdd vdd {model} w={width:g} l={length:g}")
    return "\n".join(lines + [".control", "op", f"echo {ilro.DONE}", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def sizes():
    if not ilro.MERGED.is_file():
        pytest.fail(f"{ilro.MERGED} is missing: run make merged")
    found = distinct_sizes(ilro.MERGED.read_text())
    found.add(("sky130_fd_pr__nfet_01v8", *FAULT_SWITCH))
    print(f"{len(found)} distinct sizes: " + ", ".join(f"{kind[-9:]} {w:g}/{l:g}" for kind, w, l in sorted(found)))
    return found


def test_sizes_are_read_from_a_netlist():
    text = ("X0 a g b VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=18 mult=18\n"
            "X1 a g b VDD sky130_fd_pr__pfet_01v8 w=1 l=2\n"
            "X2 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
            "X3 c g b VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2\n")
    assert distinct_sizes(text) == {("sky130_fd_pr__nfet_01v8", 0.5, 2.0), ("sky130_fd_pr__pfet_01v8", 1.0, 2.0)}


def test_garbled_netlist_fails():
    with pytest.raises(parallel.ParallelError):
        distinct_sizes("X0 a g b sky130_fd_pr__nfet_01v8 w=0.5 l=2\n")


def test_every_size_runs_at_every_corner(sizes, tmp_path):
    corners = list(ilro.locked_corners())

    def run(corner):
        return ilro.run_ngspice(sizes_deck(sizes, corner), tmp_path / corner, "sizes", timeout=300)

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, corners))
    print(f"operating points ran at {', '.join(corners)} with no ngspice error")


def test_a_size_the_models_refuse_fails(tmp_path):
    refused = {("sky130_fd_pr__nfet_01v8", 0.42, 20.0)}
    with pytest.raises(ilro.BenchError):
        ilro.run_ngspice(sizes_deck(refused, "ss"), Path(tmp_path), "refused", timeout=300)
