"""Reference current and start-up time"""

from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

RUNS = {"op": "bias_op.txt", "zero": "bias_zero.txt"}
COLUMNS = ("time", "iref", "load")
SIZED = Path(__file__).resolve().parents[1] / "sized.toml"

# The current must stay within this fraction of its own settled value, and a
# settled value below the floor fraction of the design current is no start.
BAND = 0.10
FLOOR = 0.5


class MeasureError(Exception):
    pass


def read_run(path: Path) -> dict:
    """Read a run's time in us and its branch and load currents in uA, as the deck's wrdata writes them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        found = lines[0].strip() if lines else "an empty file"
        raise MeasureError(f"{path}:1: expected the columns {' '.join(COLUMNS)}, got {found!r}")

    # read each row
    run = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers, got {line!r}")
        if run["time"] and values[0] * 1e6 < run["time"][-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards to {values[0]}")
        run["time"].append(values[0] * 1e6)
        run["iref"].append(values[1])
        run["load"].append(values[2])

    if len(run["time"]) < 2:
        raise MeasureError(f"{path}: expected a waveform, got {len(run['time'])} rows")
    return run


def mean_over(time: list, values: list, window: float) -> float:
    """Return the time-weighted mean of the last window of a waveform."""
    start = time[-1] - window
    if window <= 0 or start < time[0]:
        raise MeasureError(f"a {window} us window does not fit a run of {time[-1] - time[0]} us")

    # integrate by trapezoids from the start of the window
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start:
            continue
        v0, v1 = values[index - 1], values[index]
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / window


def settle_time(time: list, current: list, settled: float) -> float:
    """Return the time from the start of the run after which the current stays within the band round settled."""
    limit = BAND * abs(settled)
    outside = [index for index, value in enumerate(current) if abs(value - settled) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(current) - 1:
        return time[-1] - time[0]

    # interpolate the last entry into the band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = current[last], current[last + 1]
    edge = settled + math.copysign(limit, v0 - settled)
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - time[0]


def startup(run: dict, design: float, window: float) -> dict:
    """Return the settled currents of a run and its start-up time, which is the run's length if it never started."""
    time = run["time"]
    settled = mean_over(time, run["iref"], window)
    load = mean_over(time, run["load"], window)
    if settled < FLOOR * design:
        return {"iref_ua": settled, "load_ua": load, "startup_us": time[-1] - time[0], "started": False}
    return {"iref_ua": settled, "load_ua": load, "startup_us": settle_time(time, run["iref"], settled),
            "started": True}


def worse(runs: dict) -> tuple:
    """Return the name and start-up time of the run that settles last."""
    name = max(runs, key=lambda run: runs[run]["startup_us"])
    return name, runs[name]["startup_us"]


def design_current(path: Path = SIZED) -> float:
    """Read the branch current that the sizing designs for, in uA."""
    try:
        value = tomllib.loads(Path(path).read_text(encoding="utf-8"))["reference"]["branch_current"]["value"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path} has no readable [reference] branch_current: {error!r}") from error
    if not isinstance(value, (int, float)) or not value > 0:
        raise MeasureError(f"{path}: [reference] branch_current is {value!r}")
    return float(value)


def check_length(run: dict, length: float, path: Path) -> None:
    """Refuse a run that ends early, because a reference that never starts is given the run's length."""
    span = run["time"][-1] - run["time"][0]
    if abs(span - length) > 1e-3 * length:
        raise MeasureError(f"{path}: the run lasts {span:g} us, expected {length:g} us")


def figures(folder: Path, design: float, window: float, length: float) -> dict:
    """Measure both runs in a folder and return the bench's figures."""
    runs = {}
    for name, file in RUNS.items():
        run = read_run(folder / file)
        check_length(run, length, folder / file)
        runs[name] = startup(run, design, window)
        state = "started" if runs[name]["started"] else "did not start"
        print(f"run {name}: {state}, settled at {runs[name]['iref_ua']:.4g} uA", flush=True)

    # take the reference current from the run that starts from the operating point
    operating = runs["op"]
    result = {
        "iref_ua": operating["iref_ua"],
        "iref_dev_pct": (operating["iref_ua"] / design - 1) * 100,
        "load_ua": operating["load_ua"],
        "iref_zero_ua": runs["zero"]["iref_ua"],
        "startup_op_us": operating["startup_us"],
        "startup_zero_us": runs["zero"]["startup_us"],
    }
    result["startup_us"] = worse(runs)[1]
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.measure.bias",
                                     description="Print the reference current and start-up time of the bias bench.")
    parser.add_argument("--length", type=float, required=True, help="the length of each run, in us")
    parser.add_argument("--window", type=float, required=True, help="the settling window at the end of each run, in us")
    parser.add_argument("folder", nargs="?", type=Path,
                        help=f"the folder of {' and '.join(RUNS.values())} (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.window < arguments.length:
        parser.error(f"--window must lie between 0 and --length, got {arguments.window:g} and {arguments.length:g}")
    folder = arguments.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give the run folder, or run under signoff with SIGNOFF_DIR set")
        folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        design = design_current()
        print(f"design branch current {design:g} uA, settled over the last {arguments.window:g} us", flush=True)
        for name, value in figures(folder, design, arguments.window, arguments.length).items():
            print(f"{name} = {value:.6g}", flush=True)
    except MeasureError as error:
        print(f"bias measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
