"""Supply current over whole periods"""

from __future__ import annotations

import math

from .bank import MeasureError
from .waveform import SETTLE, drift, integral, judged_edges, rising_edges


def average_current(time: list, current: list, edges: list, hold) -> float:
    """Mean current drawn from the supply over the whole periods of a hold's judging window.

    The current is the supply source's branch current, which ngspice counts
    negative while the source delivers.
    """
    window = judged_edges(edges, hold)
    change = drift(window)
    if not abs(change) <= SETTLE:
        raise MeasureError(f"code {hold.code} has not settled: its period changes by {change:+.3%} "
                           f"across the judging window, more than {SETTLE:.2%}")
    drawn = -integral(time, current, window[0], window[-1]) / (window[-1] - window[0])
    if not drawn > 0:
        raise MeasureError(f"code {hold.code} draws {drawn * 1e6:.4g} uA from the supply")
    return drawn


def code_currents(time: list, voltage: list, current: list, holds: list, level: float) -> dict:
    """Mean supply current of every hold, by code, over whole periods of the output."""
    edges = rising_edges(time, voltage, level)
    currents = {}
    for hold in holds:
        if hold.code in currents:
            raise MeasureError(f"code {hold.code} is held twice")
        currents[hold.code] = average_current(time, current, edges, hold)
    return currents


def figures(currents: dict) -> dict:
    """The greatest current, its code and the current of each code, in uA."""
    if not currents:
        raise MeasureError("no code was measured")
    if not all(math.isfinite(value) for value in currents.values()):
        raise MeasureError(f"a current is not a finite number: {currents}")
    worst = max(sorted(currents), key=currents.__getitem__)
    result = {"idd_ua": currents[worst] * 1e6, "idd_code": worst}
    result.update({f"idd_code{code}_ua": currents[code] * 1e6 for code in sorted(currents)})
    return result
