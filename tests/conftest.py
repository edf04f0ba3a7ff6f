"""Shared test helpers"""

import atexit
import os
import re
import shutil
import stat
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest


def kit_file(tool: str, relative: str) -> Path:
    """Return a file of the sky130A kit, failing the test when the tool or the kit is missing."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def bench_figures(config: str, bench: str, wanted: set, *options: str, corner: str = "tt") -> dict:
    """Run one bench through signoff sim and return the figures it prints, failing when one is missing.

    The exit status also carries the rows' verdict, which is sign-off's to
    judge, so only a missing figure fails here.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", config, bench, "--corner", corner, *options]
    print(f"running {' '.join(command)}", flush=True)
    root = Path(__file__).resolve().parent.parent
    run = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    lines = re.findall(rf"^{bench} {corner}: (.*)$", run.stdout, flags=re.M)
    pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", lines[0]) if len(lines) == 1 else []
    try:
        figures = {name: float(value) for name, value in pairs}
    except ValueError:
        figures = {}
    if not wanted <= set(figures):
        pytest.fail(f"{' '.join(command)} gave no {', '.join(sorted(wanted - set(figures)))} "
                    f"(exit {run.returncode}):\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    print(f"  {lines[0]}")
    return figures


def fake_ngspice(tmp_path, monkeypatch, behaviour: str) -> None:
    """Put an ngspice on PATH that echoes like pipe mode and then misbehaves as told."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import sys, time
behaviour = {behaviour!r}
for number, line in enumerate(sys.stdin):
    command = line.strip()
    print(f"ngspice {{number}} -> {{command}}", flush=True)
    if behaviour == "dies" and command.startswith(("tran", "source")):
        print("Segmentation fault", flush=True)
        sys.exit(139)
    if behaviour == "hangs" and command.startswith(("tran", "source")):
        time.sleep(60)
    if command.startswith("echo "):
        print(command[5:] if behaviour != "garbles" else command[5:] + " x", flush=True)
    if command == "quit":
        sys.exit(1 if behaviour == "fails at quit" else 0)
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_copy(source: Path, target: Path) -> Path:
    """Copy a committed run folder, giving each command.txt the name command.log that signoff writes.

    Run folders are committed with their bench logs as text files, because the
    project never commits a .log file.
    """
    shutil.copytree(source, target)
    for path in target.rglob("command.txt"):
        path.rename(path.with_name("command.log"))
    return target


def shared_run_copy(source: Path, name: str) -> Path:
    """One copy of a committed run folder for a whole test module, removed when the tests end."""
    folder = Path(tempfile.mkdtemp(prefix=f"akatune_{name}_"))
    atexit.register(shutil.rmtree, folder, True)
    return run_copy(source, folder / "run")
