"""Lock window, phase against code and the arcsine fit"""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_HZ = 10e6
REFERENCE_THRESHOLD = 0.9
CYCLES = 10
PERIOD_TOLERANCE = 1e-3
DRIFT_LIMIT_DEG = 1.0
SETTLING_RATIO = 0.5
LEAST_RUN = 3
SAMPLES_PER_PERIOD = 1024
FIT_LEAST_CODES = 4
SIZED = Path(__file__).resolve().parents[1] / "sized.toml"

# A settled code still wanders over 10 cycles from the simulator's own noise,
# on the extracted ilro at tt by 0.021 to 0.044 deg at a 1 ns step and by up
# to 0.29 deg at the lock bench's 2 ns, so a drift below this floor counts as
# settled and the halving test is not asked of it. On Adler's equation a code
# just past the window's edge, stepped from the phase of its locked neighbour
# 0.05 to 0.09 wL inside, still drifts by at least 0.61 deg over the last 10
# cycles of a 6 us hold, the longest that the bench gives, so the floor lets
# none of them through.
SETTLED_FLOOR_DEG = 0.4


class MeasureError(Exception):
    pass


def wrap(degrees):
    """Wrap angles in degrees into (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)
    return float(wrapped) if np.ndim(wrapped) == 0 else wrapped


def unwrap(degrees) -> np.ndarray:
    """Unwrap a sequence of angles in degrees, so that no step exceeds 180."""
    return np.degrees(np.unwrap(np.radians(np.asarray(degrees, dtype=float))))


# waveform files

def read_trace(path: Path, columns=()) -> dict:
    """Read a transient as ngspice writes it, a binary raw file or wrdata text with wr_singlescale and wr_vecnames.

    Returns each vector by name, time first, in seconds and volts, and fails
    unless every name in columns is present.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    trace = read_raw(data, path) if data.startswith(b"Title:") else read_text(data, path)

    # check the vectors
    missing = [name for name in columns if name not in trace]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} among {', '.join(trace)}")
    time = trace["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: expected a waveform, got {len(time)} points")
    for name, values in trace.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: vector {name} holds a value that is not finite")
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if len(backwards):
        raise MeasureError(f"{path}: time runs backwards to {time[backwards[0] + 1]:g} s")
    return trace


def read_text(data: bytes, path: Path) -> dict:
    lines = data.decode("ascii", errors="replace").splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        found = lines[0].strip() if lines else "an empty file"
        raise MeasureError(f"{path}:1: expected a header of vector names starting with time, got {found!r}")

    # read the rows, each with one value for every name
    # numpy would skip a blank row, which in a wrdata file means a second plot, so refuse it first.
    blank = next((number for number, line in enumerate(lines[1:], 2) if not line.strip()), None)
    if blank is not None:
        raise MeasureError(f"{path}:{blank}: blank row")
    try:
        values = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable values below the header: {error}") from None
    if values.shape[1] != len(names):
        raise MeasureError(f"{path}: expected {len(names)} columns, got {values.shape[1]}")
    return {name: values[:, index] for index, name in enumerate(names)}


def read_raw(data: bytes, path: Path) -> dict:
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise MeasureError(f"{path}: a raw file without a Binary: section (write it with filetype=binary)")
    header = data[:split].decode("ascii", errors="replace").splitlines()

    # read the header fields
    fields = {}
    for line in header:
        key, colon, value = line.partition(":")
        if colon:
            fields.setdefault(key.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: unreadable raw header: {error!r}") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first vector is {names[0] if names else 'missing'}, expected time")

    # read the values, one row of doubles for each point
    body = data[split + len(marker):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def read_holds(path: Path) -> list:
    """Read the holds of a stepped transient, rows of code, start and end in us."""
    holds = []
    for number, fields in rows_of(path):
        try:
            code, begin, end = int(fields[0]), float(fields[1]), float(fields[2])
            if len(fields) != 3:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected a code, a start and an end in us, got {fields}") from None
        if not begin < end:
            raise MeasureError(f"{path}:{number}: the hold of code {code} ends at {end} us before it starts")
        holds.append((code, begin * 1e-6, end * 1e-6))
    if not holds:
        raise MeasureError(f"{path}: no holds")
    return holds


def read_free(path: Path) -> dict:
    """Read the free-running frequency of each code, rows of code and frequency in MHz."""
    free = {}
    for number, fields in rows_of(path):
        try:
            code, frequency = int(fields[0]), float(fields[1])
            if len(fields) != 2:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected a code and a frequency in MHz, got {fields}") from None
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"{path}:{number}: code {code} runs at {frequency} MHz")
        if code in free:
            raise MeasureError(f"{path}:{number}: code {code} given twice")
        free[code] = frequency * 1e6
    if not free:
        raise MeasureError(f"{path}: no frequencies")
    return free


def rows_of(path: Path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if fields:
            yield number, fields


# edges

def crossings(time, voltage, threshold: float, rising: bool) -> np.ndarray:
    """Return the times at which a waveform crosses a threshold, by linear interpolation."""
    above = np.asarray(voltage) >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def high_centres(time, voltage, threshold: float) -> np.ndarray:
    """Return the centre of each high half-cycle, the mean of its rising and falling crossings."""
    rises = crossings(time, voltage, threshold, True)
    falls = crossings(time, voltage, threshold, False)
    pair = np.searchsorted(falls, rises, side="right")
    keep = pair < len(falls)
    return 0.5 * (rises[keep] + falls[pair[keep]])


def free_frequency(time, voltage, begin: float, end: float, threshold: float) -> float:
    """Return the mean frequency of a waveform between two times, from its rising crossings."""
    rises = crossings(time, voltage, threshold, True)
    rises = rises[(rises >= begin) & (rises <= end)]
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising crossings of {threshold:g} V "
                           f"between {begin * 1e6:g} and {end * 1e6:g} us")
    return (len(rises) - 1) / (rises[-1] - rises[0])


# one hold

@dataclass
class Hold:
    code: int
    phase_deg: float
    fft_phase_deg: float
    period_error: float
    drift_deg: float
    previous_drift_deg: float
    window: tuple

    @property
    def gap_deg(self) -> float:
        return wrap(self.phase_deg - self.fft_phase_deg)

    @property
    def period_ok(self) -> bool:
        return abs(self.period_error) < PERIOD_TOLERANCE

    @property
    def drift_ok(self) -> bool:
        return self.drift_deg < DRIFT_LIMIT_DEG

    @property
    def steady(self) -> bool:
        return self.period_ok and self.drift_ok

    @property
    def settling(self) -> bool:
        return self.drift_deg < SETTLED_FLOOR_DEG or self.drift_deg < SETTLING_RATIO * self.previous_drift_deg


class Trace:
    """The REF crossings and OUT half-cycle centres of one transient."""

    def __init__(self, time, ref, out, threshold: float):
        self.time = np.asarray(time, dtype=float)
        self.ref = np.asarray(ref, dtype=float)
        self.out = np.asarray(out, dtype=float)
        self.ref_rises = crossings(self.time, self.ref, REFERENCE_THRESHOLD, True)
        self.centres = high_centres(self.time, self.out, threshold)

    def windows(self, begin: float, end: float, cycles: int = CYCLES) -> tuple:
        """Return the judging window and the one before it, each a whole number of reference periods.

        The judging window ends at the last rising crossing of REF that lies at
        least half a period before the end of the hold, so that the half-cycle
        centres that sample it stay inside the hold.
        """
        rises = self.ref_rises[(self.ref_rises >= begin) & (self.ref_rises <= end)]
        if len(rises) < 2:
            raise MeasureError(f"REF crosses {REFERENCE_THRESHOLD} V rising {len(rises)} times "
                               f"between {begin * 1e6:g} and {end * 1e6:g} us")
        half = 0.5 * np.median(np.diff(rises))
        rises = rises[(rises - half >= begin) & (rises + half <= end)]
        if len(rises) < 2 * cycles + 1:
            raise MeasureError(f"the hold from {begin * 1e6:g} to {end * 1e6:g} us holds {max(len(rises) - 1, 0)} "
                               f"whole reference periods, fewer than two windows of {cycles}")
        return ((float(rises[-1 - cycles]), float(rises[-1])),
                (float(rises[-1 - 2 * cycles]), float(rises[-1 - cycles])))

    def zero_crossing(self, start: float, stop: float, cycles: int, begin: float) -> tuple:
        """Return the mean phase, the drift and the period error over a window.

        The phase is the lead of each high half-cycle centre over the nearest
        rising crossing of REF. The window is sampled by cycles + 1 consecutive
        centres, the last of them the last one before half a reference period
        after the window, so they span exactly cycles periods of the output.
        A window whose samples reach back before the hold began has no phase.
        """
        period = (stop - start) / cycles
        last = int(np.searchsorted(self.centres, stop + period / 2)) - 1
        first = last - cycles
        if first < 0 or self.centres[first] < begin:
            return math.nan, math.inf, math.inf
        centres = self.centres[first:last + 1]
        nearest = np.clip(np.searchsorted(self.ref_rises, centres), 1, len(self.ref_rises) - 1)
        before, after = self.ref_rises[nearest - 1], self.ref_rises[nearest]
        rise = np.where(centres - before < after - centres, before, after)
        phases = unwrap(wrap(360.0 * (rise - centres) / period))
        out_period = (centres[-1] - centres[0]) / cycles
        return wrap(phases.mean()), float(phases.max() - phases.min()), float(out_period / period - 1)

    def fft(self, start: float, stop: float, cycles: int) -> float:
        """Return OUT's lead over REF from the reference bin of an FFT of the window."""
        grid = start + (stop - start) * np.arange(cycles * SAMPLES_PER_PERIOD) / (cycles * SAMPLES_PER_PERIOD)
        out = np.fft.rfft(np.interp(grid, self.time, self.out))[cycles]
        ref = np.fft.rfft(np.interp(grid, self.time, self.ref))[cycles]
        if abs(out) == 0 or abs(ref) == 0:
            return math.nan

        # REF is a sine, so its rising crossing lies a quarter period before the peak of its fundamental
        return wrap(np.degrees(np.angle(out) - np.angle(ref)) - 90.0)

    def hold(self, code: int, begin: float, end: float, cycles: int = CYCLES) -> Hold:
        """Judge one code held from begin to end."""
        window, previous = self.windows(begin, end, cycles)
        phase, drift, period_error = self.zero_crossing(*window, cycles, begin)
        before = self.zero_crossing(*previous, cycles, begin)[1]
        return Hold(code, phase, self.fft(*window, cycles), period_error, drift, before, window)


def measure_holds(trace: Trace, holds: list, cycles: int = CYCLES) -> dict:
    """Judge every hold of a stepped transient, given as (code, begin, end) in seconds."""
    result = {}
    for code, begin, end in holds:
        if code in result:
            raise MeasureError(f"code {code} is held twice")
        try:
            result[code] = trace.hold(code, begin, end, cycles)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return result


# the lock window and its figures

def locked_codes(holds: dict) -> list:
    """Return the locked codes in order.

    A steady code has the reference period within the tolerance and a drift
    under the limit. The outermost steady code on each side must also be
    settling, or it is dropped and the next one inward is judged the same way.
    """
    codes = sorted(code for code, hold in holds.items() if hold.steady)
    while codes and not holds[codes[0]].settling:
        codes.pop(0)
    while codes and not holds[codes[-1]].settling:
        codes.pop()
    return codes


def span(phases) -> float:
    """Return the spread of phases given in code order, unwrapped along that order."""
    if len(phases) == 0:
        return 0.0
    unwrapped = unwrap(phases)
    return float(unwrapped.max() - unwrapped.min())


def monotonic(codes, phases) -> int:
    """Return 1 when the codes form one contiguous run of at least 3 whose wrapped phase steps share one sign."""
    codes = list(codes)
    if len(codes) < LEAST_RUN or codes != list(range(codes[0], codes[0] + len(codes))):
        return 0
    steps = wrap(np.diff(np.asarray(phases, dtype=float)))
    return int(bool(np.all(steps > 0) or np.all(steps < 0)))


def figures(holds: dict) -> dict:
    """Return the lock bench's figures. A sample that locks no code has no phase_gap_deg."""
    codes = locked_codes(holds)
    phases = [holds[code].phase_deg for code in codes]
    result = {"phase_span_deg": span(phases), "monotonic": monotonic(codes, phases), "locked_count": len(codes)}
    if codes:
        result["locked_low"] = codes[0]
        result["locked_high"] = codes[-1]
        result["phase_gap_deg"] = max(abs(holds[code].gap_deg) for code in codes)
    return result


# the arcsine fit

def arcsine(offsets, psi0_deg: float, lock_ratio: float, centre: float) -> np.ndarray:
    """Return Adler's locked phase in degrees for free-running offsets from the reference, as fractions."""
    ratio = np.clip((np.asarray(offsets, dtype=float) - centre) / lock_ratio, -1.0, 1.0)
    return psi0_deg + np.degrees(np.arcsin(ratio))


def fit_arcsine(offsets, phases, free_centre: bool = True) -> dict:
    """Fit psi = arcsin((x - centre) / lock_ratio) + psi0 to locked phases in code order.

    x is each code's free-running frequency over the reference's, less 1. The
    fit frees psi0 and the lock ratio (ωL/ω0), and the centre too unless
    free_centre is false, when it is held at 0.
    """
    try:
        from scipy.optimize import least_squares
    except ImportError as error:
        raise MeasureError(f"the arcsine fit needs scipy, which {sys.executable} cannot import: {error}") from None

    x = np.asarray(offsets, dtype=float)
    y = unwrap(phases)
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} offsets for {len(y)} phases")
    if len(x) < FIT_LEAST_CODES:
        raise MeasureError(f"the fit needs at least {FIT_LEAST_CODES} locked codes, got {len(x)}")
    if np.ptp(x) == 0:
        raise MeasureError("every code runs free at the same frequency")

    # start from the psi0 whose sine is most nearly linear in x
    best = None
    for psi0 in np.arange(-180.0, 180.0, 0.5):
        sine = np.sin(np.radians(y - psi0))
        if free_centre:
            slope, intercept = np.polyfit(x, sine, 1)
        else:
            slope, intercept = float(x @ sine / (x @ x)), 0.0
        if slope == 0:
            continue
        centre = -intercept / slope
        lock_ratio = 1.0 / slope
        lock_ratio *= max(1.0, np.max(np.abs((x - centre) / lock_ratio)) / 0.999)
        error = np.max(np.abs(wrap(y - arcsine(x, psi0, lock_ratio, centre))))
        if best is None or error < best[0]:
            best = (error, psi0, lock_ratio, centre)
    _, psi0, lock_ratio, centre = best
    psi0 += 360.0 * round((np.mean(y) - psi0) / 360.0)

    # refine on the phase residual in degrees
    if free_centre:
        result = least_squares(lambda p: arcsine(x, *p) - y, [psi0, lock_ratio, centre], x_scale=[1.0, 0.01, 0.01])
        psi0, lock_ratio, centre = result.x
    else:
        result = least_squares(lambda p: arcsine(x, p[0], p[1], 0.0) - y, [psi0, lock_ratio], x_scale=[1.0, 0.01])
        (psi0, lock_ratio), centre = result.x, 0.0
    if not result.success:
        raise MeasureError(f"the arcsine fit did not converge: {result.message}")
    residuals = wrap(y - arcsine(x, psi0, lock_ratio, centre))
    return {
        "psi0_deg": wrap(psi0),
        "lock_ratio": float(lock_ratio),
        "centre": float(centre),
        "residuals_deg": residuals,
        "residual_deg": float(np.max(np.abs(residuals))),
        "freed": ("psi0", "lock_ratio", "centre") if free_centre else ("psi0", "lock_ratio"),
    }


def fit_figures(fit: dict) -> dict:
    """Return the figures that the bench prints for a fit."""
    return {
        "fit_residual_deg": fit["residual_deg"],
        "fit_lock_ratio_pct": 100 * fit["lock_ratio"],
        "fit_centre_pct": 100 * fit["centre"],
        "fit_psi0_deg": fit["psi0_deg"],
    }


def fit_holds(holds: dict, free: dict, reference_hz: float = REFERENCE_HZ, free_centre: bool = True) -> dict:
    """Fit the locked codes of a set of holds against their free-running frequencies in Hz."""
    codes = locked_codes(holds)
    missing = [code for code in codes if code not in free]
    if missing:
        raise MeasureError(f"no free-running frequency for locked code {', '.join(map(str, missing))}")
    offsets = [free[code] / reference_hz - 1 for code in codes]
    return fit_arcsine(offsets, [holds[code].phase_deg for code in codes], free_centre)


# Adler's equation over the bench's holds

def adler_holds(steps: list, offsets: dict, fit: dict, reference_hz: float = REFERENCE_HZ,
                cycles: int = CYCLES) -> dict:
    """Integrate Adler's equation over the holds of a stepped transient and judge each code as the bench does.

    steps are the bench's (code, begin, end) in seconds, in time order and
    back to back, and offsets each code's free-running frequency over the
    reference's, less 1. The phase obeys dpsi/dt = w((x - centre) - lock_ratio
    sin(psi - psi0)) with the fitted psi0, lock ratio and centre, and starts
    settled at the first code's locked phase. Each hold is sampled at the
    rising crossings of an ideal REF that starts at time 0.
    """
    try:
        from scipy.integrate import solve_ivp
    except ImportError as error:
        raise MeasureError(f"Adler's equation needs scipy, which {sys.executable} cannot import: {error}") from None

    omega = 2 * math.pi * reference_hz
    period = 1 / reference_hz
    psi0 = math.radians(fit["psi0_deg"])
    missing = [code for code, _, _ in steps if code not in offsets]
    if missing:
        raise MeasureError(f"no free-running frequency for code {', '.join(map(str, missing))}")
    psi = math.radians(arcsine([offsets[steps[0][0]]], fit["psi0_deg"], fit["lock_ratio"], fit["centre"])[0])

    holds = {}
    previous_end = steps[0][1]
    for code, begin, end in steps:
        if abs(begin - previous_end) > 1e-9:
            raise MeasureError(f"the hold of code {code} starts at {begin * 1e6:g} us, "
                               f"not where the one before ended ({previous_end * 1e6:g} us)")
        if code in holds:
            raise MeasureError(f"code {code} is held twice")
        previous_end = end

        # integrate over the hold
        detuning = offsets[code] - fit["centre"]
        solution = solve_ivp(lambda _, value: omega * (detuning - fit["lock_ratio"] * np.sin(value - psi0)),
                             (begin, end), [psi], rtol=1e-9, atol=1e-12, dense_output=True)
        if not solution.success:
            raise MeasureError(f"Adler's equation failed over the hold of code {code}: {solution.message}")
        psi = float(solution.y[0][-1])

        # sample the judging window and the one before it at the REF crossings
        stop = math.floor((end - period / 2) / period) * period
        start = stop - 2 * cycles * period
        if start - period / 2 < begin:
            raise MeasureError(f"the hold of code {code} is too short for two windows of {cycles} reference periods")
        samples = np.degrees(solution.sol(start + period * np.arange(2 * cycles + 1))[0])
        window, before = samples[cycles:], samples[:cycles + 1]
        phase = wrap(window.mean())
        period_error = -(window[-1] - window[0]) / (360.0 * cycles)
        holds[code] = Hold(code, phase, phase, period_error, float(np.ptp(window)), float(np.ptp(before)),
                           (stop - cycles * period, stop))
    return holds


def compare_adler(bench: dict, model: dict, fit: dict, sized_ratio: float) -> dict:
    """Compare the bench's holds with Adler's, and the fitted lock ratio with the sizing's."""
    bench_codes, model_codes = locked_codes(bench), locked_codes(model)
    both = sorted(set(bench_codes) & set(model_codes))
    result = {
        "adler_locked_low": model_codes[0] if model_codes else math.nan,
        "adler_locked_high": model_codes[-1] if model_codes else math.nan,
        "adler_locked_count": len(model_codes),
        "adler_disagree_count": len(set(bench_codes) ^ set(model_codes)),
        "lock_ratio_to_sizing": fit["lock_ratio"] / sized_ratio,
    }
    if both:
        result["adler_gap_deg"] = max(abs(wrap(bench[code].phase_deg - model[code].phase_deg)) for code in both)
    return result


def sized_lock_ratio(corner: str, path: Path = SIZED) -> float:
    """Read the sizing's ωL/ω0 at a corner."""
    try:
        value = tomllib.loads(Path(path).read_text(encoding="utf-8"))["injection"][f"lock_fraction_{corner}"]["value"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path} has no readable [injection] lock_fraction_{corner}: {error!r}") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise MeasureError(f"{path}: [injection] lock_fraction_{corner} is {value!r}")
    return float(value)


# command line

TABLE_HEADER = ("code", "phase", "fft", "gap", "period", "drift", "before", "verdict")


def verdict_of(holds: dict) -> dict:
    locked = set(locked_codes(holds))
    return {code: "locked" if code in locked else "not settling" if hold.steady else "unlocked"
            for code, hold in holds.items()}


def print_holds(holds: dict) -> None:
    verdicts = verdict_of(holds)
    print(f"{'code':>4} {'phase':>8} {'fft':>8} {'gap':>6} {'period':>9} {'drift':>8} {'before':>8}  verdict",
          flush=True)
    for code in sorted(holds):
        hold = holds[code]
        print(f"{code:4d} {hold.phase_deg:8.2f} {hold.fft_phase_deg:8.2f} {hold.gap_deg:6.2f} "
              f"{100 * hold.period_error:+8.4f}% {hold.drift_deg:8.4f} {hold.previous_drift_deg:8.4f}  "
              f"{verdicts[code]}", flush=True)


def read_table(path: Path) -> dict:
    """Read back the table of holds that print_holds writes, from a bench log.

    The verdicts are judged again from the printed figures, and a row whose
    verdict then differs fails, as does a gap that is not the difference of
    the two phases.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    start = next((number for number, line in enumerate(lines) if tuple(line.split()) == TABLE_HEADER), None)
    if start is None:
        raise MeasureError(f"{path}: no table of holds")

    # read the rows up to the first line that is not one
    holds, printed = {}, {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        try:
            if len(fields) < 8 or not fields[4].endswith("%"):
                raise ValueError
            code = int(fields[0])
            phase, fft, gap = (float(field) for field in fields[1:4])
            period_error = float(fields[4][:-1]) / 100
            drift, before = float(fields[5]), float(fields[6])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row {line!r}") from None
        if code in holds:
            raise MeasureError(f"{path}:{number}: code {code} given twice")
        holds[code] = Hold(code, phase, fft, period_error, drift, before, (math.nan, math.nan))
        printed[code] = " ".join(fields[7:])
        if math.isfinite(phase) and abs(wrap(phase - fft - gap)) > 0.016:
            raise MeasureError(f"{path}:{number}: the gap of code {code} is not its phase less its FFT phase")
    if not holds:
        raise MeasureError(f"{path}: the table of holds has no rows")

    # judge the codes again
    for code, verdict in verdict_of(holds).items():
        if verdict != printed[code]:
            raise MeasureError(f"{path}: code {code} is printed {printed[code]!r} but judged {verdict!r}")
    return holds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.measure.lock",
                                     description="Print the lock window, phase span, monotonic figure and phase gap "
                                                 "of a stepped transient, and the arcsine fit.")
    parser.add_argument("trace", type=Path, help="the transient, an ngspice binary raw file or wrdata text")
    parser.add_argument("--holds", type=Path, required=True, help="rows of code, start and end of each hold in us")
    parser.add_argument("--free", type=Path, help="rows of code and free-running frequency in MHz, for the fit")
    parser.add_argument("--ref", default="v(ref)", help="the name of the REF vector (default: v(ref))")
    parser.add_argument("--out", default="v(out)", help="the name of the OUT vector (default: v(out))")
    parser.add_argument("--threshold", type=float, default=0.9, help="OUT's crossing level in V (default: 0.9)")
    parser.add_argument("--fixed-centre", action="store_true", help="hold the fit's centre at the reference")
    arguments = parser.parse_args(argv)

    try:
        raw = read_trace(arguments.trace, (arguments.ref, arguments.out))
        holds = measure_holds(Trace(raw["time"], raw[arguments.ref], raw[arguments.out], arguments.threshold),
                              read_holds(arguments.holds))
        print_holds(holds)
        for name, value in figures(holds).items():
            print(f"{name} = {value:.6g}", flush=True)
        if arguments.free:
            fit = fit_holds(holds, read_free(arguments.free), free_centre=not arguments.fixed_centre)
            print(f"fit frees {', '.join(fit['freed'])}", flush=True)
            for name, value in fit_figures(fit).items():
                print(f"{name} = {value:.6g}", flush=True)
    except MeasureError as error:
        print(f"lock measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
