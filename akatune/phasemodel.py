"""Parameter table and runs of the ilro phase model"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .benches import ilro
from .measure import lock

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "veriloga" / "ilro_phase.va"
TABLE = ROOT / "veriloga" / "ilro_phase_table.vams"
OSDI = ROOT / "build" / "osdi" / "ilro_phase.osdi"
GENERATOR = "python3 -m akatune.phasemodel"

CORNERS = ("tt", "ss", "ff")
CODES = ilro.CODES
FIT_FIGURES = ("fit_lock_ratio_pct", "fit_centre_pct", "fit_psi0_deg")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Runs of the model. Each code is its own instance, started at the window
# centre's phase and held for STOP. A code counts as locked when its phase
# moves by less than LOCKED_DEG over the last MOVE_WINDOW. At tt the codes
# nearest the window slip by a whole turn every 6 to 7.5 us, and the slowest
# locked code, 48, settles to 0.001 deg within 10 us.
STOP = 50e-6
STEP = 10e-9
MOVE_WINDOW = 10e-6
LOCKED_DEG = 1.0
WAVEFORM = "phase.txt"


class PhaseModelError(Exception):
    pass


# readers of the sign-off run

def read_tune(path: Path) -> dict:
    """Read the tune bench's frequencies.txt, rows of code and Hz, which must hold every code once."""
    frequencies = {}
    try:
        for number, fields in lock.rows_of(path):
            try:
                if len(fields) != 2:
                    raise ValueError
                code, frequency = int(fields[0]), float(fields[1])
            except ValueError:
                raise PhaseModelError(f"{path}:{number}: expected a code and a frequency in Hz, got {fields}") from None
            if not 0 <= code < CODES:
                raise PhaseModelError(f"{path}:{number}: code {code} lies outside 0 to {CODES - 1}")
            if not (math.isfinite(frequency) and frequency > 0):
                raise PhaseModelError(f"{path}:{number}: code {code} runs at {frequency} Hz")
            if code in frequencies:
                raise PhaseModelError(f"{path}:{number}: code {code} given twice")
            frequencies[code] = frequency
    except lock.MeasureError as error:
        raise PhaseModelError(str(error)) from None
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise PhaseModelError(f"{path}: no frequency for code {', '.join(map(str, missing))}")
    return frequencies


def read_scan(path: Path) -> dict:
    """Read the lock bench's free.txt, rows of code and MHz, in Hz."""
    try:
        frequencies = lock.read_free(path)
    except lock.MeasureError as error:
        raise PhaseModelError(str(error)) from None
    outside = [code for code in frequencies if not 0 <= code < CODES]
    if outside:
        raise PhaseModelError(f"{path}: code {outside[0]} lies outside 0 to {CODES - 1}")
    return frequencies


def read_fit(path: Path, corner: str) -> dict:
    """Read the fit figures from a lock bench's log, which must be the corner's own."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PhaseModelError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith(f"lock at {corner}:"):
        found = lines[0] if lines else "an empty file"
        raise PhaseModelError(f"{path}:1: expected the lock bench at {corner}, got {found!r}")

    # take every figure the bench printed
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match or match[1] not in FIT_FIGURES:
            continue
        if match[1] in figures:
            raise PhaseModelError(f"{path}:{number}: {match[1]} given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PhaseModelError(f"{path}:{number}: unreadable {match[1]} {match[2]!r}") from None
        if not math.isfinite(value):
            raise PhaseModelError(f"{path}:{number}: {match[1]} is {value}")
        figures[match[1]] = value
    missing = [name for name in FIT_FIGURES if name not in figures]
    if missing:
        raise PhaseModelError(f"{path}: no {', '.join(missing)} (a run without the fit cannot set the model)")
    if not figures["fit_lock_ratio_pct"] > 0:
        raise PhaseModelError(f"{path}: fit_lock_ratio_pct is {figures['fit_lock_ratio_pct']}")
    return {"lock_ratio": figures["fit_lock_ratio_pct"] / 100, "centre": figures["fit_centre_pct"] / 100,
            "psi0_deg": figures["fit_psi0_deg"]}


def read_corner(run: Path, corner: str) -> dict:
    """The fit and the free-running frequency of every code at one corner, the lock bench's scan first."""
    spec = Path(run) / "spec"
    tune = read_tune(spec / "tune" / corner / "frequencies.txt")
    scan = read_scan(spec / "lock" / corner / "free.txt")
    fit = read_fit(spec / "lock" / corner / "command.log", corner)
    common = sorted(set(scan) & set(tune))
    gap = max((abs(scan[code] / tune[code] - 1) for code in common), default=math.nan)
    print(f"{corner}: wL/w0 {100 * fit['lock_ratio']:.4f}%, centre {100 * fit['centre']:+.4f}%, "
          f"psi0 {fit['psi0_deg']:.3f} deg; scan of codes {min(scan)} to {max(scan)}, "
          f"{100 * gap:.3f}% at most from the tune bench", flush=True)
    return {**fit, "free_hz": {code: scan.get(code, tune[code]) for code in range(CODES)},
            "scanned": sorted(scan)}


# the table

def spans(codes: list) -> str:
    """Name a sorted list of codes as runs, such as 10 to 54."""
    runs, first = [], None
    for index, code in enumerate(codes):
        if first is None:
            first = code
        if index + 1 == len(codes) or codes[index + 1] != code + 1:
            runs.append(f"{first}" if first == code else f"{first} to {code}")
            first = None
    return ", ".join(runs) or "none"


def table_text(corners: dict, command: str, run_name: str) -> str:
    """The Verilog-A include of the model's parameters, one case for each corner."""
    names = list(corners)
    lines = [f"// Generated by `{command}`; do not edit by hand.",
             f"// Run: {run_name}.",
             "// Each corner's wL/w0, centre and psi0 are its lock bench's fit figures. A code's free-running",
             "// frequency comes from the lock bench's own scan (free.txt) where it covers the code, and from the",
             "// tune bench (frequencies.txt) elsewhere.",
             *(f"// corner {index} = {name}: scan covers codes {spans(corners[name]['scanned'])}"
               for index, name in enumerate(names)),
             "",
             f"`define ILRO_REFERENCE_HZ {lock.REFERENCE_HZ / 1e6:g}e6",
             f"`define ILRO_LAST_CORNER {len(names) - 1}",
             ""]

    # one function for each corner figure
    for function, key in (("ilro_lock_ratio", "lock_ratio"), ("ilro_centre", "centre"), ("ilro_psi0_deg", "psi0_deg")):
        lines += [f"analog function real {function};", "    input corner;", "    integer corner;", "    begin",
                  f"        {function} = 0.0;", "        case (corner)"]
        lines += [f"            {index}: {function} = {corners[name][key]:.9g};"
                  for index, name in enumerate(names)]
        lines += ["        endcase", "    end", "endfunction", ""]

    # the free-running frequency of each code
    lines += ["analog function real ilro_free_hz;", "    input corner, code;", "    integer corner, code;", "    begin",
              "        ilro_free_hz = 0.0;", "        case (corner)"]
    for index, name in enumerate(names):
        lines += [f"            {index}: case (code)"]
        lines += [f"                {code}: ilro_free_hz = {corners[name]['free_hz'][code]:.10g};"
                  for code in range(CODES)]
        lines += ["            endcase"]
    lines += ["        endcase", "    end", "endfunction", ""]
    return "\n".join(lines)


def write_table(run: Path, out: Path, run_name: str, corners=CORNERS, command: str = "") -> str:
    run = Path(run)
    if not (run / "spec").is_dir():
        raise PhaseModelError(f"{run} holds no spec folder of a sign-off run")
    print(f"phase model table from {run}", flush=True)
    read = {corner: read_corner(run, corner) for corner in corners}
    text = table_text(read, command or f"{GENERATOR} {run}", run_name)
    Path(out).write_text(text)
    print(f"wrote {out}", flush=True)
    return text


# runs of the model in ngspice

def deck(osdi: Path, corner: int, codes, vdd: float = 1.8, stop: float = STOP) -> str:
    """One instance for each code, REF at phase 0, and the phases written out in radians."""
    lines = [f"* ilro phase model, corner {corner}, codes {spans(sorted(codes))}",
             f".model phase ilro_phase corner={corner}", f"vhigh high 0 {vdd:g}", "vref ref 0 0"]
    for code in codes:
        bits = " ".join("high" if code >> bit & 1 else "0" for bit in range(ilro.CODE_BITS))
        lines.append(f"nphase{code} {bits} ref phase{code} phase")
    vectors = " ".join(f"v(phase{code})" for code in codes)
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f"wrdata {WAVEFORM} {vectors}",
              f"echo {ilro.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(osdi: Path, folder: Path, corner: int = 0, codes=range(CODES)) -> dict:
    """Run every code and return its final phase in degrees, wrapped, and whether it locked."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise PhaseModelError(f"{osdi} is missing: build it with make all")
    codes = list(codes)
    print(f"phase model: codes {spans(sorted(codes))} at corner {corner} for {STOP * 1e6:g} us", flush=True)
    try:
        ilro.run_ngspice(deck(osdi, corner, codes), folder, "phase", timeout=600)
        trace = lock.read_trace(Path(folder) / WAVEFORM, [f"v(phase{code})" for code in codes])
    except (ilro.BenchError, lock.MeasureError) as error:
        raise PhaseModelError(str(error)) from None
    time = trace["time"]
    if time[-1] < STOP * (1 - 1e-9):
        raise PhaseModelError(f"the run ended at {time[-1] * 1e6:g} us, before {STOP * 1e6:g} us")
    result = {}
    for code in codes:
        phase = np.degrees(trace[f"v(phase{code})"])
        moved = abs(phase[-1] - np.interp(time[-1] - MOVE_WINDOW, time, phase))
        result[code] = {"phase_deg": lock.wrap(phase[-1]), "moved_deg": float(moved), "locked": moved < LOCKED_DEG}
    return result


def compare(model: dict, bench: dict) -> dict:
    """Phase differences on the codes that both lock, and the codes they judge differently among the bench's."""
    bench_locked = set(lock.locked_codes(bench))
    both = sorted(code for code in bench_locked if code in model and model[code]["locked"])
    differences = {code: lock.wrap(model[code]["phase_deg"] - bench[code].phase_deg) for code in both}
    disagree = sorted(code for code in bench if code in model and model[code]["locked"] != (code in bench_locked))
    return {"differences": differences, "disagree": disagree}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write the phase model's parameter table from the tune and lock "
                                                 "benches of a sign-off run.")
    parser.add_argument("run", type=Path, help="the run folder of signoff sim, holding spec/tune and spec/lock")
    parser.add_argument("--run-name", required=True, help="the run, as the table's header names it")
    parser.add_argument("--out", type=Path, default=TABLE, help=f"the table (default: {TABLE.relative_to(ROOT)})")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners in the model's order (default: tt,ss,ff)")
    arguments = parser.parse_args(argv)
    command = " ".join([GENERATOR, str(arguments.run), "--run-name", repr(arguments.run_name)]
                       + ([f"--corner {arguments.corner}"] if arguments.corner != ",".join(CORNERS) else []))
    try:
        write_table(arguments.run, arguments.out, arguments.run_name, arguments.corner.split(","), command)
    except PhaseModelError as error:
        print(f"phase model table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
