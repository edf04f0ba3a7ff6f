"""Lock bench of the ilro"""

# Runtime on the merged extraction with the 3 and 7 segment strings, on one
# core of this machine for each run while other jobs shared it: 90 to 102 s at
# tt, ss and ff ('signoff sim signoff/akatune.toml tune supply lock --corner
# tt,ss,ff --samples 0 -j 4'), and 47 min of processor time for the 40 samples
# at tt ('lock --corner tt --samples 40 -j 6', 8 min 22 s on 6 cores), about
# 70 s for each sample. With the 10 segment strings the bench took 194 s at tt
# and 96 s for each sample in the same conditions.

from __future__ import annotations

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass

import numpy as np

from ..measure import lock
from . import ilro

# Simulator settings, the free-running benches' own (ilro.OPTIONS and
# ilro.STEP). The step cap sets the run time, about 500 points a microsecond
# at 2 ns against 1,000 at 1 ns. Free-running at code 32 at tt
# (benches/studies/lock_step.py), gear runs 0.07% slow at 1 ns and 0.47% slow
# at 2 ns against gear at 0.5 ns, and trapezoidal integration 0.11% slow at
# 2 ns. Gear's shift moves the lock window by about a code (locked 20 to 42
# with a span of 140.8 deg at tt, against 21 to 43 and 125.5 deg with gear at
# 1 ns), and trap at 2 ns gives 21 to 43 and 126.3 deg. Over 10 cycles a
# settled code wanders by 0.021 to 0.044 deg with gear at 1 ns, 0.21 to 0.29
# deg with gear at 2 ns and 0.001 to 0.25 deg with trap at 2 ns, which the
# measurement's settled floor covers.
STEP = ilro.STEP

# Free-running scan, codes stepped down after a short start at code 63, which
# holds every bottom plate at ground when the ring leaves its operating point.
# After a code step the period settles within two cycles (within 3e-4 from the
# second at tt, even for the scan's steps of 12 codes), so 0.3 us is discarded.
START = 0.3e-6
SCAN_FIRST_DISCARD = 0.8e-6
SCAN_HOLD = 1.0e-6
SCAN_DISCARD = 0.3e-6
SWEEP_HOLD = 1.0e-6
SAMPLE_SCAN = (60, 48, 36, 24, 12)
NOMINAL_SWEEP = tuple(range(54, 9, -1))

# Holds of the locked sweep, each sized on Adler's equation so that the
# phase's drift over the judging window has fallen to DRIFT_TARGET_DEG, half
# the measurement's settled floor. A settled edge code then stays under the
# floor with most of the simulator's wander added, and one that has not
# settled yet still shows the halving drift that the measurement asks of it.
WINDOW = lock.CYCLES / lock.REFERENCE_HZ
TAIL = 0.15e-6
LEAST_HOLD = 2 * WINDOW + 0.3e-6
DRIFT_TARGET_DEG = 0.2

# The ring settles more slowly near the window's edges than Adler's equation
# with the fitted wL says (at ff, codes at sin psi = -0.96 and +0.93 were still
# drifting by 1.4 and 9.6 deg after holds sized on it), so the holds are sized
# on Adler's equation run this many times slower.
SLOWER = 1.6
ACQUIRE_DEG = 170.0
NOMINAL_CAP = 6e-6
SAMPLE_CAP = 4e-6
NOMINAL_OUTSIDE_HOLD = 4e-6
OUTSIDE = 2
GRID = 0.1e-6

# A mismatch sample gets at most this much transient, scan included. With the
# reference's and the injection string's few long segments the merged ilro
# runs at about 0.55 s a microsecond on one core. Holds cut to fit 60 us, and
# then 80 us, left an edge code drifting by 1.0 to 1.2 deg at the end of its
# least hold in samples whose window lies among the high codes, where the
# code step is smallest and the window holds up to 26 codes, and that broke
# their locked run.
SAMPLE_BUDGET = 100e-6
TIMEOUT = 1800

# The window that the holds are sized for, centred on the code that runs free
# CENTRE above the reference with REF held at half the supply. The fit of the
# bench's tt run on the merged extraction ('signoff sim signoff/akatune.toml
# lock --corner tt --samples 8 -j 2', wL/w0 6.09% against the sizing's 6.44%,
# centre +0.37%) sets both. They only place the window and size the holds.
RATIO_TO_SIZING = 0.945
CENTRE = 0.0037

SAVED = ("out", "ref", *(f"code{bit}" for bit in range(ilro.CODE_BITS)))
DECK = "lock"
SCAN_WAVEFORM = "scan.txt"
LOCK_WAVEFORM = "lock.txt"
HOLDS_FILE = "holds.txt"
FREE_FILE = "free.txt"


@dataclass(frozen=True)
class Plan:
    codes: list
    holds: list
    centre: int
    low: int
    high: int


def is_sample() -> bool:
    """A mismatch sample has a seed other than 0."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    return seed not in ("", "0")


# Deck and commands

def bench_deck(includes: list, ports: list, trim: int, vdd: float, steps: list, stop: float, title: str,
               guess: bool = True) -> str:
    """The ilro with REF held after its kick and the scan's codes, whose control block runs the scan.

    With guess, the operating point starts from the nominal one at tt.
    """
    body = [ilro.instance(ports), *ilro.bench_sources(vdd),
            *ilro.bit_sources("code", steps, vdd), *ilro.bit_sources("trim", [(0.0, trim)], vdd)]
    control = [f"save {' '.join(SAVED)}", f"tran {STEP:.3g} {stop:.6g}", f"wrdata {SCAN_WAVEFORM} v(out)"]
    return ilro.deck(title, includes, body, control, guess)


def sweep_commands(vdd: float, steps: list, stop: float) -> list:
    """Commands that turn the loaded scan into the locked sweep, REF on the sine and the codes on their steps."""
    vectors = " ".join(f"v({name})" for name in SAVED)
    return [f"alter @vref[sin] = [ {vdd / 2:g} {vdd / 2:g} {lock.REFERENCE_HZ:g} ]",
            *ilro.bit_alters("code", steps, vdd), f"tran {STEP:.3g} {stop:.6g}", f"wrdata {LOCK_WAVEFORM} {vectors}"]


# Free-running scan

def scan_holds(codes: list, hold: float) -> list:
    """The (code, begin, end, discard) of each scanned code, after the start at code 63.

    The first code is held longer by its longer discard, because the ring
    starts from its operating point there.
    """
    holds, begin = [], START
    for index, code in enumerate(codes):
        discard = SCAN_FIRST_DISCARD if index == 0 else SCAN_DISCARD
        length = hold + discard - SCAN_DISCARD
        holds.append((code, begin, begin + length, discard))
        begin += length
    return holds


def stuck(waveform: dict, threshold: float) -> bool:
    """OUT crosses the threshold fewer than twice over the whole run."""
    above = np.asarray(waveform["v(out)"]) > threshold
    return int(np.count_nonzero(above[1:] != above[:-1])) < 2


def scan_frequencies(waveform: dict, holds: list, threshold: float) -> dict:
    return {code: lock.free_frequency(waveform["time"], waveform["v(out)"], begin + discard, end, threshold)
            for code, begin, end, discard in holds}


def predict_offsets(frequencies: dict, reference: float) -> dict:
    """Free-running offset of every code from the reference, its period linear in code between scanned codes."""
    codes = sorted(frequencies)
    if len(codes) < 2:
        raise lock.MeasureError(f"the scan measured {len(codes)} codes, fewer than 2")
    periods = np.array([1 / frequencies[code] for code in codes])
    predicted = {}
    for code in range(ilro.CODES):
        if code in frequencies:
            period = 1 / frequencies[code]
        else:
            # extrapolate from the nearest two scanned codes beyond the ends
            right = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
            low, high = codes[right - 1], codes[right]
            period = periods[right - 1] + (periods[right] - periods[right - 1]) * (code - low) / (high - low)
        predicted[code] = 1 / (period * reference) - 1
    return predicted


# Locked sweep

def sine_of(offset: float, ratio: float) -> float:
    return (offset - CENTRE) / ratio


def window_of(predicted: dict, ratio: float) -> tuple:
    """The code nearest the window's centre and the predicted window, lowest and highest code.

    When no code is predicted to lock, the window is the nearest code alone,
    so that the sweep still steps it and its neighbours.
    """
    centre = min(predicted, key=lambda code: (abs(sine_of(predicted[code], ratio)), code))
    low = high = centre
    while low - 1 in predicted and abs(sine_of(predicted[low - 1], ratio)) < 1:
        low -= 1
    while high + 1 in predicted and abs(sine_of(predicted[high + 1], ratio)) < 1:
        high += 1
    return centre, low, high


def outward(centre: int, low: int, high: int) -> list:
    """The window's codes and OUTSIDE more on each side, from the centre up, then from the centre down."""
    top = min(high + OUTSIDE, ilro.CODES - 1)
    bottom = max(low - OUTSIDE, 0)
    return list(range(centre, top + 1)) + list(range(centre - 1, bottom - 1, -1))


def locked_phase(offset: float, ratio: float) -> float:
    """Adler's locked phase in degrees from the window's centre, or +-90 outside the window."""
    return math.degrees(math.asin(max(-1.0, min(1.0, sine_of(offset, ratio)))))


def hold_length(start: float, offset: float, ratio: float, cap: float) -> tuple:
    """The shortest hold on the grid after which the judging window drifts by DRIFT_TARGET_DEG at most.

    The phase follows dpsi/dt = (w0 / SLOWER) ((x - centre) - ratio sin psi)
    from start, in degrees. The judging window ends TAIL before the end of the hold. A code
    that does not settle within cap is held for cap. Returns the hold and the
    phase at its end.
    """
    from scipy.integrate import solve_ivp

    omega = 2 * math.pi * lock.REFERENCE_HZ
    detuning = offset - CENTRE
    rate = omega / SLOWER
    solution = solve_ivp(lambda _, psi: rate * (detuning - ratio * np.sin(psi)), (0.0, cap), [math.radians(start)],
                         rtol=1e-8, atol=1e-10, max_step=WINDOW / 20, dense_output=True)
    if not solution.success:
        raise lock.MeasureError(f"Adler's equation failed for the hold at offset {offset:+.4f}: {solution.message}")
    steps = math.floor(cap / GRID + 1e-6)
    least = math.ceil(LEAST_HOLD / GRID - 1e-6)
    for count in range(least, steps + 1):
        length = count * GRID
        stop = length - TAIL
        samples = np.degrees(solution.sol(np.linspace(stop - WINDOW, stop, lock.CYCLES + 1))[0])
        if np.ptp(samples) <= DRIFT_TARGET_DEG:
            return length, math.degrees(float(solution.sol(length)[0]))
    return cap, math.degrees(float(solution.sol(cap)[0]))


def plan(predicted: dict, ratio: float, sample: bool) -> Plan:
    """Hold the codes outward from the centre, each until Adler's phase has settled, up to a cap.

    The first code and the first one below the centre lock from a phase
    ACQUIRE_DEG away, and they may take NOMINAL_CAP in a mismatch sample too,
    because the first code below the centre of one sample was still drifting
    by 1.6 deg after SAMPLE_CAP. The codes outside the predicted window are held for
    NOMINAL_OUTSIDE_HOLD, or for LEAST_HOLD alone in a mismatch sample.
    """
    centre, low, high = window_of(predicted, ratio)
    codes = outward(centre, low, high)
    least = math.ceil(LEAST_HOLD / GRID - 1e-6) * GRID
    holds, begin, phase = [], START, 0.0
    for code in codes:
        acquiring = code in (centre, centre - 1)
        if acquiring:
            phase = locked_phase(predicted[code], ratio) + ACQUIRE_DEG
        if not low <= code <= high:
            length = least if sample else NOMINAL_OUTSIDE_HOLD
        else:
            cap = SAMPLE_CAP if sample and not acquiring else NOMINAL_CAP
            length, phase = hold_length(phase, predicted[code], ratio, cap)
        holds.append((code, begin, begin + length))
        begin += length
    return Plan(codes, holds, centre, low, high)


def fit_budget(holds: list, budget: float, kept=()) -> list:
    """Shorten the holds beyond LEAST_HOLD in proportion, so that the sweep ends within the budget.

    The holds of the kept codes are left whole, because a code that locks
    from a slipping phase and is judged too early breaks the locked run. A
    sweep that needs more than the budget with every other hold at LEAST_HOLD
    runs past it, because a shorter hold cannot be judged.
    """
    stop = holds[-1][2]
    if stop <= budget:
        return holds
    spare = sum(end - begin - LEAST_HOLD for code, begin, end in holds if code not in kept)
    cut = stop - budget
    if cut > spare:
        print(f"note: {len(holds)} codes need {(stop - spare - holds[0][1]) * 1e6:.1f} us at the least, "
              f"more than the {(budget - holds[0][1]) * 1e6:.1f} us left, so the sweep runs past it", flush=True)
    keep = max(0.0, 1 - cut / spare) if spare > 0 else 1.0
    result, begin = [], holds[0][1]
    for code, start, end in holds:
        length = end - start
        if code not in kept:
            length = LEAST_HOLD + math.floor((length - LEAST_HOLD) * keep / GRID + 1e-6) * GRID
        result.append((code, begin, begin + length))
        begin += length
    return result


# Run

def write_holds(path, holds: list) -> None:
    path.write_text("".join(f"{code} {begin * 1e6:.4f} {end * 1e6:.4f}\n" for code, begin, end in holds))


def write_free(path, frequencies: dict) -> None:
    path.write_text("".join(f"{code} {frequencies[code] / 1e6:.7f}\n" for code in sorted(frequencies)))


def run(sample: bool) -> dict:
    started = time.time()
    bench = ilro.signoff_run()
    corner = bench["corner"]
    vdd = bench["vdd"]
    trim = ilro.committed_trim(corner)
    ports = ilro.subckt_ports(bench["netlist"])
    includes = [f".include {bench['header']}", f".include {bench['netlist']}"]
    reference = lock.REFERENCE_HZ
    threshold = vdd / 2
    ratio = RATIO_TO_SIZING * lock.sized_lock_ratio("tt" if sample else corner)
    folder = bench["folder"]

    # free-running scan
    codes = list(SAMPLE_SCAN if sample else NOMINAL_SWEEP)
    scanned = scan_holds(codes, SCAN_HOLD if sample else SWEEP_HOLD)
    scan_stop = scanned[-1][2]
    print(f"lock at {corner}{' (mismatch sample ' + os.environ['SIGNOFF_SEED'] + ')' if sample else ''}: "
          f"trim {trim}, free-running scan of codes {codes[0]} to {codes[-1]} over {scan_stop * 1e6:.1f} us",
          flush=True)
    steps = [(0.0, ilro.CODES - 1)] + [(begin, code) for code, begin, _, _ in scanned]
    # Under sign-off's ngspice settings the operating point of some mismatch
    # samples runs the resistor model out of range ("out of range for ^") from
    # the nominal guess, and of others from none, so the scan tries both.
    pipe = None
    for guess in (True, False):
        name = DECK if guess else f"{DECK}_unguessed"
        (folder / f"{name}.sp").write_text(bench_deck(includes, ports, trim, vdd, steps, scan_stop,
                                                      f"ilro lock bench at {corner}, trim {trim}", guess))
        candidate = ilro.Pipe(folder, name, TIMEOUT)
        try:
            candidate.run([f"source {name}.sp"], "the free-running scan")
        except ilro.BenchError as error:
            if not guess:
                raise
            print(f"note: {str(error).splitlines()[-1]}; the scan runs again with no guess at the operating point",
                  flush=True)
            continue
        pipe = candidate
        break
    with pipe:
        waveform = lock.read_trace(folder / SCAN_WAVEFORM, ("v(out)",))

        # A mismatch sample whose ring never runs locks no code.
        if sample and stuck(waveform, threshold):
            print("note: OUT never crosses half the supply in the free-running scan, so no code can lock",
                  flush=True)
            return {"monotonic": 0.0, "locked_count": 0.0, "scan_us": scan_stop * 1e6}
        frequencies = scan_frequencies(waveform, scanned, threshold)
        write_free(folder / FREE_FILE, frequencies)

        # locked sweep
        sweep = plan(predict_offsets(frequencies, reference), ratio, sample)
        holds = sweep.holds
        if sample:
            holds = fit_budget(holds, SAMPLE_BUDGET - scan_stop, kept=(sweep.centre, sweep.centre - 1))
        missing = [code for code in sweep.codes if not sample and code not in frequencies]
        if missing:
            raise lock.MeasureError(f"codes {missing} lie outside the free-running sweep of "
                                    f"{min(codes)} to {max(codes)}, so the fit would lack their detuning")
        stop = holds[-1][2]
        print(f"predicted window: codes {sweep.low} to {sweep.high} about code {sweep.centre}, at wL/w0 "
              f"{100 * ratio:.2f}% and a centre {100 * CENTRE:+.2f}% from the reference; "
              f"codes {', '.join(map(str, sweep.codes))} over {stop * 1e6:.1f} us", flush=True)
        write_holds(folder / HOLDS_FILE, holds)
        steps = [(0.0, ilro.CODES - 1)] + [(begin, code) for code, begin, _ in holds]
        pipe.run(sweep_commands(vdd, steps, stop), "the locked sweep")
        pipe.close()

    # check the codes that the sweep held
    waveform = lock.read_trace(folder / LOCK_WAVEFORM, ("v(out)", "v(ref)"))
    wrong = ilro.bits_held(waveform, "code", [(begin, end, code) for code, begin, end in holds], vdd)
    if wrong:
        raise lock.MeasureError("the locked sweep held other codes than planned: " + ", ".join(
            f"{held} for {code} at {(begin + end) / 2 * 1e6:.2f} us" for begin, end, code, held in wrong))

    # judge every hold
    trace = lock.Trace(waveform["time"], waveform["v(ref)"], waveform["v(out)"], threshold)
    judged = lock.measure_holds(trace, holds)
    lock.print_holds(judged)
    result = lock.figures(judged)
    locked = lock.locked_codes(judged)
    for end in (min(sweep.codes), max(sweep.codes)):
        if end in locked and end not in (0, ilro.CODES - 1):
            message = f"code {end}, the last one stepped on its side, is locked, so the window reaches past the sweep"
            if not sample:
                raise lock.MeasureError(message)
            print(f"note: {message}", flush=True)

    # arcsine fit of the nominal corners
    if not sample:
        if len(locked) < lock.FIT_LEAST_CODES:
            print(f"no fit: {len(locked)} codes locked, fewer than {lock.FIT_LEAST_CODES}", flush=True)
        else:
            fit = lock.fit_holds(judged, frequencies, reference)
            print(f"fit frees {', '.join(fit['freed'])}", flush=True)
            result.update(lock.fit_figures(fit))
            offsets = {code: frequencies[code] / reference - 1 for code in sweep.codes}
            model = lock.adler_holds(holds, offsets, fit, reference)
            result.update(lock.compare_adler(judged, model, fit, lock.sized_lock_ratio(corner)))
    result["sweep_us"] = stop * 1e6
    result["scan_us"] = scan_stop * 1e6
    print(f"lock bench took {time.time() - started:.0f} s", flush=True)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.benches.lock",
                                     description="Find the ilro's lock window under signoff, step its codes against "
                                                 "the 10 MHz reference and print the phase figures and the fit.")
    parser.parse_args(argv)
    try:
        result = run(is_sample())
    except (ilro.BenchError, lock.MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}", flush=True)
        else:
            print(f"note: {name} has no value", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
