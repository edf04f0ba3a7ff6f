"""Free-running benches of the ilro"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TRIMS = ROOT / "akatune" / "trims.toml"
SIZED = ROOT / "akatune" / "sized.toml"
LIMITS = ROOT / "signoff" / "akatune.limits.toml"
SCHEMATIC = ROOT / "build" / "spice" / "ilro.spice"
MERGED = ROOT / "build" / "merged" / "ilro.spice"
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")

CELL = "ilro"
CODE_BITS = 6
TRIM_BITS = 3
CODES = 2 ** CODE_BITS
TRIM_CODES = 2 ** TRIM_BITS
MID_CODE = 32
PORTS = {"VDD", "VSS", "REF", "OUT", *(f"CODE{bit}" for bit in range(CODE_BITS)),
         *(f"TRIM{bit}" for bit in range(TRIM_BITS))}
LOAD_FF = 20.0
EDGE = 1e-9

# REF is pulled to 0 V for a moment at the start, so that the ring leaves its
# operating point at once instead of waiting on the simulator's own noise.
KICK = (10e-9, 40e-9)
DONE = "bench deck done"


class BenchError(Exception):
    pass


def reference_hz() -> float:
    """The reference frequency of the sizing."""
    try:
        table = tomllib.loads(SIZED.read_text(encoding="utf-8"))
        return float(table["specification"]["reference_mhz"]["value"]) * 1e6
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the reference frequency from {SIZED}: {error!r}") from None


# Committed trims

def read_trims(path: Path = TRIMS) -> dict:
    """The committed trim of every corner in the table."""
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the committed trims {path}: {error}") from None
    trims = {}
    for corner, entry in table.items():
        trim = entry.get("trim") if isinstance(entry, dict) else None
        if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < TRIM_CODES:
            raise BenchError(f"{path}: the trim of corner {corner} is {trim!r}, not a code from 0 to {TRIM_CODES - 1}")
        trims[corner] = trim
    if not trims:
        raise BenchError(f"{path} holds no corner")
    return trims


def committed_trim(corner: str, path: Path = TRIMS) -> int:
    trims = read_trims(path)
    if corner not in trims:
        raise BenchError(f"{path} has no trim for corner {corner!r}; it has {', '.join(sorted(trims))}")
    return trims[corner]


# Netlist and sources

def subckt_ports(netlist: Path, cell: str = CELL) -> list:
    """Ports of a subcircuit, in order, with continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, flags=re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{netlist} defines the subcircuit {cell} {len(found)} times, not once")
    ports = [port for port in found[0].split() if "=" not in port]
    if {port.upper() for port in ports} != PORTS or len(ports) != len(PORTS):
        raise BenchError(f"{cell} in {netlist} has the ports {' '.join(ports)}, "
                         f"not {' '.join(sorted(PORTS))}")
    return ports


def instance(ports: list) -> str:
    """The ilro as xdut, each port on the bench net of the same name, VSS on ground."""
    nets = {port: ("0" if port.upper() == "VSS" else port.lower()) for port in ports}
    return f"xdut {' '.join(nets[port] for port in ports)} {CELL}"


def bit_sources(prefix: str, steps: list, vdd: float) -> list:
    """PWL sources that drive the bits of each (start, code) in turn, each bit changing over EDGE."""
    bits = CODE_BITS if prefix == "code" else TRIM_BITS
    sources = []
    for bit in range(bits):
        points, previous = [], None
        for start, code in steps:
            level = vdd * ((code >> bit) & 1)
            if previous is None:
                points.append(f"0 {level:g}")
            elif level != previous:
                points += [f"{start:.9g} {previous:g}", f"{start + EDGE:.9g} {level:g}"]
            previous = level
        sources.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({' '.join(points)})")
    return sources


def bench_sources(vdd: float) -> list:
    kick_start, kick_end = KICK
    return [
        f"vdd vdd 0 {vdd:g}",
        f"vref ref 0 pwl(0 {vdd / 2:g} {kick_start:.3g} {vdd / 2:g} {kick_start + EDGE:.3g} 0 "
        f"{kick_end:.3g} 0 {kick_end + EDGE:.3g} {vdd / 2:g})",
        f"cload out 0 {LOAD_FF:g}f",
    ]


def free_running_deck(includes: list, ports: list, trim: int, vdd: float, holds: list, title: str,
                      waveform: str, vectors: str) -> str:
    """The ilro free-running with REF held, its codes stepped through the holds, writing vectors to waveform."""
    body = [instance(ports), *bench_sources(vdd),
            *bit_sources("code", [(hold.begin, hold.code) for hold in holds], vdd),
            *bit_sources("trim", [(0.0, trim)], vdd)]
    control = [f"tran {STEP:.3g} {holds[-1].end:.6g}", f"wrdata {waveform} {vectors}"]
    return deck(title, includes, body, control)


# Trapezoidal steps of at most 2 ns. On the merged extracted ilro at tt the
# tune bench then ran in 112 s against 200 s with gear, reltol 1e-4 and 1 ns
# steps, and every code's frequency stayed within 0.08% of that run's, whereas
# gear at 2 ns came out 0.39% low. Nearly all of the time goes to evaluating
# the kit's res_xhigh_po model, so a run costs what its Newton iterations cost.
# The operating point is found by gmin stepping alone, because the plain Newton
# start of the extracted ilro at ff settles on a point with n2 at twice the
# supply, from which the transient never leaves.
OPTIONS = ".option reltol=1e-3 noopiter"
STEP = 2e-9


def deck(title: str, includes: list, body: list, control: list) -> str:
    return "\n".join([
        f"* {title}",
        *includes,
        OPTIONS,
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])


# Runs

def run_ngspice(text: str, folder: Path, name: str, timeout: float = 1800) -> str:
    """Run one deck with one thread in a folder, failing on any ngspice error."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    started = time.time()
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {path} within {timeout:.0f} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*error\b", line, re.I) or re.search(r"aborted|timestep too small", line, re.I)]
    if run.returncode != 0 or DONE not in run.stdout or errors:
        raise BenchError(f"ngspice failed on {path} (exit {run.returncode}):\n"
                         + "\n".join((errors or (run.stdout + run.stderr).splitlines())[-20:]))
    print(f"ngspice ran {path.name} in {time.time() - started:.0f} s", flush=True)
    return run.stdout


# Sign-off's environment

def signoff_run() -> dict:
    """Corner, header, netlist, folder and supply of a command bench that sign-off runs."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench under signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": vdd,
    }


def locked_corners(path: Path = LIMITS) -> dict:
    """Process, supply and temperature of each corner of the locked limits."""
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the locked corners from {path}: {error}") from None
    corners = {}
    for row in table.get("corner", []):
        try:
            corners[row["name"]] = (row["process"], float(row["vdd"]), float(row["temp"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: a corner lacks its name, process, vdd or temp: {row!r}") from None
    if not corners:
        raise BenchError(f"{path} holds no corner")
    return corners


def netlist_kind(netlist: Path) -> str:
    """Words for the netlist a table was made on."""
    path = Path(netlist).resolve()
    if path == MERGED.resolve():
        return "merged extracted netlist"
    if path == SCHEMATIC.resolve():
        return "schematic"
    return f"netlist {Path(netlist).name}"


def own_includes(process: str, vdd: float, temperature: float, netlist: Path = SCHEMATIC) -> list:
    """Model and netlist lines of a run outside sign-off, on the library that sign-off uses."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / MODELS
    if not models.is_file():
        raise BenchError(f"the kit's model library {models} is missing")
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist} is missing; run make all")
    return [f".lib {models} {process}", f".param vdd={vdd:g}", f".temp {temperature:g}",
            f".include {Path(netlist).resolve()}"]
