"""Free-running benches of the ilro"""

from __future__ import annotations

import os
import queue
import re
import shutil
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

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


def bit_points(prefix: str, steps: list, vdd: float) -> list:
    """The PWL points of each bit that drive each (start, code) in turn, each bit changing over EDGE."""
    bits = CODE_BITS if prefix == "code" else TRIM_BITS
    result = []
    for bit in range(bits):
        points, previous = [], None
        for start, code in steps:
            level = vdd * ((code >> bit) & 1)
            if previous is None:
                points.append(f"0 {level:g}")
            elif level != previous:
                points += [f"{start:.9g} {previous:g}", f"{start + EDGE:.9g} {level:g}"]
            previous = level
        result.append(points)
    return result


def bit_sources(prefix: str, steps: list, vdd: float) -> list:
    """PWL sources that drive the bits of each (start, code) in turn."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 pwl({' '.join(points)})"
            for bit, points in enumerate(bit_points(prefix, steps, vdd))]


def bit_alters(prefix: str, steps: list, vdd: float) -> list:
    """Commands that give the running bit sources of a loaded circuit new steps."""
    return [f"alter @v{prefix}{bit}[pwl] = [ {' '.join(points)} ]"
            for bit, points in enumerate(bit_points(prefix, steps, vdd))]


def bits_held(waveform: dict, prefix: str, steps: list, vdd: float) -> list:
    """The steps whose code the bit vectors of a transient do not show halfway through the step.

    Each step is (start, end, code), and each bit is read against half the supply.
    """
    bits = CODE_BITS if prefix == "code" else TRIM_BITS
    missing = [f"v({prefix}{bit})" for bit in range(bits) if f"v({prefix}{bit})" not in waveform]
    if missing:
        raise BenchError(f"the transient lacks {', '.join(missing)}")
    wrong = []
    for start, end, code in steps:
        middle = (start + end) / 2
        levels = [float(np.interp(middle, waveform["time"], waveform[f"v({prefix}{bit})"])) for bit in range(bits)]
        held = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
        if held != code:
            wrong.append((start, end, code, held))
    return wrong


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
OPTIONS = ".option reltol=1e-3 method=trap noopiter"

# The operating point starts from the nominal one at tt. Under sign-off's
# ngspice settings, gmin stepping from nothing drove mismatch sample 14 at tt
# out of the resistor model's range ("out of range for ^").
NODESET = (".nodeset v(xdut.ref_pg)=0.56 v(xdut.nbias)=0.56 v(xdut.ref_rs)=1.66 v(xdut.pbias)=0.63 "
           "v(xdut.nb)=0.72 v(xdut.n1)=0.9 v(xdut.n2)=0.9 v(xdut.n3)=0.9")
STEP = 2e-9


def deck(title: str, includes: list, body: list, control: list, guess: bool = True) -> str:
    """A deck of the bench's settings, whose operating point starts from NODESET with guess."""
    return "\n".join([
        f"* {title}",
        *includes,
        OPTIONS,
        *([NODESET] if guess else []),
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

def errors_of(text: str) -> list:
    """The lines of an ngspice log that void a run."""
    return [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)
            or re.search(r"aborted|timestep too small|no such command", line, re.I)]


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
    errors = errors_of(run.stdout + run.stderr)
    if run.returncode != 0 or DONE not in run.stdout or errors:
        raise BenchError(f"ngspice failed on {path} (exit {run.returncode}):\n"
                         + "\n".join((errors or (run.stdout + run.stderr).splitlines())[-20:]))
    print(f"ngspice ran {path.name} in {time.time() - started:.0f} s", flush=True)
    return run.stdout


class Pipe:
    """One ngspice in pipe mode, which loads the models once and then takes commands in batches.

    Each batch ends with an echoed marker, and any error in its output, an
    end of the process before the marker or a run past the time-out fails.
    The whole exchange goes to NAME.log in the folder.
    """

    def __init__(self, folder: Path, name: str, timeout: float = 1800):
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.deadline = time.time() + timeout
        self.timeout = timeout
        self.batches = 0
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()

    def read(self) -> None:
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands: list) -> None:
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError, ValueError):
            self.fail(f"ngspice stopped taking commands (exit {self.process.poll()})", [])

    def next_line(self, what: str, seen: list):
        while True:
            left = self.deadline - time.time()
            if left <= 0:
                self.fail(f"ngspice did not finish {what} within {self.timeout:.0f} s", seen)
            try:
                return self.lines.get(timeout=min(left, 5.0))
            except queue.Empty:
                continue

    def run(self, commands: list, what: str) -> str:
        """Send a batch of commands and wait for its marker, returning what ngspice printed."""
        self.batches += 1
        marker = f"{DONE} {self.batches}"
        started = time.time()
        self.send([*commands, f"echo {marker}"])
        seen = []
        while True:
            line = self.next_line(what, seen)
            if line is None:
                try:
                    code = self.process.wait(timeout=10)
                except subprocess.TimeoutExpired:
                    code = None
                self.fail(f"ngspice ended (exit {code}) before it finished {what}", seen)
            self.log.write(line)
            seen.append(line.rstrip("\n"))
            if line.strip() == marker:
                break
        self.log.flush()
        errors = errors_of("\n".join(seen))
        if errors:
            self.fail(f"ngspice failed on {what}", errors)
        print(f"ngspice ran {what} in {time.time() - started:.0f} s", flush=True)
        return "\n".join(seen)

    def close(self) -> None:
        """Quit ngspice, failing unless it ends on its own with exit 0 and no error."""
        self.send(["quit"])
        seen = []
        while (line := self.next_line("quit", seen)) is not None:
            self.log.write(line)
            seen.append(line.rstrip("\n"))
        try:
            code = self.process.wait(timeout=max(1.0, self.deadline - time.time()))
        except subprocess.TimeoutExpired:
            self.fail("ngspice did not quit", seen)
        self.log.close()
        errors = errors_of("\n".join(seen))
        if code != 0 or errors:
            raise BenchError(f"ngspice ended with exit {code}:\n" + "\n".join((errors or seen)[-20:]))

    def fail(self, message: str, lines: list) -> None:
        self.stop()
        raise BenchError(f"{message} ({self.folder / self.name}.log):\n" + "\n".join(lines[-20:]))

    def stop(self) -> None:
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.stop()
        return False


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
