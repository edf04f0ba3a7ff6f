"""Free-running frequency against code"""

from __future__ import annotations

import math
from pathlib import Path

from .bank import MeasureError
from .waveform import Hold, rising_edges, settled_frequency

FREQUENCIES_FILE = "frequencies.txt"


def code_frequencies(time: list, voltage: list, holds: list, level: float) -> dict:
    """Settled frequency of every hold, by code, from the rising crossings of the level."""
    edges = rising_edges(time, voltage, level)
    frequencies = {}
    for hold in holds:
        if hold.code in frequencies:
            raise MeasureError(f"code {hold.code} is held twice")
        frequencies[hold.code] = settled_frequency(edges, hold)
    return frequencies


def figures(frequencies: dict) -> dict:
    """Tuning ratio, end frequencies and the greatest and least step between adjacent codes in mean steps."""
    codes = sorted(frequencies)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasureError(f"expected the frequencies of codes 0 and up, got codes {codes}")
    values = [frequencies[code] for code in codes]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"a frequency is not a positive number: {values}")

    # greatest and least frequency
    highest = max(codes, key=values.__getitem__)
    lowest = min(codes, key=values.__getitem__)

    # Take each step in units of the mean step from the first to the last code,
    # so that a step against the overall direction comes out negative.
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean == 0:
        raise MeasureError(f"the first and last codes run at the same {values[0]} Hz")
    steps = [(high - low) / mean for low, high in zip(values, values[1:])]
    greatest = max(range(len(steps)), key=steps.__getitem__)
    least = min(range(len(steps)), key=steps.__getitem__)

    return {
        "fratio": values[highest] / values[lowest],
        "fmax_mhz": values[highest] / 1e6,
        "fmin_mhz": values[lowest] / 1e6,
        "fmax_code": highest,
        "fmin_code": lowest,
        "step_max_lsb": steps[greatest],
        "step_max_code": greatest + 1,
        "step_min_lsb": steps[least],
        "step_min_code": least + 1,
        "step_mean_khz": mean / 1e3,
    }


def write_frequencies(path: Path, frequencies: dict) -> None:
    """Write one row of code and frequency in Hz for every code."""
    Path(path).write_text("".join(f"{code} {frequencies[code]:.9e}\n" for code in sorted(frequencies)))


def read_frequencies(path: Path, codes: int) -> dict:
    """Read the rows that write_frequencies wrote, which must hold every code once and in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    frequencies = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            code, frequency = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected a code and a frequency, got {line!r}") from None
        if len(fields) != 2 or code != len(frequencies):
            raise MeasureError(f"{path}:{number}: expected code {len(frequencies)} and a frequency, got {line!r}")
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"{path}:{number}: the frequency of code {code} is {fields[1]}")
        frequencies[code] = frequency
    if len(frequencies) != codes:
        raise MeasureError(f"{path}: expected {codes} codes, got {len(frequencies)}")
    return frequencies


def holds(codes: list, first: float, each: float, discard: float, first_discard: float) -> list:
    """Holds of codes stepped one after another, the first one longer."""
    result, begin = [], 0.0
    for index, code in enumerate(codes):
        length = first if index == 0 else each
        result.append(Hold(code, begin, begin + length, first_discard if index == 0 else discard))
        begin += length
    return result
