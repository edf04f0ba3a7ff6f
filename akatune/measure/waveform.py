"""Transient waveforms from ngspice"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .bank import MeasureError

# A hold is settled when the mean period of the second half of its judging
# window is within this fraction of the first half's.
SETTLE = 1e-3
LEAST_PERIODS = 6


@dataclass(frozen=True)
class Hold:
    """One code held from begin to end, in s, of which the first discard s are not judged."""
    code: int
    begin: float
    end: float
    discard: float


def read_columns(path: Path, names: list) -> dict:
    """Read the time and the named vectors of a file that wrdata wrote with one time column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    # check the vector names
    header = lines[0].split()
    expected = ["time", *names]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasureError(f"{path}:1: expected the vectors {' '.join(expected)}, got {lines[0].strip()!r}")

    # read the rows
    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path}:{number}: expected {len(expected)} numbers, got {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected {len(expected)} numbers, got {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not a finite number: {line!r}")
        if columns[0] and values[0] < columns[0][-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards, from {columns[0][-1]} to {values[0]} s")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds {len(columns[0])} time points")
    return dict(zip(expected, columns))


def rising_edges(time: list, voltage: list, level: float) -> list:
    """Times at which the voltage rises through the level, interpolated between points."""
    edges = []
    for index in range(len(time) - 1):
        low, high = voltage[index], voltage[index + 1]
        if low < level <= high:
            edges.append(time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low))
    return edges


def judged_edges(edges: list, hold: Hold) -> list:
    """Rising edges inside the judging window of a hold."""
    window = [edge for edge in edges if hold.begin + hold.discard < edge < hold.end]
    if len(window) < LEAST_PERIODS + 1:
        raise MeasureError(f"code {hold.code} shows {max(len(window) - 1, 0)} whole periods between "
                           f"{(hold.begin + hold.discard) * 1e6:.3f} us and {hold.end * 1e6:.3f} us, "
                           f"fewer than {LEAST_PERIODS}")
    return window


def drift(window: list) -> float:
    """The mean period of the second half of the window against the first half's, less 1."""
    half = (len(window) - 1) // 2
    first = (window[half] - window[0]) / half
    second = (window[-1] - window[-1 - half]) / half
    return second / first - 1


def settled_frequency(edges: list, hold: Hold) -> float:
    """Frequency over the whole periods of a hold's judging window, which must have settled."""
    window = judged_edges(edges, hold)
    change = drift(window)
    if not abs(change) <= SETTLE:
        raise MeasureError(f"code {hold.code} has not settled: its period changes by {change:+.3%} "
                           f"across the judging window, more than {SETTLE:.2%}")
    return (len(window) - 1) / (window[-1] - window[0])


def integral(time: list, values: list, start: float, stop: float) -> float:
    """Integral of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"cannot integrate from {start} s to {stop} s over a waveform "
                           f"from {time[0]} s to {time[-1]} s")

    def at(moment: float, index: int) -> float:
        span = time[index + 1] - time[index]
        if span <= 0:
            return values[index + 1]
        return values[index] + (values[index + 1] - values[index]) * (moment - time[index]) / span

    total = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right > left:
            total += 0.5 * (at(left, index) + at(right, index)) * (right - left)
    return total
